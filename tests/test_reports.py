# Report generator tests

import json
import subprocess
from pathlib import Path

import pytest

from osocvgen.qa import kit_correlation as kc
from osocvgen.qa.kit_hypothesis import medians
from osocvgen.qa.refinement import run_name

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
CASES = Path(__file__).resolve().parent / "cases" / "kit_correlation"
O311 = "sky130_fd_sc_hd__o311ai_4"


def write_csv(tmp_path, body, header=HEADER):
    path = tmp_path / "reference.tt.csv"
    path.write_text(header + body)
    return path


def entries_of(tmp_path, errors, cell="inv"):
    """A reference CSV whose entries lie the given % from a kit value of 100 ps, one per (table, slew, load)."""
    body = "".join(f"{cell},A-Y,combinational,{table},{slew} {load},{100 + error},100\n"
                   for (table, slew, load), error in errors.items())
    return kc.read_entries(write_csv(tmp_path, body))


def test_signed_and_absolute_medians_by_hand(tmp_path):
    # rise +10, -20, -30 and fall +5, +40, -8 (%)
    print("kit correlation: signed medians -20 and +5 % beside absolute 20 and 8 %, and -1.5 against 15 % overall")
    errors = {("cell_rise", 0, 0): 10, ("cell_rise", 0, 1): -20, ("cell_rise", 1, 0): -30,
              ("cell_fall", 0, 0): 5, ("cell_fall", 0, 1): 40, ("cell_fall", 1, 0): -8}
    found = kc.summarise(entries_of(tmp_path, errors), set(), "abc1234", None, studied=0)["figures"]
    assert found[("inv", "cell_rise", "all")] == {"entries": 3, "signed": pytest.approx(-20.0),
                                                   "absolute": pytest.approx(20.0)}
    assert found[("inv", "cell_fall", "all")] == {"entries": 3, "signed": pytest.approx(5.0),
                                                   "absolute": pytest.approx(8.0)}
    assert found[("inv", "all", "all")] == {"entries": 6, "signed": pytest.approx(-1.5),
                                             "absolute": pytest.approx(15.0)}
    assert ("inv", "rise_transition", "all") not in found


def test_pooled_figures_by_netlist_kind(tmp_path):
    print("kit correlation: a plain cell at -10 % and an extracted one at +4 % pool apart")
    body = ("inv,A-Y,combinational,cell_rise,0 0,90,100\n"
            "buf,A-X,combinational,cell_rise,0 0,104,100\n"
            "buf,A-X,combinational,cell_fall,0 0,96,100\n")
    summary = kc.summarise(kc.read_entries(write_csv(tmp_path, body)), {"buf"}, "abc1234", None, studied=0)
    assert summary["netlist"] == {"inv": "plain", "buf": "extracted"}
    assert summary["pools"]["plain"] == {"entries": 1, "signed": pytest.approx(-10.0),
                                         "absolute": pytest.approx(10.0)}
    assert summary["pools"]["extracted"] == {"entries": 2, "signed": pytest.approx(0.0),
                                             "absolute": pytest.approx(4.0)}


@pytest.mark.parametrize("absolute, wanted", [
    ({"a_cell": 12.0, "b_cell": 20.5, "c_cell": 3.0}, ["b_cell", "a_cell"]),
    ({"a_cell": 20.5, "b_cell": 12.0, "c_cell": 3.0}, ["a_cell", "b_cell"]),
    ({"c_cell": 15.0, "b_cell": 15.0, "a_cell": 9.0}, ["b_cell", "c_cell"]),
    ({"c_cell": 9.0, "b_cell": 15.0, "a_cell": 9.0}, ["b_cell", "a_cell"]),
])
def test_furthest_two_in_both_orders_and_on_a_tie(absolute, wanted):
    print(f"kit correlation: absolute medians {absolute} name {wanted}")
    assert kc.furthest(absolute) == wanted


TINY_GRID = {("A-Y", "combinational", "cell_rise"): ([0, 1], [0, 1, 2]),
             ("A-Y", "combinational", "cell_fall"): ([0, None, 1], [0, 1, 2])}


