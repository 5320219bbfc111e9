# Views agree check tests

import copy
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from osocvgen import config as cfg
from osocvgen import dcalc
from osocvgen import map as mapping
from osocvgen.qa import views_agree as views
from osocvgen.writers import verilog

CASES = Path(__file__).resolve().parent / "cases" / "views"
LIBERTY = CASES / "tiny_views.lib"
NETLIST = CASES / "tiny.v"
SDF = CASES / "tiny.sdf"
DCALC = CASES / "tiny.dcalc"


@pytest.fixture(scope="module")
def library():
    print("views: reading the case library", flush=True)
    return dcalc.read_library(LIBERTY)


@pytest.fixture(scope="module")
def parsed():
    print("views: reading the case SDF, netlist and report_dcalc text", flush=True)
    return views.read_sdf(SDF), views.read_instances(NETLIST), dcalc.read_dcalc(DCALC)


def compare(library, sdf, instances, blocks):
    name, cells = library
    return views.compare_design("tiny", sdf, instances, blocks, name, cells)


def path_of(sdf, instance, source, cond=""):
    cell = next(c for c in sdf["cells"] if c["instance"] == instance)
    return next(p for p in cell["paths"] if p["from"] == source and p["cond"] == cond)


def dcalc_arc(blocks, instance, source, min_max, to_edge, when=""):
    block = next(b for b in blocks if (b["instance"], b["from"], b["min_max"], b["when"]) ==
                 (instance, source, min_max, when))
    return next(a for a in block["arcs"] if a["to_edge"] == to_edge)


def assert_fails(result, text):
    print(f"views: failures {result['failures']}", flush=True)
    assert any(text in line for line in result["failures"]), result["failures"]


# Conditions

def test_condition_forms_agree():
    pins = ["A1", "A2", "B1"]
    liberty = views.condition_states("(!A1&!A2) | (!A1&A2) | (A1&!A2)", pins)
    opensta = views.condition_states("((!A1*!A2)+(!A1*A2))+(A1*!A2)", pins)
    sdf = views.condition_states("(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || "
                                 "(A1 == 1'b1 && A2 == 1'b0)", pins)
    prime = views.condition_states("(A1' * A2') + (A1' * A2) + (A1 * A2')", pins)
    print(f"views: {len(liberty)} states in each form", flush=True)
    assert liberty == opensta == sdf == prime
    assert len(liberty) == 6
    assert views.condition_states("A1&!B1", pins) != views.condition_states("A1&B1", pins)


@pytest.mark.parametrize("text", ["A1 &", "(A1 & A2", "A1 == B1", "A1 # A2", "A1 A2"])
def test_garbled_condition_fails(text):
    print(f"views: condition {text!r}", flush=True)
    with pytest.raises(views.CheckError):
        views.condition_states(text, ["A1", "A2", "B1"])


def test_condition_of_unknown_pin_fails():
    with pytest.raises(views.CheckError, match="nokit"):
        views.condition_states("A1 & nokit", ["A1", "A2"])


# Lookup over the rounding box

INDEX_1 = [0.01, 0.05, 0.2]
INDEX_2 = [0.001, 0.005, 0.02]
PEAK = [[0.011, 0.023, 0.017],
        [0.029, 0.061, 0.037],
        [0.013, 0.031, 0.019]]


def brute_range(table, slew, load, slew_half, load_half, steps=40):
    found = [views.bilinear(*table, slew + slew_half * (2 * i / steps - 1), load + load_half * (2 * j / steps - 1))
             for i in range(steps + 1) for j in range(steps + 1)]
    return min(found), max(found)


def test_box_in_last_interval_off_grid():
    table = (INDEX_1, INDEX_2, PEAK)
    low, high = views.lookup_range(table, 0.13, 0.011, 0.004, 0.0005)
    brute = brute_range(table, 0.13, 0.011, 0.004, 0.0005)
    print(f"views: last interval box {low:.6f} to {high:.6f}, sampled {brute[0]:.6f} to {brute[1]:.6f}", flush=True)
    assert low == pytest.approx(brute[0], abs=1e-12)
    assert high == pytest.approx(brute[1], abs=1e-12)
    assert low < high


def test_box_across_a_grid_point_finds_the_peak():
    # the corners of the box all lie below the table's peak at the centre grid point
    table = (INDEX_1, INDEX_2, PEAK)
    low, high = views.lookup_range(table, 0.05, 0.005, 0.01, 0.001)
    corners = [views.bilinear(*table, 0.05 + a, 0.005 + b) for a in (-0.01, 0.01) for b in (-0.001, 0.001)]
    print(f"views: box across the peak {low:.6f} to {high:.6f}, corners up to {max(corners):.6f}", flush=True)
    assert high == pytest.approx(0.061, abs=1e-12)
    assert max(corners) < high
    assert low == pytest.approx(min(corners), abs=1e-12)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_box_least_and_greatest_in_both_orders(order):
    rows = [[0.010, 0.020, 0.070], [0.030, 0.045, 0.100], [0.120, 0.150, 0.260]]
    if order == "falling":
        rows = [[-v for v in row] for row in rows]
    table = (INDEX_1, INDEX_2, rows)
    low, high = views.lookup_range(table, 0.03, 0.003, 0.001, 0.0001)
    brute = brute_range(table, 0.03, 0.003, 0.001, 0.0001)
    print(f"views: {order} table {low:.7f} to {high:.7f}", flush=True)
    assert (low, high) == pytest.approx(brute, abs=1e-12)


