# Kurtosis limit tests

import json
import math

import numpy as np
import pytest
from scipy.stats import kurtosis as scipy_kurtosis

from osocvgen import derates, montecarlo
from osocvgen.qa import depth_one

from test_derates import CELL, CI_COUNTS, PS, synthetic_rows

# sets of each size in a release run: 116 plain arcs and edges and 4 composed arcs
RELEASE_COUNTS = {100: 476, 200: 120}
SKEWNESS = 0.4


def clean_sets(rng, count, size):
    """Lognormal sets of skewness 0.4, drawn apart from the limit's own simulation."""
    return rng.lognormal(0.0, derates.log_sigma(SKEWNESS), (count, size))


def sample_kurtosis(sets):
    """m4 / m2^2 of each row, without the limit's own code."""
    central = sets - sets.mean(axis=1, keepdims=True)
    np.square(central, out=central)
    second = central.mean(axis=1)
    np.square(central, out=central)
    return central.mean(axis=1) / second ** 2


def with_outlier(rng, count, sigmas):
    """Sets of 99 clean samples and one more sigmas times their own sigma from their own mean."""
    clean = clean_sets(rng, count, 99)
    outlier = clean.mean(axis=1) + sigmas * clean.std(axis=1, ddof=1)
    return np.concatenate([clean, outlier[:, None]], axis=1), clean


def test_lognormal_width_gives_the_skewness():
    variance = derates.log_sigma(SKEWNESS) ** 2
    skewness = (math.exp(variance) + 2.0) * math.sqrt(math.expm1(variance))
    print(f"kurtosis limit: log sigma {math.sqrt(variance):.6f} gives skewness {skewness:.12f}")
    assert skewness == pytest.approx(SKEWNESS, rel=1e-9)


@pytest.mark.parametrize("name, counts", [("CI", CI_COUNTS), ("release", RELEASE_COUNTS)])
def test_limits_of_a_ci_and_a_release_run(name, counts):
    limits = derates.kurtosis_limits(counts)
    print(f"kurtosis limit: {name} run of {counts}: {', '.join(f'{limits[n]:.3f} for sets of {n}' for n in limits)}")
    assert sorted(limits) == [100, 200]
    assert 3.0 < limits[200] < limits[100]
    if name == "release":
        assert limits[100] == pytest.approx(14.6, abs=0.15)


@pytest.mark.parametrize("name, counts, runs", [("CI", CI_COUNTS, 20000), ("release", RELEASE_COUNTS, 2000)])
def test_clean_runs_pass_the_limits_but_for_one_percent(name, counts, runs):
    # a rate more than three standard errors above 1 % means a limit too tight, below it one too loose
    limits = derates.kurtosis_limits(counts)
    rng = np.random.default_rng(20261225)
    batch = 200 if name == "CI" else 20
    failed = 0
    for start in range(0, runs, batch):
        over = np.zeros(batch, dtype=bool)
        for size, number in counts.items():
            found = sample_kurtosis(clean_sets(rng, batch * number, size))
            over |= (found > limits[size]).reshape(batch, number).any(axis=1)
        failed += int(over.sum())
    rate = failed / runs
    error = math.sqrt(derates.FALSE_FAILURE * (1.0 - derates.FALSE_FAILURE) / runs)
    print(f"kurtosis limit: {100 * rate:.2f} % of {runs} clean {name} runs of {counts} sets failed "
          f"(1 % +- {300 * error:.2f} % at three standard errors)")
    assert abs(rate - derates.FALSE_FAILURE) <= 3.0 * error


def test_kurtosis_is_taken_as_moments_takes_it():
    rng = np.random.default_rng(3)
    values = clean_sets(rng, 1, 100)[0] * 50.0 * PS
    found = derates.moments(values, "clean set")["kurtosis"]
    print(f"kurtosis limit: moments gives {found:.12f}, scipy {scipy_kurtosis(values, fisher=False):.12f}")
    assert found == pytest.approx(scipy_kurtosis(values, fisher=False, bias=True), rel=1e-9)
    assert sample_kurtosis(values[None, :])[0] == pytest.approx(found, rel=1e-9)


@pytest.mark.parametrize("size", [100, 200])
@pytest.mark.parametrize("factor, passes", [(1.0 - 1e-9, True), (1.0 + 1e-9, False)])
def test_set_just_inside_and_past_the_limit(size, factor, passes):
    limits = derates.kurtosis_limits(CI_COUNTS)
    stats = {"n": size, "mean": 50 * PS, "sigma": 2 * PS, "kurtosis": limits[size] * factor, "skewness": 0.4}
    print(f"kurtosis limit: a set of {size} with kurtosis {stats['kurtosis']:.9f} against {limits[size]:.9f} "
          f"passes {passes}")
    if passes:
        derates.check_kurtosis(stats, limits, "inside")
    else:
        with pytest.raises(derates.DerateError, match=f"exceeds the limit {limits[size]:.2f} for sets of {size}"):
            derates.check_kurtosis(stats, limits, "past")


