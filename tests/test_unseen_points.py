# Off-grid point check tests

import json
from pathlib import Path

import pytest

from osocvgen import config as cfg
from osocvgen import kit, nominal, pool
from osocvgen.qa import unseen_points
from osocvgen.qa.disable import CheckError, written_header

from row_files import changed_copy

CASES = Path(__file__).resolve().parent / "cases" / "unseen_points"
GOOD = CASES / "good.toml"
TINY = CASES / "tiny_states.lib"
CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__o311ai_4"]
LEFT_OUT = {"sky130_fd_sc_hd__o311ai_4": "osocvgen:liberty:sky130_fd_sc_hd__o311ai_4/tt/present"}
REL_PCT, ABS_PS = 5.0, 2.0
PS = 1e-12


def rows_file(tmp_path, old=None, new=None, text=None):
    return changed_copy(GOOD, tmp_path, old, new, text)


# point rows

def test_good_rows_are_read():
    rows = unseen_points.read_rows(GOOD, CELLS, LEFT_OUT)
    print(f"unseen points: {[row['name'] for row in rows]} read from {GOOD.name}")
    assert [row["name"] for row in rows] == ["inverter_fall", "mux_rise_transition"]
    assert rows[0]["state"] == {} and rows[1]["state"] == {"A1": 0, "S": 0}
    assert rows[1]["slew_ps"] == 300.0 and isinstance(rows[1]["slew_ps"], float)


def test_configured_rows_are_read():
    config = cfg.load()
    rows = unseen_points.read_rows(unseen_points.ROWS, config["library"]["cells"], LEFT_OUT)
    print(f"unseen points: the configuration lists {[row['name'] for row in rows]}")
    first = rows[0]
    assert (first["cell"], first["pin"], first["output"], first["when"], first["table"]) == (
        "sky130_fd_sc_hd__clkinv_8", "A", "Y", "", "cell_fall")
    assert (first["slew_ps"], first["load_ff"]) == (1500.0, 622.0)


@pytest.mark.parametrize("old, new, message", [
    ('load_ff = 622.0', 'load_ff = "622 fF"', "load_ff must be a positive number"),
    ('slew_ps = 300', 'slew_ps = -300', "slew_ps must be a positive number"),
    ('slew_ps = 300', 'slew_ps = true', "slew_ps must be a positive number"),
    ('slew_ps = 300', 'slew_ps = nan', "slew_ps must be a positive number"),
    ('pin = "A0"', 'pin = 7', "pin must be a string"),
    ('pin = "A0"', 'pin = "A0 B"', "is not a pin name"),
    ('when = "!A1&!S"', 'when = "!A1&!S | A1&!S"', "more than one side state"),
    ('when = "!A1&!S"', 'when = "!A1&!A1"', "not a product of pins"),
    ('name = "inverter_fall"', 'name = "inverter fall"', "no plain name"),
    ('cell = "sky130_fd_sc_hd__clkinv_8"', 'cell = "sky130_fd_sc_hd__nokit_8"', "not a configured cell"),
])
def test_garbled_rows_fail(tmp_path, old, new, message):
    print(f"unseen points: {new!r} in place of {old!r} fails with {message!r}")
    with pytest.raises(CheckError, match=message):
        unseen_points.read_rows(rows_file(tmp_path, old, new), CELLS, LEFT_OUT)


def test_missing_key_fails(tmp_path):
    print("unseen points: a row without its when fails and names the key")
    with pytest.raises(CheckError, match=r"inverter_fall misses keys \['when'\]"):
        unseen_points.read_rows(rows_file(tmp_path, 'when = ""\n', ""), CELLS, LEFT_OUT)


def test_unknown_key_fails(tmp_path):
    print("unseen points: a row with a corner key fails and names it")
    with pytest.raises(CheckError, match=r"unknown keys \['corner'\]"):
        unseen_points.read_rows(rows_file(tmp_path, 'when = ""\n', 'when = ""\ncorner = "tt"\n'), CELLS, LEFT_OUT)


def test_duplicate_name_fails(tmp_path):
    print("unseen points: two rows of one name fail")
    with pytest.raises(CheckError, match="mux_rise_transition is listed twice"):
        unseen_points.read_rows(rows_file(tmp_path, '"inverter_fall"', '"mux_rise_transition"'), CELLS, LEFT_OUT)