def test_float_allowance_inside_and_past_the_grid():
    table = (INDEX_1, INDEX_2, PEAK)
    ulps = views.FLOAT_ULPS * views.FLOAT_EPSILON
    inside = views.float_allowance(table, 0.13, 0.011)
    # past the last slew and load, u = 1.5 and v = 1.2 of the last rectangle give weights of 2.8 in all
    past = views.float_allowance(table, 0.275, 0.023)
    print(f"views: single-precision allowance {inside:.3e} inside, {past:.3e} past the grid", flush=True)
    assert inside == pytest.approx(ulps * 0.061, rel=1e-12)
    assert past == pytest.approx(ulps * 0.061 * 2.8, rel=1e-12)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_entry_in_both_orders(order):
    entries = {1: (2e-7, 5e-7, "small"), 2: (-4e-7, 5e-7, "large")}
    worst = (0.0, 0.0, "")
    for key in order:
        worst = views.worse(worst, entries[key])
    assert worst[2] == "large"


# SDF and report_dcalc readers

def test_case_files_read(parsed):
    sdf, instances, blocks = parsed
    paths = sum(len(cell["paths"]) for cell in sdf["cells"])
    print(f"views: {len(sdf['cells'])} SDF cells, {paths} IOPATHs, {len(instances)} instances, "
          f"{len(blocks)} report_dcalc blocks", flush=True)
    assert sdf["header"]["DESIGN"] == "tiny" and sdf["timescale"] == 1e-9
    assert paths == 15 and len(instances) == 6
    assert path_of(sdf, "u_ebuf", "TE_B")["cond"] == ""


@pytest.mark.parametrize("change", [
    ("(IOPATH A Y (0.057309::0.057309) (0.063902::0.063902))", "(IOPTH A Y (0.057309::0.057309))"),
    ("(IOPATH A Y (0.057309::0.057309) (0.063902::0.063902))", "(IOPATH A Y (0.057309::0.057309) (0.063902))x"),
    ("(IOPATH A Y (0.057309::0.057309) (0.063902::0.063902))", "(IOPATH A Y (0.057309:0.063902::0.063902))"),
    ("     (IOPATH B Y (0.100760::0.100760) (0.106938::0.106938)))", ""),
    (" (TIMESCALE 1ns)", " (TIMESCALE 1 parsec)"),
    (")\n", ""),
])
def test_garbled_sdf_fails(tmp_path, change):
    text = SDF.read_text()
    assert change[0] in text
    garbled = tmp_path / "tiny.sdf"
    garbled.write_text(text.replace(change[0], change[1], 1) if change[0] != ")\n" else text.rstrip()[:-1])
    print(f"views: SDF with {change[1] or 'a line removed'!r}", flush=True)
    with pytest.raises(views.CheckError):
        views.read_sdf(garbled)


def test_missing_files_fail(tmp_path):
    for reader in (views.read_sdf, dcalc.read_dcalc, views.read_instances, views.read_specify):
        with pytest.raises(views.CheckError, match="not found"):
            reader(tmp_path / "nokit")


@pytest.mark.parametrize("change", [
    ("Delay = 0.063902244", "Delay = 0.063902244 ps"),
    ("PVT scale factor = 1.000000000\nDelay = 0.063902244", "Delay = 0.063902244"),
    ("END", ""),
    ("Arc type: combinational", "Arc type: three_state"),
])
def test_garbled_dcalc_fails(tmp_path, change):
    text = DCALC.read_text()
    assert change[0] in text
    garbled = tmp_path / "tiny.dcalc"
    garbled.write_text(text.replace(change[0], change[1], 1))
    print(f"views: report_dcalc text with {change[1] or 'no END'!r}", flush=True)
    with pytest.raises(dcalc.ReadError):
        dcalc.read_dcalc(garbled)


# SDF against the Liberty

def test_case_design_agrees(library, parsed):
    result = compare(library, *parsed)
    print(f"views: {result['entries']} values, worst {result['worst']}", flush=True)
    assert result["failures"] == []
    assert result["entries"] == 16 * 4
    assert parsed[0]["note"] == ["tiny_ebuf TE_B Z"]