@pytest.mark.parametrize("against", ["single", "stage3"])
@pytest.mark.parametrize("which", ["chain", "other"])
@pytest.mark.parametrize("factor, passes", [(1.0 - 1e-9, True), (1.0 + 1e-9, False)])
def test_depth_one_row_just_inside_and_past_the_limit(against, which, factor, passes):
    limits = derates.kurtosis_limits(CI_COUNTS)
    sizes = {"chain": 100, "single": 200, "stage3": 100}
    sets = {run: {"n": size, "mean": 50 * PS, "sigma": 2 * PS, "kurtosis": 3.0, "skewness": 0.0}
            for run, size in sizes.items()}
    run = "chain" if which == "chain" else against
    sets[run]["kurtosis"] = limits[sizes[run]] * factor
    plan = {"cell": CELL, "arc": "A:Y:", "edge": "rise", "what": "test arc", "main": sets["chain"],
            "single": sets["single"], "stage3": sets["stage3"]}
    row = depth_one.judge(plan, against, 3.0, (3.0, 3.0), limits)
    print(f"kurtosis limit: depth-1 row against {against} with the {run} set at {factor} times its limit passes "
          f"{row['passed']} {row.get('error', '')}")
    assert row["passed"] is passes
    assert passes or "exceeds the limit" in row["error"]


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["high", "low"])
def test_sample_eight_sigma_out_fails(sign):
    rng = np.random.default_rng(20261226)
    limits = {name: derates.kurtosis_limits(counts)[100] for name, counts in
              (("CI", CI_COUNTS), ("release", RELEASE_COUNTS))}
    sets, _ = with_outlier(rng, 20000, 8.0 * sign)
    found = scipy_kurtosis(sets, axis=1, fisher=False, bias=True)
    print(f"kurtosis limit: one sample 8 sigma {'above' if sign > 0 else 'below'} 99 clean ones gives a kurtosis of "
          f"{found.min():.2f} to {found.max():.2f} over 20000 sets, against limits {limits['CI']:.2f} (CI) and "
          f"{limits['release']:.2f} (release)")
    assert found.min() > max(limits.values())
    stats = derates.moments(sets[0] * 50.0 * PS, "outlier set")
    with pytest.raises(derates.DerateError, match="exceeds the limit"):
        derates.check_kurtosis(stats, derates.kurtosis_limits(RELEASE_COUNTS), "outlier set")


@pytest.mark.xfail(strict=True, reason="measured kurtosis 11.93 against the limit 14.57 for the 476 sets of 100 of "
                                       "a release run: one sample 7 sigma out lifts sigma 1.22 times and passes, as "
                                       "in 99.9 % of 20000 such sets, and a limit that caught it would fail more "
                                       "than 1 % of clean release runs")
def test_sample_seven_sigma_out_fails_a_release_run():
    rng = np.random.default_rng(20261227)
    sets, clean = with_outlier(rng, 20000, 7.0)
    found = scipy_kurtosis(sets, axis=1, fisher=False, bias=True)
    limits = derates.kurtosis_limits(RELEASE_COUNTS)
    stats = derates.moments(sets[0] * 50.0 * PS, "outlier set")
    lift = sets[0].std(ddof=1) / clean[0].std(ddof=1)
    print(f"kurtosis limit: one sample 7 sigma out lifts sigma {lift:.3f} times, kurtosis {stats['kurtosis']:.2f} "
          f"against the release limit {limits[100]:.2f} and the CI limit "
          f"{derates.kurtosis_limits(CI_COUNTS)[100]:.2f}; {100 * np.mean(found <= limits[100]):.2f} % of 20000 "
          f"such sets pass the release limit")
    with pytest.raises(derates.DerateError):
        derates.check_kurtosis(stats, limits, "outlier set")


@pytest.mark.parametrize("counts", [{}, None, [(100, 24)], {100: 0}, {100: -3}, {100: 2.5}, {100: True},
                                    {100.0: 24}, {"100": 24}, {True: 24}, {3: 24}, {100: 24, 100.5: 6}],
                         ids=["no sets", "none", "list", "zero sets", "negative", "fraction", "bool count",
                              "float size", "text size", "bool size", "size 3", "fractional size"])
def test_garbled_or_missing_count_fails(counts):
    print(f"kurtosis limit: counts {counts!r} fail")
    with pytest.raises(derates.DerateError):
        derates.kurtosis_limits(counts)


