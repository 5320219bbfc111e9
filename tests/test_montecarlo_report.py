# Monte Carlo report and plot tests

import json
import math
import shutil

import pytest

from osocvgen import config as cfg
from osocvgen import derates, montecarlo, ocv
from osocvgen.qa import depth_one, derate_replay, montecarlo_report, plots, sigma_check

CELL = "tiny_nand"
ARCS = ("A:Y:B", "B:Y:A")
# depth n of each arc is BASE times n plus the same spread of -1, 0, 0 and 1 ps, twice at depth 3, so that
# stage 3 (depth 3 less depth 2) spreads as stage 1 does
BASE = {"rise": 10.0, "fall": 20.0}
SPREAD = (-1.0, 0.0, 0.0, 1.0)
CONFIG = """
[library]
cells = ["tiny_nand"]

[[corner]]
name = "tt"
process = "tt"
liberty = "tiny.lib"
vdd = 1.8
temp = 25

[merge]
[writer]
digits = 4
max_bytes = 50000
[montecarlo]
replay_depth = 4
[verilog]
[pincap]
[accuracy]
[refine]
[three_state]

[ci]
montecarlo_arcs = ["tiny_nand:A:Y:B", "tiny_nand:B:Y:A"]
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Synthetic samples of two arcs, a configuration naming them, and the modules pointed at tmp_path."""
    rows = []
    for arc in ARCS:
        for edge, base in BASE.items():
            for index, offset in enumerate(SPREAD):
                for depth in range(1, montecarlo.DEPTHS + 1):
                    rows.append({"cell": CELL, "arc": arc, "run": "main", "edge": edge, "depth": depth,
                                 "seed": 1000 + index,
                                 "delay": repr((base * depth + offset * (2 if depth == 3 else 1)) * 1e-12)})
                rows.append({"cell": CELL, "arc": arc, "run": "sigma", "edge": edge, "depth": 1,
                             "seed": 500000 + index, "delay": repr((base + offset) * 1e-12)})
                rows += [{"cell": CELL, "arc": arc, "run": "replay", "edge": edge, "depth": depth,
                          "seed": 900000 + index, "delay": repr((base * depth + offset) * 1e-12)}
                         for depth in range(1, 5)]
    samples = tmp_path / "build" / "montecarlo" / "tt"
    montecarlo.write_samples(samples / f"{CELL}.csv", rows)
    (samples / "run.json").write_text(json.dumps({
        "which": "ci", "arcs": [f"{CELL}:{arc}" for arc in ARCS], "workers": 2, "wall_seconds": 90.0,
        "cached_decks": 4, "runs": {"main": {"decks": 16, "cpu_seconds": 48.0, "cached_cpu_seconds": 12.0,
                                             "cached_without_cpu": 1},
                                    "sigma": {"decks": 16, "cpu_seconds": 12.0, "cached_cpu_seconds": 0.0,
                                              "cached_without_cpu": 0},
                                    "replay": {"decks": 16, "cpu_seconds": 30.0, "cached_cpu_seconds": 0.0,
                                               "cached_without_cpu": 0}}}))
    logic = tmp_path / "build" / "logic" / f"{CELL}.json"
    logic.parent.mkdir(parents=True)
    logic.write_text(json.dumps({"cell": CELL, "arcs": [
        {"pin": "A", "output": "Y", "state": {"B": 1}, "when": "B", "sense": "negative_unate"},
        {"pin": "B", "output": "Y", "state": {"A": 1}, "when": "A", "sense": "negative_unate"}]}))
    config = tmp_path / "library.toml"
    config.write_text(CONFIG)
    pending = tmp_path / "pending"
    pending.write_text("")
    for module in (plots, montecarlo_report, depth_one, ocv, sigma_check, derate_replay):
        monkeypatch.setattr(module, "BUILD", tmp_path / "build")
    monkeypatch.setattr(montecarlo_report, "REPORTS", tmp_path / "reports")
    (tmp_path / "reports").mkdir()
    shutil.copy(cfg.ROOT / "tests" / "cases" / "montecarlo-settings-tt.md", tmp_path / "reports")
    return {"root": tmp_path, "config": str(config), "pending": str(pending)}


def run_checks(build):
    """The side files and the three checks that the report reads."""
    ocv.run("tt", build["config"], build["pending"])
    for check in (depth_one, sigma_check, derate_replay):
        assert check.run("tt", build["config"], build["pending"])