def test_bad_table_name_fails(tmp_path):
    print("unseen points: a table named cell_slew fails")
    with pytest.raises(CheckError, match="table must be one of"):
        unseen_points.read_rows(rows_file(tmp_path, '"rise_transition"', '"cell_slew"'), CELLS, LEFT_OUT)


@pytest.mark.parametrize("text, message", [
    ("[[unseen_point]\nname = 1\n", "is not TOML"),
    ("[[point]]\nname = \"x\"\n", "must hold \\[\\[unseen_point\\]\\] rows"),
    ("# no rows\n", "must hold \\[\\[unseen_point\\]\\] rows"),
])
def test_garbled_or_empty_file_fails(tmp_path, text, message):
    print(f"unseen points: a file holding {text.splitlines()[0]!r} fails")
    with pytest.raises(CheckError, match=message):
        unseen_points.read_rows(rows_file(tmp_path, text=text), CELLS, LEFT_OUT)


def test_missing_file_fails(tmp_path):
    print("unseen points: a row file that does not exist fails")
    with pytest.raises(CheckError, match="not found"):
        unseen_points.read_rows(tmp_path / "none.toml", CELLS, LEFT_OUT)


def test_left_out_cell_names_its_row(tmp_path):
    print("unseen points: a row on o311ai_4, which the pending list leaves out, fails and names the row")
    path = rows_file(tmp_path, 'cell = "sky130_fd_sc_hd__mux2i_2"', 'cell = "sky130_fd_sc_hd__o311ai_4"')
    with pytest.raises(CheckError, match="row mux_rise_transition: sky130_fd_sc_hd__o311ai_4 is left out of the "
                                         "library by osocvgen:liberty:sky130_fd_sc_hd__o311ai_4/tt/present"):
        unseen_points.read_rows(path, CELLS, LEFT_OUT)


# written tables

def tiny_row(when, table="cell_fall", name="tiny"):
    row = {"name": name, "cell": "tiny_mux", "pin": "A0", "output": "Y", "when": when, "table": table}
    return dict(row, state=unseen_points.row_state(row, name))


@pytest.mark.parametrize("when, first_value, loads", [
    ("!A1&!S", 0.011, 4), ("A1&S", 0.011, 4), ("A1&!S", 0.012, 3),
])
def test_group_whose_when_allows_the_state(when, first_value, loads):
    print(f"unseen points: state {when} reads cell_fall of the group that allows it, {loads} loads")
    library = kit.parse_library(TINY)
    table = unseen_points.written_table(library, TINY, "tiny_mux", tiny_row(when))
    assert table["values"][0][0] == first_value and len(table["index_2"]) == loads
    assert table["index_1"] == [0.01, 0.05, 0.25] and table["scales"]["time"] == 1e-9


def test_state_that_no_group_allows_fails():
    print("unseen points: state !A1&S, which no written group allows, fails")
    with pytest.raises(CheckError, match="0 combinational timing groups"):
        unseen_points.written_table(kit.parse_library(TINY), TINY, "tiny_mux", tiny_row("!A1&S"))


def test_missing_cell_fails():
    print("unseen points: a cell that the library does not hold fails")
    row = dict(tiny_row("!A1&!S"), cell="tiny_nand")
    with pytest.raises(CheckError, match="0 cells named tiny_nand"):
        unseen_points.written_table(kit.parse_library(TINY), TINY, "tiny_nand", row)


@pytest.mark.parametrize("slew, load, refused", [
    (0.25, 0.02, True), (0.01, 0.001, True), (0.2500001, 0.0200001, True),
    (0.25, 0.016, False), (0.2, 0.02, False), (0.2, 0.016, False),
])
def test_point_on_the_grid_is_refused(slew, load, refused):
    print(f"unseen points: ({slew:g}, {load:g}) on a 3 x 3 grid is {'refused' if refused else 'unseen'}")
    index_1, index_2 = [0.01, 0.05, 0.25], [0.001, 0.004, 0.02]
    if refused:
        with pytest.raises(CheckError, match="not unseen"):
            unseen_points.refuse_on_grid("tiny", slew, load, index_1, index_2)
    else:
        unseen_points.refuse_on_grid("tiny", slew, load, index_1, index_2)


