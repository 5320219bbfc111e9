# Depth-1 check false-failure rate

import numpy as np

from osocvgen import derates

from test_derates import CI_COUNTS

PS = 1e-12
TRIALS = 3000
SAMPLES, SINGLE_SAMPLES = 100, 200
# the CI sample's arcs and edges by class: clkinv_8 A and mux2i_2 A0 invert, mux2i_2 S does not. Each is held
# against the sigma run's single-stage deck and against stage 3
CLASSES = {"inverting": 4, "non-inverting": 2}
ARC_EDGES = sum(CLASSES.values())
COMPARISONS = 4 * ARC_EDGES
AGAINST = ("single", "stage3")


def run_fails(rng, k, limits):
    """One clean run of the check on normal samples: a set past its limit, or a mean or sigma outside the
    bound at the class kurtosis of each run."""
    failed = False
    for members in CLASSES.values():
        sets = []
        for _ in range(members):
            chain = derates.moments(rng.normal(50.0, 2.0, SAMPLES) * PS, "chain")
            single = derates.moments(rng.normal(50.0, 2.0, SINGLE_SAMPLES) * PS, "single")
            stage3 = derates.moments(rng.normal(50.0, 2.0, SAMPLES) * PS, "stage3")
            sets.append({"chain": chain, "single": single, "stage3": stage3})
        kurtosis = {run: derates.class_kurtosis([found[run] for found in sets]) for run in ("chain", *AGAINST)}
        for found in sets:
            for against in AGAINST:
                try:
                    derates.check_kurtosis(found["chain"], limits, "chain")
                    derates.check_kurtosis(found[against], limits, against)
                except derates.DerateError:
                    failed = True
                    continue
                figures = derates.compare(found["chain"], found[against], k,
                                          (kurtosis["chain"], kurtosis[against]))
                failed |= not all(figure["passes"] for figure in figures)
    return failed


def failing_runs(trials, seed):
    """Share of clean runs of the check in which any comparison fails."""
    rng = np.random.default_rng(seed)
    k = derates.multiplier(COMPARISONS)
    limits = derates.kurtosis_limits(CI_COUNTS)
    return sum(run_fails(rng, k, limits) for _ in range(trials)) / trials


def test_clean_runs_fail_at_most_one_percent():
    rate = failing_runs(TRIALS, 20261220)
    print(f"depth-1 rate: {100 * rate:.2f} % of {TRIALS} clean runs of {COMPARISONS} comparisons failed, "
          f"k = {derates.multiplier(COMPARISONS):.3f}")
    assert rate <= derates.FALSE_FAILURE
