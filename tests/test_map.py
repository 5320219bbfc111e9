# Mapping, SDF and read-back tests

import copy
import re
import shutil
from collections import Counter
from decimal import Decimal
from pathlib import Path
from string import Template

import pytest

from osocvgen import config as cfg
from osocvgen import dcalc, map_summary
from osocvgen import map as mapping
from osocvgen.qa import views_agree as views

CASES = Path(__file__).resolve().parent / "cases" / "map"
VIEWS = CASES.parent / "views"
DESIGNS = cfg.ROOT / "designs"
LIBRARY = cfg.ROOT / "build" / "lib" / f"{cfg.corner_by_name(cfg.load(), 'tt').lib_name}.lib"
READBACK = Template((CASES / "readback.txt").read_text())
EBUFN = "sky130_fd_sc_hd__ebufn_2"
ASIDE = cfg.ROOT / "build" / "left_out" / "tt" / f"{EBUFN}.lib"

# equal arrivals in ns, as the read-back case starts
ARRIVALS = {"max_y": "0.164792", "max_z": "0.068207", "min_y": "0.114115", "min_z": "0.059163"}
EQUAL = {"time_unit": "1ns", **{f"{key}_{tag}": value for key, value in ARRIVALS.items()
                                for tag in ("before", "after")}}


def readback_text(**changes):
    return READBACK.substitute({**EQUAL, **changes})


def corner_library(tmp_path, source):
    """A library folder that holds source under the tt corner's library name."""
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(source, folder / LIBRARY.name)
    return folder


def run_step(tmp_path, designs, source, models=CASES / "models", pending=mapping.PENDING):
    failures = mapping.run("tt", designs=designs, lib_dir=corner_library(tmp_path, source),
                           map_dir=tmp_path / "map", sdf_dir=tmp_path / "sdf", models_dir=models, pending=pending)
    print(f"map step failures: {failures}", flush=True)
    return failures


# mapping onto the built library

@pytest.fixture(scope="module")
def three_state_library(tmp_path_factory):
    """The built library, with ebufn_2 put back from build/left_out where the pending list leaves it out."""
    if EBUFN in mapping.library_cells(LIBRARY):
        return LIBRARY
    assert ASIDE.exists(), f"{ASIDE} is missing; make lib writes it before the tests"
    cell = re.search(rf"^  /\* begin cell {EBUFN} \*/$.*^  /\* end cell {EBUFN} \*/$", ASIDE.read_text(),
                     re.M | re.S)
    assert cell, f"{ASIDE} holds no cell {EBUFN}"
    path = tmp_path_factory.mktemp("three_state") / LIBRARY.name
    path.write_text(LIBRARY.read_text().rstrip()[:-1] + cell.group() + "\n}\n")
    print(f"three-state tests on {path}, the built library and {ASIDE.name}", flush=True)
    return path


def test_adder_maps_onto_the_built_library_and_reads_back(tmp_path):
    assert LIBRARY.exists(), f"{LIBRARY} is missing; make lib writes it before the tests"

    # map the adder and simulate it
    cells = mapping.map_design("adder4", DESIGNS / "adder4.v", LIBRARY, tmp_path)
    print(f"adder4 maps to {dict(cells)}", flush=True)
    assert cells and set(cells) <= mapping.library_cells(LIBRARY)
    assert sum(cells.values()) > 4
    assert mapping.simulate("adder4", DESIGNS / "adder4.v", tmp_path, cfg.ROOT / "build" / "verilog", cells) == 512

    # write the SDF and read it back
    sdf = tmp_path / "adder4.sdf"
    mapping.write_sdf("adder4", LIBRARY, tmp_path / "adder4.v", sdf)
    figures = mapping.judge_readback(mapping.read_back("adder4", LIBRARY, tmp_path / "adder4.v", sdf))
    for delay, path in figures["paths"].items():
        print(f"adder4 {delay}: {path['unannotated_ps']} ps before, {path['annotated_ps']} ps after", flush=True)
    assert figures["passed"]
    assert figures["paths"]["max"]["unannotated_ps"] > figures["paths"]["min"]["unannotated_ps"] > 0
    assert figures["annotation"]["counts"]["cell arcs"][2] == 0


def test_every_cell_arc_of_the_bus_driver_is_annotated(tmp_path, three_state_library):
    library = three_state_library
    mapping.map_design("bus_driver", DESIGNS / "bus_driver.v", library, tmp_path)
    sdf = tmp_path / "bus_driver.sdf"
    mapping.write_sdf("bus_driver", library, tmp_path / "bus_driver.v", sdf)
    figures = mapping.judge_readback(mapping.read_back("bus_driver", library, tmp_path / "bus_driver.v", sdf))
    print(f"bus_driver cell arcs {figures['annotation']['counts']['cell arcs']}, not annotated: "
          f"{figures['annotation']['unannotated']}", flush=True)
    assert figures["annotation"]["unannotated"] == []
    assert figures["annotation"]["counts"]["cell arcs"] == (48, 48, 0)