def grid_case(tmp_path):
    # rise +(1 + 4 i + j), fall -(1 + 10 i + 3 j) %, every index apart; fall's written slew 1 added at -90 %
    errors = {}
    for slew in range(2):
        for load in range(3):
            errors[("cell_rise", slew, load)] = 1 + 4 * slew + load
            errors[("cell_fall", 2 * slew, load)] = -(1 + 10 * slew + 3 * load)
        errors[("cell_fall", 1, slew)] = -90
    errors[("cell_fall", 1, 2)] = -90
    return kc.summarise(entries_of(tmp_path, errors, "tiny"), {"tiny"}, "abc1234", lambda cell: TINY_GRID, 1)


def test_grid_tables_by_slew_and_load(tmp_path):
    print("kit correlation: signed medians by kit slew and load index, the added slew in the load rows only")
    lines = kc.grid_tables(grid_case(tmp_path), "tiny")
    assert lines[:4] == ["| table | slew 0 | slew 1 |", "|---|---|---|", "| cell_rise | +2.0 | +6.0 |",
                         "| cell_fall | -4.0 | -14.0 |"]
    assert lines[5:9] == ["| table | load 0 | load 1 | load 2 |", "|---|---|---|---|",
                          "| cell_rise | +3.0 | +4.0 | +5.0 |", "| cell_fall | -11.0 | -14.0 | -17.0 |"]
    assert lines[-1] == ("By input slew the error of tiny is largest in cell_fall at index 1 (-14.0 %), "
                         "and by load in cell_fall at index 2 (-17.0 %).")


def test_kit_positions_of_a_nominal_result():
    print("kit correlation: an added slew has no kit index, and arcs are named as signoff names them")
    positions = kc.read_positions(CASES / "nominal", O311)
    assert positions[("B1-Y@A1&A2&A3&C1", "combinational", "cell_fall")] == ([0, 1, None, 2], [0, 1, 2])
    assert positions[("B1-Y@(!A1&A2&A3&C1)|(A1&!A2&A3&C1)", "combinational", "cell_rise")] == ([0, 1, 2], [0, 1, 2])
    data = {"kit_grids": {"Z": {"index_1": [0.01, 0.1], "index_2": [0.001]}},
            "groups": [{"pin": "TE_B", "output": "Z", "type": "three_state_enable", "states": [{"A": 0}, {"A": 1}],
                        "whens": ["!A", "A"], "tables": {"cell_rise": []}},
                       {"pin": "A", "output": "Z", "states": [{}], "whens": [""], "tables": {"cell_fall": []}}]}
    assert kc.kit_positions(data) == {("TE_B-Z", "three_state_enable", "cell_rise"): ([0, 1], [0]),
                                      ("A-Z", "combinational", "cell_fall"): ([0, 1], [0])}


def test_grid_study_refuses_another_run(tmp_path):
    print("kit correlation: a table that does not fill its written grid, or one with no written table, fails")
    entries = entries_of(tmp_path, {("cell_rise", 0, 0): 1, ("cell_rise", 0, 1): 2}, "tiny")
    with pytest.raises(kc.ReportError, match="compared 2 points of A-Y cell_rise where the nominal result "
                                             "writes 2 x 3"):
        kc.on_kit_grid(entries, TINY_GRID)
    entries = entries_of(tmp_path, {("rise_transition", 0, 0): 1}, "tiny")
    with pytest.raises(kc.ReportError, match="no written rise_transition table of A-Y"):
        kc.on_kit_grid(entries, TINY_GRID)
    with pytest.raises(kc.ReportError, match="tiny.json not found"):
        kc.read_positions(tmp_path, "tiny")
    (tmp_path / "tiny.json").write_text(json.dumps({"groups": [{"pin": "A"}]}))
    with pytest.raises(kc.ReportError, match="tiny.json is garbled"):
        kc.read_positions(tmp_path, "tiny")


def test_grid_rows_only_for_studied_cells(tmp_path):
    print("kit correlation: a cell outside the studied ones has no grid rows, and its grid table fails")
    summary = grid_case(tmp_path)
    assert ("tiny", "cell_fall", "slew 1") in summary["figures"]
    summary = kc.summarise(entries_of(tmp_path, {("cell_fall", 0, 0): -5}), set(), "abc1234", None, studied=0)
    assert [key for key in summary["figures"] if key[2] != "all"] == []
    with pytest.raises(kc.ReportError, match="no slew rows of inv"):
        kc.grid_tables(summary, "inv")