def test_lookup_off_the_grid_in_both_axes():
    # cell_rise of the !A1&!S group, corners 0.010, 0.020, 0.030, 0.045 in the first rectangle
    # slew 0.02 gives u = 0.25, load 0.0025 gives v = 0.5:
    # 0.375 * 0.010 + 0.375 * 0.020 + 0.125 * 0.030 + 0.125 * 0.045 = 0.020625 ns
    print("unseen points: cell_rise at 0.02 ns and 2.5 fF is 0.020625 ns by hand")
    table = unseen_points.written_table(kit.parse_library(TINY), TINY, "tiny_mux", tiny_row("!A1&!S", "cell_rise"))
    assert unseen_points.table_value("tiny", table, 0.02, 0.0025) == pytest.approx(0.020625, abs=1e-12)


def test_lookup_in_the_last_interval():
    # cell_fall of the !A1&!S group on 3 x 4, last rectangle corners 0.080, 0.101, 0.200, 0.261
    # slew 0.20 gives u = 0.75, load 0.014 gives v = 0.25:
    # 0.1875 * 0.080 + 0.0625 * 0.101 + 0.5625 * 0.200 + 0.1875 * 0.261 = 0.18275 ns
    print("unseen points: cell_fall at 0.2 ns and 14 fF is 0.18275 ns by hand")
    table = unseen_points.written_table(kit.parse_library(TINY), TINY, "tiny_mux", tiny_row("!A1&!S"))
    corners = [table["values"][i][j] for i in (1, 2) for j in (2, 3)]
    assert len(set(corners)) == 4
    expected = 0.1875 * 0.080 + 0.0625 * 0.101 + 0.5625 * 0.200 + 0.1875 * 0.261
    assert expected == pytest.approx(0.18275, abs=1e-12)
    assert unseen_points.table_value("tiny", table, 0.20, 0.014) == pytest.approx(expected, abs=1e-12)


def test_other_thresholds_fail():
    print("unseen points: a written library whose rise threshold is 40 % against the kit's 50 % fails")
    written = written_header(kit.parse_library(TINY), TINY)
    kit_header = dict(written)
    unseen_points.same_thresholds(written, kit_header, TINY)
    kit_header["input_threshold_pct_rise"] = 40.0
    with pytest.raises(CheckError, match="input_threshold_pct_rise is 50"):
        unseen_points.same_thresholds(written, kit_header, TINY)


def test_row_without_a_logic_arc_fails():
    print("unseen points: a side state that the logic step has no arc for fails")
    logic_data = {"arcs": [{"pin": "A0", "output": "Y", "state": {"A1": 0, "S": 0}, "type": "combinational"}]}
    assert unseen_points.logic_arc(logic_data, tiny_row("!A1&!S"))["state"] == {"A1": 0, "S": 0}
    with pytest.raises(CheckError, match="0 combinational arcs"):
        unseen_points.logic_arc(logic_data, tiny_row("A1&!S"))


# judge

@pytest.mark.parametrize("table_ps, measured_ps, passed", [
    (105.0 - 0.01, 100.0, True), (105.0 + 0.01, 100.0, False),
    (95.0 + 0.01, 100.0, True), (95.0 - 0.01, 100.0, False),
    (22.0 - 0.01, 20.0, True), (22.0 + 0.01, 20.0, False),
    (18.0 + 0.01, 20.0, True), (18.0 - 0.01, 20.0, False),
])
def test_judge_at_five_percent_and_two_picoseconds(table_ps, measured_ps, passed):
    print(f"unseen points: table {table_ps:g} ps against ngspice {measured_ps:g} ps passes: {passed}")
    verdict = unseen_points.judge(table_ps * PS, measured_ps * PS, REL_PCT, ABS_PS)
    assert verdict["passed"] == passed
    assert verdict["bound"] == pytest.approx(max(0.05 * measured_ps, 2.0) * PS)
    assert verdict["error_pct"] == pytest.approx(100.0 * (table_ps - measured_ps) / measured_ps)


