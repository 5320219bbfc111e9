# Disable arc check tests

import json
import math
import shutil

import numpy as np
import pytest

from osocvgen import config as cfg
from osocvgen import kit, logic, pool
from osocvgen.qa import disable

from flow_files import written_liberty

CELL = "sky130_fd_sc_hd__ebufn_2"
ROW = f"osocvgen:liberty:{CELL}/tt/present"
PS = 1e-12
SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS = [0.0033, 0.004, 0.0059, 0.0107, 0.0226, 0.0527, 0.128]


def midpoints(index):
    return [(a + b) / 2.0 for a, b in zip(index, index[1:])]


def test_points_lie_off_the_grid_in_their_intervals():
    print("disable: the last point is a third into the last slew and load intervals, the inner point a third "
          "into slew 0.053-0.122 and two thirds into load 0.0059-0.0107, neither on a value or a midpoint")
    points = disable.check_points(SLEWS, LOADS)
    assert points["last"] == pytest.approx((0.651 + 0.849 / 3.0, 0.0527 + 0.0753 / 3.0), rel=1e-12)
    assert points["inner"] == pytest.approx((0.053 + 0.069 / 3.0, 0.0059 + 2.0 * 0.0048 / 3.0), rel=1e-12)
    for name, (slew, load) in points.items():
        for value, index in ((slew, SLEWS), (load, LOADS)):
            assert not any(math.isclose(value, v, rel_tol=1e-4) for v in index + midpoints(index)), name
    assert SLEWS[-2] < points["last"][0] < SLEWS[-1] and LOADS[-2] < points["last"][1] < LOADS[-1]
    assert SLEWS[2] < points["inner"][0] < SLEWS[3] and LOADS[2] < points["inner"][1] < LOADS[3]
    assert len(set(SLEWS)) == len(SLEWS) and len(set(LOADS)) == len(LOADS)
    assert 0 < 2 < len(SLEWS) - 2 and 0 < 2 < len(LOADS) - 2


def test_index_without_an_inner_rectangle_or_with_repeats_fails():
    print("disable: an index of three values, or one with a repeated value, fails the point choice")
    with pytest.raises(disable.CheckError, match="four"):
        disable.check_points(SLEWS[:3], LOADS)
    with pytest.raises(disable.CheckError, match="strictly increasing"):
        disable.check_points(SLEWS, LOADS[:3] + [LOADS[2]] + LOADS[4:])


def disable_nominal(grids, simulated):
    """Nominal data of one disable group of two side states on the given grids (one for both tables, or
    one per table), with the points they simulated."""
    arcs = [{"simulated": simulated}, {"simulated": simulated}]
    if "index_1" in grids:
        grids = {"cell_rise": grids, "cell_fall": grids}
    group = {"pin": "TE_B", "output": "Z", "type": "three_state_disable", "members": [0, 1], "grids": grids}
    return {"arcs": arcs, "groups": [group]}


def test_points_that_the_refinement_simulated_fail():
    print("disable: a point on a midpoint that the refinement simulated fails, a third-way point passes")
    added = (SLEWS[4] + SLEWS[5]) / 2.0
    final = {"index_1": sorted(SLEWS + [added]), "index_2": LOADS}
    probe = ((SLEWS[4] + added) / 2.0, (LOADS[2] + LOADS[3]) / 2.0)
    points = [(s, l) for s in final["index_1"] for l in LOADS] + [probe]
    simulated, grid = disable.simulated_values(disable_nominal(final, points), "TE_B", "Z", "cell_fall")
    assert grid == final
    for point in disable.check_points(final["index_1"], LOADS).values():
        disable.unseen(point, simulated, grid, final["index_1"], LOADS)
    with pytest.raises(disable.CheckError, match="flow simulated"):
        disable.unseen((probe[0], 0.02), simulated, grid, final["index_1"], LOADS)
    with pytest.raises(disable.CheckError, match="not the characterised grid"):
        disable.unseen((0.3, 0.02), simulated, grid, SLEWS, LOADS)


def test_nominal_data_without_the_disable_group_fails():
    print("disable: nominal data with no disable group, two of them, or no simulated point fails")
    grid = {"index_1": SLEWS, "index_2": LOADS}
    data = disable_nominal(grid, [(SLEWS[0], LOADS[0])])
    with pytest.raises(disable.CheckError, match="0 disable groups"):
        disable.simulated_values(dict(data, groups=[]), "TE_B", "Z", "cell_fall")
    with pytest.raises(disable.CheckError, match="2 disable groups"):
        disable.simulated_values(dict(data, groups=data["groups"] * 2), "TE_B", "Z", "cell_fall")
    with pytest.raises(disable.CheckError, match="no simulated point"):
        disable.simulated_values(disable_nominal(grid, []), "TE_B", "Z", "cell_fall")
    with pytest.raises(disable.CheckError, match="to show which points"):
        disable.simulated_values({"groups": data["groups"]}, "TE_B", "Z", "cell_fall")


