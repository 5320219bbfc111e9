# Path check tests

import copy
import re
import tomllib
from pathlib import Path

import pytest

from osocvgen import config as cfg
from osocvgen import kit, pool
from osocvgen.qa import path_list, paths

CASES = Path(__file__).resolve().parent / "cases" / "paths"
HAND = CASES / "hand.lib"
HEADER = {"time_scale": 1e-9, "cap_scale": 1e-12, "slew_derate_from_library": 1.0}
INV, NAND = "hand_inv", "hand_nand2"
INV_STAGE = {"cell": INV, "input": "A", "output": "Y", "sides": {}}
NAND_A = {"cell": NAND, "input": "A", "output": "Y", "sides": {"B": 1}}
NAND_B = {"cell": NAND, "input": "B", "output": "Y", "sides": {"A": 1}}
LOGIC = {INV: {("A", "Y", (), "combinational")},
         NAND: {("A", "Y", (("B", 1),), "combinational"), ("B", "Y", (("A", 1),), "combinational")}}

# the hand library's grid, the inverter's tables and the NAND's pin capacitance, as hand.lib writes them
SLEWS = [0.01, 0.05, 0.2, 0.8]
LOADS = [0.001, 0.005, 0.02, 0.08]
INV_TABLES = {
    "cell_rise": [[0.021, 0.043, 0.112, 0.385], [0.034, 0.058, 0.131, 0.407], [0.071, 0.102, 0.183, 0.466],
                  [0.168, 0.214, 0.317, 0.629]],
    "cell_fall": [[0.013, 0.027, 0.071, 0.246], [0.024, 0.039, 0.086, 0.263], [0.052, 0.073, 0.127, 0.311],
                  [0.121, 0.156, 0.232, 0.452]],
    "rise_transition": [[0.018, 0.049, 0.151, 0.562], [0.027, 0.057, 0.158, 0.568], [0.061, 0.089, 0.183, 0.589],
                        [0.173, 0.201, 0.289, 0.671]],
    "fall_transition": [[0.011, 0.031, 0.097, 0.361], [0.019, 0.038, 0.103, 0.366], [0.044, 0.063, 0.124, 0.384],
                        [0.127, 0.146, 0.207, 0.458]],
}
NAND_A_TABLES = {
    "cell_rise": [[0.026, 0.052, 0.138, 0.471], [0.041, 0.069, 0.157, 0.494], [0.085, 0.121, 0.214, 0.553],
                  [0.197, 0.251, 0.366, 0.719]],
    "cell_fall": [[0.019, 0.036, 0.094, 0.322], [0.031, 0.049, 0.109, 0.341], [0.066, 0.089, 0.153, 0.392],
                  [0.148, 0.187, 0.271, 0.527]],
    "rise_transition": [[0.022, 0.061, 0.189, 0.702], [0.031, 0.069, 0.196, 0.709], [0.069, 0.103, 0.224, 0.731],
                        [0.192, 0.228, 0.332, 0.818]],
}
NAND_A_CAP = {"rise": 0.0031, "fall": 0.0026}
INV_A_CAP = {"rise": 0.0042, "fall": 0.0035}
# six decimals in ns, and the rounding of a printed slew or load through a table slope below 3
ROUNDING = 2e-6


def hand_lookup(table, x, y):
    """Bilinear interpolation on the hand grid, written out apart from the product's lookup."""
    i = max(0, min(len(SLEWS) - 2, sum(1 for s in SLEWS if s <= x) - 1))
    j = max(0, min(len(LOADS) - 2, sum(1 for c in LOADS if c <= y) - 1))
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low = table[i][j] + v * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + v * (table[i + 1][j + 1] - table[i + 1][j])
    return low + u * (high - low)


def chain(name, slew_ps, load_ff, stages):
    return {"name": name, "input_slew_ps": slew_ps, "load_ff": load_ff, "stages": copy.deepcopy(stages)}