def test_one_plot_per_arc(build):
    assert plots.main(["--corner", "tt", "--config", build["config"]]) == 0
    written = sorted(path.name for path in (build["root"] / "build" / "plots").iterdir())
    print(f"plots: {len(written)} files for {len(ARCS)} arcs: {', '.join(written)}")
    assert written == ["derate-tt-tiny_nand-A-Y-B.png", "derate-tt-tiny_nand-B-Y-A.png"]
    for name in written:
        assert (build["root"] / "build" / "plots" / name).read_bytes()[:4] == b"\x89PNG"


def test_plots_fail_without_samples(build):
    for path in (build["root"] / "build" / "montecarlo" / "tt").iterdir():
        path.unlink()
    empty = plots.main(["--corner", "tt", "--config", build["config"]])
    (build["root"] / "build" / "montecarlo" / "tt").rmdir()
    missing = plots.main(["--corner", "tt", "--config", build["config"]])
    print(f"plots: exit {empty} with no samples file, exit {missing} with no samples directory")
    assert empty == 1 and missing == 1


def test_report_holds_the_hand_figures(build):
    run_checks(build)
    assert montecarlo_report.main(["--corner", "tt", "--config", build["config"]]) == 0
    text = (build["root"] / "reports" / "montecarlo-tt.md").read_text()

    # rise at depth 1: mean 10 ps, sigma sqrt(2 / 3) = 0.8165 ps, so sigma / mean = 0.08165
    coefficient = math.sqrt(2.0 / 3.0) / 10.0
    assert f"{coefficient:.5f}" == "0.08165"
    # rise at depth 8: mean 80 ps and the same sigma, so late = 1 + 3 x 0.8165 / 80 = 1.0306
    late = 1.0 + 3.0 * math.sqrt(2.0 / 3.0) / 80.0
    assert f"{late:.4f}" == "1.0306"
    row = next(line for line in text.splitlines() if line.startswith("| tiny_nand | A->Y when B | rise | 0."))
    print(f"montecarlo report: {row}")
    assert row == "| tiny_nand | A->Y when B | rise | 0.08165 | 1.2449 | 1.0306 | 0.7551 | 0.9694 |"

    # depth-1 check, run and commands
    check = next(line for line in text.splitlines() if line.startswith("| tiny_nand | B->Y when A | fall | 20."))
    print(f"montecarlo report: {check}")
    assert check.startswith("| tiny_nand | B->Y when A | fall | 20.000 | 20.000 |") and check.endswith("| pass |")
    assert f"k = {derates.multiplier(16):.3f}" in text and "16 comparisons" in text
    assert "generated by `python -m osocvgen.qa.montecarlo_report --corner tt` on commit " in text
    assert ("4 chain samples with seeds 1000 to 1003, 4 single-stage samples with seeds 500000 to 500003 (the sigma "
            "run) and 4 replay chain samples with seeds 900000 to 900003") in text
    assert "`python -m osocvgen.montecarlo --corner tt`" in text


def test_report_fails_without_the_depth_one_check(build, capsys):
    code = montecarlo_report.main(["--corner", "tt", "--config", build["config"]])
    error = capsys.readouterr().err.strip()
    with capsys.disabled():
        print(f"montecarlo report: exit {code} with no depth-1 check ({error})")
    assert code == 1 and "depth_one_tt.json not found" in error
    assert not (build["root"] / "reports" / "montecarlo-tt.md").exists()


def test_report_fails_on_a_stale_check(build, capsys):
    run_checks(build)
    path = build["root"] / "build" / "montecarlo" / "tt" / f"{CELL}.csv"
    rows = montecarlo.read_samples(path)
    rows[0]["delay"] *= 1.01
    montecarlo.write_samples(path, rows)
    code = montecarlo_report.main(["--corner", "tt", "--config", build["config"]])
    error = capsys.readouterr().err.strip()
    with capsys.disabled():
        print(f"montecarlo report: exit {code} after a sample changed ({error})")
    assert code == 1 and "does not match the samples" in error
    assert not (build["root"] / "reports" / "montecarlo-tt.md").exists()


