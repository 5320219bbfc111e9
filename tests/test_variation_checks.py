# Sigma check and derate replay tests

import json
import math
import re
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from osocvgen import config as cfg
from osocvgen import derates, montecarlo, ocv
from osocvgen.qa import depth_one, derate_invariants, derate_replay, derate_tables, misses, sigma_check
from osocvgen.qa.side_files import read_aocv, read_pocv

from test_derates import CELL, CI_COUNTS, LOGIC, PS, REPLAY_DEPTH, edit_comment, synthetic_rows

A0_ARC, S_ARC = "A0:Y:!A1&!S", "S:Y:A0&!A1"


def stats(n, mean, sigma, kurtosis=3.0, skewness=0.0):
    return {"n": n, "mean": mean, "sigma": sigma, "kurtosis": kurtosis, "skewness": skewness}


def ci_limits():
    return derates.kurtosis_limits(CI_COUNTS)


def config_file(tmp_path, ci_arcs):
    """The project's configuration with another CI sample."""
    text = (cfg.ROOT / "config" / "library.toml").read_text()
    listed = ", ".join(f'"{key}"' for key in ci_arcs)
    text, count = re.subn(r"montecarlo_arcs = \[[^\]]*\]", f"montecarlo_arcs = [{listed}]", text)
    assert count == 1
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Samples of CELL's two arcs with all three runs, its logic result and its side files under tmp_path."""
    for module in (ocv, derate_tables, sigma_check, derate_replay, depth_one):
        monkeypatch.setattr(module, "BUILD", tmp_path)
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    logic = tmp_path / "logic" / f"{CELL}.json"
    logic.parent.mkdir(parents=True)
    logic.write_text(json.dumps(LOGIC))
    samples = tmp_path / "montecarlo" / corner.name
    pending = tmp_path / "pending"
    pending.write_text("")

    def write(rows=None, listed=""):
        pending.write_text(listed)
        montecarlo.write_samples(samples / f"{CELL}.csv", rows if rows is not None else synthetic_rows())
        ocv.run("tt", None, pending)

    write()
    s_folder = tmp_path / "s_in_ci"
    s_folder.mkdir()
    return {"config": config, "corner": corner, "samples": samples, "pending": pending, "write": write,
            "aocv": tmp_path / "aocv" / "tt" / f"{CELL}.aocv", "pocv": tmp_path / "pocv" / "tt" / f"{CELL}.pocv",
            "build": tmp_path, "noci": config_file(tmp_path, ["sky130_fd_sc_hd__clkinv_8:A:Y:"]),
            "s_in_ci": config_file(s_folder, [f"{CELL}:{A0_ARC}", f"{CELL}:{S_ARC}"])}


# sigma bound

def test_sigma_bound_by_hand_at_100_and_200_samples():
    # coefficients 1 / 50 and 1.1 / 50; relative errors sqrt(2 / 400) and sqrt(2 / 800) at kurtosis 3
    # k = 3: 3 * hypot(0.02 * 0.0707107, 0.022 * 0.05) = 3 * sqrt(2.0e-6 + 1.21e-6) = 0.00537494
    first, second = stats(100, 50 * PS, 1.0 * PS), stats(200, 50 * PS, 1.1 * PS)
    bound = derates.coefficient_bound(first, second, 3.0, (3.0, 3.0))
    print(f"sigma check: bound at 100 and 200 samples, kurtosis 3, k = 3: {bound:.8f}")
    assert bound == pytest.approx(0.00537494, rel=1e-5)
    assert derates.relative_sigma_error(3.0, 100) == pytest.approx(0.0707107, rel=1e-6)
    assert derates.relative_sigma_error(3.0, 200) == pytest.approx(0.05, rel=1e-12)


def boundary_sigma(first, k, kurtosis):
    """The second run's sigma at which its coefficient lies exactly one bound above the first's."""
    def gap(sigma):
        second = stats(200, first["mean"], sigma)
        return (derates.coefficient(second) - derates.coefficient(first)
                - derates.coefficient_bound(first, second, k, kurtosis))
    return brentq(gap, first["sigma"], 3.0 * first["sigma"], xtol=1e-30, rtol=1e-14)