def test_hand_calculation_of_one_entry(parsed):
    # u_inv A->Y: A is driven by the 40 ps input ramp and Y loads u_nand A (1.6 fF) and u_mux A1 (2.2 fF),
    # so the point lies at u = (0.04 - 0.01) / 0.04 = 0.75 and v = (0.0038 - 0.001) / 0.004 = 0.7 of the
    # first rectangle
    u, v = 0.75, 0.7
    rise = (1 - u) * (1 - v) * 0.0255 + (1 - u) * v * 0.0485 + u * (1 - v) * 0.04324 + u * v * 0.07082
    fall = (1 - u) * (1 - v) * 0.02996 + (1 - u) * v * 0.05463 + u * (1 - v) * 0.04881 + u * v * 0.07831
    sdf = parsed[0]
    written = path_of(sdf, "u_inv", "A")["delays"]
    print(f"views: hand rise {rise:.7f} fall {fall:.7f}, SDF {written['rise'][1][1]} {written['fall'][1][1]}",
          flush=True)
    assert (rise, fall) == pytest.approx((0.0573095, 0.06390225), abs=1e-12)
    # half a unit of the sixth decimal, and OpenSTA's single precision at about 0.06 ns
    bound = 0.5e-6 + 4e-8
    for edge, hand in (("rise", rise), ("fall", fall)):
        for value, _ in written[edge]:
            assert abs(value - hand) <= bound
    assert abs(rise - fall) > 100 * bound and rise > bound * 1e4


def limits(library, parsed, instance, source, min_max, edge):
    """The greatest and least six-decimal SDF values that the check accepts for one entry."""
    name, cells = library
    sdf, instances, blocks = parsed
    cell = cells[instances[instance]]
    group = next(g for g in cell["groups"] if g["pin"] == source and not g["when"])
    arc = dcalc_arc(blocks, instance, source, min_max, {"rise": "^", "fall": "v"}[edge])
    part = arc["delay_table"]
    table = group["tables"][f"cell_{edge}"]
    slew, load = part["slew"][0], part["load"][0]
    low, high = views.lookup_range(table, slew, load, 5e-10 + 2 * 2.0 ** -24 * slew, 5e-10 + 2 * 2.0 ** -24 * load)
    slack = 0.5e-6 + views.float_allowance(table, part["slew"][0], part["load"][0])
    return math.floor((high + slack) * 1e6) / 1e6, math.ceil((low - slack) * 1e6) / 1e6


# the rise lookup lies within OpenSTA's rounding of a half unit (0.0573095), so two values pass
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("where", ["inside above", "past above", "inside below", "past below"])
def test_sdf_value_at_the_rounding(library, parsed, where, edge):
    sdf, instances, blocks = copy.deepcopy(parsed)
    greatest, least = limits(library, parsed, "u_inv", "A", "max", edge)
    value = {"inside above": greatest, "past above": greatest + 1e-6,
             "inside below": least, "past below": least - 1e-6}[where]
    text = f"{value:.6f}"
    path = path_of(sdf, "u_inv", "A")
    path["delays"][edge] = (path["delays"][edge][0], (float(text), text))
    # move OpenSTA's own delay with it, so that only the lookup is judged
    arc = dcalc_arc(blocks, "u_inv", "A", "max", {"rise": "^", "fall": "v"}[edge])
    arc["delay_table"]["delay"] = (float(text), text)
    result = compare(library, sdf, instances, blocks)
    print(f"views: {edge} {where}: SDF {text} between {least:.6f} and {greatest:.6f}", flush=True)
    if where.startswith("inside"):
        assert result["failures"] == []
    else:
        assert_fails(result, "against the lookup")