def test_report_holds_the_sigma_check_and_replay(build):
    run_checks(build)
    assert montecarlo_report.main(["--corner", "tt", "--config", build["config"]]) == 0
    lines = (build["root"] / "reports" / "montecarlo-tt.md").read_text().splitlines()

    # four sets of kurtosis 2 per run: k(4 comparisons) times sqrt(1 / 16 + 1 / 16) of the coefficient
    share = derates.multiplier(4) * math.sqrt(2.0) / 4.0
    sigma_section = lines[lines.index("## Sigma check"):]
    figure = next(line for line in sigma_section if line.startswith("| inverting |"))
    print(f"montecarlo report: {figure}")
    assert figure == f"| inverting | 4 | 4 | 4 | 2.00 / 2.00 | {derates.multiplier(4):.3f} | {100 * share:.1f} % |"

    # the depth-1 check's class bounds at the same kurtosis, k for 16 comparisons, and the run's limit
    depth_one_section = lines[lines.index("## Depth-1 check"):lines.index("## Sigma check")]
    figures = [line for line in depth_one_section if line.startswith("| inverting |")]
    share = derates.multiplier(16) * math.sqrt(2.0) / 4.0
    print(f"montecarlo report: depth-1 class rows {figures}")
    row = f"| inverting | 4 | 4 | 4 | 2.00 / 2.00 | {derates.multiplier(16):.3f} | {100 * share:.1f} % |"
    assert figures == [row, row]
    limit = derates.kurtosis_limits({4: 20})[4]
    assert any(f"this run's limit is {limit:.2f} for its 20 sets of 4 samples." in line for line in depth_one_section)

    # A->Y rise: both runs give sqrt(2 / 3) / 10 = 0.08165
    row = next(line for line in lines if line.startswith("| tiny_nand | A->Y when B | rise | inverting |"))
    print(f"montecarlo report: {row}")
    assert row.startswith("| tiny_nand | A->Y when B | rise | inverting | 0.08165 | 0.08165 |")
    assert row.endswith("| pass |")

    # late at depth 4: 1 + 3 sqrt(2 / 3) / 40 = 1.06124 in both runs, written to four digits
    replay = next(line for line in lines if line.startswith("| tiny_nand | A->Y when B | rise | late |"))
    print(f"montecarlo report: {replay}")
    assert replay.startswith("| tiny_nand | A->Y when B | rise | late | 1.0610 | 1.06124 |")
    assert any("These samples hold the CI sample only." in line for line in lines)
    assert any("4 of its decks came from the simulation cache" in line and "except for 1 decks" in line for line in lines)

    # path sigma, A->Y rise: eight stages of mean 10 ps alternating rise (0.08165) and fall (0.040825),
    # sqrt(4 x 0.8165^2 + 4 x 0.40825^2) = 1.826 ps, against the chain's sqrt(2 / 3) = 0.816 ps at depth 8
    path = next(line for line in lines if line.startswith("| tiny_nand | A->Y when B | rise | 1."))
    print(f"montecarlo report: {path}")
    assert path == "| tiny_nand | A->Y when B | rise | 1.826 | 0.816 | 0.45 |"


@pytest.mark.parametrize("result", ["sigma_check", "derate_replay"])
def test_report_fails_without_a_variation_check(build, capsys, result):
    run_checks(build)
    (build["root"] / "build" / "qa" / f"{result}_tt.json").unlink()
    code = montecarlo_report.main(["--corner", "tt", "--config", build["config"]])
    error = capsys.readouterr().err.strip()
    with capsys.disabled():
        print(f"montecarlo report: exit {code} with no {result} result ({error})")
    assert code == 1 and f"{result}_tt.json not found" in error


def release_data(first, second):
    """A release of two inverting arcs and one non-inverting arc with the given sigma-check ratios of the two
    inverting ones."""
    classes = {("c__inv", "A:Y:"): "inverting", ("c__inv", "B:Y:"): "inverting", ("c__buf", "A:X:"): "non-inverting"}
    sigma = [{"cell": cell, "arc": arc, "edge": "rise", "class": group, "verdict": "pass", "difference": 0.01,
              "bound": 0.01 / value} for (cell, arc), group, value in
             zip(classes, classes.values(), (first, second, 0.5))]
    replay = [dict(row, kind="late", difference=None, bound=None, verdict="FAIL") for row in sigma]
    depth = [{"cell": cell, "arc": arc, "edge": "rise", "against": "single", "verdict": "pass",
              "figures": [{"difference": 1.0, "bound": 4.0}, {"difference": -1.0, "bound": 2.0}]}
             for cell, arc in classes]
    runs = {run: {"decks": 10, "cpu_seconds": 360.0, "cached_cpu_seconds": 3240.0, "cached_without_cpu": 2}
            for run in montecarlo.RUNS}
    return {"every": True, "sigma": {"rows": sigma, "k": 3.5, "comparisons": 3},
            "replay": {"rows": replay, "k": 3.6, "comparisons": 6}, "depth_rows": depth, "k": 3.7,
            "comparisons": 12, "depth_one": {"limits": {"100": {"sets": 9, "limit": 9.5}, "200": {"sets": 3,
                                                                                                 "limit": 8.0}}},
            "run": {"runs": runs, "wall_seconds": 120.0, "workers": 6}}


