# Design path check tests

import copy
import json
import os
import shutil
from pathlib import Path

import pytest

from osocvgen import config as cfg
from osocvgen import kit, pool
from osocvgen.pending import PendingError, check_row
from osocvgen.qa import design_paths, paths

from row_files import changed_copy

CASES = Path(__file__).resolve().parent / "cases" / "design_paths"
GOOD = CASES / "good.toml"
HAND_LIBRARY = CASES.parent / "paths" / "hand.lib"
HAND_ROWS = CASES / "hand_pair.toml"
HAND_NETLIST = CASES / "hand_pair.v"
REPORT = CASES / "hand_pair_report.txt"
SUMMARY = CASES / "map_tt.json"
PENDING = CASES / "pending"
CORNER = cfg.corner_by_name(cfg.load(), "tt")
EBUFN_ROW = "osocvgen:liberty:sky130_fd_sc_hd__ebufn_2/tt/present"
HAND_CELLS = {
    "hand_inv": {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "supplies": ["VGND", "VNB", "VPB", "VPWR"],
                 "outputs": ["Y"]},
    "hand_nand2": {"ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                   "supplies": ["VGND", "VNB", "VPB", "VPWR"], "outputs": ["Y"]},
}
RAILS = {"0": "VGND", "1": "VPWR"}
ADDER_BITS = {**{f"{port}[{index}]": "input" for port in "ab" for index in range(4)}, "cin": "input",
              **{f"sum[{index}]": "output" for index in range(4)}, "cout": "output"}


def rows_file(tmp_path, old=None, new=None, text=None):
    return changed_copy(GOOD, tmp_path, old, new, text)


# path rows

def test_good_rows_are_read():
    rows = design_paths.read_rows(GOOD)
    print(f"design_paths: {[row['name'] for row in rows]} read from {GOOD.name}")
    assert [row["design"] for row in rows] == ["adder4", "bus_driver"]
    assert rows[0]["held"]["b[0]"] == 1 and rows[0]["held"]["cin"] == 0 and rows[1]["to"] == "bus[0]"
    design_paths.check_row(rows[0], ADDER_BITS)


def test_configured_rows_are_read():
    rows = design_paths.read_rows()
    print(f"design_paths: the configuration lists {[row['name'] for row in rows]}")
    assert {row["name"] for row in rows} >= {"adder4_a0_cout", "adder4_a0_sum3", "adder4_cin_cout",
                                             "adder4_cin_sum3"}
    for row in rows:
        if row["design"] == "adder4":
            design_paths.check_row(row, ADDER_BITS)


@pytest.mark.parametrize("old,new,message", [
    ('name = "adder4_a0_cout"', 'name = "adder4_a0_cout', "is not TOML"),
    ('sense = "positive"\nheld = {"a[1]"', 'held = {"a[1]"', "misses keys \\['sense'\\]"),
    ('sense = "positive"\nheld = {"a[1]"', 'sense = "positive"\nwhen = "x"\nheld = {"a[1]"',
     "unknown keys \\['when'\\]"),
    ('name = "bus_driver_a0_bus0"', 'name = "adder4_a0_cout"', "listed twice"),
    ('"b[1]" = 0, "b[2]"', '"b[1]" = 2, "b[2]"', "must be 0 or 1, not 2"),
    ('"b[1]" = 0, "b[2]"', '"b[1]" = true, "b[2]"', "must be 0 or 1, not True"),
    ('sense = "positive"', 'sense = "inverting"', "sense must be one of"),
    ('design = "adder4"', 'design = "adder5"', "not a design in"),
    ('from = "a[0]"', 'from = "a(0)"', "not a port bit"),
    ('[[design_path]]', '[[design_paths]]', "must hold \\[\\[design_path\\]\\] rows and nothing else"),
])
def test_garbled_rows_fail(tmp_path, old, new, message):
    print(f"design_paths: a row file that fails with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.read_rows(rows_file(tmp_path, old, new))


@pytest.mark.parametrize("value", ["0.0", "-0.006", '"6f"', "true"])
def test_garbled_row_load_fails(tmp_path, value):
    print(f"design_paths: a row's set_load of {value} fails")
    path = rows_file(tmp_path, 'name = "adder4_a0_cout"\n', f'name = "adder4_a0_cout"\nset_load = {value}\n')
    with pytest.raises(design_paths.DesignPathError, match="set_load must be a positive number"):
        design_paths.read_rows(path)


def test_row_load_stands_in_for_the_constraints_load(tmp_path):
    rows = design_paths.read_rows(rows_file(tmp_path, 'name = "adder4_a0_cout"\n',
                                            'name = "adder4_a0_cout"\nset_load = 1\n'))
    constraints = {"input_transition": 0.04, "load": 0.006}
    loads = [design_paths.row_load(row, constraints) for row in rows]
    print(f"design_paths: row loads {loads}, the second row without set_load")
    assert [row["load"] for row in rows] == [1.0, None] and loads == [1.0, 0.006]


def test_missing_row_file_fails(tmp_path):
    print("design_paths: no row file, or an empty one, fails")
    with pytest.raises(design_paths.DesignPathError, match="not found"):
        design_paths.read_rows(tmp_path / "none.toml")
    with pytest.raises(design_paths.DesignPathError, match="nothing else"):
        design_paths.read_rows(rows_file(tmp_path, text="# no rows\n"))


@pytest.mark.parametrize("change,message", [
    (lambda held: held.pop("b[3]"), "missing \\['b\\[3\\]'\\]"),
    (lambda held: held.update({"a[4]": 1}), "not other inputs of the design \\['a\\[4\\]'\\]"),
    (lambda held: held.update({"a[0]": 1}), "not other inputs of the design \\['a\\[0\\]'\\]"),
    (lambda held: held.update({"cout": 0}), "not other inputs of the design \\['cout'\\]"),
])
def test_held_set_that_misses_or_adds_an_input_fails(change, message):
    row = copy.deepcopy(design_paths.read_rows(GOOD)[0])
    change(row["held"])
    print(f"design_paths: a held set that fails with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.check_row(row, ADDER_BITS)


def test_row_ends_that_are_not_the_right_ports_fail():
    row = design_paths.read_rows(GOOD)[0]
    print("design_paths: from an output, or to an input or an unknown bit, fails")
    for key, value, message in (("from", "cout", "is not an input bit"), ("to", "cin", "is not an output bit"),
                                ("to", "sum[4]", "is not an output bit")):
        with pytest.raises(design_paths.DesignPathError, match=message):
            design_paths.check_row(dict(row, **{key: value}), ADDER_BITS)


# constraints

def test_constraints_are_read():
    found = design_paths.read_constraints()
    print(f"design_paths: the design constraints give {found}")
    assert found == {"input_transition": 0.04, "load": 0.006}


@pytest.mark.parametrize("text,message", [
    ("set_input_transition 0.04 [all_inputs]\nset_load 0.006 [all_outputs]\nset_max_delay 1 -to [all_outputs]\n",
     "unexpected line"),
    ("set_input_transition 0.04 [all_inputs]\nset_load 0.006 [all_outputs]\nset_load 0.008 [all_outputs]\n",
     "given twice"),
    ("set_input_transition [all_inputs]\nset_load 0.006 [all_outputs]\n", "unexpected line"),
    ("set_input_transition 0.04 [all_inputs]\n", "gives no set_load"),
    ("set_input_transition 0.04 [all_outputs]\nset_load 0.006 [all_outputs]\n", "unexpected line"),
    ("set_input_transition fast [all_inputs]\nset_load 0.006 [all_outputs]\n", "not a number"),
    ("set_input_transition 0 [all_inputs]\nset_load 0.006 [all_outputs]\n", "not positive"),
])
def test_garbled_constraints_fail(tmp_path, text, message):
    path = tmp_path / "constraints.tcl"
    path.write_text("# Constraints\n\n" + text)
    print(f"design_paths: constraints that fail with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.read_constraints(path)
    with pytest.raises(design_paths.DesignPathError, match="not found"):
        design_paths.read_constraints(tmp_path / "none.tcl")


# gate

@pytest.mark.parametrize("sta,passed", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_gate_just_past_and_just_inside_the_bound(sta, passed):
    found = design_paths.compare({"max": sta, "min": 100.0}, 100.0)
    print(f"design_paths: OpenSTA max {sta} against ngspice 100 is {found['max']['error_pct']:+.3f} %, "
          f"{'pass' if found['max']['passed'] else 'miss'}")
    assert found["max"]["passed"] is passed and found["min"]["passed"]
    assert found["max"]["error_pct"] == pytest.approx(sta - 100.0, abs=1e-9)


def test_gate_judges_max_and_min_each():
    found = design_paths.compare({"max": 95.0, "min": 85.0}, 100.0)
    print(f"design_paths: max -5 % passes and min -15 % misses: {found}")
    assert found["max"]["passed"] and not found["min"]["passed"]
    with pytest.raises(paths.PathError, match="positive"):
        design_paths.compare({"max": 95.0, "min": 85.0}, 0.0)


@pytest.mark.parametrize("errors", [(-18.0, 9.0), (9.0, -18.0), (18.0, -9.0), (-9.0, 18.0)])
def test_worst_comparison_in_both_orders(errors):
    comparisons = [{"row": f"r{number}", "error_pct": error} for number, error in enumerate(errors)]
    found = design_paths.worst(comparisons)
    print(f"design_paths: the worst of {errors} is {found['error_pct']}")
    assert abs(found["error_pct"]) == 18.0
    with pytest.raises(design_paths.DesignPathError, match="no comparison"):
        design_paths.worst([])


@pytest.mark.parametrize("arrivals", [(1.2e-9, 0.9e-9), (0.9e-9, 1.2e-9)])
def test_stop_time_takes_the_later_arrival(arrivals):
    tstop, settle = design_paths.stop_time(60e-12, arrivals, 6e-15, 100e-12)
    print(f"design_paths: arrivals {arrivals} give a stop time of {tstop * 1e12:.1f} ps")
    expected = design_paths.SETTLE_ARRIVALS * 1.2e-9 + 4.0 * (100e-12 + 6e-15 * 20e3) + 120e-12
    assert settle == pytest.approx(expected) and tstop == pytest.approx(20e-12 + 60e-12 + expected)


# OpenSTA report

@pytest.fixture(scope="module")
def hand_rows():
    return design_paths.read_rows(HAND_ROWS, CASES)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_captured_report_is_read(hand_rows):
    found = design_paths.parse_sta(REPORT.read_text(), hand_rows)
    report = found["pair_a0_y1", "fall", "max"]
    print(f"design_paths: pair_a0_y1 fall max arrives at {report['arrival']} ns through "
          f"{[stage['from'] for stage in report['stages']]}")
    assert len(found) == 8
    assert report["arrival"] == 0.208516 and report["input_slew"] == 0.05
    assert [(stage["from"], stage["to"]) for stage in report["stages"]] == [("u1/A", "u1/Y"), ("u3/B", "u3/Y")]
    assert found["pair_a0_y0", "rise", "min"]["arrival"] == 0.194972


def test_live_report_is_read(hand_rows, tmp_path):
    listing = design_paths.write_sta_inputs(hand_rows, {"hand_pair": HAND_NETLIST}, tmp_path, HAND_LIBRARY,
                                            CASES / "constraints.tcl")
    found = design_paths.parse_sta(paths.run_sta(listing, design_paths.SCRIPT), hand_rows)
    captured = design_paths.parse_sta(REPORT.read_text(), hand_rows)
    print(f"design_paths: OpenSTA on the hand pair gives the captured arrivals for all {len(found)} reports")
    assert {key: value["arrival"] for key, value in found.items()} == \
        {key: value["arrival"] for key, value in captured.items()}


def test_row_load_moves_only_its_own_row(hand_rows, tmp_path):
    """OpenSTA with a row's own load: the constraints' value itself gives the captured arrivals, a larger one a
    later arrival of that row only, since the next row takes the constraints' load again."""
    captured = design_paths.parse_sta(REPORT.read_text(), hand_rows)
    constraints = design_paths.read_constraints(CASES / "constraints.tcl")
    found = {}
    for load in (constraints["load"], 4.0 * constraints["load"]):
        rows = copy.deepcopy(hand_rows)
        rows[0]["load"] = load
        listing = design_paths.write_sta_inputs(rows, {"hand_pair": HAND_NETLIST}, tmp_path, HAND_LIBRARY,
                                                CASES / "constraints.tcl")
        found[load] = design_paths.parse_sta(paths.run_sta(listing, design_paths.SCRIPT), rows)
        print(f"design_paths: pair_a0_y0 at {load} pF on every output arrives at "
              f"{found[load]['pair_a0_y0', 'rise', 'max']['arrival']} ns", flush=True)
    same, heavier = found[constraints["load"]], found[4.0 * constraints["load"]]
    assert {key: value["arrival"] for key, value in same.items()} == \
        {key: value["arrival"] for key, value in captured.items()}
    for key, value in heavier.items():
        if key[0] == "pair_a0_y0":
            assert value["arrival"] > captured[key]["arrival"]
        else:
            assert value["arrival"] == captured[key]["arrival"]


def drop_section(text, marker):
    start = text.index(marker)
    end = text.index("OSOC-", start + len(marker))
    return text[:start] + text[end:]


@pytest.mark.parametrize("change,message", [
    (lambda t: garble(t, "data arrival time", "data arrival"), "unparsed line"),
    (lambda t: garble(t, "(hand_nand2)", "(hand_nand2) x"), "unparsed line"),
    (lambda t: "Warning: hand.lib line 1, unknown attribute\n" + t, "unexpected line"),
    (lambda t: drop_section(t, "OSOC-DESIGN-PATH pair_a0_y1 fall min"), "no min report for pair_a0_y1 \\(fall"),
    (lambda t: garble(t, "OSOC-DESIGN-PATH pair_a0_y0 rise min", "OSOC-DESIGN-PATH pair_a0_y0 rise typ"),
     "garbled marker"),
    (lambda t: garble(t, "OSOC-DESIGN-PATH pair_a0_y0 rise min", "OSOC-DESIGN-PATH other rise min"),
     "not in the list"),
    (lambda t: t.replace("OSOC-END", ""), "stopped before the end"),
    (lambda t: "", "stopped before the end"),
    (lambda t: garble(t, "0.194972 ^ y[0] (out)", "0.194972 v y[0] (out)"),
     "ends at y\\[0\\] \\(out\\) fall, not at output y\\[0\\] rise"),
    (lambda t: garble(t, "0.000000 ^ a[0] (in)", "0.000000 v a[0] (in)"),
     "starts at a\\[0\\] \\(in\\) fall"),
    (lambda t: garble(t, "Path Type: min", "Path Type: max"), "path type max"),
    (lambda t: garble(t, "   0.194972   data arrival time", "   0.194973   data arrival time"),
     "is not the arrival"),
    (lambda t: garble(t, "Endpoint: y[0] (output port)", "Endpoint: y[1] (output port)"), "unexpected"),
])
def test_missing_or_garbled_report_fails(hand_rows, change, message):
    print(f"design_paths: a changed OpenSTA report fails with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.parse_sta(change(REPORT.read_text()), hand_rows)


def test_wrong_sense_fails_on_the_end_edge(hand_rows):
    rows = copy.deepcopy(hand_rows)
    rows[0]["sense"] = "negative"
    print("design_paths: a row whose sense is wrong fails on the report's end edge")
    with pytest.raises(design_paths.DesignPathError,
                       match="ends at y\\[0\\] \\(out\\) rise, not at output y\\[0\\] fall"):
        design_paths.parse_sta(REPORT.read_text(), rows)


def test_missing_script_fails(hand_rows, tmp_path):
    listing = design_paths.write_sta_inputs(hand_rows, {"hand_pair": HAND_NETLIST}, tmp_path, HAND_LIBRARY)
    print("design_paths: no OpenSTA script fails")
    with pytest.raises(paths.PathError, match="not found"):
        paths.run_sta(listing, tmp_path / "none.tcl")


# Yosys JSON to SPICE

def hand_module():
    return design_paths.read_module(CASES / "builder.json", "hand_json")


def test_json_netlist_gives_the_expected_instances():
    found = design_paths.design_netlist(hand_module(), "hand_json", HAND_CELLS, RAILS)
    print("design_paths: " + "; ".join(found["instances"]))
    assert found["instances"] == ["x1 a_0 VGND VNB VPB VPWR z hand_inv",
                                  "x2 z VPWR VGND VNB VPB VPWR y_0 hand_nand2"]
    assert found["inputs"] == {"a[0]": "a_0", "a[1]": "a_1", "b": "b"}
    assert found["outputs"] == {"y[0]": "y_0", "y[1]": "VGND", "z": "z"}


def test_open_cell_output_gets_a_node_of_its_own():
    module = hand_module()
    module["cells"]["$abc$10$auto$inv"]["connections"].pop("Y")
    module["cells"]["$abc$11$auto$nand"]["connections"]["A"] = [2]
    found = design_paths.design_netlist(module, "hand_json", HAND_CELLS, RAILS)
    print(f"design_paths: an open output: {found['instances'][0]}")
    assert found["instances"][0] == "x1 a_0 VGND VNB VPB VPWR x1_open_Y hand_inv"


@pytest.mark.parametrize("change,message", [
    (lambda m: m["cells"]["$abc$11$auto$nand"]["connections"].pop("B"), "leaves input B of hand_nand2 open"),
    (lambda m: m["cells"]["$abc$11$auto$nand"]["connections"].update(C=[4]), "connects \\['C'\\]"),
    (lambda m: m["cells"]["$abc$11$auto$nand"].update(type="hand_nor2"), "hand_nor2, which the library"),
    (lambda m: m["cells"]["$abc$11$auto$nand"]["connections"].update(B=["x"]), "is 'x', not a net"),
    (lambda m: m["cells"]["$abc$11$auto$nand"]["connections"].update(B=[3, 4]), "is not one bit"),
    (lambda m: m["ports"].update(B={"direction": "input", "bits": [7]}), "clashes with port bit b"),
    (lambda m: m["ports"].update(vpwr={"direction": "input", "bits": [7]}), "clashes with supply VPWR"),
    (lambda m: m["ports"].update(q={"direction": "inout", "bits": [7]}), "not a plain input or output"),
    (lambda m: m["ports"]["b"].update(bits=["1"]), "is '1', not a net"),
])
def test_json_netlist_that_cannot_be_wired_fails(change, message):
    module = hand_module()
    change(module)
    print(f"design_paths: a JSON netlist that fails with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.design_netlist(module, "hand_json", HAND_CELLS, RAILS)


def test_descending_and_ascending_buses_are_labelled_by_index():
    module = {"ports": {"d": {"direction": "input", "bits": [2, 3, 4], "offset": 1},
                        "u": {"direction": "output", "bits": [5, 6], "upto": 1}}, "cells": {}}
    found = design_paths.port_bits(module, "buses")
    print(f"design_paths: {found}")
    assert found == [("d[1]", "input", 2), ("d[2]", "input", 3), ("d[3]", "input", 4),
                     ("u[1]", "output", 5), ("u[0]", "output", 6)]


def test_missing_or_garbled_json_fails(tmp_path):
    print("design_paths: a missing file, a garbled file or a missing module fails")
    with pytest.raises(design_paths.DesignPathError, match="no readable module"):
        design_paths.read_module(tmp_path / "none.json", "hand_json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "builder.json").read_text()[:-20])
    with pytest.raises(design_paths.DesignPathError, match="no readable module"):
        design_paths.read_module(garbled, "hand_json")
    with pytest.raises(design_paths.DesignPathError, match="no readable module"):
        design_paths.read_module(CASES / "builder.json", "other")


def test_missing_or_stale_mapping_names_the_make_target(tmp_path):
    print("design_paths: a design that is not mapped, or mapped before the library was written, fails")
    with pytest.raises(design_paths.DesignPathError, match="not found; run make map first"):
        design_paths.mapped_files("adder4", tmp_path)
    for suffix in (".v", ".json"):
        (tmp_path / f"adder4{suffix}").write_text("mapped\n")
    library = tmp_path / "library.lib"
    library.write_text("written after the map\n")
    with pytest.raises(design_paths.DesignPathError, match="older than library.lib; run make map again"):
        design_paths.mapped_files("adder4", tmp_path, library)


# designs that the map step did not map

def summary_folder(tmp_path, text=None):
    """A map folder whose summary is the case, or text, written after the library."""
    library = tmp_path / "library.lib"
    library.write_text("written before the map\n")
    folder = tmp_path / "map"
    folder.mkdir()
    if text is None:
        shutil.copy(SUMMARY, folder / "map_tt.json")
    else:
        (folder / "map_tt.json").write_text(text)
    return library, folder


def test_row_of_a_design_that_is_not_mapped_is_not_timed(tmp_path, capsys):
    library, folder = summary_folder(tmp_path)
    not_mapped = design_paths.not_mapped_designs(CORNER, library, folder, PENDING)
    assert not_mapped == {"bus_driver": {"sky130_fd_sc_hd__ebufn_2": EBUFN_ROW}}
    timed, not_timed = design_paths.timed_rows(design_paths.read_rows(GOOD), not_mapped)
    printed = capsys.readouterr().out
    print(f"design_paths: timed {[row['name'] for row in timed]}, not timed {not_timed}")
    assert [row["name"] for row in timed] == ["adder4_a0_cout"]
    assert [item["row"] for item in not_timed] == ["bus_driver_a0_bus0"]
    assert printed == (f"design_paths: bus_driver_a0_bus0 not timed: bus_driver is not mapped while "
                       f"sky130_fd_sc_hd__ebufn_2 is left out of the library ({EBUFN_ROW})\n")


def test_every_row_not_timed_fails():
    rows = [row for row in design_paths.read_rows(GOOD) if row["design"] == "bus_driver"]
    print("design_paths: the only row's design is not mapped")
    with pytest.raises(design_paths.DesignPathError, match="no row is timed, 1 rows are not: bus_driver_a0_bus0"):
        design_paths.timed_rows(rows, {"bus_driver": {"sky130_fd_sc_hd__ebufn_2": EBUFN_ROW}})


def garbled_summaries():
    data = json.loads(SUMMARY.read_text())
    record = "osocvgen__tt_025C_1v80/bus_driver"
    empty = copy.deepcopy(data)
    empty["results"][record]["left_out"] = {}
    mixed = copy.deepcopy(data)
    mixed["results"][record]["cells"] = {}
    unnamed = copy.deepcopy(data)
    unnamed["results"]["bus_driver"] = unnamed["results"].pop(record)
    return [(SUMMARY.read_text()[:-30], "no readable map summary"),
            (json.dumps({"tools": data["tools"]}), "no readable map summary"),
            (json.dumps({"results": ["bus_driver"]}), "no readable map summary"),
            (json.dumps(empty), "garbled record of cells left out"),
            (json.dumps(mixed), "garbled record of cells left out"),
            (json.dumps(unnamed), "is not named LIBRARY/DESIGN")]


@pytest.mark.parametrize("text,message", garbled_summaries())
def test_garbled_summary_fails(tmp_path, text, message):
    library, folder = summary_folder(tmp_path, text)
    print(f"design_paths: a map summary that fails with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.not_mapped_designs(CORNER, library, folder, PENDING)


def test_missing_stale_or_unlisted_summary_fails(tmp_path):
    library, folder = summary_folder(tmp_path)
    print("design_paths: a map summary that names a row no longer listed, is older than the library or is missing")
    other = tmp_path / "pending"
    other.write_text("plan:other  not built\n")
    with pytest.raises(design_paths.DesignPathError, match="no longer lists; run make map again"):
        design_paths.not_mapped_designs(CORNER, library, folder, other)
    written = library.stat().st_mtime
    os.utime(folder / "map_tt.json", (written - 1.0, written - 1.0))
    with pytest.raises(design_paths.DesignPathError, match="older than library.lib; run make map again"):
        design_paths.not_mapped_designs(CORNER, library, folder, PENDING)
    (folder / "map_tt.json").unlink()
    with pytest.raises(design_paths.DesignPathError, match="no readable map summary"):
        design_paths.not_mapped_designs(CORNER, library, folder, PENDING)


# ngspice

PLAN = {"start_volts": 1.8, "final_volts": 0.0}
HEADER = {"time_scale": 1e-9}


@pytest.mark.parametrize("change,message", [
    (lambda r: r["design"].pop("delay"), "no measure"),
    (lambda r: r.pop("design"), "no measure"),
    (lambda r: r["design"].update(start=1.7), "starts at 1.700 V"),
    (lambda r: r["design"].update(settle=0.05), "did not settle"),
    (lambda r: r["design"].update(delay=-1e-12), "not positive"),
])
def test_deck_result_that_is_missing_or_wrong_fails(change, message):
    result = {"design": {"delay": 1.1e-9, "start": 1.79, "settle": 0.01}}
    assert design_paths.spice_delay("deck", result, PLAN, HEADER, 1.8) == pytest.approx(1.1)
    change(result)
    print(f"design_paths: a deck result that fails with '{message}'")
    with pytest.raises(design_paths.DesignPathError, match=message):
        design_paths.spice_delay("deck", result, PLAN, HEADER, 1.8)


def test_design_deck_equals_the_chain_deck():
    """The hand-written three-instance design against the same chain timed by the path check's deck."""
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    cells = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand2_1"]
    netlists = {cell: cfg.ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    assert all(path.exists() for path in netlists.values()), "run make lib first"
    assert paths.merged_library(corner).exists(), "run make lib first"
    prepared = {"liberty": kit.read_kit_liberty(corner, config["library"]["cells"]),
                "netlists": {cell: str(path) for cell, path in netlists.items()}, "models": {},
                "section": corner.process, "kit_dir": str(kit.KIT_DIR)}
    header = prepared["liberty"]["header"]
    module = design_paths.read_module(CASES / "trio.json", "trio")
    row = {"name": "trio_data_out", "design": "trio", "from": "data", "to": "out", "sense": "negative",
           "held": {"b": 1}, "load": None}
    constraints = {"input_transition": 40e-12 / header["time_scale"], "load": 6e-15 / header["cap_scale"]}
    inverter = {"cell": cells[0], "input": "A", "output": "Y", "sides": {}}
    chain = {"name": "trio", "input_slew_ps": 40.0, "load_ff": 6.0,
             "stages": [inverter, {"cell": cells[1], "input": "A", "output": "Y", "sides": {"B": 1}}, inverter]}

    jobs, plans = [], []
    for edge in paths.EDGES:
        job, plan = design_paths.design_job(row, edge, module, prepared, corner, config, constraints, header,
                                            [0.3e-9 / header["time_scale"]] * 2)
        jobs.append(job)
        plans.append(plan)
        job, plan = paths.path_job(chain, edge, prepared, corner, config)
        jobs.append(job)
        plans.append(plan)
    print("design_paths: one design deck and one chain deck for each edge", flush=True)
    results = pool.run_jobs(jobs, workers=2, progress="design_paths test")
    to_ps = header["time_scale"] / 1e-12
    for number, edge in enumerate(paths.EDGES):
        design = design_paths.spice_delay(jobs[2 * number].name, results[2 * number], plans[2 * number], header,
                                          corner.vdd)
        chained = paths.spice_figures(jobs[2 * number + 1].name, results[2 * number + 1], plans[2 * number + 1],
                                      header, corner.vdd)["delay"]
        difference = (design - chained) / chained * 100.0
        print(f"design_paths: {edge} input, design deck {design * to_ps:.3f} ps, chain deck {chained * to_ps:.3f} ps, "
              f"{difference:+.3f} %")
        assert abs(difference) <= 0.5


def test_pending_list_refuses_a_design_path_row():
    print("design_paths: an own:design_paths row cannot stand on the pending list")
    with pytest.raises(PendingError, match="accuracy gate"):
        check_row("own:design_paths:adder4_a0_cout/fall/max/tt  18 % over")