def synthetic(out_start, driven, pulled_up):
    """A 1 ps grid: the pin ramps 0 to 1.8 V over 20-120 ps; the output leaves its rail at out_start with tau 200 ps."""
    times = np.arange(0.0, 1001.0) * PS
    pin = np.clip((times - 20 * PS) / (100 * PS), 0.0, 1.0) * 1.8
    move = np.where(times > out_start, 1.0 - np.exp(-(times - out_start) / (200 * PS)), 0.0) * 1.8
    out = driven + move if pulled_up else driven - move
    plan = {"edge_start": 20 * PS, "vdd": 1.8, "driven_volts": 0.0 if pulled_up else 1.8, "in_dir": "rise",
            "in_volts": 0.9, "departure_volts": 0.18}
    return times, pin, out, plan


@pytest.mark.parametrize("pulled_up", [True, False])
def test_departure_on_a_hand_made_waveform(pulled_up):
    # the pin is at 0.9 V at 70 ps; 10 % departure comes 200 ps * ln(10/9) = 21.0721 ps after the output starts
    times, pin, out, plan = synthetic(80 * PS, 0.0 if pulled_up else 1.8, pulled_up)
    found = disable.departure_delay(times, pin, out, plan)
    print(f"disable: output {'pulled up' if pulled_up else 'pulled down'} from 80 ps: input at "
          f"{found['at_input'] / PS:.4f} ps, departure at {found['at_departure'] / PS:.4f} ps, "
          f"delay {found['delay'] / PS:.4f} ps against the hand calculation, 31.0721 ps")
    assert found["at_input"] == pytest.approx(70 * PS, abs=1e-6 * PS)
    assert found["delay"] == pytest.approx(31.0721 * PS, abs=0.01 * PS)

    # an output that leaves at 30 ps departs 18.93 ps before the input threshold
    times, pin, out, plan = synthetic(30 * PS, 0.0 if pulled_up else 1.8, pulled_up)
    assert disable.departure_delay(times, pin, out, plan)["delay"] == pytest.approx(-18.9279 * PS, abs=0.01 * PS)


def test_output_that_never_departs_or_is_not_driven_fails():
    print("disable: an output that stays at its rail, or sits mid-swing before the edge, fails")
    times, pin, out, plan = synthetic(2000 * PS, 0.0, True)
    with pytest.raises(disable.CheckError, match="never rises"):
        disable.departure_delay(times, pin, out, plan)
    with pytest.raises(disable.CheckError, match="not driven"):
        disable.departure_delay(times, pin, out + 0.9, plan)


def test_waveform_file_is_read_or_fails(tmp_path):
    print("disable: a wrdata file is read; a missing file, an unparsed sample, a short file and a wrong header fail")
    path = tmp_path / "wave.txt"
    lines = [" time            v(te_b)         v(z)", " 0.0e+00  0.0e+00  2.5e-02", " 1.0e-13  1.0e-03  2.5e-02"]
    path.write_text("\n".join(lines) + "\n")
    times, pin, out = disable.read_wave(path, "TE_B", "Z", 2)
    assert list(times) == [0.0, 1e-13] and list(pin) == [0.0, 1e-3] and list(out) == [0.025, 0.025]
    with pytest.raises(disable.CheckError, match="not found"):
        disable.read_wave(tmp_path / "none.txt", "TE_B", "Z", 2)
    with pytest.raises(disable.CheckError, match="not 3 of 3"):
        disable.read_wave(path, "TE_B", "Z", 3)
    with pytest.raises(disable.CheckError, match="header"):
        disable.read_wave(path, "A", "Z", 2)
    path.write_text("\n".join(lines[:2] + [" 1.0e-13  1.0e-03  nan?"]) + "\n")
    with pytest.raises(disable.CheckError, match="unparsed"):
        disable.read_wave(path, "TE_B", "Z", 2)