def full_list():
    return [chain("c1", 20.0, 50.0, [INV_STAGE, NAND_A, INV_STAGE]),
            chain("c2", 100.0, 10.0, [NAND_B, INV_STAGE, NAND_A]),
            chain("c3", 500.0, 2.0, [INV_STAGE, INV_STAGE, INV_STAGE])]


@pytest.fixture(scope="module")
def hand_groups():
    return paths.read_groups(HAND, [INV, NAND])


@pytest.fixture(scope="module")
def hand_sta(tmp_path_factory):
    """OpenSTA's reports, through tcl/paths.tcl, of a two-stage path on the hand library and of one whose
    first stage has a constant side input."""
    folder = tmp_path_factory.mktemp("sta")
    listed = [chain("two", 500.0, 50.0, [INV_STAGE, NAND_A]), chain("merge", 30.0, 50.0, [NAND_A, INV_STAGE])]
    listing = paths.write_sta_inputs(listed, folder, HAND, HEADER)
    text = paths.run_sta(listing)
    return listed, text


# merged library

def test_missing_merged_library_fails(tmp_path):
    print("paths: no merged library, or a pin capacitance asked of one that is missing, fails")
    with pytest.raises(paths.PathError, match="not found; run make lib first"):
        paths.read_groups(tmp_path / "osocvgen__tt_025C_1v80.lib", [INV])
    with pytest.raises(paths.PathError, match="not found"):
        paths.written_pin_caps(INV, tmp_path / "osocvgen__tt_025C_1v80.lib")


def test_cell_missing_from_the_merged_library_fails(tmp_path):
    print("paths: a configured cell that the merged library does not hold fails")
    with pytest.raises(paths.PathError, match="holds 0 cells named hand_nor2"):
        paths.read_groups(HAND, [INV, "hand_nor2"])
    with pytest.raises(paths.PathError, match="holds 0 cells named hand_nor2"):
        paths.written_pin_caps("hand_nor2", HAND)
    garbled = tmp_path / "hand.lib"
    garbled.write_text(HAND.read_text().replace('cell ("hand_nand2") {', 'cell ("hand_nand2") {{', 1))
    with pytest.raises(paths.PathError, match="parser failed"):
        paths.read_groups(garbled, [INV])


def test_written_pin_capacitance_comes_from_the_merged_library():
    found = paths.written_pin_caps(NAND, HAND)
    print(f"paths: {NAND} A from the merged library, {found['A']}")
    assert found["A"] == {edge: pytest.approx(value * 1e-12, rel=1e-12) for edge, value in NAND_A_CAP.items()}


def test_every_cell_of_the_library_is_read_from_the_merged_library():
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    library = paths.merged_library(corner)
    assert library == cfg.ROOT / "build" / "lib" / f"{corner.lib_name}.lib"
    assert library.exists(), "run make lib first"
    cells, left_out = paths.library_cells(config, corner.name)
    groups = paths.read_groups(library, cells)
    print(f"paths: {len(groups)} of {len(config['library']['cells'])} configured cells read from {library.name}, "
          f"{sorted(left_out)} left out")
    assert sorted(groups) == sorted(cells) and all(groups[cell]["groups"] for cell in cells)
    assert sorted([*cells, *left_out]) == sorted(config["library"]["cells"])


# cells left out of the library

LEFT_OUT_ROW = f"osocvgen:liberty:{NAND}/tt/present"


def pending_file(folder, *rows):
    path = folder / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_listed_cell_is_skipped_and_named_with_its_row(tmp_path, capsys):
    pending = pending_file(tmp_path, f"{LEFT_OUT_ROW}  left out: a test row",
                           "osocvgen:liberty:hand_inv/ss/present  left out at another corner")
    cells, left_out = paths.library_cells(configured([]), "tt", pending)
    printed = capsys.readouterr().out
    print(printed, end="")
    assert cells == [INV] and left_out == {NAND: LEFT_OUT_ROW}
    assert f"skip {NAND}, left out of the library by {LEFT_OUT_ROW}" in printed