def test_fall_tables_by_side_state(tmp_path):
    print("kit correlation: fall groups by side state, the merged when escaped, the three-A state named")
    body = ("o311,A1-Y@!A2&!A3&B1&C1,combinational,cell_fall,0 0,88,100\n"
            "o311,B1-Y@(!A1&A2&A3&C1)|(A1&!A2&A3&C1),combinational,cell_fall,0 0,70,100\n"
            "o311,B1-Y@A1&A2&A3&C1,combinational,cell_fall,0 0,62,100\n"
            "o311,B1-Y@A1&A2&A3&C1,combinational,fall_transition,0 0,110,100\n"
            "o311,A1-Y@!A2&!A3&B1&C1,combinational,cell_rise,0 0,50,100\n")
    grid = {(arc, "combinational", table): ([0], [0]) for arc in ("A1-Y@!A2&!A3&B1&C1", "B1-Y@A1&A2&A3&C1",
                                                                   "B1-Y@(!A1&A2&A3&C1)|(A1&!A2&A3&C1)")
            for table in ("cell_fall", "fall_transition", "cell_rise")}
    summary = kc.summarise(kc.read_entries(write_csv(tmp_path, body)), {"o311"}, "abc1234", lambda cell: grid, 1)
    lines = kc.state_table(summary, "o311")
    assert lines[2] == "| A1-Y@!A2&!A3&B1&C1 | 1 | -12.0 | 12.0 | - | - | - |"
    assert lines[3] == "| B1-Y@(!A1&A2&A3&C1)\\|(A1&!A2&A3&C1) | 1 | -30.0 | 30.0 | - | - | - |"
    assert lines[4] == "| B1-Y@A1&A2&A3&C1 | 1 | -38.0 | 38.0 | 1 | +10.0 | 10.0 |"
    assert lines[-1] == "The fall error is largest in cell_fall of B1-Y@A1&A2&A3&C1, at -38.0 %."


@pytest.mark.parametrize("body, header, message", [
    ("", HEADER, "no compared entry"),
    ("inv,A-Y,combinational,cell_rise,0 0,110,100\n", "cell,arc,table,own_ps,kit_ps\n", "header"),
    ("inv,A-Y,combinational,cell_rise,0 0,110,100\n", "", "header"),
    ("inv,A-Y,combinational,cell_rise,0 0,110\n", HEADER, "6 fields"),
    ("inv,A-Y,combinational,cell_rise,0 0,fast,100\n", HEADER, "not a number"),
    ("inv,A-Y,combinational,cell_rise,0,110,100\n", HEADER, "two whole numbers"),
    ("inv,A-Y,combinational,rise_power,0 0,110,100\n", HEADER, "unknown table kind"),
])
def test_garbled_csv_fails(tmp_path, body, header, message):
    print(f"kit correlation: a garbled reference CSV fails with '{message}'")
    with pytest.raises(kc.ReportError, match=message):
        kc.read_entries(write_csv(tmp_path, body, header))


def test_missing_files_fail(tmp_path):
    print("kit correlation: a missing CSV, report, summary or hypothesis fails and names it")
    for reader in (kc.read_entries, kc.read_summary, kc.read_hypothesis):
        with pytest.raises(kc.ReportError, match="missing.csv not found"):
            reader(tmp_path / "missing.csv")
    with pytest.raises(kc.ReportError, match="not found"):
        kc.pooled(tmp_path / "report.json", "tt")


def test_summary_round_trips(tmp_path):
    print("kit correlation: a summary written and read again gives the same figures, and the same file")
    entries = kc.read_entries(CASES / "signoff" / "models" / "reference.tt.csv")
    summary = kc.summarise(entries, {"sky130_fd_sc_hd__fa_1"}, "abc1234",
                           lambda cell: kc.read_positions(CASES / "nominal", cell))
    first, second = tmp_path / "first.csv", tmp_path / "second.csv"
    kc.write_summary(summary, first, "# a summary")
    again = kc.read_summary(first)
    assert again["run"] == "abc1234" and again["netlist"] == summary["netlist"]
    assert list(again["figures"]) == list(summary["figures"])
    for key, figure in summary["figures"].items():
        assert again["figures"][key] == {"entries": figure["entries"],
                                         "signed": pytest.approx(figure["signed"], abs=5e-5),
                                         "absolute": pytest.approx(figure["absolute"], abs=5e-5)}
    assert again["pools"].keys() == summary["pools"].keys()
    kc.write_summary(again, second, "# a summary")
    assert second.read_text() == first.read_text()
    assert (O311, "cell_fall", "arc B1-Y@(!A1&A2&A3&C1)|(A1&!A2&A3&C1)") in again["figures"]


