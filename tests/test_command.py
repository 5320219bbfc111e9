# Own check command line tests

import pytest

from osocvgen import pool
from osocvgen.qa import command


class Refused(Exception):
    pass


@pytest.mark.parametrize("outcome, status", [("pass", 0), ("fail", 1), ("refused", 1), ("no ngspice", 1)])
def test_exit_status(outcome, status, capsys):
    def run(corner, config, pending):
        if outcome == "refused":
            raise Refused("a garbled row")
        if outcome == "no ngspice":
            raise pool.SimError("ngspice is not installed")
        return outcome == "pass"

    found = command.main("osocvgen.qa.example", "example", run, Refused, ["--corner", "tt"])
    print(f"command: a check that ends in {outcome!r} exits {found}")
    assert found == status
    if status and outcome != "fail":
        assert "example: error:" in capsys.readouterr().err


def test_own_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("own:disable:cell/cell_rise/tt  3 ps over\nown:disable:cell/cell_rise/ss  other corner\n"
                    "own:pin_capacitance:cell/A/rise/tt  another check\nplan:sdf  not built\n")
    found = command.own_rows(path, "disable", "tt")
    print(f"command: rows of own:disable at tt: {found}")
    assert found == {"cell/cell_rise/tt": "3 ps over"}


def test_stale_rows():
    listed = {"cell/A/rise/tt": "listed", "cell/B/rise/tt": "listed"}
    rows = [{"key": "cell/A/rise/tt"}, {"key": "cell/C/rise/tt"}]
    found = command.stale_rows(listed, rows, "example", "pin")
    print(f"command: stale rows {found}")
    assert found == ["cell/B/rise/tt"]