@pytest.mark.parametrize("factor, passes", [(1.0 - 1e-6, True), (1.0 + 1e-6, False)])
@pytest.mark.parametrize("order", ["main first", "sigma first"])
def test_sigma_check_just_inside_and_past_the_bound(factor, passes, order):
    k, kurtosis = derates.multiplier(6), (3.0, 3.0)
    low = stats(100, 50 * PS, 1.0 * PS)
    high = stats(200, 50 * PS, boundary_sigma(low, k, kurtosis) * factor)
    main, sigma = (low, high) if order == "main first" else (high, low)
    plan = {"main": main, "sigma": sigma, "written": derates.coefficient(main), "what": "test arc"}
    row = sigma_check.judge(plan, k, kurtosis, ci_limits())
    print(f"sigma check: {order}, difference {row['difference']:+.7f} against bound {row['bound']:.7f}, "
          f"passes {row['passed']}")
    assert row["passed"] is passes


@pytest.mark.parametrize("factor, passes", [(1.0 - 1e-9, True), (1.0 + 1e-9, False)])
@pytest.mark.parametrize("run", ["main", "sigma"])
def test_kurtosis_just_inside_and_past_the_limit_in_either_run(run, factor, passes):
    limits = ci_limits()
    sets = {"main": stats(100, 50 * PS, 1.0 * PS), "sigma": stats(200, 50 * PS, 1.0 * PS)}
    sets[run] = dict(sets[run], kurtosis=limits[sets[run]["n"]] * factor)
    plan = dict(sets, written=derates.coefficient(sets["main"]), what="test arc")
    row = sigma_check.judge(plan, 3.0, (4.0, 4.0), limits)
    print(f"sigma check: kurtosis {sets[run]['kurtosis']:.9f} in the {run} run against the limit "
          f"{limits[sets[run]['n']]:.9f} passes {row['passed']} {row.get('error', '')}")
    assert row["passed"] is passes
    if not passes:
        limit = limits[sets[run]["n"]]
        assert row["error"] == (f"test arc {run} run: kurtosis {limit * factor:.2f} exceeds the limit {limit:.2f} "
                                f"for sets of {sets[run]['n']}, so the samples hold outliers that must be explained "
                                f"before sigma is compared")


def test_outlier_twenty_sigma_high_fails_the_sigma_check():
    # one sample 20 sigma high in 100 lifts sigma to about 2.2 and the kurtosis to about 63
    rng = np.random.default_rng(13)
    delays = list(rng.normal(50.0, 1.0, 99) * PS) + [70.0 * PS]
    main = derates.moments(delays, "outlier set")
    sigma = derates.moments(rng.normal(50.0, 1.0, 200) * PS, "clean set")
    plan = {"main": main, "sigma": sigma, "written": derates.coefficient(main), "what": "outlier arc"}
    row = sigma_check.judge(plan, derates.multiplier(6), (4.0, derates.class_kurtosis([sigma])), ci_limits())
    print(f"sigma check: outlier set sigma {main['sigma'] / PS:.2f} ps, kurtosis {main['kurtosis']:.1f}, "
          f"passes {row['passed']}")
    assert main["kurtosis"] > 40.0 and row["passed"] is False


@pytest.mark.parametrize("values, expected", [((2.5, 3.5), 3.5), ((3.5, 2.5), 3.5), ((5.0, 2.0), 4.0),
                                              ((2.0, 5.0), 4.0)])
def test_class_kurtosis_takes_the_greatest_capped(values, expected):
    found = derates.class_kurtosis([stats(100, PS, PS, kurtosis) for kurtosis in values])
    print(f"sigma check: class kurtosis of {values} is {found}")
    assert found == expected


def test_class_kurtosis_of_no_set_fails():
    with pytest.raises(derates.DerateError):
        derates.class_kurtosis([])


@pytest.mark.parametrize("arc, expected", [(A0_ARC, "inverting"), (S_ARC, "non-inverting"),
                                           ("TE_B:Z:A:disable", "three-state")])
def test_arc_class_from_the_sense(arc, expected):
    assert misses.arc_class(CELL, arc, LOGIC, sigma_check.CheckError) == expected


def test_arc_class_of_a_non_unate_arc_fails():
    logic = {"cell": CELL, "arcs": [dict(LOGIC["arcs"][0], sense="non_unate")]}
    with pytest.raises(sigma_check.CheckError):
        misses.arc_class(CELL, A0_ARC, logic, sigma_check.CheckError)


# replay bound