def test_listed_tables():
    print("disable: a listed table may miss at one point, a listed table that passes and an unmeasured point fail")
    rows = [{"key": "x/cell_rise/tt", "point": "last", "passed": True},
            {"key": "x/cell_rise/tt", "point": "inner", "passed": False},
            {"key": "x/cell_fall/tt", "point": "last", "passed": True},
            {"key": "x/cell_fall/tt", "point": "inner", "passed": False, "problem": "waveform never departs"}]
    listed = {"x/cell_rise/tt": "known", "x/cell_fall/tt": "known"}
    assert disable.row_verdicts(rows, listed) == ["x/cell_fall/tt inner"]
    assert [row["verdict"] for row in rows] == ["pass", "listed miss", "pass", "FAIL"]
    rows[1]["passed"] = True
    assert disable.row_verdicts(rows[:2], listed) == ["x/cell_rise/tt last", "x/cell_rise/tt inner"]
    assert disable.row_verdicts(rows[:2], {}) == []
    rows[1]["passed"] = False
    assert disable.row_verdicts(rows[:2], {}) == ["x/cell_rise/tt inner"]


@pytest.mark.parametrize("measured,table,passed", [
    (400.0, 419.9, True), (400.0, 420.1, False), (400.0, 380.1, True), (400.0, 379.9, False),
    (30.0, 31.99, True), (30.0, 32.01, False), (30.0, 28.01, True), (30.0, 27.99, False)])
def test_bound_five_percent_or_two_ps(measured, table, passed):
    row = disable.judge(table * PS, measured * PS, 5.0, 2.0)
    print(f"disable: table {table} ps against ngspice {measured} ps, bound {row['bound'] / PS:.2f} ps, "
          f"passes {row['passed']}")
    assert row["bound"] == pytest.approx(max(0.05 * measured, 2.0) * PS, rel=1e-12)
    assert row["passed"] is passed


@pytest.fixture(scope="module")
def flow_lib():
    """ebufn_2's Liberty file as the flow wrote it, in or out of the library."""
    return written_liberty(CELL, "disable test")


@pytest.fixture(scope="module")
def written(tmp_path_factory, flow_lib):
    """A build folder with the flow's ebufn_2 file as a library cell, its logic step and the grids it was refined
    from."""
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    prepared = kit.prepare(corner, config["library"]["cells"], extracted=config["library"]["extracted"])
    build = tmp_path_factory.mktemp("build")
    (build / "cells" / "tt").mkdir(parents=True)
    shutil.copy(flow_lib, build / "cells" / "tt")
    logic.analyse(CELL, prepared["liberty"]["cells"][CELL], prepared["liberty"]["header"], prepared["netlists"][CELL],
                  prepared["models"][CELL], corner, build / "logic")

    # the sample's disable grids, with their points and centres as the simulated ones
    grids, points = {}, []
    for table in disable.disable_tables(flow_lib, CELL)["tables"]:
        slews, loads = table["index_1"], table["index_2"]
        grids[table["table"]] = {"index_1": slews, "index_2": loads}
        points += [(s, l) for s in slews for l in loads]
        points += [((a + b) / 2.0, (c + d) / 2.0) for a, b in zip(slews, slews[1:]) for c, d in zip(loads, loads[1:])]
        print(f"disable: sample {table['table']} grid {len(slews)} x {len(loads)}")
    (build / "nominal" / "tt").mkdir(parents=True)
    (build / "nominal" / "tt" / f"{CELL}.json").write_text(json.dumps(disable_nominal(grids, points)))
    return build


def copy_build(tmp_path, written, lib_text=None, folder="cells"):
    (tmp_path / "logic").mkdir(parents=True)
    shutil.copy(written / "logic" / f"{CELL}.json", tmp_path / "logic")
    if lib_text is not None:
        (tmp_path / folder / "tt").mkdir(parents=True)
        (tmp_path / folder / "tt" / f"{CELL}.lib").write_text(lib_text)
    return tmp_path


def test_garbled_or_missing_liberty_fails(tmp_path, written, flow_lib):
    print("disable: a garbled disable value, a missing cell_fall table and a missing written file all fail")
    corner = cfg.corner_by_name(cfg.load(), "tt")
    text = flow_lib.read_text()
    start = text.index("cell_fall", text.index("three_state_disable"))
    end = text.index("rise_transition", start)

    # garble the first value of the disable cell_fall table
    first = text.index('"', text.index("values", start)) + 1
    value = text[first:text.index(",", first)]
    assert first < end and len(value) > 3 and value[-2].isdigit()
    garbled_text = text[:first] + value[:-2] + "x" + value[-1] + text[first + len(value):]
    print(f"disable: the value {value} garbled as {value[:-2]}x{value[-1]}")
    garbled = copy_build(tmp_path / "garbled", written, garbled_text)
    with pytest.raises(disable.CheckError, match="garbled value"):
        disable.disable_tables(garbled / "cells" / "tt" / f"{CELL}.lib", CELL)
    plans, failed = disable.gather([CELL], corner, {}, garbled)
    assert not plans and "garbled value" in failed[0]

    short = copy_build(tmp_path / "short", written, text[:start] + text[end:])
    with pytest.raises(disable.CheckError, match="0 cell_fall tables"):
        disable.disable_tables(short / "cells" / "tt" / f"{CELL}.lib", CELL)

    missing = copy_build(tmp_path / "missing", written)
    with pytest.raises(disable.CheckError, match="not found"):
        disable.disable_tables(missing / "cells" / "tt" / f"{CELL}.lib", CELL)
    plans, failed = disable.gather([CELL], corner, {}, missing)
    assert not plans and "no written file" in failed[0]


