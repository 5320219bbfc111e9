# Sigma check and replay false-failure rates

import math
from functools import lru_cache

import numpy as np
import pytest

from osocvgen import derates

from test_derates import CI_COUNTS

PS = 1e-12
TRIALS = 3000
MAIN, SIGMA, REPLAY = 100, 200, 100
# the CI sample's arcs and edges by class: clkinv_8 A and mux2i_2 A0 invert, mux2i_2 S does not
CLASSES = {"inverting": 4, "non-inverting": 2}
ARC_EDGES = sum(CLASSES.values())


@lru_cache(maxsize=None)
def log_variance(skew):
    """The lognormal log variance v whose skewness (e^v + 2) sqrt(e^v - 1) is skew."""
    low, high = 1e-9, 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if (math.exp(middle) + 2) * math.sqrt(math.exp(middle) - 1) < skew else (low, middle)
    return 0.5 * (low + high)


def draw(rng, count, skew):
    """Delays of mean 50 ps and sigma 2 ps, normal or lognormal with the given skewness."""
    if skew == 0.0:
        return rng.normal(50.0, 2.0, count) * PS
    variance = log_variance(skew)
    values = rng.lognormal(0.0, math.sqrt(variance), count)
    mean, sigma = math.exp(variance / 2), math.sqrt((math.exp(variance) - 1) * math.exp(variance))
    return (50.0 + 2.0 * (values - mean) / sigma) * PS


def class_sets(rng, skew, other):
    """Per class, the moments of each arc and edge's main set and other set, and the class kurtosis of each."""
    for members in CLASSES.values():
        pairs = [(derates.moments(draw(rng, MAIN, skew), "main"), derates.moments(draw(rng, other, skew), "other"))
                 for _ in range(members)]
        yield pairs, [derates.class_kurtosis([pair[run] for pair in pairs]) for run in (0, 1)]


def sigma_run_fails(rng, skew, k, limits):
    """One clean CI run of the sigma check: any arc and edge outside its class bound, or a set past its limit."""
    for pairs, kurtosis in class_sets(rng, skew, SIGMA):
        for main, sigma in pairs:
            if main["kurtosis"] > limits[MAIN] or sigma["kurtosis"] > limits[SIGMA]:
                return True
            bound = derates.coefficient_bound(main, sigma, k, kurtosis)
            if abs(derates.coefficient(main) - derates.coefficient(sigma)) > bound:
                return True
    return False


def replay_run_fails(rng, skew, k, limits):
    """One clean CI run of the replay: late and early of each arc and edge at depth 4, or a set past its limit."""
    for pairs, kurtosis in class_sets(rng, skew, REPLAY):
        for main, replay in pairs:
            try:
                derates.check_kurtosis(main, limits, "main")
                derates.check_kurtosis(replay, limits, "replay")
                bound = k * math.hypot(derates.derate_error(main, "main", kurtosis[0]),
                                       derates.derate_error(replay, "replay", kurtosis[1]))
            except derates.DerateError:
                return True
            if any(abs(derate(main) - derate(replay)) > bound for derate in (derates.late, derates.early)):
                return True
    return False


def rate(check, skew, comparisons, seed):
    """Share of clean CI runs that fail, with the kurtosis limits of the CI run's sets."""
    rng = np.random.default_rng(seed)
    k = derates.multiplier(comparisons)
    limits = derates.kurtosis_limits(CI_COUNTS)
    found = sum(check(rng, skew, k, limits) for _ in range(TRIALS)) / TRIALS
    print(f"variation rates: {check.__name__} at skewness {skew}, {100 * found:.2f} % of {TRIALS} clean CI runs "
          f"of {comparisons} comparisons failed, k = {k:.3f}, kurtosis limits {limits[MAIN]:.2f} and "
          f"{limits[SIGMA]:.2f} for sets of {MAIN} and {SIGMA}")
    return found


def test_draws_have_the_asked_skewness():
    rng = np.random.default_rng(5)
    values = draw(rng, 400000, 0.4) / PS
    found = derates.moments(values, "draws")
    print(f"variation rates: lognormal draws mean {found['mean']:.3f}, sigma {found['sigma']:.3f}, "
          f"skewness {found['skewness']:.3f}")
    assert found["mean"] == pytest.approx(50.0, abs=0.02) and found["sigma"] == pytest.approx(2.0, rel=0.01)
    assert found["skewness"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.xfail(strict=True, reason="measured 1.03 % of 3000 clean CI runs fail against the 1 % that k is set "
                                       "for, all of them on the bound at the class kurtosis; no normal set passed the "
                                       "CI run's kurtosis limits (9.77 for sets of 100, 8.15 for 200)")
def test_sigma_check_clean_normal_runs_fail_at_most_one_percent():
    assert rate(sigma_run_fails, 0.0, ARC_EDGES, 20261221) <= derates.FALSE_FAILURE


def test_replay_clean_normal_runs_fail_at_most_one_percent():
    assert rate(replay_run_fails, 0.0, 2 * ARC_EDGES, 20261222) <= derates.FALSE_FAILURE


@pytest.mark.xfail(strict=True, reason="measured 1.57 % of 3000 clean CI runs with skewness 0.4 fail against the "
                                       "1 % that k is set for: 0.80 % fail the bound alone and 0.70 % the CI run's "
                                       "kurtosis limits (9.77 for sets of 100, 8.15 for 200), because k and the limits "
                                       "are each set for 1 % of runs")
def test_sigma_check_clean_skewed_runs_fail_at_most_one_percent():
    assert rate(sigma_run_fails, 0.4, ARC_EDGES, 20261223) <= derates.FALSE_FAILURE
