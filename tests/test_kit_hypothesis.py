# Kit hypothesis study tests

import json
from pathlib import Path

import pytest

from osocvgen.qa import kit_hypothesis as study

CASES = Path(__file__).resolve().parent / "cases"
KIT_NETLIST = CASES / "kit_hypothesis" / "tiny_inv_kit.spice"
RC_NETLIST = CASES / "kit_hypothesis" / "tiny_inv_rc.spice"
TINY_LIB = CASES / "tiny_kit.lib"


def point(arc, table, index, kit_ps, extracted_ps, hypothesis_ps):
    return {"arc": arc, "state": "!A2&!A3&B1&C1", "table": table, "index": index, "slew_ps": 122.474,
            "load_ff": 8.45081, "kit_ps": kit_ps, "extracted_ps": extracted_ps, "hypothesis_ps": hypothesis_ps}


def result(points=None):
    points = points or [point("A1->Y", "cell_fall", "3 3", 120.0, 108.0, 126.0),
                        point("A1->Y", "fall_transition", "3 3", 90.0, 72.0, 99.0),
                        point("B1->Y", "cell_fall", "0 6", 250.0, 150.0, 240.0)]
    return {"hypothesis": study.HYPOTHESIS, "run": "f663e1e-dirty", "cell": study.CELL, "corner": "tt",
            "netlist": {"path": "tests/fixtures/rc.spice", "sha256": "ab" * 32},
            "extracted_netlist": {"path": "build/extracted/cell.spice", "sha256": "cd" * 32},
            "liberty_check": {"arc": "A1->Y", "index": "3 3", "extracted_ps": 108.0, "written_ps": 108.0},
            "points": points, "medians": study.medians(points)}


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_result_round_trip(tmp_path):
    data = result()
    path = tmp_path / "kit_hypothesis.tt.json"
    study.write_result(path, data)
    print(f"kit hypothesis: wrote {len(data['points'])} points and read them back")
    assert study.read_result(path) == data


def garble_point(data, field, value):
    data["points"][1][field] = value
    return data


@pytest.mark.parametrize("name, change, message", [
    ("no kit value", lambda d: d["points"][0].pop("kit_ps") and d, "point 1 has no valid kit_ps"),
    ("text for a number", lambda d: garble_point(d, "hypothesis_ps", "99.0"), "point 2 has no valid hypothesis_ps"),
    ("infinite value", lambda d: garble_point(d, "extracted_ps", float("inf")), "point 2 has no valid extracted_ps"),
    ("index of one number", lambda d: garble_point(d, "index", "3"), "not 'i j'"),
    ("zero kit value", lambda d: garble_point(d, "kit_ps", 0.0), "kit value of 0.0 ps"),
    ("medians edited", lambda d: d["medians"]["hypothesis"]["all"].update(signed=0.0) or d, "not those of its points"),
    ("netlist hash missing", lambda d: d["netlist"].pop("sha256") and d, "netlist lacks its path or SHA-256"),
    ("no run", lambda d: d.pop("run") and d, "run is missing"),
    ("no points", lambda d: d.update(points=[]) or d, "holds no point"),
])
def test_garbled_result_fails(tmp_path, name, change, message):
    path = tmp_path / "kit_hypothesis.tt.json"
    path.write_text(json.dumps(change(result())))
    print(f"kit hypothesis: result with {name} must fail")
    with pytest.raises(study.HypothesisError, match=message):
        study.read_result(path)