def test_listed_cell_is_read_from_its_left_out_file(tmp_path, written, flow_lib, capsys):
    print("disable: a listed three-state cell is judged from build/left_out; without that file it fails, and so "
          "does an unlisted cell with no file in build/cells")
    corner = cfg.corner_by_name(cfg.load(), "tt")
    build = copy_build(tmp_path, written, flow_lib.read_text(), folder="left_out")
    shutil.copytree(written / "nominal", build / "nominal")
    plans, failed = disable.gather([CELL], corner, {CELL: ROW}, build)
    shown = capsys.readouterr().out
    print(shown)
    assert not failed and len(plans) == 4
    assert f"disable: {CELL} is left out of the library ({ROW}); judging the file this run wrote, {build}" in shown
    assert {plan["key"] for plan in plans} == {f"{CELL}/cell_rise/tt", f"{CELL}/cell_fall/tt"}

    # an unlisted cell is not looked for in build/left_out
    plans, failed = disable.gather([CELL], corner, {}, build)
    assert not plans and "no written file" in failed[0]

    # a logic result that does not say whether the cell has a three-state output
    logic_path = build / "logic" / f"{CELL}.json"
    data = json.loads(logic_path.read_text())
    logic_path.write_text(json.dumps({key: value for key, value in data.items() if key != "three_state"}))
    plans, failed = disable.gather([CELL], corner, {CELL: ROW}, build)
    assert not plans and "has no three_state entry" in failed[0]
    logic_path.write_text(json.dumps(data))

    # a listed cell that this run did not characterise
    (build / "left_out" / "tt" / f"{CELL}.lib").unlink()
    plans, failed = disable.gather([CELL], corner, {CELL: ROW}, build)
    assert not plans and len(failed) == 1 and "the run must characterise the cell" in failed[0]


def test_pending_rows(tmp_path):
    print("disable: listed disable misses of this corner are read from the pending list")
    path = tmp_path / "pending"
    path.write_text(f"own:disable:{CELL}/cell_fall/tt  3 ps over\nown:disable:{CELL}/cell_fall/ss  other corner\n")
    assert disable.pending_rows(path, "tt") == {f"{CELL}/cell_fall/tt": "3 ps over"}


def test_written_value_against_ngspice(tmp_path, written):
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    plans, failed = disable.gather([CELL], corner, {}, written)
    assert not failed
    plan = next(p for p in plans if p["table"] == "cell_rise" and p["point"] == "inner")
    prepared = kit.prepare(corner, config["library"]["cells"], extracted=config["library"]["extracted"])
    netlists, models = prepared["netlists"], prepared["models"][CELL]
    wave = tmp_path / "wave.txt"
    job, reading = disable.wave_job(plan, plan["states"][0], "w0", wave, netlists[CELL], models, corner, config)
    result = pool.run_jobs([job], workers=1, progress="disable test", use_cache=False)[0]
    found = disable.measure(result, "w0", wave, plan, reading)
    row = disable.judge(plan["table_value"] * plan["scales"]["time"], found["delay"], 5.0, 2.0)
    print(f"disable: {CELL} cell_rise at slew {plan['slew']:.5g} ns, load {plan['load']:.5g} pF: table "
          f"{plan['table_value'] * 1e3:.2f} ps, ngspice {found['delay'] / PS:.2f} ps, error "
          f"{row['error'] / PS:+.2f} ps within {row['bound'] / PS:.2f} ps")
    assert row["passed"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state(order):
    states = [{"when": "!A", "delay": 150e-12}, {"when": "A", "delay": 170e-12}]
    found = disable.slowest([states[i] for i in order])
    print(f"disable: side states in order {order} give {found / PS:.1f} ps")
    assert found == 170e-12
    with pytest.raises(disable.CheckError, match="no side state"):
        disable.slowest([])