def test_slower_disable_delays_fail_the_bus_driver_read_back(tmp_path, three_state_library):
    # the worst max path runs from enable through an ebufn_2 TE_B->Z disable arc
    library = three_state_library
    mapping.map_design("bus_driver", DESIGNS / "bus_driver.v", library, tmp_path)
    sdf = tmp_path / "bus_driver.sdf"
    mapping.write_sdf("bus_driver", library, tmp_path / "bus_driver.v", sdf)

    # add 1 ps to 0Z and 1Z alone
    def slower(match):
        values = match.group(2).split(" ")
        for slot in (2, 4):
            values[slot] = re.sub(r"\d+\.\d{6}", lambda number: f"{float(number.group()) + 0.001:.6f}", values[slot])
        return match.group(1) + " ".join(values) + ")"
    text = sdf.read_text()
    changed = re.sub(r"(\(IOPATH TE_B Z )(.*)\)$", slower, text, flags=re.M)
    assert changed.count("IOPATH TE_B Z") == 4 and changed != text
    sdf.write_text(changed)
    figures = mapping.judge_readback(mapping.read_back("bus_driver", library, tmp_path / "bus_driver.v", sdf))
    path = figures["paths"]["max"]
    print(f"bus_driver max with slower disable delays: {path['start']} to {path['end']}, difference "
          f"{path['difference_ps']} ps", flush=True)
    assert not figures["passed"]
    assert path["difference_ps"] == pytest.approx(1, abs=0.002)


def test_missing_library_fails(tmp_path):
    corner = cfg.corner_by_name(cfg.load(), "tt")
    with pytest.raises(mapping.MapError, match="missing"):
        mapping.corner_libraries(corner, tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MapError, match="yosys is not on PATH"):
        mapping.map_design("mux4", DESIGNS / "mux4.v", CASES / "tiny_gates.lib", tmp_path)


# mapping failures

def test_abc_failure_fails_the_step(tmp_path):
    failures = run_step(tmp_path, [DESIGNS / "adder4.v"], CASES / "tiny_tristate.lib")
    assert len(failures) == 1
    assert failures[0].startswith("adder4: Yosys failed")
    assert "ABC" in failures[0]
    assert not (tmp_path / "map" / "adder4.v").exists()


def test_failed_mapping_leaves_no_earlier_sdf(tmp_path):
    stale = tmp_path / "sdf" / "adder4.sdf"
    stale.parent.mkdir()
    stale.write_text('(DELAYFILE\n (DESIGN "adder4")\n)\n')
    assert run_step(tmp_path, [DESIGNS / "adder4.v"], CASES / "tiny_tristate.lib")
    assert not stale.exists()


def test_cell_not_in_the_library_fails_the_step(tmp_path):
    # the three-state map places ebufn_2, which the tiny library does not hold and no row lists
    failures = run_step(tmp_path, [DESIGNS / "bus_driver.v", DESIGNS / "mux4.v"], CASES / "tiny_gates.lib",
                        pending=pending_file(tmp_path, "plan:other  not built\n"))
    assert len(failures) == 1
    assert failures[0].startswith("bus_driver: cells not in the library: sky130_fd_sc_hd__ebufn_2")
    assert (tmp_path / "sdf" / "mux4.sdf").exists()


def test_design_that_maps_to_nothing_fails_the_step(tmp_path):
    failures = run_step(tmp_path, [CASES / "wires.v"], CASES / "tiny_gates.lib")
    assert len(failures) == 1
    assert "wires: maps to no cell at all" in failures[0]


def test_netlist_judge():
    library = {"tiny_inv", "tiny_nand2"}
    assert mapping.netlist_failures("d", Counter({"tiny_inv": 2, "tiny_nand2": 1}), library) == []
    internal = mapping.netlist_failures("d", Counter({"tiny_inv": 2, "$_XOR_": 1}), library)
    foreign = mapping.netlist_failures("d", Counter({"tiny_inv": 2, "nokit_inv": 1}), library)
    print(f"netlist judge: {internal} {foreign}", flush=True)
    assert internal == ["d: Yosys internal cells left: $_XOR_"]
    assert foreign == ["d: cells not in the library: nokit_inv"]
    assert mapping.netlist_failures("d", Counter(), library) != []


def test_yosys_log_judge():
    assert mapping.yosys_failures(0, "ABC: Warning: The network is combinational\n") == []
    assert mapping.yosys_failures(0, "ERROR: Abc failed with status B.\n") != []
    assert mapping.yosys_failures(0, "ABC: Error: Current library is not available.\n") != []
    assert mapping.yosys_failures(1, "") == ["Yosys exited with 1"]