SUMMARY_HEADER = "# a summary\nrun,cell,netlist,table,part,entries,signed_pct,absolute_pct\n"
GOOD_ROW = "abc1234,inv,plain,all,all,3,-2.0,4.0\n"


@pytest.mark.parametrize("text, message", [
    ("run,cell,netlist,table,part,entries,signed_pct,absolute_pct\n" + GOOD_ROW, "first line is not the comment"),
    ("# a summary\n" + GOOD_ROW, "header"),
    (SUMMARY_HEADER, "holds no cell"),
    (SUMMARY_HEADER + "abc1234,inv,plain,all,all,3,-2.0\n", "7 fields"),
    (SUMMARY_HEADER + "abc1234,inv,plain,all,all,three,-2.0,4.0\n", "not a number"),
    (SUMMARY_HEADER + "abc1234,inv,spice,all,all,3,-2.0,4.0\n", "unknown netlist kind"),
    (SUMMARY_HEADER + "abc1234,inv,plain,cell_power,all,3,-2.0,4.0\n", "unknown table"),
    (SUMMARY_HEADER + "abc1234,inv,plain,cell_rise,corner 3,3,-2.0,4.0\n", "unknown table"),
    (SUMMARY_HEADER + "abc1234,inv,plain,all,all,0,-2.0,4.0\n", "0 entries"),
    (SUMMARY_HEADER + GOOD_ROW + GOOD_ROW, "listed twice"),
    (SUMMARY_HEADER + GOOD_ROW + "abc1234,inv,extracted,cell_rise,all,3,-2.0,4.0\n", "plain on an earlier row"),
    (SUMMARY_HEADER + GOOD_ROW + "def5678,buf,plain,all,all,3,-2.0,4.0\n", "2 runs"),
    (SUMMARY_HEADER + GOOD_ROW + "abc1234,buf,plain,cell_rise,all,3,-2.0,4.0\n", "buf has no row over all"),
    (SUMMARY_HEADER + GOOD_ROW + "abc1234,pooled,plain,cell_rise,all,3,-2.0,4.0\n", "one per netlist kind"),
])
def test_garbled_summary_fails(tmp_path, text, message):
    print(f"kit correlation: a garbled summary fails with '{message}'")
    path = tmp_path / "summary.csv"
    path.write_text(text)
    with pytest.raises(kc.ReportError, match=message):
        kc.read_summary(path)


def test_committed_plain_summary_reads():
    print("kit correlation: the committed plain summary names f663e1e, fa_1 extracted, pooled plain 22.10 %")
    plain = kc.read_summary(kc.REPORTS / "kit-correlation-plain-tt.csv")
    assert plain["run"] == "f663e1e"
    assert [cell for cell, kind in plain["netlist"].items() if kind == "extracted"] == ["sky130_fd_sc_hd__fa_1"]
    assert plain["pools"]["plain"]["absolute"] == pytest.approx(22.0964, abs=5e-5)
    assert plain["pools"]["plain"]["entries"] == 7639


def hypothesis_result(extracted, hypothesis):
    """A second simulation's result whose points lie the given ps from a kit value of 100 ps."""
    points = [{"arc": "B1->Y", "state": "A1&A2&A3&C1", "table": "cell_fall", "index": f"{i} 0",
               "slew_ps": 10.0 * (i + 1), "load_ff": 1.0, "kit_ps": 100.0, "extracted_ps": e, "hypothesis_ps": h}
              for i, (e, h) in enumerate(zip(extracted, hypothesis))]
    return {"hypothesis": "RC closes the gap.", "run": "abc1234", "cell": O311, "corner": "tt",
            "netlist": {"path": "tests/fixtures/rc.spice", "sha256": "ab" * 32},
            "extracted_netlist": {"path": "build/extracted/cell.spice", "sha256": "cd" * 32},
            "points": points, "medians": medians(points)}


