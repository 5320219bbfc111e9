# Settings study tests

import math
import sys

import numpy as np
import pytest

from osocvgen import config as cfg

sys.path.insert(0, str(cfg.ROOT / "bench"))
import montecarlo_settings as study  # noqa: E402

PS = 1e-12
CONFIG = {"ci": {"montecarlo_arcs": ["a", "b", "c"]}, "montecarlo": {"samples": 100, "sigma_samples": 200}}


def test_sigma_ratio_by_hand():
    present = [1.0, 2.0, 3.0, 4.0, 5.0]
    ratio, error = study.sigma_ratio(present, [1.1 * value + 7.0 for value in present])
    print(f"settings study: a candidate 1.1 times as spread gives ratio {ratio:.6f}, error {error:.2e}")
    assert ratio == pytest.approx(1.1, rel=1e-12) and error == pytest.approx(0.0, abs=1e-12)


def test_sigma_ratio_error_against_a_paired_bootstrap():
    rng = np.random.default_rng(41)
    present = rng.normal(50.0, 2.0, 40)
    candidate = present + rng.normal(0.0, 0.3, 40)
    ratio, error = study.sigma_ratio(present, candidate)
    picks = rng.integers(0, 40, (20000, 40))
    spread = np.std(np.std(candidate[picks], axis=1, ddof=1) / np.std(present[picks], axis=1, ddof=1), ddof=1)
    print(f"settings study: ratio {ratio:.4f}, delta-method error {error:.5f}, bootstrap {spread:.5f}")
    assert error == pytest.approx(spread, rel=0.15)


@pytest.mark.parametrize("present, candidate", [([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
                                                ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0]),
                                                ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, math.nan]),
                                                ([2.0, 2.0, 2.0, 2.0], [1.0, 2.0, 3.0, 4.0])],
                         ids=["too few", "unequal", "not finite", "constant"])
def test_garbled_pairs_fail(present, candidate):
    print(f"settings study: {present} against {candidate} is refused")
    with pytest.raises(study.StudyError):
        study.sigma_ratio(present, candidate)


def results(scale, offset_ps=0.0, wobble=0.0, seeds=40):
    """Delays of one arc, every deck, present and one candidate. The candidate's spread is scale times the
    present one's and its depth-1 chain delays sit offset_ps later; wobble adds a paired noise of that share."""
    rng = np.random.default_rng(7)
    base = rng.normal(0.0, 1.0, seeds)
    noise = rng.normal(0.0, 1.0, seeds)
    present = {edge: {"1": list((50.0 + 2.0 * base) * PS)} for edge in ("rise", "fall")}
    moved = {edge: {"1": list((50.0 + 2.0 * scale * base + 2.0 * wobble * noise) * PS)} for edge in ("rise", "fall")}
    chain = {edge: {"1": [value + offset_ps * PS for value in moved[edge]["1"]]} for edge in moved}
    return {"a": {"chain": {"present": present, "c": chain}, "single": {"present": present, "c": moved},
                  "replay": {"present": present, "c": moved}}}


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_ratio_just_inside_and_past_one_percent(scale, passes):
    verdict = study.judge(results(scale), CONFIG, names=["c"])["c"]
    print(f"settings study: a candidate {scale} times as spread {'passes' if verdict['passes'] else 'misses'}: "
          f"{verdict['misses'][:1]}")
    assert verdict["passes"] == passes


@pytest.mark.parametrize("wobble, passes", [(0.0, True), (0.05, False)])
def test_ratio_error_must_stay_below_half_a_percent(wobble, passes):
    verdict = study.judge(results(1.0, wobble=wobble), CONFIG, names=["c"])["c"]
    error = max(row["error"] for row in verdict["ratios"])
    print(f"settings study: paired noise of {wobble} sigma gives a ratio error of {100 * error:.3f} %")
    assert verdict["passes"] == passes
    assert (error < study.ERROR_LIMIT) == passes


def test_depth_one_shift_difference_just_inside_and_past_its_limit():
    sigma = float(np.std(results(1.0)["a"]["chain"]["present"]["rise"]["1"], ddof=1))
    limit = study.SHIFT_SHARE * study.depth_one_mean_bound(sigma, sigma, CONFIG)
    print(f"settings study: the depth-1 shift limit for sigmas of {sigma / PS:.3f} ps is {limit / PS:.4f} ps")
    inside = study.judge(results(1.0, offset_ps=0.99 * limit / PS), CONFIG, names=["c"])["c"]
    past = study.judge(results(1.0, offset_ps=1.01 * limit / PS), CONFIG, names=["c"])["c"]
    assert inside["passes"] and not past["passes"]
    assert "depth-1 mean shifts differ" in past["misses"][0]


def test_depth_one_mean_bound_by_hand():
    # 3 arcs, two edges, two figures against two sets: 24 comparisons
    k = 3.5293
    bound = study.depth_one_mean_bound(2.0 * PS, 3.0 * PS, CONFIG)
    print(f"settings study: mean bound {bound / PS:.4f} ps for sigmas of 2 and 3 ps")
    assert bound == pytest.approx(k * math.hypot(2.0 / 10.0, 3.0 / math.sqrt(200.0)) * PS, rel=1e-4)


@pytest.mark.parametrize("order", [("cheap", "dear"), ("dear", "cheap")])
def test_adopt_takes_the_cheapest_passing_candidate(order):
    hours = {"present": 1.0, "cheap": 0.5, "dear": 0.8, "cheapest": 0.3, "costly": 1.2}
    verdicts = {name: {"passes": True} for name in order}
    verdicts.update(cheapest={"passes": False}, costly={"passes": True})
    print(f"settings study: candidates in the order {list(verdicts)} adopt {study.adopt(verdicts, hours)}")
    assert study.adopt(verdicts, hours) == "cheap"
    assert study.adopt({"costly": {"passes": True}}, hours) is None