def test_garbled_netlist_json_fails(tmp_path):
    path = tmp_path / "d.json"
    path.write_text('{"modules": {"d": {"cells": ')
    with pytest.raises(mapping.MapError, match="no readable netlist"):
        mapping.mapped_cells(path, "d")
    path.write_text('{"modules": {"other": {"cells": {}}}}')
    with pytest.raises(mapping.MapError, match="no readable netlist"):
        mapping.mapped_cells(path, "d")


# every input vector

def test_mapped_netlist_that_differs_from_the_design_fails(tmp_path):
    failures = run_step(tmp_path, [DESIGNS / "mux4.v"], CASES / "tiny_gates.lib", CASES / "wrong_models")
    assert len(failures) == 1
    assert "mux4: the mapped netlist differs from the design in" in failures[0]


def test_missing_cell_model_fails(tmp_path):
    failures = run_step(tmp_path, [DESIGNS / "mux4.v"], CASES / "tiny_gates.lib", tmp_path)
    assert len(failures) == 1
    assert "mux4: no Verilog model tiny_" in failures[0]


def test_testbench_limits():
    text, vectors = mapping.testbench("d", [("a", "input", 16), ("y", "output", 1)])
    assert vectors == 65536 and ".a(vector[15:0])" in text and ".y(found[0])" in text
    with pytest.raises(mapping.MapError, match="17 input bits"):
        mapping.testbench("d", [("a", "input", 16), ("b", "input", 1), ("y", "output", 1)])
    with pytest.raises(mapping.MapError, match="no output"):
        mapping.testbench("d", [("a", "input", 2)])
    with pytest.raises(mapping.MapError, match="no input"):
        mapping.testbench("d", [("y", "output", 2)])


def test_port_that_is_not_plain_fails(tmp_path):
    path = tmp_path / "d.json"
    path.write_text('{"modules": {"d": {"ports": {"a": {"direction": "inout", "bits": [2]}}}}}')
    with pytest.raises(mapping.MapError, match="not plain inputs or outputs"):
        mapping.design_ports(path, "d")


# SDF writing and reading