def test_zero_from_ngspice_fails():
    print("unseen points: a zero from ngspice cannot be judged as a share and fails")
    with pytest.raises(CheckError, match="ngspice gives zero"):
        unseen_points.judge(1.0 * PS, 0.0, REL_PCT, ABS_PS)


def test_missing_library_fails(tmp_path):
    print("unseen points: a build without the merged library fails")
    with pytest.raises(CheckError, match="not found; run make lib first"):
        unseen_points.run("tt", build=tmp_path)


@pytest.mark.parametrize("share, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_run_fails_on_a_miss(monkeypatch, tmp_path, share, passed):
    # link the flow's library and logic results, so that the test writes its report beside them
    print(f"unseen points: ngspice at the table value times {1 / share:.4f} makes the run "
          f"{'pass' if passed else 'fail'}")
    for folder in ("lib", "logic"):
        (tmp_path / folder).symlink_to(cfg.ROOT / "build" / folder)
    monkeypatch.setattr(unseen_points, "measured_seconds",
                        lambda row, job, runs, result, header, vdd: measured[row["name"]])
    measured = {}
    real_table_value = unseen_points.table_value

    def table_value(name, table, slew, load):
        value = real_table_value(name, table, slew, load)
        measured[name] = value * table["scales"]["time"] / share
        return value

    monkeypatch.setattr(unseen_points, "table_value", table_value)
    assert unseen_points.run("tt", build=tmp_path) == passed
    report = json.loads((tmp_path / "qa" / "unseen_points_tt.json").read_text())
    assert {row["verdict"] for row in report["rows"]} == {"pass" if passed else "FAIL"}
    assert report["failed"] == ([] if passed else [row["name"] for row in report["rows"]])


# ngspice

def test_real_point_agrees_with_the_grid_and_a_second_deck():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    rows = unseen_points.read_rows(unseen_points.ROWS, config["library"]["cells"], LEFT_OUT)
    row = rows[0]
    cell = row["cell"]
    path = cfg.ROOT / "build" / "lib" / f"{corner.lib_name}.lib"
    table = unseen_points.written_table(kit.parse_library(path), path, cell, row)
    prepared = kit.prepare(corner, [cell], extracted=config["library"].get("extracted", []))
    header = prepared["liberty"]["header"]
    arc = unseen_points.logic_arc(json.loads((cfg.ROOT / "build" / "logic" / f"{cell}.json").read_text()), row)

    # take the grid load below the row's load on the row's slew
    slew = row["slew_ps"] * PS / header["time_scale"]
    load = row["load_ff"] * 1e-15 / header["cap_scale"]
    below = max(j for j, value in enumerate(table["index_2"]) if value < load)
    grid_load = table["index_2"][below]
    written = table["values"][table["index_1"].index(slew)][below] * table["scales"]["time"]

    # simulate the grid point alone, the row's point alone, and both in one deck
    plans = [[(slew, grid_load)], [(slew, load)], [(slew, grid_load), (slew, load)]]
    jobs = [unseen_points.point_job(row, arc, points, prepared, corner, config) for points in plans]
    results = pool.run_jobs([job for job, _ in jobs], progress="unseen points test")
    alone = [unseen_points.measured_seconds(row, job, runs, result, header, corner.vdd)
             for (job, runs), result in zip(jobs[:2], results[:2])]
    pair = nominal.point_values(jobs[2][0].name, jobs[2][1], results[2], header, corner.vdd)
    both = {point: values[row["table"]] * header["time_scale"] for point, values in pair.items()}
    print(f"unseen points: {cell} {row['table']} at {slew:g} ns: grid load {grid_load:g} pF gives "
          f"{alone[0] / PS:.2f} ps against {written / PS:.2f} ps written; {load:g} pF gives {alone[1] / PS:.2f} ps "
          f"alone and {both[(slew, load)] / PS:.2f} ps beside the grid point")
    assert alone[0] == pytest.approx(written, rel=1e-3)
    assert alone[0] == pytest.approx(both[(slew, grid_load)], rel=1e-5)
    assert alone[1] == pytest.approx(both[(slew, load)], rel=1e-5)