@pytest.mark.parametrize("first, second", [(0.9, 0.3), (0.3, 0.9)])
def test_release_summary_takes_each_class_worst(first, second):
    lines = montecarlo_report.release_text(release_data(first, second))
    text = "\n".join(lines)
    print(f"montecarlo report: release summary with inverting ratios {first} and {second}:\n{text}")
    inverting = [line for line in lines if line.startswith("| sigma | inverting |")]
    worst = "inv A->Y when always rise" if first > second else "inv B->Y when always rise"
    assert inverting == [f"| sigma | inverting | 2 | 3 | 3.500 | 0.90 | {worst} | 0 |"]
    assert "| sigma | non-inverting | 1 | 3 | 3.500 | 0.50 | buf A->X when always rise | 0 |" in lines
    assert "| replay | inverting | 2 | 6 | 3.600 | - | - | 2 |" in lines
    assert "| depth-1 | inverting | 2 | 12 | 3.700 | 0.50 | inv A->Y when always rise against single | 0 |" in lines
    assert "9.50 for its 9 sets of 100 and 8.00 for its 3 sets of 200, out of 12 sets" in text
    assert "30 decks took 3.0 CPU-hours in ngspice as each was simulated, leaving out 6 decks" in text


def test_release_summary_of_the_ci_sample_says_so():
    assert montecarlo_report.release_text({"every": False}) == [
        "`make release` runs the three runs and every check on every arc of every characterised cell. These samples "
        "hold the CI sample only."]


def test_report_holds_the_settings_study_and_fails_without_it(build, capsys):
    run_checks(build)
    assert montecarlo_report.main(["--corner", "tt", "--config", build["config"]]) == 0
    text = (build["root"] / "reports" / "montecarlo-tt.md").read_text()
    print("montecarlo report: the settings section reads the study's committed report")
    assert "generated by `bench/montecarlo_settings.py` on commit 0000000" in text
    assert "| 20 ps | 0.15 | 20 | 40 | 0.9945 (tiny replay rise depth 1) |" in text and "Adopted: 20 ps." in text
    assert "| tiny | chain | 3.64 | 3.66 |" in text

    (build["root"] / "reports" / "montecarlo-settings-tt.md").unlink()
    assert montecarlo_report.main(["--corner", "tt", "--config", build["config"]]) == 1
    assert "montecarlo-settings-tt.md not found" in capsys.readouterr().err


@pytest.mark.parametrize("title, message", [("## Candidates", "holds no candidates table"),
                                            ("## CPU per sample", "holds no CPU table")])
def test_settings_study_without_a_section_fails(build, capsys, title, message):
    run_checks(build)
    path = build["root"] / "reports" / "montecarlo-settings-tt.md"
    path.write_text(path.read_text().replace(title + "\n", "## Something else\n"))
    print(f"montecarlo report: the settings study without its section {title!r}")
    assert montecarlo_report.main(["--corner", "tt", "--config", build["config"]]) == 1
    assert message in capsys.readouterr().err


# cells left out of the library

def test_report_names_a_left_out_cell_and_its_row(build, capsys):
    run_checks(build)
    capsys.readouterr()
    command = ["--corner", "tt", "--config", build["config"], "--pending", build["pending"]]
    assert montecarlo_report.main(command) == 0
    text = (build["root"] / "reports" / "montecarlo-tt.md").read_text()
    assert "left out of the library" not in text and "skip" not in capsys.readouterr().out

    # a listed cell without samples is skipped and named
    row = "osocvgen:liberty:tiny_xor/tt/present"
    (build["root"] / "pending").write_text(f"{row}  left out in this test\n")
    assert montecarlo_report.main(command) == 0
    out = capsys.readouterr().out
    text = (build["root"] / "reports" / "montecarlo-tt.md").read_text()
    sentence = next(line for line in text.splitlines() if "left out of the library" in line)
    with capsys.disabled():
        print(f"montecarlo report: {sentence}")
    assert f"montecarlo report: skip tiny_xor, left out of the library and listed as {row}" in out
    assert sentence.endswith(f"so these samples and the side files hold none of tiny_xor (`{row}`).")

    # a listed cell with samples stops the report
    (build["root"] / "pending").write_text(f"osocvgen:liberty:{CELL}/tt/present  left out in this test\n")
    code = montecarlo_report.main(command)
    error = capsys.readouterr().err.strip()
    with capsys.disabled():
        print(f"montecarlo report: exit {code} with samples of a left-out cell ({error})")
    assert code == 1 and f"{CELL}.csv (osocvgen:liberty:{CELL}/tt/present)" in error