def test_listed_cell_in_a_chain_fails(tmp_path):
    pending = pending_file(tmp_path, f"{LEFT_OUT_ROW}  left out: a test row")
    _, left_out = paths.library_cells(configured([]), "tt", pending)
    print("paths: a chain whose middle stage is a listed cell fails, naming the chain, the stage and the row")
    with pytest.raises(paths.PathError, match=f"path c1 stage 2: {NAND} is left out of the library by {LEFT_OUT_ROW}"):
        paths.read_paths(configured([entry()]), left_out)
    assert len(paths.read_paths(configured([entry()]))) == 1


def test_coverage_over_the_remaining_cells_passes(tmp_path):
    pending = pending_file(tmp_path, f"{LEFT_OUT_ROW}  left out: a test row")
    cells, left_out = paths.library_cells(configured([]), "tt", pending)
    groups = paths.read_groups(HAND, cells)
    listed = [chain("c1", 20.0, 50.0, [INV_STAGE] * 3), chain("c2", 100.0, 10.0, [INV_STAGE] * 3),
              chain("c3", 500.0, 2.0, [INV_STAGE] * 3)]
    missing, notes = paths.coverage(listed, groups, {INV: LOGIC[INV]}, cells)
    print(f"paths: three inverter chains over {cells} miss {missing}")
    assert missing == [] and notes == []

    # the same chains leave the NAND uncovered once it is back in the library
    missing, _ = paths.coverage(listed, paths.read_groups(HAND, [INV, NAND]), LOGIC, [INV, NAND])
    assert f"{NAND} is never a middle stage" in missing


def test_unlisted_missing_cell_still_fails(tmp_path):
    pending = pending_file(tmp_path, f"{LEFT_OUT_ROW}  left out: a test row")
    config = {"library": {"cells": [INV, NAND, "hand_nor2"]}}
    cells, _ = paths.library_cells(config, "tt", pending)
    print(f"paths: {cells} remain, and hand_nor2 is missing from the library with no pending row")
    assert cells == [INV, "hand_nor2"]
    with pytest.raises(paths.PathError, match="holds 0 cells named hand_nor2"):
        paths.read_groups(HAND, cells)


@pytest.mark.parametrize("rows,message", [
    (None, "not found"),
    (["osocvgen:liberty:hand_nand2/tt/present"], "garbled row"),
    ([f"{LEFT_OUT_ROW}  one", f"{LEFT_OUT_ROW}  two"], "listed twice"),
])
def test_missing_or_garbled_pending_list_fails(tmp_path, rows, message):
    pending = tmp_path / "pending" if rows is None else pending_file(tmp_path, *rows)
    print(f"paths: a pending list that fails with '{message}'")
    with pytest.raises(paths.PathError, match=message):
        paths.library_cells(configured([]), "tt", pending)


# gate

