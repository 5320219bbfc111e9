# Report generator tests

import json
import subprocess

import pytest

from osocvgen.qa import kit_correlation as kc
from osocvgen.qa.refinement import run_name

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write_csv(tmp_path, body, header=HEADER):
    path = tmp_path / "reference.tt.csv"
    path.write_text(header + body)
    return path


def test_cell_medians_by_hand(tmp_path):
    # errors 10 %, 20 % and 50 % for inv; 5 % for buf
    print("kit correlation: medians of 10, 20 and 50 % give 20 %, delay 15 %, transition 50 %")
    path = write_csv(tmp_path, "inv,A-Y,combinational,cell_rise,0 0,110,100\n"
                               "inv,A-Y,combinational,cell_fall,0 1,80,100\n"
                               "inv,A-Y,combinational,rise_transition,0 0,30,20\n"
                               "buf,A-X,combinational,cell_rise,0 0,105,100\n")
    medians = kc.cell_medians(kc.read_pairs(path))
    assert medians["inv"]["median"] == pytest.approx(20.0)
    assert medians["inv"]["delay"] == pytest.approx(15.0)
    assert medians["inv"]["transition"] == pytest.approx(50.0)
    assert medians["buf"] == {"entries": 1, "median": pytest.approx(5.0), "delay": pytest.approx(5.0),
                              "transition": None}


@pytest.mark.parametrize("first, second", [(12.0, 20.5), (20.5, 12.0)])
def test_furthest_cell_in_both_orders(first, second):
    print(f"kit correlation: medians {first} and {second} name the 20.5 % cell")
    medians = {"a_cell": {"median": first}, "b_cell": {"median": second}}
    assert kc.furthest(medians) == ("b_cell" if second > first else "a_cell")


@pytest.mark.parametrize("body, header, message", [
    ("", HEADER, "no compared entry"),
    ("inv,A-Y,combinational,cell_rise,0 0,110,100\n", "cell,arc,table,own_ps,kit_ps\n", "header"),
    ("inv,A-Y,combinational,cell_rise,0 0,110\n", HEADER, "6 fields"),
    ("inv,A-Y,combinational,cell_rise,0 0,fast,100\n", HEADER, "not a number"),
])
def test_garbled_csv_fails(tmp_path, body, header, message):
    print(f"kit correlation: a garbled file fails with '{message}'")
    with pytest.raises(kc.ReportError, match=message):
        kc.read_pairs(write_csv(tmp_path, body, header))


def test_missing_files_fail(tmp_path):
    print("kit correlation: a missing CSV or report fails")
    with pytest.raises(kc.ReportError, match="not found"):
        kc.read_pairs(tmp_path / "reference.tt.csv")
    with pytest.raises(kc.ReportError, match="not found"):
        kc.pooled(tmp_path / "report.json", "tt")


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
    miss = {"arc": "tiny A->Y when always", "table": "cell_fall", "centre": [0.255, 0.0505], "table_value": 0.2,
            "simulated": 0.25, "bound": 0.01}
    data = {"cell": "tiny", "kit_grids": {"Y": kit}, "groups": [group],
            "refinement": [{"round": 1, "misses": [miss], "tables": 1, "bytes": 900, "stopped": "",
                            "added": {"tiny A->Y when always": {"cell_fall": {"index_1": [0.255], "index_2": []}}}},
                           {"round": 2, "misses": [], "tables": 0, "bytes": 1000, "stopped": "", "added": {}}]}
    summary, rows, rounds = refinement.cell_rows(data, 1000)
    assert summary == ["| tiny | 1 | 4 | 3 | 1 | 1000 |"]
    assert rows == ["| tiny | A->Y when always | cell_fall | 2 x 2 | 3 x 2 | 0.255 | none |"]
    assert "5.00 times the refine bound | 900 | 1 side-state tables refined |" in rounds[0]
    assert rounds[1].endswith("| none | 1000 | - |")