def test_set_of_a_size_without_a_limit_fails():
    limits = derates.kurtosis_limits(CI_COUNTS)
    stats = {"n": 150, "mean": 50 * PS, "sigma": 2 * PS, "kurtosis": 3.0}
    print("kurtosis limit: a set of 150 samples in a run whose limits cover 100 and 200 fails")
    with pytest.raises(derates.DerateError, match="no kurtosis limit was set for sets of 150"):
        derates.check_kurtosis(stats, limits, "odd set")


@pytest.mark.parametrize("exceedance", [0.0, 1.0, -0.1, 1e-12])
def test_chance_outside_the_simulation_fails(exceedance):
    print(f"kurtosis limit: a chance of {exceedance} fails")
    with pytest.raises(derates.DerateError):
        derates.simulated_limit(10, exceedance, sets=20000)


def test_limits_are_cached_by_their_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(derates, "_limits", {})
    first = derates.kurtosis_limits(CI_COUNTS, tmp_path)
    files = sorted(tmp_path.iterdir())
    print(f"kurtosis limit: cached in {[path.name for path in files]}")
    assert len(files) == 2 and all(path.suffix == ".json" for path in files)
    stored = {json.loads(path.read_text())["inputs"]["size"]: json.loads(path.read_text()) for path in files}
    assert {size: entry["limit"] for size, entry in stored.items()} == first
    assert stored[100]["inputs"]["run_sets"] == 30 and stored[100]["inputs"]["seed"] == derates.LIMIT_SEED

    # read back without simulating, and a changed count gets files of its own
    def refuse(*args, **kwargs):
        raise AssertionError("simulated again")
    monkeypatch.setattr(derates, "_limits", {})
    monkeypatch.setattr(derates, "simulated_limit", refuse)
    assert derates.kurtosis_limits(CI_COUNTS, tmp_path) == first
    with pytest.raises(AssertionError, match="simulated again"):
        derates.kurtosis_limits({100: 25, 200: 6}, tmp_path)

    # a garbled file fails
    files[0].write_text(files[0].read_text()[:-5])
    monkeypatch.setattr(derates, "_limits", {})
    with pytest.raises(derates.DerateError, match="remove it"):
        derates.kurtosis_limits(CI_COUNTS, tmp_path)


def composed_rows():
    """ebufn_2's disable arc of TE_B: 800 main stages, 200 sigma stages and 400 replay stages."""
    rng = np.random.default_rng(4)
    rows = []
    for run, base, count in (("main", 1000, 800), ("sigma", 500000, 200), ("replay", 900000, 400)):
        rows += [{"cell": "ebufn_2", "arc": "TE_B:Z:A:disable", "run": run, "edge": "rise", "depth": 1,
                  "seed": base + index, "delay": float(rng.normal(50.0, 2.0)) * PS} for index in range(count)]
    return rows


def test_sets_counted_per_samples_file():
    plain = [dict(row, delay=float(row["delay"])) for row in synthetic_rows()]
    found, composed = derates.set_sizes(plain, 4), derates.set_sizes(composed_rows(), 4)
    print(f"kurtosis limit: two plain arcs of two edges hold {found}, one composed arc {composed}")
    assert found == {100: 16, 200: 4}
    assert composed == {100: 3, 200: 1}
    with pytest.raises(derates.DerateError, match="no replay run"):
        derates.set_sizes([row for row in plain if not (row["run"] == "replay" and row["edge"] == "rise")], 4)
    assert montecarlo.composed("TE_B:Z:A:disable")


@pytest.mark.xfail(strict=True, reason="case R49 of the design review: the judged sets are depth 1, stage 3 and "
                                       "depth 4, so one sample 20 stage sigmas high at stage 6 passes every "
                                       "judged set (kurtosis at most 6.2 in the reviewer's 2000 trials against "
                                       "the CI limit of 9.77) while it lifts the written depth-6 late derate")
def test_an_outlier_at_stage_six_fails_a_judged_set():
    rng = np.random.default_rng(20261226)
    stages = rng.normal(50.0, 2.0, (100, montecarlo.DEPTHS))
    stages[17, 5] += 20 * 2.0
    chains = np.cumsum(stages, axis=1) * PS
    limits = derates.kurtosis_limits(CI_COUNTS)
    judged = {"depth 1": chains[:, 0], "stage 3": chains[:, 2] - chains[:, 1], "depth 4": chains[:, 3]}
    found = {name: derates.moments(values, name)["kurtosis"] for name, values in judged.items()}
    depth6 = derates.moments(chains[:, 5], "depth 6")["kurtosis"]
    print(f"kurtosis limit: judged sets {', '.join(f'{name} {value:.2f}' for name, value in found.items())}, "
          f"depth 6 {depth6:.2f}, limit {limits[100]:.2f}")
    assert max(found.values()) > limits[100]