def test_sdf_run_that_fails_to_link_fails(tmp_path):
    netlist = tmp_path / "d.v"
    netlist.write_text("module d(a, y);\n  input a;\n  output y;\n\n  nokit_inv u1 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(mapping.MapError, match="write_sdf exited"):
        mapping.write_sdf("d", CASES / "tiny_gates.lib", netlist, tmp_path / "d.sdf")


def test_sdf_one_picosecond_slow_fails_the_read_back(tmp_path):
    library = CASES / "tiny_gates.lib"
    mapping.map_design("mux4", DESIGNS / "mux4.v", library, tmp_path)
    sdf = tmp_path / "mux4.sdf"
    mapping.write_sdf("mux4", library, tmp_path / "mux4.v", sdf)
    assert mapping.judge_readback(mapping.read_back("mux4", library, tmp_path / "mux4.v", sdf))["passed"]

    # add 1 ps to every IOPATH value
    def slower(line):
        return re.sub(r"\d+\.\d{6}", lambda number: f"{float(number.group()) + 0.001:.6f}", line)
    text = sdf.read_text()
    sdf.write_text("\n".join(slower(line) if "IOPATH" in line else line for line in text.splitlines()) + "\n")
    assert sdf.read_text() != text
    figures = mapping.judge_readback(mapping.read_back("mux4", library, tmp_path / "mux4.v", sdf))
    for delay, path in figures["paths"].items():
        print(f"mux4 {delay} with a slower SDF: difference {path['difference_ps']} ps", flush=True)
    assert not figures["passed"]
    assert figures["paths"]["max"]["difference_ps"] >= 1


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(mapping.MapError, match="is missing"):
        mapping.read_back("mux4", CASES / "tiny_gates.lib", tmp_path / "mux4.v", tmp_path / "mux4.sdf")


def test_garbled_sdf_fails(tmp_path):
    mapping.map_design("mux4", DESIGNS / "mux4.v", CASES / "tiny_gates.lib", tmp_path)
    sdf = tmp_path / "mux4.sdf"
    sdf.write_text('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "mux4"\n')
    with pytest.raises(mapping.MapError, match="read-back exited"):
        mapping.read_back("mux4", CASES / "tiny_gates.lib", tmp_path / "mux4.v", sdf)


# three-state IOPATHs

TWO_VALUE_PATH = "(IOPATH TE_B Z (0.499244::0.499244) (0.507366::0.507366))"
SIX_VALUE_PATH = ("(IOPATH TE_B Z (0.499244::0.499244) (0.507366::0.507366) (0.531704::0.531704) "
                  "(0.499244::0.499244) (0.539820::0.539820) (0.507366::0.507366))")
CONDITIONAL_PATH = "(IOPATH A Z (0.626028::0.634107) (0.648455::0.651693)))"


@pytest.fixture(scope="module")
def tiny_case():
    print("map: reading the tiny case library and its delay calculation", flush=True)
    pairs = mapping.three_state_pairs(VIEWS / "tiny_views.lib")
    return pairs, mapping.calculated_delays(dcalc.read_dcalc(VIEWS / "tiny.dcalc"), pairs)


def complete(tiny_case, text=None, change=None):
    pairs, delays = tiny_case
    delays = copy.deepcopy(delays)
    if change:
        change(delays[("u_ebuf", "TE_B", "Z")])
    text = (CASES / "tiny_two_value.sdf").read_text() if text is None else text
    return mapping.complete_three_state(text, pairs, delays, "tiny")


def without_date(text):
    return re.sub(r'\(DATE "[^"]*"\)', "(DATE)", text)


def test_three_state_iopath_completed_as_the_views_case(tiny_case):
    assert tiny_case[0] == {"tiny_ebuf": {("TE_B", "Z")}}
    text = complete(tiny_case)
    print(f"map: {next(line.strip() for line in text.splitlines() if 'IOPATH TE_B' in line)}", flush=True)
    assert without_date(text) == without_date((VIEWS / "tiny.sdf").read_text())
    assert SIX_VALUE_PATH in text and TWO_VALUE_PATH not in text
    assert text.count("//") == 1
    assert text.index(" // osocvgen completed") > text.index("(TIMESCALE 1ns)")


def test_conditional_iopath_of_the_output_is_left_alone(tiny_case):
    before = (CASES / "tiny_two_value.sdf").read_text().splitlines()
    after = complete(tiny_case).splitlines()
    changed = [(old, new) for old, new in zip(before, after[:12] + after[13:]) if old != new]
    print(f"map: changed lines {changed}", flush=True)
    assert len(after) == len(before) + 1
    assert [old.strip() for old, _ in changed] == [TWO_VALUE_PATH]
    assert any(line.strip() == CONDITIONAL_PATH for line in after)


@pytest.mark.parametrize("low, high", [("0.600000400", "0.500000500"), ("0.500000500", "0.600000400")])
def test_unequal_min_and_max_keep_their_order(tiny_case, low, high):
    def change(delays):
        delays[("min", "0Z")], delays[("max", "0Z")] = Decimal(low), Decimal(high)
        delays[("min", "1Z")], delays[("max", "1Z")] = Decimal(high), Decimal(low)
    text = complete(tiny_case, change=change)
    rounded = {"0.600000400": "0.600000", "0.500000500": "0.500001"}
    expected = f"({rounded[low]}::{rounded[high]})"
    swapped = f"({rounded[high]}::{rounded[low]})"
    print(f"map: 0Z {expected}, 1Z {swapped}", flush=True)
    assert f"(0.507366::0.507366) {expected} (0.499244::0.499244) {swapped} (0.507366" in text


@pytest.mark.parametrize("calculated, written", [("0.531704499", "0.531704"), ("0.531704500", "0.531705")])
def test_disable_delay_rounded_once_half_up(tiny_case, calculated, written):
    def change(delays):
        delays[("max", "0Z")] = Decimal(calculated)
    text = complete(tiny_case, change=change)
    assert f"(0.531704::{written}) (0.499244::0.499244)" in text


@pytest.mark.parametrize("calculated, passes", [
    ("0.499244500", True), ("0.499244501", False), ("0.499243500", True), ("0.499243499", False)])
def test_enable_delay_against_the_calculation(tiny_case, calculated, passes):
    def change(delays):
        delays[("max", "Z1")] = Decimal(calculated)
    if passes:
        assert SIX_VALUE_PATH in complete(tiny_case, change=change)
    else:
        with pytest.raises(mapping.MapError, match="write_sdf gives Z1 max 0.499244"):
            complete(tiny_case, change=change)


@pytest.mark.parametrize("slot", [("min", "0Z"), ("max", "1Z"), ("max", "Z0")])
def test_disable_arc_without_calculated_delay_fails(tiny_case, slot):
    with pytest.raises(mapping.MapError, match=f"gives no {slot[1]} {slot[0]} delay"):
        complete(tiny_case, change=lambda delays: delays.pop(slot))


def test_instance_without_calculation_fails(tiny_case):
    pairs, _ = tiny_case
    with pytest.raises(mapping.MapError, match="gives no 0Z min, 1Z min"):
        mapping.complete_three_state((CASES / "tiny_two_value.sdf").read_text(), pairs, {}, "tiny")


def test_calculation_without_iopath_fails(tiny_case):
    text = (CASES / "tiny_two_value.sdf").read_text().replace("    " + TWO_VALUE_PATH + "\n", "")
    with pytest.raises(mapping.MapError, match=r"not at all \[\('u_ebuf', 'TE_B', 'Z'\)\]"):
        complete(tiny_case, text)


def test_iopath_twice_fails(tiny_case):
    text = (CASES / "tiny_two_value.sdf").read_text().replace(TWO_VALUE_PATH, TWO_VALUE_PATH + "\n    "
                                                               + TWO_VALUE_PATH)
    with pytest.raises(mapping.MapError, match="written twice"):
        complete(tiny_case, text)


@pytest.mark.parametrize("path", [
    SIX_VALUE_PATH,
    "(IOPATH TE_B Z (0.499244::0.499244))",
    "(IOPATH TE_B Z (0.499244::0.499244) (0.507366::0.507366) (0.507366::0.507366))",
    "(IOPATH TE_B Z (0.499244:0.499244:0.499244) (0.507366::0.507366))",
])
def test_iopath_not_in_the_two_value_form_fails(tiny_case, path):
    text = (CASES / "tiny_two_value.sdf").read_text().replace(TWO_VALUE_PATH, path)
    with pytest.raises(mapping.MapError, match="is not in OpenSTA's two-value form"):
        complete(tiny_case, text)


def test_comment_in_the_written_sdf_fails(tiny_case):
    with pytest.raises(mapping.MapError, match="is a comment"):
        complete(tiny_case, (VIEWS / "tiny.sdf").read_text())


@pytest.mark.parametrize("text", ["0.5317", "0.53170430e0", "0.5317043070", "nan"])
def test_calculated_delay_without_nine_decimals_fails(tiny_case, text):
    pairs, _ = tiny_case
    blocks = dcalc.read_dcalc(VIEWS / "tiny.dcalc")
    arc = next(arc for block in blocks if block["role"] == "tristate disable" for arc in block["arcs"])
    arc["delay_table"]["delay"] = (0.5317043, text)
    with pytest.raises(mapping.MapError, match="nine decimals"):
        mapping.calculated_delays(blocks, pairs)


def test_disable_arc_of_an_enable_role_fails(tiny_case):
    pairs, _ = tiny_case
    blocks = dcalc.read_dcalc(VIEWS / "tiny.dcalc")
    block = next(block for block in blocks if block["role"] == "tristate enable")
    block["arcs"][0]["to_edge"] = "0Z"
    with pytest.raises(mapping.MapError, match="unexpected tristate enable arc"):
        mapping.calculated_delays(blocks, pairs)


@pytest.mark.parametrize("change", [
    ("timing_type : three_state_enable;", "timing_type : combinational;"),
    ("timing_type : three_state_disable;", "timing_type : three_state_disable;\n        when : \"A\";"),
])
def test_disable_group_without_one_enable_group_fails(tmp_path, change):
    text = (VIEWS / "tiny_views.lib").read_text()
    assert change[0] in text
    library = tmp_path / "tiny_views.lib"
    library.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(mapping.MapError, match="needs exactly one enable and one disable group"):
        mapping.three_state_pairs(library)


def test_unequal_min_and_max_agree_with_the_views(tmp_path):
    library, netlist, sdf = CASES / "tiny_minmax.lib", CASES / "minmax.v", tmp_path / "minmax.sdf"
    mapping.write_sdf("minmax", library, netlist, sdf)
    line = next(line for line in sdf.read_text().splitlines() if "IOPATH TE_B" in line)
    values = [pair.split("::") for pair in re.findall(r"\(([-\d.:]+)\)", line)]
    print(f"map: {line.strip()}", flush=True)
    assert float(values[2][0]) < float(values[2][1]) and float(values[4][0]) > float(values[4][1])

    # the views check and the read-back take both orders
    name, cells = dcalc.read_library(library)
    blocks = dcalc.read_dcalc(dcalc.run_dcalc("minmax", netlist, library, tmp_path / "check.dcalc"))
    result = views.compare_design("minmax", views.read_sdf(sdf), views.read_instances(netlist), blocks, name, cells)
    print(f"map: views {result['entries']} values, failures {result['failures']}", flush=True)
    assert result["failures"] == [] and result["entries"] == 20
    figures = mapping.judge_readback(mapping.read_back("minmax", library, netlist, sdf))
    assert figures["passed"] and figures["annotation"]["counts"]["cell arcs"] == (5, 5, 0)


def test_failed_completion_leaves_no_sdf(tmp_path):
    library = tmp_path / "tiny_views.lib"
    library.write_text((VIEWS / "tiny_views.lib").read_text().replace("timing_type : three_state_enable;",
                                                                      "timing_type : combinational;", 1))
    sdf = tmp_path / "tiny.sdf"
    with pytest.raises(mapping.MapError, match="needs exactly one enable"):
        mapping.write_sdf("tiny", library, VIEWS / "tiny.v", sdf)
    assert not sdf.exists()


# read-back judge

def test_equal_arrivals_pass():
    figures = mapping.judge_readback(readback_text())
    assert figures["passed"]
    assert figures["outputs"] == 2
    assert figures["paths"]["max"]["unannotated_ps"] == Decimal("164.792")
    assert (figures["paths"]["max"]["end"], figures["paths"]["min"]["end"]) == ("y", "z")
    assert figures["annotation"]["unannotated"] == []


@pytest.mark.parametrize("counts, listed", [
    ("6           5           1", " delay              u4/TE_B -> u4/Z \n"),
    ("6           4           2", " delay              u4/TE_B -> u4/Z \n delay              u4/TE_B -> u4/Z \n"),
    ("6           5           1", ""),
    ("6           6           0", " delay              u4/TE_B -> u4/Z \n"),
])
def test_cell_arc_left_unannotated_fails(counts, listed):
    text = readback_text().replace("cell arcs                             6           6           0",
                                   f"cell arcs                             {counts}")
    text = text.replace("Unannotated Arcs\n", "Unannotated Arcs\n" + listed)
    with pytest.raises(mapping.MapError, match=r"annotates \d of 6 cell arcs"):
        mapping.judge_readback(text)


@pytest.mark.parametrize("key", sorted(ARRIVALS))
@pytest.mark.parametrize("after, passed", [
    ("0.1647920", True),    # equal
    ("0.1648920", True),    # annotated 0.1 ps above
    ("0.1648921", False),   # 0.1001 ps above
    ("0.1646920", True),    # annotated 0.1 ps below
    ("0.1646919", False),   # 0.1001 ps below
])
def test_arrival_bound(key, after, passed):
    figures = mapping.judge_readback(readback_text(**{f"{key}_before": "0.1647920", f"{key}_after": after}))
    path = figures["paths"][key[:3]]
    print(f"{key}: largest difference {path['largest_difference_ps']} ps at {path['largest_output']}, "
          f"passed {path['passed']}", flush=True)
    assert after == "0.1647920" or path["largest_output"] == key[-1]
    assert path["passed"] is passed
    assert figures["passed"] is passed


@pytest.mark.parametrize("delay, y, z, end", [
    ("max", "0.164792", "0.068207", "y"),
    ("max", "0.068207", "0.164792", "z"),
    ("min", "0.114115", "0.059163", "z"),
    ("min", "0.059163", "0.114115", "y"),
])
def test_worst_path_in_both_orders(delay, y, z, end):
    figures = mapping.judge_readback(readback_text(**{f"{delay}_y_before": y, f"{delay}_y_after": y,
                                                      f"{delay}_z_before": z, f"{delay}_z_after": z}))
    path = figures["paths"][delay]
    assert (path["end"], path["annotated_end"]) == (end, end)
    assert path["unannotated_ps"] == Decimal(y if end == "y" else z) * 1000


def test_arrival_bound_in_picoseconds():
    assert mapping.judge_readback(readback_text(time_unit="1ps", max_y_before="164.7920",
                                                max_y_after="164.8920"))["passed"]
    assert not mapping.judge_readback(readback_text(time_unit="1ps", max_y_before="164.7920",
                                                    max_y_after="164.8921"))["passed"]


def annotated_section(text, delay):
    start = text.index(f"osocvgen: begin annotated {delay}\n")
    end = text.index(f"osocvgen: end annotated {delay}\n")
    return start, end


def test_missing_output_path_fails():
    text = readback_text()
    start, end = annotated_section(text, "max")
    second = text.index("Startpoint: b", start)
    with pytest.raises(mapping.MapError, match="reports 1 paths for 2 outputs"):
        mapping.judge_readback(text[:second] + text[end:])


def test_output_count_that_differs_fails():
    text = readback_text().replace("osocvgen: begin outputs\n2\n", "osocvgen: begin outputs\n3\n")
    with pytest.raises(mapping.MapError, match="2 paths for 3 outputs"):
        mapping.judge_readback(text)


def test_other_endpoint_after_read_sdf_fails():
    text = readback_text()
    start, end = annotated_section(text, "min")
    with pytest.raises(mapping.MapError, match="endpoints differ"):
        mapping.judge_readback(text[:start] + text[start:end].replace("Endpoint: z", "Endpoint: w") + text[end:])


def test_endpoint_reported_twice_fails():
    text = readback_text()
    start, end = annotated_section(text, "min")
    with pytest.raises(mapping.MapError, match="twice"):
        mapping.judge_readback(text[:start] + text[start:end].replace("Endpoint: z", "Endpoint: y") + text[end:])


@pytest.mark.parametrize("before, after", [
    ("osocvgen: end units\n", "osocvgen: end units\nWarning: sdf_readback.tcl line 12, unknown pin\n"),
    ("Path Type: min\n\n", "Path Type: min\nWarning: path delay adjusted\n"),
    ("osocvgen: begin read_sdf\n", "osocvgen: begin read_sdf\nWarning: mux4.sdf line 20, instance _9_ not found.\n"),
    ("Unannotated Arcs\n", "Unannotated Arcs\nError: annotation lost\n"),
])
def test_unexpected_line_fails(before, after):
    text = readback_text()
    assert before in text
    with pytest.raises(mapping.MapError, match="line"):
        mapping.judge_readback(text.replace(before, after, 1))


@pytest.mark.parametrize("section", mapping.SECTIONS)
def test_missing_section_fails(section):
    text = readback_text()
    start = text.index(f"osocvgen: begin {section}\n")
    end = text.index(f"osocvgen: end {section}\n") + len(f"osocvgen: end {section}\n")
    with pytest.raises(mapping.MapError, match="missing"):
        mapping.judge_readback(text[:start] + text[end:])


@pytest.mark.parametrize("before, after", [
    ("0.164792   data arrival time", "0.16479z   data arrival time"),
    ("osocvgen: begin outputs\n2\n", "osocvgen: begin outputs\ntwo\n"),
    ("0.073412    0.073412 v u1/Y", "0.073412    0.073412 x u1/Y"),
    ("Path Type: max", "Path Type: maximum"),
    ("cell arcs                             6           6           0", "cell arcs  6  6  zero"),
    (" time 1ns", " time"),
    ("(Path is unconstrained)", "(Path is constrained)"),
])
def test_garbled_line_fails(before, after):
    text = readback_text()
    assert before in text
    with pytest.raises(mapping.MapError):
        mapping.judge_readback(text.replace(before, after, 1))


def test_report_of_the_other_delay_fails():
    text = readback_text()
    start, end = annotated_section(text, "min")
    with pytest.raises(mapping.MapError, match="reports a max path"):
        mapping.judge_readback(text[:start] + text[start:].replace("Path Type: min", "Path Type: max", 1))


def test_sdf_that_annotates_nothing_fails():
    text = readback_text().replace("cell arcs                             6           6           0",
                                   "cell arcs                             6           0           6")
    with pytest.raises(mapping.MapError, match="annotates none"):
        mapping.judge_readback(text)


def test_empty_log_fails():
    with pytest.raises(mapping.MapError, match="missing"):
        mapping.judge_readback("")


# command line

def test_every_library_of_the_corner_is_mapped(tmp_path):
    folder = corner_library(tmp_path, CASES / "tiny_gates.lib")
    shutil.copy(CASES / "tiny_gates.lib", folder / "osocvgen__tt_other.lib")
    failures = mapping.run("tt", designs=[DESIGNS / "mux4.v"], lib_dir=folder, map_dir=tmp_path / "map",
                           sdf_dir=tmp_path / "sdf", models_dir=CASES / "models")
    assert failures == []
    assert (tmp_path / "sdf" / "mux4.sdf").exists()
    assert (tmp_path / "sdf" / "osocvgen__tt_other" / "mux4.sdf").exists()


def test_command_exits_non_zero_and_names_the_design(monkeypatch, capsys):
    monkeypatch.setattr(mapping, "run", lambda *args: ["adder4: maps to no cell at all (library x.lib)"])
    assert mapping.main(["--corner", "tt"]) == 1
    assert "map: error: adder4: maps to no cell" in capsys.readouterr().err
    monkeypatch.setattr(mapping, "run", lambda *args: [])
    assert mapping.main(["--corner", "tt"]) == 0


def test_command_fails_when_the_step_cannot_run(monkeypatch, capsys):
    def missing(*args):
        raise mapping.MapError("the library of corner tt (build/lib/x.lib) is missing; run make lib first")
    monkeypatch.setattr(mapping, "run", missing)
    assert mapping.main(["--corner", "tt"]) == 1
    assert "is missing" in capsys.readouterr().err


# designs that need a cell left out of the library

EBUFN_ROW = "osocvgen:liberty:sky130_fd_sc_hd__ebufn_2/tt/present"


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_mapping_onto_a_listed_cell_is_not_mapped(tmp_path):
    # leave stale files of an earlier mapping
    for stale in (tmp_path / "map" / "bus_driver.v", tmp_path / "map" / "bus_driver.json",
                  tmp_path / "sdf" / "bus_driver.sdf"):
        stale.parent.mkdir(exist_ok=True)
        stale.write_text("earlier mapping\n")

    # the three-state map places ebufn_2, which the tiny library does not hold and the row lists
    pending = pending_file(tmp_path, f"{EBUFN_ROW}  a three-state cell left out\n")
    failures = run_step(tmp_path, [DESIGNS / "bus_driver.v", DESIGNS / "mux4.v"], CASES / "tiny_gates.lib",
                        pending=pending)
    assert failures == []
    assert not any((tmp_path / folder / f"bus_driver{suffix}").exists()
                   for folder, suffix in (("map", ".v"), ("map", ".json"), ("sdf", ".sdf")))
    assert (tmp_path / "sdf" / "mux4.sdf").exists()

    # the summary records the row, and the reader gives it back
    found = map_summary.read_not_mapped(tmp_path / "map" / "map_tt.json", LIBRARY.stem, pending, "tt")
    print(f"not mapped by the summary: {found}", flush=True)
    assert found == {"bus_driver": {"sky130_fd_sc_hd__ebufn_2": EBUFN_ROW}}


def test_listed_cell_beside_an_unlisted_foreign_cell_fails(tmp_path):
    # the design keeps a blackbox tiny_xor2 and maps its three-state buffer onto ebufn_2
    pending = pending_file(tmp_path, f"{EBUFN_ROW}  a three-state cell left out\n")
    failures = run_step(tmp_path, [CASES / "left_out_bus.v"], CASES / "tiny_gates.lib", pending=pending)
    assert len(failures) == 1
    assert failures[0].startswith("left_out_bus: cells not in the library: sky130_fd_sc_hd__ebufn_2, tiny_xor2")


@pytest.mark.parametrize("cells,left_out", [
    (Counter({"tiny_inv": 2, "sky130_fd_sc_hd__ebufn_2": 1}), True),
    (Counter({"tiny_inv": 2}), False),
    (Counter(), False),
    (Counter({"$_NOT_": 1, "sky130_fd_sc_hd__ebufn_2": 1}), False),
    (Counter({"tiny_xor2": 1, "sky130_fd_sc_hd__ebufn_2": 1}), False),
])
def test_left_out_rule(cells, left_out):
    library = mapping.library_cells(CASES / "tiny_gates.lib")
    listed = {"sky130_fd_sc_hd__ebufn_2": EBUFN_ROW}
    print(f"cells {dict(cells)}: {'left out' if left_out else 'mapped or failed'}", flush=True)
    if left_out:
        with pytest.raises(mapping.LeftOut) as found:
            mapping.check_left_out(cells, library, listed)
        assert found.value.rows == listed
    else:
        mapping.check_left_out(cells, library, listed)


def test_summary_row_that_the_list_no_longer_holds_fails(tmp_path):
    summary = tmp_path / "map_tt.json"
    summary.write_text('{"results": {"lib/bus_driver": {"left_out": {"sky130_fd_sc_hd__ebufn_2": "%s"}}}}'
                       % EBUFN_ROW)
    print("a summary whose left-out row is no longer listed", flush=True)
    with pytest.raises(map_summary.SummaryError, match="no longer lists; run make map again"):
        map_summary.read_not_mapped(summary, "lib", pending_file(tmp_path, "plan:other  not built\n"), "tt")

def test_instantiated_cells_are_the_modules_a_design_does_not_define():
    found = mapping.instantiated_cells(DESIGNS / "cell_chain.v")
    print(f"cell_chain instantiates {found}", flush=True)
    assert len(found) == 8 and all(name.startswith("sky130_fd_sc_hd__") for name in found)
    assert mapping.instantiated_cells(DESIGNS / "adder4.v") == []


@pytest.mark.parametrize("listed", [True, False])
def test_design_with_a_cell_left_out_of_the_library(tmp_path, listed):
    pending = tmp_path / "pending"
    row = "osocvgen:liberty:tiny_xor2/tt/present  a made-up cell left out\n"
    pending.write_text(row if listed else "plan:other  not built\n")
    library = corner_library(tmp_path, CASES / "tiny_gates.lib")
    failures = mapping.run("tt", designs=[CASES / "left_out.v"], lib_dir=library, map_dir=tmp_path / "map",
                           sdf_dir=tmp_path / "sdf", models_dir=CASES / "models", pending=pending)
    print(f"left_out with the cell {'listed' if listed else 'not listed'}: failures {failures}", flush=True)
    if listed:
        assert failures == []
        assert not (tmp_path / "map" / "left_out.v").exists()
    else:
        assert len(failures) == 1 and "tiny_xor2" in failures[0] and "does not list" in failures[0]


def test_garbled_pending_file_fails_a_design_with_a_left_out_cell(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("osocvgen:liberty:tiny_xor2/tt/present\n")
    print("left_out with a pending row that has no reason", flush=True)
    with pytest.raises(mapping.MapError, match="garbled row"):
        mapping.run("tt", designs=[CASES / "left_out.v"], lib_dir=corner_library(tmp_path, CASES / "tiny_gates.lib"),
                    map_dir=tmp_path / "map", sdf_dir=tmp_path / "sdf", models_dir=CASES / "models", pending=pending)


def test_missing_pending_file_fails_a_design_with_a_left_out_cell(tmp_path):
    with pytest.raises(mapping.MapError, match="not found"):
        mapping.run("tt", designs=[CASES / "left_out.v"], lib_dir=corner_library(tmp_path, CASES / "tiny_gates.lib"),
                    map_dir=tmp_path / "map", sdf_dir=tmp_path / "sdf", models_dir=CASES / "models",
                    pending=tmp_path / "no_pending")