def test_derate_error_by_hand():
    # v = 2 / 100; share = 2 / 400 + 0.0004 / 100 - 0.5 * 0.02 / 100 = 0.004904
    # error = 3 * 0.02 * sqrt(0.004904) = 0.00420171
    error = derates.derate_error(stats(100, 100 * PS, 2 * PS, 3.0, 0.5))
    print(f"derate replay: error of the derate at n 100, v 0.02, kurtosis 3, skewness 0.5: {error:.8f}")
    assert error == pytest.approx(0.00420171, rel=1e-5)


@pytest.mark.parametrize("shape, scale", [(8.0, 10.0), (2500.0, 0.04)])
def test_derate_error_against_a_bootstrap_of_one_sample_set(shape, scale):
    # a skewed set with a wide spread, where the mean and covariance terms move the error by 10 % or more,
    # and a narrow one like a stage delay; both sets' kurtosis lies below the cap
    rng = np.random.default_rng(30)
    delays = rng.gamma(shape, scale, 100) * PS
    found = derates.moments(delays, "gamma set")
    assert found["kurtosis"] < derates.KURTOSIS_CAP
    draws = rng.choice(delays, size=(8000, 100), replace=True)
    means, sigmas = draws.mean(axis=1), draws.std(axis=1, ddof=1)
    late, early = (means + 3 * sigmas) / means, (means - 3 * sigmas) / means
    error = derates.derate_error(found)
    print(f"derate replay: sigma / mean {derates.coefficient(found):.4f}, skewness {found['skewness']:.3f}, "
          f"kurtosis {found['kurtosis']:.3f}: formula {error:.6f}, bootstrap late {late.std():.6f} "
          f"early {early.std():.6f}")
    assert late.std() == pytest.approx(error, rel=0.04)
    assert early.std() == pytest.approx(error, rel=0.04)


@pytest.mark.parametrize("kind", ["late", "early"])
@pytest.mark.parametrize("factor, passes", [(1.0 - 1e-6, True), (1.0 + 1e-6, False)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_replay_just_inside_and_past_its_bound(kind, factor, passes, sign):
    main, replay = stats(100, 200 * PS, 4 * PS, 3.2, 0.1), stats(100, 201 * PS, 4.4 * PS, 2.8, -0.2)
    k = derates.multiplier(12)
    bound = k * math.hypot(derates.derate_error(main), derates.derate_error(replay))
    written = derate_replay.KINDS[kind](replay) + sign * bound * factor
    row = derate_replay.judge(written, main, replay, kind, k, (3.2, 2.8), ci_limits(), "test arc")
    print(f"derate replay: {kind} difference {row['difference']:+.7f} against {row['bound']:.7f}, "
          f"passes {row['passed']}")
    assert row["bound"] == pytest.approx(bound, rel=1e-12)
    assert row["passed"] is passes


@pytest.mark.parametrize("factor, passes", [(1.0 - 1e-9, True), (1.0 + 1e-9, False)])
@pytest.mark.parametrize("run", ["main", "replay"])
def test_replay_kurtosis_just_inside_and_past_the_limit(run, factor, passes):
    limits = ci_limits()
    sets = {"main": stats(100, 200 * PS, 4 * PS), "replay": stats(100, 200 * PS, 4 * PS)}
    sets[run] = dict(sets[run], kurtosis=limits[100] * factor)
    row = derate_replay.judge(1.06, sets["main"], sets["replay"], "late", 3.0, (3.0, 3.0), limits, "test arc")
    print(f"derate replay: kurtosis {limits[100] * factor:.9f} in the {run} run passes {row['passed']} "
          f"{row.get('error', '')}")
    assert row["passed"] is passes
    assert passes or f"exceeds the limit {limits[100]:.2f} for sets of 100" in row["error"]


# checks on written files

def test_sigma_check_passes_clean_files_and_names_the_classes(build, capsys):
    assert sigma_check.run("tt", None, build["pending"])
    out = capsys.readouterr().out
    report = json.loads((build["build"] / "qa" / "sigma_check_tt.json").read_text())

    # two arcs of two edges: four sets of 100 and one of 200 each, limits printed and kept
    limits = derates.kurtosis_limits({100: 16, 200: 4})
    with capsys.disabled():
        print(f"sigma check: limits {report['kurtosis_limits']}")
    assert report["kurtosis_limits"] == {"100": {"sets": 16, "limit": limits[100]},
                                         "200": {"sets": 4, "limit": limits[200]}}
    assert (f"sigma check: kurtosis limit {limits[100]:.2f} for the 16 sets of 100 samples and {limits[200]:.2f} "
            f"for the 4 sets of 200 samples, so that clean sets of skewness 0.4 fail at most 1 % of runs of 20 "
            f"sets") in out
    shares = {name: round(figure["share"], 4) for name, figure in report["classes"].items()}
    print(f"sigma check: {report['comparisons']} comparisons, k = {report['k']:.3f}, class bounds {shares}")
    assert report["comparisons"] == 4 and sorted(report["classes"]) == ["inverting", "non-inverting"]
    figure = report["classes"]["inverting"]
    assert (figure["main_samples"], figure["sigma_samples"], figure["arcs"]) == (100, 200, 2)
    assert figure["k"] == pytest.approx(derates.multiplier(4), rel=1e-12)


def test_sigma_check_compares_the_written_coefficient(build, capsys):
    # twice the coefficient on one arc line, as the sigma fault writes it
    prefix = f"# arc S->Y when A0&!A1 rise: "
    old = edit_comment(build["pocv"], prefix, 0, "0")
    edit_comment(build["pocv"], prefix, 0, f"{2 * float(old):.4g}")
    assert sigma_check.run("tt", None, build["pending"]) is False
    assert "outside the bound" in capsys.readouterr().out


@pytest.mark.parametrize("scale, passes", [(1.0, True), (2.0, False), (0.5, False)])
def test_sigma_check_against_a_sigma_run_of_other_spread(build, scale, passes):
    build["write"](synthetic_rows(sigma_scale=scale))
    found = sigma_check.run("tt", None, build["pending"])
    print(f"sigma check: sigma run {scale} times as wide gives {found}")
    assert found is passes


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1.6, False)])
def test_replay_against_a_replay_of_other_spread(build, scale, passes):
    build["write"](synthetic_rows(replay_scale=scale))
    found = derate_replay.run("tt", None, build["pending"])
    report = json.loads((build["build"] / "qa" / "derate_replay_tt.json").read_text())
    print(f"derate replay: replay {scale} times as wide gives {found} over {report['comparisons']} derates")
    assert found is passes and report["comparisons"] == 8 and report["depth"] == REPLAY_DEPTH