def write_hypothesis(tmp_path, text):
    path = tmp_path / "kit_hypothesis.tt.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("hypothesis, verdict", [
    ((90.0, 90.0, 110.0), "so the hypothesis explains the fast fall tables"),
    ((89.9, 89.9, 110.0), "so the hypothesis does not explain the fast fall tables"),
    ((110.0, 110.0, 110.1), "so the hypothesis explains the fast fall tables"),
    ((110.1, 110.1, 90.0), "so the hypothesis does not explain the fast fall tables"),
])
def test_hypothesis_verdict_at_the_bound(tmp_path, hypothesis, verdict):
    print(f"kit correlation: hypothesis values {hypothesis} against a kit of 100 ps give '{verdict}'")
    data = hypothesis_result((70.0, 72.0, 74.0), hypothesis)
    lines = kc.hypothesis_lines(kc.read_hypothesis(write_hypothesis(tmp_path, json.dumps(data))))
    assert lines[-1].endswith(verdict + ".")
    assert "| all | all | 3 | -28.0 | 28.0 |" in lines[-3]


@pytest.mark.parametrize("name, change, message", [
    ("text that is not JSON", lambda d: "{not json", "is not JSON"),
    ("no cell", lambda d: d.pop("cell") and json.dumps(d), "cell is missing or not text"),
    ("no point", lambda d: json.dumps(dict(d, points=[])), "holds no point"),
    ("a point without its hypothesis value", lambda d: d["points"][0].pop("hypothesis_ps") and json.dumps(d),
     "point 1 has no valid hypothesis_ps"),
    ("text for a kit value", lambda d: d["points"][0].update(kit_ps="fast") or json.dumps(d),
     "point 1 has no valid kit_ps"),
])
def test_garbled_hypothesis_fails(tmp_path, name, change, message):
    print(f"kit correlation: a hypothesis file with {name} fails with '{message}' and is named")
    path = write_hypothesis(tmp_path, change(hypothesis_result((70.0, 72.0, 74.0), (90.0, 90.0, 110.0))))
    with pytest.raises(kc.ReportError, match=message) as caught:
        kc.read_hypothesis(path)
    assert str(path) in str(caught.value)


def run_report(tmp_path, *words, signoff=CASES / "signoff", pending=CASES / "pending"):
    out = tmp_path / "kit-correlation-tt.md"
    code = kc.main(["--signoff", str(signoff), "--nominal", str(CASES / "nominal"), "--pending", str(pending),
                    "--out", str(out), *words])
    return code, out.read_text() if out.exists() else ""


def test_report_from_the_case(tmp_path, monkeypatch):
    print("kit correlation: the case of an extracted run gives every section, o311ai_4 furthest")
    monkeypatch.setattr(kc, "run_name", lambda: "abc1234")
    code, text = run_report(tmp_path, "--hypothesis", str(CASES / "kit_hypothesis.tt.json"))
    assert code == 0
    assert "| sky130_fd_sc_hd__fa_1 | all | - | - | - | 36 | +4.5 | 4.5 |" in text
    assert "| sky130_fd_sc_hd__o311ai_4 | cell_fall | 1048 | -36.6 | 36.6 | 30 | -25.5 | 25.5 |" in text
    assert "sky130_fd_sc_hd__o311ai_4 (18.0 %) and sky130_fd_sc_hd__mux2i_2 (13.5 %)" in text
    assert "### Fall tables of sky130_fd_sc_hd__o311ai_4 by side state" in text
    # the added slew of B1 fall with every A high counts at load 0 only
    assert "| cell_fall | -22.5 | -24.5 | -26.5 |" in text and "| cell_fall | -27.0 | -25.5 | -24.0 |" in text
    assert "| B1->Y when A1&A2&A3&C1 | cell_fall | 2 | -33.1 | 33.1 | -28.1 | 28.1 |" in text
    assert "so the hypothesis does not explain the fast fall tables" in text
    assert "| extracted | 9.50 | pass |" in text and "| plain | 7639 | 22.10 |" in text


def test_missing_hypothesis_fails_unless_not_run(tmp_path, monkeypatch, capsys):
    print("kit correlation: a missing hypothesis file fails and is named; --no-hypothesis says it has not run")
    monkeypatch.setattr(kc, "run_name", lambda: "abc1234")
    code, text = run_report(tmp_path, "--hypothesis", str(tmp_path / "kit_hypothesis.tt.json"))
    assert code == 1 and text == ""
    assert "kit_hypothesis.tt.json not found" in capsys.readouterr().err
    code, text = run_report(tmp_path, "--no-hypothesis")
    assert code == 0
    assert "The second simulation has not run, so this section holds no result yet." in text