def test_missing_or_unreadable_result_fails(tmp_path):
    with pytest.raises(study.HypothesisError, match="not found"):
        study.read_result(tmp_path / "absent.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(result())[:200])
    with pytest.raises(study.HypothesisError, match="not JSON"):
        study.read_result(path)


def test_medians_of_errors_of_both_signs():
    # extracted -10 %, -20 %, +40 %; hypothesis +5 %, +10 %, -4 %
    points = [point("A1->Y", "cell_fall", "0 0", 100.0, 90.0, 105.0),
              point("A1->Y", "fall_transition", "0 0", 50.0, 40.0, 55.0),
              point("B1->Y", "cell_fall", "6 6", 200.0, 280.0, 192.0)]
    for order in (points, points[::-1]):
        found = study.medians(order)
        print(f"kit hypothesis: medians {found['extracted']['all']} and {found['hypothesis']['all']}")
        assert found["extracted"]["all"]["signed"] == pytest.approx(-10.0)
        assert found["extracted"]["all"]["absolute"] == pytest.approx(20.0)
        assert found["hypothesis"]["all"]["signed"] == pytest.approx(5.0)
        assert found["hypothesis"]["all"]["absolute"] == pytest.approx(5.0)
        assert found["extracted"]["cell_fall"]["signed"] == pytest.approx(15.0)
        assert found["hypothesis"]["B1->Y"]["signed"] == pytest.approx(-4.0)
        assert found["extracted"]["A1->Y"]["entries"] == 2


def test_netlist_with_wiring_matches_the_kit():
    assert study.check_netlist("tiny_inv", RC_NETLIST, KIT_NETLIST) == 2
    assert study.check_netlist("tiny_inv", KIT_NETLIST, KIT_NETLIST) == 2


@pytest.mark.parametrize("name, old, new, message", [
    ("ports reordered", ".subckt tiny_inv A VGND VNB VPB VPWR Y", ".subckt tiny_inv Y VGND VNB VPB VPWR A",
     "port 1 of rc.spice is Y, which differs from the kit netlist's A"),
    ("other cell", ".subckt tiny_inv A", ".subckt tiny_buf A", "holds subcircuit tiny_buf"),
    ("lengthened pull-up", "w=1 l=0.15", "w=1 l=0.3",
     r"device X0 \(sky130_fd_pr__pfet_01v8_hvt, W 1 um, L 0.3 um\) in rc.spice differs from the kit netlist"),
    ("missing pull-down", "X1 Y__t2 A__t2 VGND__t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 "
     "w=0.65 l=0.15\n", "", r"rc.spice holds 1 devices, which differs from the kit netlist's 2\. The kit netlist has "
     r"1 sky130_fd_pr__nfet_01v8, W 0.65 um, L 0.15 um \(kit X0\) left without a match"),
    ("device without l", "w=0.65 l=0.15", "w=0.65", "device without w or l"),
    ("cut short", ".ends tiny_inv\n", "", "no .ends line"),
    ("no subcircuit", ".subckt tiny_inv A VGND VNB VPB VPWR Y\n", "", "holds no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, name, old, new, message):
    path = tmp_path / "rc.spice"
    path.write_text(edited(RC_NETLIST.read_text(), old, new))
    print(f"kit hypothesis: netlist with {name} must fail")
    with pytest.raises(study.HypothesisError, match=message):
        study.check_netlist("tiny_inv", path, KIT_NETLIST)


@pytest.mark.parametrize("width, passes", [("0.6500006", True), ("0.6500007", False),
                                           ("0.6499994", True), ("0.6499993", False)])
def test_transistor_sizes_agree_within_a_part_per_million(tmp_path, width, passes):
    print(f"kit hypothesis: the RC pull-down at W {width} um for the kit's 0.65 um {'passes' if passes else 'fails'}")
    path = tmp_path / "rc.spice"
    path.write_text(edited(RC_NETLIST.read_text(), "w=0.65 l=0.15", f"w={width} l=0.15"))
    if passes:
        assert study.check_netlist("tiny_inv", path, KIT_NETLIST) == 2
    else:
        message = r"device X1 \(sky130_fd_pr__nfet_01v8, W 0.6\d+ um, L 0.15 um\) in rc.spice differs"
        with pytest.raises(study.HypothesisError, match=message):
            study.check_netlist("tiny_inv", path, KIT_NETLIST)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.HypothesisError, match="not found"):
        study.check_netlist("tiny_inv", tmp_path / "absent.spice", KIT_NETLIST)


def test_kit_tables_read_both_fall_tables():
    tables, scales = study.kit_tables(TINY_LIB, "tiny_inv", "Y", ["A"])
    assert scales == {"time": 1e-9, "cap": 1e-12}
    assert tables[("A", "cell_fall")] == ([0.01, 1.5], [0.0005, 0.1], [[0.02, 0.3], [0.2, 0.6]])
    assert tables[("A", "fall_transition")][2] == [[0.01, 0.3], [0.15, 0.4]]


@pytest.mark.parametrize("name, old, new, message", [
    ("no fall_transition", 'fall_transition ("del_1_2_2")', 'rise_transition ("del_1_2_2")',
     "holds 0 fall_transition tables"),
    ("short values row", '"0.0200000000, 0.3000000000", \\', '"0.0200000000", \\', "unreadable index or values"),
    ("values row missing", '0.3000000000", \\\n                        "0.2000000000, 0.6000000000");', '0.3000000000");',
     "1 rows do not fit a 2 x 2 index"),
    ("no arc of the pin", 'related_pin : "A";', 'related_pin : "B";', "no A cell_fall, A fall_transition table"),
    ("values not numbers", '"0.2000000000, 0.6000000000");', '"0.2000000000, fast");', "unreadable index or values"),
])
def test_garbled_kit_entry_fails(tmp_path, name, old, new, message):
    path = tmp_path / "kit.lib"
    path.write_text(edited(TINY_LIB.read_text(), old, new))
    print(f"kit hypothesis: kit Liberty with {name} must fail")
    with pytest.raises(study.HypothesisError, match=message):
        study.kit_tables(path, "tiny_inv", "Y", ["A"])


ONE_AXIS = '''    lu_table_template ("one_axis") {
        variable_1 : input_net_transition;
        index_1 ("0.0100000000, 1.5000000000");
    }
    cell ("tiny_inv") {'''


def test_one_axis_template_is_passed_over(tmp_path):
    print("kit hypothesis: a one-axis template beside the tables, as in the kit's library, is passed over")
    path = tmp_path / "kit.lib"
    path.write_text(edited(TINY_LIB.read_text(), '    cell ("tiny_inv") {', ONE_AXIS))
    tables, _ = study.kit_tables(path, "tiny_inv", "Y", ["A"])
    assert tables[("A", "cell_fall")] == ([0.01, 1.5], [0.0005, 0.1], [[0.02, 0.3], [0.2, 0.6]])

    # a table that names the one-axis template and has no index of its own fails
    text = edited(path.read_text(), '''cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");''', 'cell_fall ("one_axis") {')
    path.write_text(text)
    print("kit hypothesis: a table on a one-axis template with no index of its own must fail")
    with pytest.raises(study.HypothesisError, match="no index and no template one_axis"):
        study.kit_tables(path, "tiny_inv", "Y", ["A"])


def test_missing_kit_cell_fails(tmp_path):
    with pytest.raises(study.HypothesisError, match="tiny_nand"):
        study.kit_tables(TINY_LIB, "tiny_nand", "Y", ["A"])
    with pytest.raises(study.HypothesisError, match="cannot read"):
        study.kit_tables(tmp_path / "absent.lib", "tiny_inv", "Y", ["A"])


ARC = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate", "type": "combinational"}


def test_written_delay_at_a_grid_point(tmp_path):
    assert study.written_delay(TINY_LIB, "tiny_inv", ARC, "cell_fall", 1.5, 0.1) == pytest.approx(600.0)
    with pytest.raises(study.HypothesisError, match="no grid point"):
        study.written_delay(TINY_LIB, "tiny_inv", ARC, "cell_fall", 0.7, 0.1)
    with pytest.raises(study.HypothesisError, match="not found"):
        study.written_delay(tmp_path / "absent.lib", "tiny_inv", ARC, "cell_fall", 1.5, 0.1)
    with pytest.raises(study.HypothesisError, match="timing groups hold"):
        study.written_delay(TINY_LIB, "tiny_inv", dict(ARC, pin="B"), "cell_fall", 1.5, 0.1)


@pytest.mark.parametrize("simulated, written, passed", [
    (302.99, 300.0, True), (303.01, 300.0, False), (297.01, 300.0, True), (296.99, 300.0, False),
    (20.49, 20.0, True), (20.51, 20.0, False), (19.51, 20.0, True), (19.49, 20.0, False),
])
def test_liberty_tie_limit(simulated, written, passed):
    found, allowed = study.judge_check(simulated, written)
    print(f"kit hypothesis: deck {simulated} ps against written {written} ps, allowed {allowed} ps, "
          f"{'passes' if found else 'fails'}")
    assert found is passed
    assert allowed == pytest.approx(max(0.5, 0.01 * written))


def test_missing_arc_fails():
    logic_result = {"cell": "tiny_inv", "arcs": [dict(ARC, state={"B": 1})]}
    with pytest.raises(study.HypothesisError, match="0 arcs of A->Y when !B"):
        study.chosen_arcs(logic_result, "Y", [("A", {"B": 0})])
    assert study.chosen_arcs(logic_result, "Y", [("A", {"B": 1})]) == logic_result["arcs"]