def test_replay_reads_the_written_depth_four_entry(build, capsys):
    prefix = "# arc A0->Y when !A1&!S fall late: "
    old = edit_comment(build["aocv"], prefix, REPLAY_DEPTH - 1, "0")
    edit_comment(build["aocv"], prefix, REPLAY_DEPTH - 1, f"{float(old) + 0.05:.4f}")
    assert derate_replay.run("tt", None, build["pending"]) is False
    assert "A0->Y when !A1&!S fall late: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("check", [sigma_check, derate_replay])
@pytest.mark.parametrize("damage", ["no samples file", "no sigma or replay run", "garbled row", "no side file"])
def test_missing_or_garbled_input_fails(build, check, damage):
    path = build["samples"] / f"{CELL}.csv"
    if damage == "no samples file":
        path.unlink()
    elif damage == "no sigma or replay run":
        run = "sigma" if check is sigma_check else "replay"
        montecarlo.write_samples(path, [row for row in synthetic_rows() if row["run"] != run])
    elif damage == "garbled row":
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace(",sigma,", ",sigma,x,") if ",sigma," in lines[5] else lines[5] + ",x"
        path.write_text("\n".join(lines) + "\n")
    else:
        (build["pocv"] if check is sigma_check else build["aocv"]).unlink()
    code = check.main(["--corner", "tt", "--pending", str(build["pending"])])
    print(f"{check.__name__}: {damage} gives exit {code}")
    assert code == 1


# listed misses

def row_for(check, arc, edge, derate=None, reason="a listed miss"):
    return f"own:{check}:{derates.miss_key(CELL, arc, edge, 'tt', derate)}  {reason}\n"