def left_out_case(tmp_path, *words):
    """The case less o311ai_4, with a summary of the whole case made before it was left out."""
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    lines = (CASES / "signoff" / "models" / "reference.tt.csv").read_text().splitlines(keepends=True)
    (signoff / "models" / "reference.tt.csv").write_text("".join(l for l in lines if not l.startswith(O311)))
    (signoff / "report.json").write_text((CASES / "signoff" / "report.json").read_text())
    summary = tmp_path / "extracted.csv"
    assert kc.main(["summary", "--reference", str(CASES / "signoff" / "models" / "reference.tt.csv"),
                    "--run", "def5678", "--nominal", str(CASES / "nominal"), "--out", str(summary), *words]) == 0
    return signoff, summary


def test_left_out_cell_keeps_its_row_and_study(tmp_path, monkeypatch):
    print("kit correlation: a left-out o311ai_4 keeps its row and its study from the summary made before")
    monkeypatch.setattr(kc, "run_name", lambda: "abc1234")
    signoff, summary = left_out_case(tmp_path)
    code, text = run_report(tmp_path, "--no-hypothesis", "--extracted-summary", str(summary), signoff=signoff,
                            pending=CASES / "pending_left_out")
    assert code == 0
    assert "| sky130_fd_sc_hd__o311ai_4 (left out) | all | 3288 | -29.9 | 29.9 | 111 | -18.0 | 18.0 |" in text
    assert "from the summary of the run on commit def5678" in text
    assert "extracted run on commit def5678 are sky130_fd_sc_hd__o311ai_4 (18.0 %)" in text
    assert "| B1-Y@A1&A2&A3&C1 | 12 | -33.5 | 33.5 | 9 | -32.5 | 32.5 |" in text


def test_left_out_cell_needs_pending_row_and_figures(tmp_path, monkeypatch, capsys):
    print("kit correlation: a cell with no entries fails unless pending lists it and a summary holds it, "
          "and a listed cell with entries fails")
    monkeypatch.setattr(kc, "run_name", lambda: "abc1234")
    signoff, summary = left_out_case(tmp_path)
    code, _ = run_report(tmp_path, "--no-hypothesis", "--extracted-summary", str(summary), signoff=signoff)
    assert code == 1
    assert f"{O311} has no entries and is not left out" in capsys.readouterr().err
    code, _ = run_report(tmp_path, "--no-hypothesis", "--extracted-summary", str(summary),
                         pending=CASES / "pending_left_out")
    assert code == 1
    assert f"{O311} is left out in {CASES / 'pending_left_out'}, yet this run compared its tables" \
        in capsys.readouterr().err
    plain = kc.REPORTS / "kit-correlation-plain-tt.csv"
    code, _ = run_report(tmp_path, "--no-hypothesis", "--extracted-summary", str(plain), signoff=signoff,
                         pending=CASES / "pending_left_out")
    assert code == 1
    assert f"holds no extracted figures of {O311}" in capsys.readouterr().err


def test_left_out_study_needs_grid_rows(tmp_path, monkeypatch, capsys):
    print("kit correlation: a summary made without grid rows cannot stand in for the study of a left-out cell")
    monkeypatch.setattr(kc, "run_name", lambda: "abc1234")
    signoff, summary = left_out_case(tmp_path, "--studied", "0")
    code, text = run_report(tmp_path, "--no-hypothesis", "--extracted-summary", str(summary), signoff=signoff,
                            pending=CASES / "pending_left_out")
    assert code == 1 and text == ""
    assert f"the summary of run def5678 holds no slew rows of {O311}" in capsys.readouterr().err


def test_pooled_median_needs_figure_and_item(tmp_path):
    print("kit correlation: a pooled median without its item, or a report without reference, fails")
    path = tmp_path / "report.json"
    item = {"name": "tt/plain", "status": "pass", "text": "17 % (at most 25)"}
    path.write_text(json.dumps({"figures": {"kit_median_error_tt_plain_pct": 17.0},
                                "checks": {"reference": {"items": [item]}}}))
    assert kc.pooled(path, "tt") == {"plain": {"median": 17.0, "status": "pass", "text": item["text"]}}
    path.write_text(json.dumps({"figures": {"kit_median_error_tt_plain_pct": 17.0},
                                "checks": {"reference": {"items": []}}}))
    with pytest.raises(kc.ReportError, match="lacks its figure or its item"):
        kc.pooled(path, "tt")
    path.write_text(json.dumps({"figures": {}, "checks": {}}))
    with pytest.raises(kc.ReportError, match="no reference check"):
        kc.pooled(path, "tt")