def test_sdf_against_opensta_delay(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    arc = dcalc_arc(blocks, "u_nand", "A", "min", "^", "B")
    moved = arc["delay_table"]["delay"][0] + 2e-6
    arc["delay_table"]["delay"] = (moved, f"{moved:.9f}")
    assert_fails(compare(library, sdf, instances, blocks), "report_dcalc's delay")


def test_rise_and_fall_swapped_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    path = path_of(sdf, "u_aoi", "A2", "A1 == 1'b1 && B1 == 1'b0")
    path["delays"] = {"rise": path["delays"]["fall"], "fall": path["delays"]["rise"]}
    result = compare(library, sdf, instances, blocks)
    assert_fails(result, "u_aoi tiny_aoi21 A2->Y when A1&!B1 rise")
    assert_fails(result, "u_aoi tiny_aoi21 A2->Y when A1&!B1 fall")


def test_conds_swapped_fails(library, parsed):
    # the two A0 groups of the mux read each other's COND
    sdf, instances, blocks = copy.deepcopy(parsed)
    first = path_of(sdf, "u_mux", "A0", "A1 == 1'b1 && S == 1'b0")
    second = path_of(sdf, "u_mux", "A0", "A1 == 1'b0 && S == 1'b0")
    first["cond"], second["cond"] = second["cond"], first["cond"]
    assert_fails(compare(library, sdf, instances, blocks), "against the lookup")


def test_instance_missing_from_sdf_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    sdf["cells"] = [c for c in sdf["cells"] if c["instance"] != "u_nand"]
    assert_fails(compare(library, sdf, instances, blocks), "u_nand (tiny_nand2) has timing arcs but is not in the SDF")


def test_iopath_missing_from_sdf_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    cell = next(c for c in sdf["cells"] if c["instance"] == "u_mux")
    cell["paths"] = [p for p in cell["paths"] if p["cond"] != "A0 == 1'b0 && S == 1'b1"]
    assert_fails(compare(library, sdf, instances, blocks), "no IOPATH for u_mux tiny_mux2i A1->Y when !A0&S")


def test_sdf_instance_missing_from_netlist_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    del instances["u_out"]
    assert_fails(compare(library, sdf, instances, blocks), "INSTANCE u_out: the instance is not in the netlist")


@pytest.mark.parametrize("field, value, text", [
    ("cond", "A1 == 1'b1 && S == 1'b1", "matches 0 timing groups"),
    ("from", "C", "C is not an input of tiny_mux2i"),
    ("to", "Q", "Q is not an output of tiny_mux2i"),
])
def test_unknown_iopath_fails(library, parsed, field, value, text):
    sdf, instances, blocks = copy.deepcopy(parsed)
    path_of(sdf, "u_mux", "A0", "A1 == 1'b1 && S == 1'b0")[field] = value
    assert_fails(compare(library, sdf, instances, blocks), text)


def test_unknown_cell_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    next(c for c in sdf["cells"] if c["instance"] == "u_out")["celltype"] = "nokit_inv"
    instances["u_out"] = "nokit_inv"
    result = compare(library, sdf, instances, blocks)
    assert_fails(result, "the cell is not in the Liberty")
    assert_fails(result, "u_out has cell nokit_inv, which is not in the Liberty")


def test_second_iopath_of_one_group_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    cell = next(c for c in sdf["cells"] if c["instance"] == "u_inv")
    cell["paths"].append(copy.deepcopy(cell["paths"][0]))
    assert_fails(compare(library, sdf, instances, blocks), "a second IOPATH")


def test_three_decimal_sdf_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    path = path_of(sdf, "u_inv", "A")
    path["delays"]["rise"] = ((0.057, "0.057"), (0.057, "0.057"))
    assert_fails(compare(library, sdf, instances, blocks), "fewer than 6 decimals")


def test_interconnect_delay_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    sdf["interconnects"][0]["values"] = [((0.001, "0.001000"), (0.001, "0.001000"))]
    assert_fails(compare(library, sdf, instances, blocks), "no wire model or parasitics")


def test_other_table_part_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    arc = dcalc_arc(blocks, "u_out", "A", "max", "v")
    arc["delay_table"]["rows"][1][2] += 0.001
    assert_fails(compare(library, sdf, instances, blocks), "is not the Liberty's cell_fall table")


def test_missing_dcalc_block_fails(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    blocks = [b for b in blocks if not (b["instance"] == "u_ebuf" and b["role"] == "tristate enable")]
    assert_fails(compare(library, sdf, instances, blocks), "0 report_dcalc blocks of u_ebuf TE_B->Z")


def test_opensta_run_agrees_with_the_case(tmp_path, library, parsed):
    print("views: OpenSTA delay calculation of the case design", flush=True)
    out = dcalc.run_dcalc("tiny", NETLIST, LIBERTY, tmp_path / "tiny.dcalc")
    blocks = dcalc.read_dcalc(out)
    assert len(blocks) == len(parsed[2])
    result = compare(library, parsed[0], parsed[1], blocks)
    assert result["failures"] == []


def test_designs_without_sdf_fail(tmp_path, library):
    name, cells = library
    sdf_dir, map_dir = tmp_path / "sdf", tmp_path / "map"
    sdf_dir.mkdir()
    map_dir.mkdir()
    failures, _ = views.check_designs(None, LIBERTY, name, cells, sdf_dir, map_dir, tmp_path)
    assert failures == [f"no SDF in {sdf_dir}"]
    shutil.copy(SDF, sdf_dir / "tiny.sdf")
    shutil.copy(NETLIST, map_dir / "tiny.v")
    shutil.copy(NETLIST, map_dir / "other.v")
    failures, total = views.check_designs(None, LIBERTY, name, cells, sdf_dir, map_dir, tmp_path)
    print(f"views: {total} values, failures {failures}", flush=True)
    assert total == 64
    assert failures == [f"other: {map_dir / 'other.v'} has no SDF in {sdf_dir}"]


# designs that the map step did not map

LEFT_OUT = {"other": {"tiny_ebuf": "osocvgen:liberty:tiny_ebuf/tt/present"}}


def tiny_folders(tmp_path):
    """SDF and map folders holding the tiny design's SDF and netlist."""
    sdf_dir, map_dir = tmp_path / "sdf", tmp_path / "map"
    sdf_dir.mkdir()
    map_dir.mkdir()
    shutil.copy(SDF, sdf_dir / "tiny.sdf")
    shutil.copy(NETLIST, map_dir / "tiny.v")
    return sdf_dir, map_dir


def test_design_that_is_not_mapped_is_skipped(tmp_path, library, capsys):
    name, cells = library
    sdf_dir, map_dir = tiny_folders(tmp_path)
    failures, total = views.check_designs(None, LIBERTY, name, cells, sdf_dir, map_dir, tmp_path, LEFT_OUT)
    printed = capsys.readouterr().out
    print(f"views: {total} values, failures {failures}", flush=True)
    assert failures == [] and total == 64
    assert ("views: design other skipped: other is not mapped while tiny_ebuf is left out of the library "
            "(osocvgen:liberty:tiny_ebuf/tt/present)") in printed

    # a netlist without SDF and without a record still fails
    shutil.copy(NETLIST, map_dir / "third.v")
    failures, _ = views.check_designs(None, LIBERTY, name, cells, sdf_dir, map_dir, tmp_path, LEFT_OUT)
    print(f"views: with third.v, failures {failures}", flush=True)
    assert failures == [f"third: {map_dir / 'third.v'} has no SDF in {sdf_dir}"]


@pytest.mark.parametrize("stale", ["map", "sdf"])
def test_file_of_a_design_that_is_not_mapped_fails(tmp_path, library, stale):
    name, cells = library
    sdf_dir, map_dir = tiny_folders(tmp_path)
    left = map_dir / "other.v" if stale == "map" else sdf_dir / "other.sdf"
    shutil.copy(NETLIST if stale == "map" else SDF, left)
    failures, _ = views.check_designs(None, LIBERTY, name, cells, sdf_dir, map_dir, tmp_path, LEFT_OUT)
    print(f"views: a stale {left.name} gives {failures}", flush=True)
    assert failures == [f"other: {left} left in the build, though other is not mapped while tiny_ebuf is left out "
                        "of the library (osocvgen:liberty:tiny_ebuf/tt/present)"]


@pytest.mark.parametrize("text", [None, '{"results": {"osocvgen__tt_025C_1v80/bus_driver": {"left_out": {}}}}',
                                  '{"results": '])
def test_missing_or_garbled_map_summary_fails(tmp_path, text):
    corner = cfg.corner_by_name(cfg.load(), "tt")
    if text is not None:
        (tmp_path / "map_tt.json").write_text(text)
    print(f"views: map summary {text!r}", flush=True)
    with pytest.raises(views.CheckError, match="map summary|garbled record"):
        views.not_mapped_designs(corner, tmp_path, mapping.PENDING)


# Specify against the Liberty

SLEW_PS, LOAD_FF = 40.0, 6.0


def written_model(tmp_path, library, cell):
    name, cells = library
    text = verilog.render_cell(cells[cell], "tiny_views.lib", "tt", SLEW_PS * 1e-12, LOAD_FF * 1e-15)
    path = tmp_path / f"{cell}.v"
    path.write_text(text)
    return path, text


def check_model(path, library, cell):
    return views.compare_specify(cell, views.read_specify(path), library[1][cell], SLEW_PS, LOAD_FF, 4)


@pytest.mark.parametrize("cell", ["tiny_inv", "tiny_aoi21", "tiny_mux2i", "tiny_ebuf"])
def test_written_specify_agrees(tmp_path, library, cell):
    path, _ = written_model(tmp_path, library, cell)
    result = check_model(path, library, cell)
    print(f"views: {cell} {result['entries']} delays, worst {result['worst']}", flush=True)
    assert result["failures"] == []
    assert result["entries"] == {"tiny_inv": 2, "tiny_aoi21": 6, "tiny_mux2i": 12, "tiny_ebuf": 8}[cell]


def test_specify_hand_lookup(tmp_path, library):
    # tiny_inv A->Y cell_fall at 40 ps and 6 fF: u = 0.75 of the first slew interval, v = 1/15 of the second
    # load interval
    u, v = 0.75, (0.006 - 0.005) / 0.015
    fall = (1 - u) * (1 - v) * 0.05463 + (1 - u) * v * 0.1357 + u * (1 - v) * 0.07831 + u * v * 0.1681
    _, text = written_model(tmp_path, library, "tiny_inv")
    print(f"views: hand fall {fall:.6f}, {text.splitlines()[-4].strip()}", flush=True)
    assert f", {fall:.4g});" in text


@pytest.mark.parametrize("step", [+1, -1])
def test_specify_one_unit_past_fails(tmp_path, library, step):
    path, text = written_model(tmp_path, library, "tiny_aoi21")
    line = next(line for line in text.splitlines() if "(A2 -=> Y)" in line)
    written = line.split("= (")[1].split(",")[0]
    exponent = math.floor(math.log10(float(written))) - 3
    changed = f"{float(written) + step * 10.0 ** exponent:.4g}"
    path.write_text(text.replace(f"= ({written},", f"= ({changed},"))
    print(f"views: A2->Y rise written {written}, changed to {changed}", flush=True)
    result = check_model(path, library, "tiny_aoi21")
    assert_fails(result, f"delay 1 is {changed}")


def test_specify_line_missing_fails(tmp_path, library):
    path, text = written_model(tmp_path, library, "tiny_mux2i")
    line = next(line for line in text.splitlines() if "if (A0&S)" in line)
    path.write_text(text.replace(line + "\n", ""))
    assert_fails(check_model(path, library, "tiny_mux2i"), "no specify path for tiny_mux2i A1->Y when A0&S")


def test_specify_line_twice_fails(tmp_path, library):
    path, text = written_model(tmp_path, library, "tiny_nand2")
    line = next(line for line in text.splitlines() if "(A -=> Y)" in line)
    path.write_text(text.replace(line, line + "\n" + line))
    assert_fails(check_model(path, library, "tiny_nand2"), "already has the path")


def test_specify_three_state_half_missing_fails(tmp_path, library):
    path, text = written_model(tmp_path, library, "tiny_ebuf")
    line = next(line for line in text.splitlines() if "(TE_B => Z)" in line)
    shortened = line.split("= (")[0] + "= (" + ", ".join(line.split("= (")[1].split(", ")[:2]) + ");"
    path.write_text(text.replace(line, shortened))
    result = check_model(path, library, "tiny_ebuf")
    assert_fails(result, "TE_B->Z unconditional matches 0 timing groups")
    assert_fails(result, "no specify path for tiny_ebuf TE_B->Z three_state_disable")


@pytest.mark.parametrize("change, text", [
    (("-=> Y)", "+=> Y)"), "polarity '+' for negative_unate"),
    (("if (B)", "if (!B)"), "matches 0 timing groups"),
    (("input slew 40 ps", "input slew 50 ps"), "the header states 50 ps"),
])
def test_specify_wrong_path_fails(tmp_path, library, change, text):
    path, written = written_model(tmp_path, library, "tiny_nand2")
    assert change[0] in written
    path.write_text(written.replace(change[0], change[1], 1))
    assert_fails(check_model(path, library, "tiny_nand2"), text)


@pytest.mark.parametrize("change", [("(A -=> Y)", "(A -> Y)"), ("endspecify", "endspecfy"), ("`timescale 1ns", "")])
def test_garbled_specify_fails(tmp_path, library, change):
    path, written = written_model(tmp_path, library, "tiny_nand2")
    assert change[0] in written
    path.write_text(written.replace(change[0], change[1], 1))
    with pytest.raises(views.CheckError):
        views.read_specify(path)


# OpenSTA behaviour around the check

def test_escaped_instance_names_agree(tmp_path, library):
    netlist = tmp_path / "tiny.v"
    netlist.write_text(NETLIST.read_text().replace("u_inv (", "\\u_inv[0] (").replace("u_out (", "\\top.u_out$1 (")
                       .replace("u_ebuf (", "\\bus.u_ebuf[0] ("))
    print("views: SDF of the map step and OpenSTA delay calculation of the case design with escaped names",
          flush=True)
    mapping.write_sdf("tiny", LIBERTY, netlist, tmp_path / "tiny.sdf")
    blocks = dcalc.read_dcalc(dcalc.run_dcalc("tiny", netlist, LIBERTY, tmp_path / "tiny.dcalc"))
    sdf, instances = views.read_sdf(tmp_path / "tiny.sdf"), views.read_instances(netlist)
    assert {"u_inv[0]", "top.u_out$1", "bus.u_ebuf[0]"} <= set(instances)
    assert "(INSTANCE bus\\.u_ebuf\\[0\\])" in (tmp_path / "tiny.sdf").read_text()
    result = compare(library, sdf, instances, blocks)
    assert result["failures"] == [] and result["entries"] == 64


def test_opensta_failure_fails(tmp_path):
    garbled = tmp_path / "tiny_views.lib"
    garbled.write_text(LIBERTY.read_text().replace("cell (\"tiny_inv\") {", "cell (\"tiny_inv\") {{", 1))
    with pytest.raises(dcalc.ReadError, match="OpenSTA on tiny"):
        dcalc.run_dcalc("tiny", NETLIST, garbled, tmp_path / "tiny.dcalc")


def test_groups_without_sdf_cond_fail(library, parsed):
    # OpenSTA writes no COND for a group without sdf_cond, so two groups of one pin pair cannot be told apart
    name, cells = copy.deepcopy(library)
    sdf, instances, blocks = copy.deepcopy(parsed)
    for group in cells["tiny_mux2i"]["groups"]:
        group["sdf_cond"] = ""
    for path in next(c for c in sdf["cells"] if c["instance"] == "u_mux")["paths"]:
        path["cond"] = ""
    result = views.compare_design("tiny", sdf, instances, blocks, name, cells)
    assert_fails(result, "IOPATH A0 Y with no COND matches 2 timing groups")


def test_sdf_carries_the_disable_delays(library, parsed):
    name, cells = library
    sdf, instances, blocks = parsed
    path = path_of(sdf, "u_ebuf", "TE_B")
    disable = next(g for g in cells["tiny_ebuf"]["groups"] if g["type"] == "three_state_disable")
    arc = dcalc_arc(blocks, "u_ebuf", "TE_B", "max", "0Z")
    part = arc["delay_table"]
    expected = views.bilinear(*disable["tables"]["cell_rise"], part["slew"][0], part["load"][0])
    # six values stand for (01, 10, 0Z, Z1, 1Z, Z0), and the reader keeps 0Z and 1Z apart
    written = path["disable"]["rise"][1][0]
    print(f"views: 0Z in the SDF {written:.6f}, disable cell_rise {expected:.6f}", flush=True)
    assert abs(written - expected) <= 0.5e-6 + 1e-7


# Three-state IOPATHs of the map step

def test_hand_calculation_of_the_disable_delay(parsed):
    # u_ebuf TE_B->Z 0Z: report_dcalc prints a slew of 0.040000003 ns and a load of 0.0073 pF (6 fF at
    # the port and Z's own 1.3 fF), so the point lies at u = (0.04 - 0.01) / 0.04 = 0.75 of the first slew
    # interval and v = (0.0073 - 0.005) / 0.015 of the last load interval of the disable cell_rise
    u, v = 0.75, (0.0073 - 0.005) / 0.015
    rise = (1 - u) * (1 - v) * 0.392 + (1 - u) * v * 0.7977 + u * (1 - v) * 0.4903 + u * v * 0.9288
    part = dcalc_arc(parsed[2], "u_ebuf", "TE_B", "max", "0Z")["delay_table"]
    written = path_of(parsed[0], "u_ebuf", "TE_B")["disable"]["rise"]
    print(f"views: hand 0Z {rise:.7f} at slew {part['slew'][1]} and load {part['load'][1]}, SDF "
          f"{written[0][1]}::{written[1][1]}", flush=True)
    assert (part["slew"][1], part["load"][1]) == ("0.040000003", "0.007300000")
    assert rise == pytest.approx(0.53170433, abs=1e-8)
    for value, text in written:
        assert text == "0.531704" and abs(value - rise) <= 0.5e-6 + 4e-8


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("where", ["inside above", "past above", "inside below", "past below"])
def test_disable_value_at_the_rounding(library, parsed, where, edge):
    name, cells = library
    sdf, instances, blocks = copy.deepcopy(parsed)
    group = next(g for g in cells["tiny_ebuf"]["groups"] if g["type"] == "three_state_disable")
    arc = dcalc_arc(blocks, "u_ebuf", "TE_B", "min", {"rise": "0Z", "fall": "1Z"}[edge])
    part = arc["delay_table"]
    slew, load = part["slew"][0], part["load"][0]
    table = group["tables"][f"cell_{edge}"]
    low, high = views.lookup_range(table, slew, load, 5e-10 + 2 * 2.0 ** -24 * slew, 5e-10 + 2 * 2.0 ** -24 * load)
    slack = 0.5e-6 + views.float_allowance(table, slew, load)
    greatest, least = math.floor((high + slack) * 1e6) / 1e6, math.ceil((low - slack) * 1e6) / 1e6
    value = {"inside above": greatest, "past above": greatest + 1e-6,
             "inside below": least, "past below": least - 1e-6}[where]
    text = f"{value:.6f}"
    path = path_of(sdf, "u_ebuf", "TE_B")
    path["disable"][edge] = ((float(text), text), path["disable"][edge][1])
    arc["delay_table"]["delay"] = (float(text), text)
    result = compare(library, sdf, instances, blocks)
    print(f"views: disable {edge} {where}: SDF {text} between {least:.6f} and {greatest:.6f}", flush=True)
    if where.startswith("inside"):
        assert result["failures"] == []
    else:
        assert_fails(result, f"tiny_ebuf TE_B->Z three_state_disable {edge} min: SDF {text} against the lookup")


def test_disable_values_swapped_fail(library, parsed):
    sdf, instances, blocks = copy.deepcopy(parsed)
    path = path_of(sdf, "u_ebuf", "TE_B")
    path["disable"] = {"rise": path["disable"]["fall"], "fall": path["disable"]["rise"]}
    result = compare(library, sdf, instances, blocks)
    assert_fails(result, "u_ebuf tiny_ebuf TE_B->Z three_state_disable rise min: SDF 0.539820")
    assert_fails(result, "u_ebuf tiny_ebuf TE_B->Z three_state_disable fall max: SDF 0.531704")


@pytest.mark.parametrize("edge, slot", [("rise", "01"), ("fall", "10")])
@pytest.mark.parametrize("position", [0, 1])
def test_repeat_that_differs_fails(library, parsed, edge, slot, position):
    sdf, instances, blocks = copy.deepcopy(parsed)
    path = path_of(sdf, "u_ebuf", "TE_B")
    pair = list(path["repeats"][edge])
    value, text = pair[position]
    pair[position] = (value, f"{value + 1e-6:.6f}")
    path["repeats"][edge] = tuple(pair)
    result = compare(library, sdf, instances, blocks)
    assert_fails(result, f"{slot} is ")
    assert_fails(result, "no IOPATH for u_ebuf tiny_ebuf TE_B->Z three_state_disable")


def sdf_case(tmp_path, old, new):
    text = SDF.read_text()
    assert old in text
    path = tmp_path / "tiny.sdf"
    path.write_text(text.replace(old, new, 1))
    return path


SIX_VALUE_PATH = ("(IOPATH TE_B Z (0.499244::0.499244) (0.507366::0.507366) (0.531704::0.531704) "
                  "(0.499244::0.499244) (0.539820::0.539820) (0.507366::0.507366))")


@pytest.mark.parametrize("old, new", [
    ("// osocvgen completed these IOPATHs", "// osocvgen completed the IOPATHs"),
    ("repeating Z1 and Z0: tiny_ebuf TE_B Z", "repeating Z1 and Z0: tiny_ebuf TE_B"),
    ("repeating Z1 and Z0: tiny_ebuf TE_B Z", "repeating Z1 and Z0: tiny_ebuf TE_B Z,"),
    (" // osocvgen", " / osocvgen"),
    (" (CELL\n  (CELLTYPE \"tiny_aoi21\")", " // another note\n (CELL\n  (CELLTYPE \"tiny_aoi21\")"),
    ("  (CELLTYPE \"tiny_aoi21\")", "  // osocvgen completed these IOPATHs to six values (01 10 0Z Z1 1Z Z0), 0Z "
     "and 1Z from OpenSTA's delay calculation of the three_state_disable arc, rounded half up, and 01 and 10 "
     "repeating Z1 and Z0: tiny_ebuf TE_B Z\n  (CELLTYPE \"tiny_aoi21\")"),
])
def test_garbled_note_fails(tmp_path, old, new):
    path = sdf_case(tmp_path, old, new)
    print(f"views: SDF note with {new[:60]!r}", flush=True)
    with pytest.raises(views.CheckError, match="not understood"):
        views.read_sdf(path)


def test_second_note_fails(tmp_path):
    note = next(line for line in SDF.read_text().splitlines() if line.startswith(" //"))
    with pytest.raises(views.CheckError, match="not understood"):
        views.read_sdf(sdf_case(tmp_path, note, note + "\n" + note))


@pytest.mark.parametrize("old, new, text", [
    ("repeating Z1 and Z0: tiny_ebuf TE_B Z", "repeating Z1 and Z0: tiny_mux2i S Y",
     "the SDF note names the six-value IOPATHs ['tiny_mux2i S Y']"),
    ("repeating Z1 and Z0: tiny_ebuf TE_B Z", "repeating Z1 and Z0: tiny_ebuf TE_B Z, tiny_ebuf TE_B Z",
     "names an IOPATH twice"),
])
def test_note_that_differs_from_the_file_fails(tmp_path, library, parsed, old, new, text):
    path = sdf_case(tmp_path, old, new)
    assert_fails(compare(library, views.read_sdf(path), parsed[1], parsed[2]), text)


def test_note_missing_fails(tmp_path, library, parsed):
    note = next(line for line in SDF.read_text().splitlines() if line.startswith(" //"))
    sdf = views.read_sdf(sdf_case(tmp_path, note + "\n", ""))
    assert sdf["note"] is None
    assert_fails(compare(library, sdf, parsed[1], parsed[2]), "the file holds ['tiny_ebuf TE_B Z']")


def test_two_value_three_state_iopath_fails(library, parsed):
    # OpenSTA's own SDF of the case design, before the map step completes it
    sdf = views.read_sdf(CASES.parent / "map" / "tiny_two_value.sdf")
    result = compare(library, sdf, parsed[1], parsed[2])
    assert_fails(result, "tiny: no IOPATH for u_ebuf tiny_ebuf TE_B->Z three_state_disable")
    assert len(result["failures"]) == 1


@pytest.mark.parametrize("old, new, text", [
    ("(IOPATH A Y (0.057309::0.057309) (0.063902::0.063902))",
     "(IOPATH A Y (0.057309::0.057309) (0.063902::0.063902) (0.057309::0.057309) (0.057309::0.057309) "
     "(0.063902::0.063902) (0.063902::0.063902))", "found a combinational group"),
    ("    " + SIX_VALUE_PATH, "    (COND A == 1'b1\n     " + SIX_VALUE_PATH + ")", "matches 0 timing groups"),
])
def test_six_values_outside_a_three_state_pair_fail(tmp_path, library, parsed, old, new, text):
    sdf = views.read_sdf(sdf_case(tmp_path, old, new))
    assert_fails(compare(library, sdf, parsed[1], parsed[2]), text)


def test_six_values_with_an_empty_disable_value_fail(tmp_path, library, parsed):
    sdf = views.read_sdf(sdf_case(tmp_path, "(0.531704::0.531704) (0.499244", "() (0.499244"))
    assert_fails(compare(library, sdf, parsed[1], parsed[2]), "no rise value for tiny_ebuf TE_B->Z three_state_disable")