@pytest.mark.parametrize("listed", [A0_ARC, S_ARC])
@pytest.mark.parametrize("check, derate", [("sigma_check", None), ("derate_replay", "late")])
def test_writer_holds_back_a_cell_with_a_listed_arc(build, listed, check, derate):
    # the cell-level entries must cover every arc, whichever of the two is listed
    build["write"](listed=row_for(check, listed, "rise", derate))
    print(f"writer: {derates.describe(listed)} listed by {check}, side files written "
          f"{build['aocv'].exists()} and {build['pocv'].exists()}")
    assert not build["aocv"].exists() and not build["pocv"].exists()
    assert derate_tables.run("tt", None, build["pending"])

    # a side file written before the row was added fails the table check
    build["pending"].write_text("")
    ocv.run("tt", None, build["pending"])
    build["pending"].write_text(row_for(check, listed, "rise", derate))
    assert derate_tables.run("tt", None, build["pending"]) is False


def test_depth_one_miss_holds_back_the_cell(build):
    build["write"](listed=f"own:depth_one:{CELL}/S->Y/A0&!A1/fall/single/tt  a listed miss\n")
    assert not build["pocv"].exists()


def test_listed_miss_outside_the_ci_sample_passes_and_a_listed_pass_fails(build, capsys):
    # the sigma run twice as wide misses on every arc; only S->Y rise is listed
    build["write"](synthetic_rows(sigma_scale=2.0), row_for("sigma_check", S_ARC, "rise"))
    assert sigma_check.run("tt", build["noci"], build["pending"]) is False
    out = capsys.readouterr().out
    assert "listed miss (held back)" in out and "A0->Y when !A1&!S rise: FAIL" in out

    # a listed arc that passes must lose its row
    build["write"](synthetic_rows(), row_for("sigma_check", S_ARC, "rise"))
    assert sigma_check.run("tt", build["noci"], build["pending"]) is False
    assert "passes, remove its pending row" in capsys.readouterr().out


def test_listed_miss_alone_passes_outside_the_ci_sample(build):
    rows = [dict(row, delay=repr(float(row["delay"]) * (1.0 + 2.0 * (row["seed"] % 2 - 0.5) * 0.05)))
            if row["run"] == "sigma" and row["arc"] == S_ARC else row for row in synthetic_rows()]
    listed = "".join(row_for("sigma_check", S_ARC, edge) for edge in ("rise", "fall"))
    build["write"](rows, listed)
    assert sigma_check.run("tt", build["noci"], build["pending"])
    assert sigma_check.run("tt", build["s_in_ci"], build["pending"]) is False


@pytest.mark.parametrize("check, derate", [("sigma_check", None), ("derate_replay", "late"), ("depth_one", "single")])
def test_release_miss_of_an_arc_that_the_run_did_not_simulate_stands(build, check, derate):
    # mux2i_2 A1 to Y is an arc of the logic step that these samples, like a CI run's, do not hold
    listed = row_for(check, "A1:Y:!A0&S", "rise", derate, "a release miss")
    build["write"](None, listed)
    module = {"sigma_check": sigma_check, "derate_replay": derate_replay, "depth_one": depth_one}[check]
    print(f"variation checks: {check} with {listed.split()[0]} listed")
    assert module.run("tt", None, build["pending"])

    # the same row for an arc that the logic step does not know fails
    build["pending"].write_text(listed.replace("A1->Y/!A0&S", "A1->Y/A0&S&A1"))
    assert module.run("tt", None, build["pending"]) is False


def test_stale_pending_row_fails(build):
    build["pending"].write_text(f"own:derate_replay:{CELL}/B->Y/always/rise/late/tt  a row for no arc\n")
    assert derate_replay.run("tt", build["noci"], build["pending"]) is False


def test_miss_keys_name_arc_edge_and_derate():
    assert derates.miss_key(CELL, A0_ARC, "rise", "tt") == f"{CELL}/A0->Y/!A1&!S/rise/tt"
    assert derates.miss_key(CELL, "TE_B:Z:A:enable", "fall", "tt", "late") == f"{CELL}/TE_B->Z/A/enable/fall/late/tt"
    assert derates.miss_key(CELL, "A:Y:", "rise", "tt") == f"{CELL}/A->Y/always/rise/tt"
    assert misses.verdict(False, True, True)[1] and not misses.verdict(False, True, False)[1]


@pytest.mark.parametrize("depth", [0, montecarlo.DEPTHS + 1])
def test_replay_depth_outside_the_chain_is_refused(tmp_path, depth):
    text = (cfg.ROOT / "config" / "library.toml").read_text()
    text, count = re.subn(r"(?m)^replay_depth = \d+$", f"replay_depth = {depth}", text)
    assert count == 1
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(montecarlo.MonteCarloError, match="replay depth"):
        montecarlo.run("tt", config_path=path)