@pytest.mark.parametrize("sta,passed", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_gate_just_past_and_just_inside_the_bound(sta, passed):
    error, verdict = paths.judge(sta, 100.0)
    print(f"paths: OpenSTA {sta} against ngspice 100 is {error:+.3f} %, {'pass' if verdict else 'miss'}")
    assert verdict is passed
    assert error == pytest.approx(sta - 100.0, abs=1e-9)


def test_gate_error_takes_ngspice_as_the_reference():
    print("paths: 120 against 100 is +20 %, 100 against 120 is -16.7 %")
    assert paths.judge(120.0, 100.0) == (pytest.approx(20.0), False)
    assert paths.judge(100.0, 120.0)[0] == pytest.approx(-100.0 / 6.0)


@pytest.mark.parametrize("sta,spice", [(100.0, 0.0), (100.0, -5.0), (0.0, 100.0)])
def test_gate_refuses_a_delay_that_is_not_positive(sta, spice):
    print(f"paths: OpenSTA {sta} against ngspice {spice} fails")
    with pytest.raises(paths.PathError, match="positive"):
        paths.judge(sta, spice)


# OpenSTA report

def test_hand_calculation_of_a_two_stage_path(hand_sta, hand_groups):
    listed, text = hand_sta
    reports = paths.parse_sta(text, listed)
    slew, load = 0.5, 0.05
    for edge in paths.EDGES:
        mid = paths.OTHER[edge]
        pin_cap = NAND_A_CAP[mid]
        first = hand_lookup(INV_TABLES[f"cell_{mid}"], slew, pin_cap)
        passed_slew = hand_lookup(INV_TABLES[f"{mid}_transition"], slew, pin_cap)
        second = hand_lookup(NAND_A_TABLES[f"cell_{edge}"], passed_slew, load)
        found = reports["two", edge]
        print(f"paths: {edge} input, by hand {first:.6f} + {second:.6f} = {first + second:.6f} ns, "
              f"OpenSTA {found['delay']:.6f} ns")
        assert found["stages"][0]["load"] == pytest.approx(pin_cap, abs=1e-9)
        assert found["stages"][1]["slew_in"] == pytest.approx(passed_slew, abs=ROUNDING)
        assert found["stages"][0]["delay"] == pytest.approx(first, abs=ROUNDING)
        assert found["delay"] == pytest.approx(first + second, abs=ROUNDING)

        # a swapped edge or a doubled stage is far outside the rounding
        swapped = hand_lookup(INV_TABLES[f"cell_{edge}"], slew, NAND_A_CAP[edge]) + second
        assert abs(found["delay"] - swapped) > 1000 * ROUNDING
        assert abs(found["delay"] - (2 * first + second)) > 1000 * ROUNDING
        paths.check_lookups(listed[0], edge, found, hand_groups)


def test_hand_path_lies_off_the_grid_in_both_axes():
    print("paths: the hand path's slews and loads lie off the grid, the input slew and final load in the last "
          "interval")
    assert paths.interval_class(SLEWS, 0.5) == "last" and paths.interval_class(LOADS, 0.05) == "last"
    for edge in paths.EDGES:
        cap = NAND_A_CAP[paths.OTHER[edge]]
        passed = hand_lookup(INV_TABLES[f"{paths.OTHER[edge]}_transition"], 0.5, cap)
        assert paths.interval_class(LOADS, cap) is not None and paths.interval_class(SLEWS, passed) is not None


def test_passed_slew_is_the_active_arcs_own(hand_sta):
    listed, text = hand_sta
    found = paths.parse_sta(text, listed)["merge", "fall"]
    own = hand_lookup(NAND_A_TABLES["rise_transition"], 0.03, INV_A_CAP["rise"])
    print(f"paths: nand2 A fall into the inverter, own rise transition {own:.6f} ns, "
          f"OpenSTA {found['stages'][0]['slew_out']:.6f} ns")
    assert found["stages"][0]["slew_out"] == pytest.approx(own, abs=ROUNDING)


def test_case_analysis_alone_passes_the_held_arcs_slew(hand_sta, tmp_path):
    # without the disabled side arcs, OpenSTA 3.1.0 passes on the B arc's larger slew
    listed, _ = hand_sta
    listing = paths.write_sta_inputs(listed, tmp_path, HAND, HEADER)
    text = listing.read_text()
    kept = re.sub(r" \{stage\d[^{}]*\}\}$", " {}}", text, flags=re.M)
    assert kept != text
    listing.write_text(kept)
    found = paths.parse_sta(paths.run_sta(listing), listed)["merge", "fall"]
    own = hand_lookup(NAND_A_TABLES["rise_transition"], 0.03, INV_A_CAP["rise"])
    print(f"paths: case analysis alone, own rise transition {own:.6f} ns, OpenSTA {found['stages'][0]['slew_out']:.6f} ns")
    assert found["stages"][0]["slew_out"] > own + 10 * ROUNDING


def test_lookup_check_catches_a_stage_delay_off_its_group(hand_sta, hand_groups):
    listed, text = hand_sta
    found = paths.parse_sta(text, listed)["two", "rise"]
    print("paths: a doubled stage delay and a swapped output edge are not the group's lookup")
    doubled = copy.deepcopy(found)
    doubled["stages"][1]["delay"] *= 2.0
    with pytest.raises(paths.PathError, match="stage 2"):
        paths.check_lookups(listed[0], "rise", doubled, hand_groups)
    swapped = copy.deepcopy(found)
    swapped["stages"][0]["out_edge"] = "rise"
    with pytest.raises(paths.PathError, match="stage 1"):
        paths.check_lookups(listed[0], "rise", swapped, hand_groups)


def garble(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("change,message", [
    (lambda t: garble(t, "OSOC-PATH two fall", "OSOC-PATH other fall"), "not in the list"),
    (lambda t: t[:t.index("OSOC-PATH merge")] + "OSOC-END\n", "no report for merge"),
    (lambda t: t.replace("OSOC-END", ""), "stopped before the end"),
    (lambda t: garble(t, "Path Type: max", "Path Type: max\nWarning: hand.lib line 1, unknown attribute"),
     "unparsed line"),
    (lambda t: garble(t, "data arrival time", "data arrival"), "unparsed line"),
    (lambda t: garble(t, "(hand_nand2)", "(hand_nand2) x"), "unparsed line"),
    (lambda t: "Error: cannot read hand.lib\n" + t, "unexpected line"),
    (lambda t: "", "stopped before the end"),
])
def test_missing_or_garbled_report_fails(hand_sta, change, message):
    listed, text = hand_sta
    print(f"paths: a changed OpenSTA report fails with '{message}'")
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(change(text), listed)


def test_report_through_another_pin_fails(hand_sta):
    listed, text = hand_sta
    other = copy.deepcopy(listed)
    other[0]["stages"][1] = dict(NAND_B, sides={"A": 1})
    print("paths: a report that runs through pin A where the list names pin B fails")
    with pytest.raises(paths.PathError, match="runs through"):
        paths.parse_sta(text, other)


def test_missing_tool_or_script_fails(tmp_path, monkeypatch):
    print("paths: no OpenSTA on PATH, or no script, fails")
    listing = paths.write_sta_inputs([chain("two", 500.0, 50.0, [INV_STAGE, NAND_A])], tmp_path, HAND, HEADER)
    with pytest.raises(paths.PathError, match="not found"):
        paths.run_sta(listing, tmp_path / "none.tcl")
    monkeypatch.setattr(paths.shutil, "which", lambda name: None)
    with pytest.raises(paths.PathError, match="not on PATH"):
        paths.run_sta(listing)


# coverage

def test_interval_classes_and_limits():
    print("paths: first, middle and last interval; a grid point or a value outside the index is in none")
    assert [paths.interval_class(SLEWS, v) for v in (0.0101, 0.1, 0.799)] == ["first", "middle", "last"]
    assert [paths.interval_class(SLEWS, v) for v in (0.0099, 0.01, 0.05, 0.8, 0.8001)] == [None] * 5


def test_full_list_covers_everything(hand_groups):
    missing, notes = paths.coverage(full_list(), hand_groups, LOGIC, [INV, NAND])
    print(f"paths: the full hand list misses {missing}")
    assert missing == [] and notes == []


def test_missing_middle_cell_fails(hand_groups):
    listed = full_list()
    listed[0]["stages"][1] = copy.deepcopy(INV_STAGE)
    listed[0]["stages"][0] = copy.deepcopy(NAND_A)
    missing, _ = paths.coverage(listed, hand_groups, LOGIC, [INV, NAND])
    print(f"paths: {missing}")
    assert missing == [f"{NAND} is never a middle stage"]


def test_missing_side_state_fails(hand_groups):
    listed = full_list()
    listed[1]["stages"][0] = copy.deepcopy(NAND_A)
    missing, _ = paths.coverage(listed, hand_groups, LOGIC, [INV, NAND])
    print(f"paths: {missing}")
    assert missing == [f"{NAND} B->Y when A is at no stage"]


@pytest.mark.parametrize("slew,ok", [(799.0, True), (800.0, False), (801.0, False), (150.0, False)])
def test_slew_must_reach_the_last_interval(hand_groups, slew, ok):
    listed = full_list()
    listed[2]["input_slew_ps"] = slew
    missing, _ = paths.coverage(listed, hand_groups, LOGIC, [INV, NAND])
    print(f"paths: input slew {slew} ps on the last-interval chain: {missing}")
    expected = [] if ok else ["no input slew lies in the last interval of the first stage's slew index"]
    assert missing == expected


@pytest.mark.parametrize("load,ok", [(1.01, True), (1.0, False), (0.99, False)])
def test_load_must_reach_the_first_interval(hand_groups, load, ok):
    listed = full_list()
    listed[2]["load_ff"] = load
    missing, _ = paths.coverage(listed, hand_groups, LOGIC, [INV, NAND])
    print(f"paths: final load {load} fF on the first-interval chain: {missing}")
    assert missing == ([] if ok else ["no final load lies in the first interval of the last stage's load index"])


def test_stage_state_that_no_group_allows_fails(hand_groups):
    listed = full_list()
    listed[0]["stages"][1]["sides"] = {"B": 0}
    print("paths: nand2 A with B low has no written timing group")
    with pytest.raises(paths.PathError, match="0 written timing groups"):
        paths.coverage(listed, hand_groups, LOGIC, [INV, NAND])


def test_when_state_without_a_logic_arc_fails(hand_groups):
    logic_states = copy.deepcopy(LOGIC)
    logic_states[NAND].discard(("B", "Y", (("A", 1),), "combinational"))
    print("paths: a when that allows a state the logic step has no arc for fails")
    with pytest.raises(paths.PathError, match="no arc for"):
        paths.coverage(full_list(), hand_groups, logic_states, [INV, NAND])


def test_when_states_of_a_merged_group():
    print("paths: a merged when allows each of its terms; a garbled when fails")
    assert paths.when_states("(!A1&A2&A3&C1) | (A1&!A2&A3&C1)") == [
        {"A1": 0, "A2": 1, "A3": 1, "C1": 1}, {"A1": 1, "A2": 0, "A3": 1, "C1": 1}]
    assert paths.when_states("") == [{}]
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.when_states("A1+B")


def configured(entries):
    return {"library": {"cells": [INV, NAND]}, "path": entries}


def entry(**changes):
    base = {"name": "c1", "input_slew_ps": 20.0, "load_ff": 5.0,
            "stages": [copy.deepcopy(INV_STAGE), copy.deepcopy(NAND_A), copy.deepcopy(INV_STAGE)]}
    base.update(changes)
    return base


@pytest.mark.parametrize("entries,message", [
    ([], "no \\[\\[path\\]\\]"),
    ([entry(stages=[INV_STAGE, NAND_A])], "must have 3 stages"),
    ([entry(), entry()], "listed twice"),
    ([entry(input_slew_ps=0.0)], "input_slew_ps must be a positive"),
    ([entry(load_ff="5")], "load_ff must be a positive"),
    ([entry(stages=[INV_STAGE, dict(NAND_A, cell="nokit_nand2"), INV_STAGE])], "not a configured cell"),
    ([entry(stages=[INV_STAGE, dict(NAND_A, sides={"B": 2}), INV_STAGE])], "0 or 1"),
    ([entry(stages=[INV_STAGE, {"cell": NAND, "input": "A"}, INV_STAGE])], "must name cell"),
    ([entry(extra=1)], "unknown keys"),
])
def test_garbled_chain_list_fails(entries, message):
    print(f"paths: a garbled chain list fails with '{message}'")
    with pytest.raises(paths.PathError, match=message):
        paths.read_paths(configured(entries))


def test_configured_list_is_read():
    config = cfg.load()
    _, left_out = paths.library_cells(config, "tt")
    listed = paths.read_paths(config, left_out)
    print(f"paths: the configuration lists {len(listed)} chains, none through {sorted(left_out)}")
    assert len(listed) >= 8 and all(len(path["stages"]) == 3 for path in listed)


def test_written_list_names_the_left_out_cells_and_reads_back():
    listed = [entry(name="c1"), entry(name="c2", input_slew_ps=100.0)]
    text = path_list.toml_text(listed, [NAND])
    print(text.splitlines()[3])
    assert f"# {NAND} is left out of the library (signoff/pending) and is at no stage." in text.splitlines()
    read = paths.read_paths(configured(tomllib.loads(text)["path"]))
    assert [path["name"] for path in read] == ["c1", "c2"] and read[1]["stages"] == listed[1]["stages"]


# ngspice measures

PLAN = {"out_dir": "fall", "final_volts": 0.0}
GOOD = {"path": {"delay": 3e-10, "d1": 1e-10, "s1": 4e-11, "d2": 1e-10, "s2": 5e-11, "d3": 1e-10, "s3": 6e-11,
                 "settle": 0.001}}


def test_spice_figures_in_library_units():
    found = paths.spice_figures("deck", GOOD, PLAN, HEADER, 1.8)
    print(f"paths: {found}")
    assert found["delay"] == pytest.approx(0.3) and found["stages"][2]["slew_out"] == pytest.approx(0.06)


@pytest.mark.parametrize("change,message", [
    (lambda r: r["path"].pop("d2"), "no measure"),
    (lambda r: r.pop("path"), "no measure"),
    (lambda r: r["path"].update(settle=0.2), "did not settle"),
    (lambda r: r["path"].update(d3=-1e-12), "not positive"),
])
def test_spice_result_that_is_missing_or_wrong_fails(change, message):
    result = copy.deepcopy(GOOD)
    change(result)
    print(f"paths: a deck result that fails with '{message}'")
    with pytest.raises(paths.PathError, match=message):
        paths.spice_figures("deck", result, PLAN, HEADER, 1.8)


def test_deck_whose_measure_failed_fails():
    """One real deck of a short chain with the NAND's side input tied low, so that no edge passes it."""
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    cells = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"]
    netlists = {cell: str(kit.KIT_DIR / "netlists" / f"{cell}.spice") for cell in cells}
    assert all(Path(path).exists() for path in netlists.values()), "run make lib first"
    prepared = {"liberty": kit.read_kit_liberty(corner, config["library"]["cells"]), "netlists": netlists,
                "models": {}, "section": corner.process, "kit_dir": str(kit.KIT_DIR)}
    buffer = {"cell": cells[0], "input": "A", "output": "X", "sides": {}}
    listed = chain("stuck", 20.0, 2.0, [buffer, {"cell": cells[1], "input": "A", "output": "Y", "sides": {"B": 1}},
                                        buffer])
    job, _ = paths.path_job(listed, "rise", prepared, corner, config)
    stuck = pool.Job(job.name + " stuck", garble(job.deck, "vside_s2_B s2_B 0 dc 1.8", "vside_s2_B s2_B 0 dc 0.0"),
                     job.includes, job.expect)
    print("paths: a real deck whose NAND never switches fails in the pool")
    with pytest.raises(pool.SimError) as failed:
        pool.run_jobs([stuck], workers=1, use_cache=False)
    print(f"paths: {failed.value}")
    assert "stuck" in str(failed.value)