def test_run_name_ignores_the_reports(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=osocvgen", "-c", "user.email=osocvgen@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "a.md").write_text("old\n")
    (tmp_path / "flow.py").write_text("old\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "start")
    clean = run_name(tmp_path)
    (tmp_path / "reports" / "a.md").write_text("new\n")
    after_report = run_name(tmp_path)
    (tmp_path / "flow.py").write_text("new\n")
    after_code = run_name(tmp_path)
    print(f"reports: run names {clean}, {after_report} after a report changed, {after_code} after code changed")
    assert after_report == clean and after_code == clean + "-dirty"
    with pytest.raises(RuntimeError, match="cannot name the run"):
        run_name(tmp_path / "missing")


def test_refinement_report_counts_kept_and_refined_tables():
    print("refinement report: one refined cell_fall of four tables gives 3 kept, 1 refined, with its added slew")
    from osocvgen.qa import refinement
    kit = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    refined = {"index_1": [0.01, 0.255, 0.5], "index_2": [0.001, 0.1]}
    group = {"pin": "A", "output": "Y", "type": "combinational", "whens": [""],
             "grids": {"cell_rise": kit, "cell_fall": refined, "rise_transition": kit, "fall_transition": kit}}
    miss = {"arc": "tiny A->Y when always", "table": "cell_fall", "rectangle": [0, 0], "point": [0.255, 0.0505],
            "table_value": 0.2, "simulated": 0.25, "bound": 0.01}
    data = {"cell": "tiny", "kit_grids": {"Y": kit}, "groups": [group],
            "refinement": [{"round": 1, "misses": [miss], "tables": 1, "bytes": 900, "stopped": "",
                            "added": {"tiny A->Y when always": {"cell_fall": {"index_1": [0.255], "index_2": []}}}},
                           {"round": 2, "misses": [], "tables": 0, "bytes": 1000, "stopped": "", "added": {}}]}
    summary, rows, rounds = refinement.cell_rows(data, 1000)
    assert summary == ["| tiny | 1 | 4 | 3 | 1 | 1000 |"]
    assert rows == ["| tiny | A->Y when always | cell_fall | 2 x 2 | 3 x 2 | 0.255 | none |"]
    assert rounds[0].startswith("| tiny | 1 | 1 | 0 | 1 | tiny A->Y when always, cell_fall centre at (0.255, 0.0505)")
    assert "5.00 times the refine bound | 900 | 1 side-state tables refined |" in rounds[0]
    assert rounds[1].endswith("| none | 1000 | - |")


@pytest.mark.parametrize("order", [1, -1])
def test_refinement_report_names_the_worst_of_a_centre_and_an_edge(order):
    print(f"refinement report: an edge midpoint at 3 times the bound beats a centre at 2, "
          f"{'given' if order == 1 else 'reversed'} order")
    from osocvgen.qa import refinement
    kit = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    group = {"pin": "A", "output": "Y", "type": "combinational", "whens": [""],
             "grids": {"cell_rise": kit, "cell_fall": kit, "rise_transition": kit, "fall_transition": kit}}
    centre = {"arc": "tiny A->Y when always", "table": "cell_rise", "rectangle": [0, 0], "point": [0.255, 0.0505],
              "table_value": 0.2, "simulated": 0.22, "bound": 0.01}
    edge = {"arc": "tiny A->Y when always", "table": "cell_fall", "edge": ["index_2", 1, 0], "point": [0.5, 0.0505],
            "table_value": 0.3, "simulated": 0.33, "bound": 0.01}
    data = {"cell": "tiny", "kit_grids": {"Y": kit}, "groups": [group],
            "refinement": [{"round": 1, "misses": [centre, edge][::order], "tables": 2, "bytes": 900,
                            "stopped": "the 1000-byte limit", "added": {}}]}
    _, _, rounds = refinement.cell_rows(data, "left out")
    assert rounds[0].startswith("| tiny | 1 | 1 | 1 | 2 | tiny A->Y when always, cell_fall boundary edge midpoint at "
                                "(0.5, 0.0505): linear 0.3 against 0.33, 3.00 times the refine bound |")