def test_written_rounding_widens_both_bounds_by_itself():
    main, other = stats(100, 50 * PS, 1.0 * PS), stats(200, 50 * PS, 1.0 * PS)
    plan = {"main": main, "sigma": other, "written": derates.coefficient(main), "what": "test arc"}
    limits = ci_limits()
    plain = sigma_check.judge(plan, 3.0, (3.0, 3.0), limits)["bound"]
    assert sigma_check.judge(plan, 3.0, (3.0, 3.0), limits, 5e-7)["bound"] == pytest.approx(plain + 5e-7, rel=1e-12)
    replay = derate_replay.judge(1.06, main, other, "late", 3.0, (3.0, 3.0), limits, "test arc")["bound"]
    widened = derate_replay.judge(1.06, main, other, "late", 3.0, (3.0, 3.0), limits, "test arc", 0.0005)["bound"]
    print(f"variation checks: replay bound {replay:.6f} plain, {widened:.6f} with half a unit of 1.060")
    assert widened == pytest.approx(replay + 0.0005, rel=1e-12)


# cells left out of the library

O311 = "sky130_fd_sc_hd__o311ai_4"
CHECKS = {"derate invariants": derate_invariants, "derate tables": derate_tables, "depth-1 check": depth_one,
          "sigma check": sigma_check, "derate replay": derate_replay}


def left_out(cell):
    return f"osocvgen:liberty:{cell}/tt/present  left out in this test\n"


@pytest.fixture
def every_check(build, monkeypatch):
    monkeypatch.setattr(derate_invariants, "BUILD", build["build"])
    return build


def test_writer_and_checks_skip_a_left_out_cell_and_name_its_row(every_check, capsys):
    build = every_check
    build["write"](listed=left_out(O311))
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out.splitlines()[0])
    assert f"ocv: skip {O311}, left out of the library and listed as osocvgen:liberty:{O311}/tt/present" in out
    assert build["aocv"].exists() and build["pocv"].exists()
    for label, check in CHECKS.items():
        assert check.run("tt", None, build["pending"]) is True
        out = capsys.readouterr().out
        line = f"{label}: skip {O311}, left out of the library and listed as osocvgen:liberty:{O311}/tt/present"
        with capsys.disabled():
            print(line if line in out else f"{label}: no skip line")
        assert line in out


@pytest.mark.parametrize("label", sorted(CHECKS))
def test_check_fails_on_samples_of_a_left_out_cell(every_check, capsys, label):
    build = every_check
    build["pending"].write_text(left_out(CELL))
    code = CHECKS[label].main(["--corner", "tt", "--pending", str(build["pending"])])
    err = capsys.readouterr().err
    with capsys.disabled():
        print(f"{label}: exit {code}: {err.strip()}")
    assert code == 1
    assert f"{CELL}.csv (osocvgen:liberty:{CELL}/tt/present)" in err


def test_writer_refuses_samples_of_a_left_out_cell(every_check):
    with pytest.raises(montecarlo.MonteCarloError, match=f"{CELL}.csv \\(osocvgen:liberty:{CELL}/tt/present\\)"):
        every_check["write"](listed=left_out(CELL))
    print("ocv: samples of a left-out cell are refused")
    assert ocv.main(["--corner", "tt", "--pending", str(every_check["pending"])]) == 1


@pytest.mark.parametrize("kind", ["aocv", "pocv"])
def test_side_file_of_a_left_out_cell_fails_until_the_writer_removes_it(every_check, capsys, kind):
    build = every_check
    build["pending"].write_text(left_out(O311))
    stale = build[kind].with_name(f"{O311}.{kind}")
    shutil.copy(build[kind], stale)
    for label, check in CHECKS.items():
        with pytest.raises(montecarlo.MonteCarloError, match=f"{stale.name} \\(osocvgen:liberty:{O311}/tt/present\\)"):
            check.run("tt", None, build["pending"])
    print(f"variation checks: a stale {stale.name} stops all {len(CHECKS)} checks")

    # the writer drops side files that no samples file stands behind
    ocv.run("tt", None, build["pending"])
    out = capsys.readouterr().out
    assert not stale.exists() and f"  remove {stale}" in out
    for check in CHECKS.values():
        assert check.run("tt", None, build["pending"]) is True
