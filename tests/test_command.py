# Own check command line tests

import pytest

from osocvgen import config as cfg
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


def test_written_liberty(tmp_path, capsys):
    print("command: a listed cell is read from build/left_out, an unlisted one from the given file, and a listed "
          "cell whose file is missing fails")
    cell, row = "sky130_fd_sc_hd__ebufn_2", "osocvgen:liberty:sky130_fd_sc_hd__ebufn_2/tt/present"
    merged = tmp_path / "lib" / "merged.lib"
    assert command.written_liberty(cell, "tt", {}, merged, tmp_path, "example") == merged
    assert "judging" not in capsys.readouterr().out

    # a listed cell whose left-out file this run wrote
    left_out = tmp_path / "left_out" / "tt" / f"{cell}.lib"
    left_out.parent.mkdir(parents=True)
    left_out.write_text("library () {}\n")
    assert command.written_liberty(cell, "tt", {cell: row}, merged, tmp_path, "example") == left_out
    shown = capsys.readouterr().out
    print(shown, end="")
    assert shown == (f"example: {cell} is left out of the library ({row}); judging the file this run wrote, "
                     f"{left_out}\n")

    # another corner's file, or none
    with pytest.raises(command.LeftOutError, match="the run must characterise the cell"):
        command.written_liberty(cell, "ss", {cell: row}, merged, tmp_path, "example")
    left_out.unlink()
    with pytest.raises(command.LeftOutError, match=f"{row}.*left_out/tt/{cell}.lib is not found"):
        command.written_liberty(cell, "tt", {cell: row}, merged, tmp_path, "example")


def test_written_liberty_inside_the_checkout_is_shown_from_it():
    found = command.shown(cfg.ROOT / "build" / "left_out" / "tt" / "cell.lib")
    print(f"command: a file of the build is shown as {found}")
    assert str(found) == "build/left_out/tt/cell.lib"


class RowError(Exception):
    pass


ROW_FILE = '[[point]]\nname = "first"\nvalue = 1\n\n[[point]]\nname = "second"\nvalue = 2\n'


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[[point]\n", "is not TOML"),
    (ROW_FILE + "\n[other]\nkey = 1\n", "nothing else"),
    ('[[point]]\nname = "first"\nvalue = 1\n\n[[point]]\nname = "first"\nvalue = 2\n', "listed twice"),
    ('[[point]]\nname = "2nd"\nvalue = 1\n', "no plain name"),
    ('[[point]]\nname = "first"\n', r"misses keys \['value'\]"),
    ('[[point]]\nname = "first"\nvalue = 1\nextra = 2\n', r"unknown keys \['extra'\]"),
])
def test_garbled_row_file_fails(tmp_path, text, message):
    print(f"command: a row file that should fail with {message!r}", flush=True)
    path = tmp_path / "rows.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RowError, match=message):
        command.named_rows(path, "point", {"name", "value"}, RowError)


def test_row_file_gives_each_row_in_order(tmp_path):
    print("command: two good rows come back in their order", flush=True)
    path = tmp_path / "rows.toml"
    path.write_text(ROW_FILE)
    found = command.named_rows(path, "point", {"name", "value"}, RowError)
    assert [(name, entry["value"]) for name, entry in found] == [("first", 1), ("second", 2)]


def test_optional_key_may_stand_and_others_may_not(tmp_path):
    print("command: an optional key is read where given, an unknown key still fails", flush=True)
    path = tmp_path / "rows.toml"
    path.write_text(ROW_FILE.replace("value = 2", "value = 2\nextra = 3"))
    found = command.named_rows(path, "point", {"name", "value"}, RowError, optional={"extra"})
    assert [entry.get("extra") for _, entry in found] == [None, 3]
    with pytest.raises(RowError, match=r"unknown keys \['extra'\]"):
        command.named_rows(path, "point", {"name", "value"}, RowError)
    path.write_text(ROW_FILE.replace("value = 2", "other = 2"))
    with pytest.raises(RowError, match=r"misses keys \['value'\] and has unknown keys \['other'\]"):
        command.named_rows(path, "point", {"name", "value"}, RowError, optional={"extra"})


def test_logic_result_without_its_three_state_entry_fails(tmp_path):
    print("command: a missing logic result and one without three_state both fail", flush=True)
    with pytest.raises(RowError, match="not found"):
        command.logic_result("cell", tmp_path, RowError)
    (tmp_path / "logic").mkdir()
    (tmp_path / "logic" / "cell.json").write_text('{"rows": []}')
    with pytest.raises(RowError, match="has no three_state entry"):
        command.logic_result("cell", tmp_path, RowError)
    (tmp_path / "logic" / "cell.json").write_text('{"three_state": {"Z": "(TE_B)"}}')
    assert command.logic_result("cell", tmp_path, RowError)["three_state"] == {"Z": "(TE_B)"}
