# Chain plan tests

import pytest

from osocvgen import montecarlo

HEADER = {"time_scale": 1e-9}
SETTINGS = {"input_slew_ps": 40.0}
# one cell_rise and one cell_fall table in ns, on a 2 x 2 grid of slew (ns) and load (pF)
GRID = {"index_1": [0.01, 1.0], "index_2": [0.001, 0.1]}
ARC = {"pin": "A", "output": "Y", "state": {}, "when": "", "type": "combinational"}


def nominal(rise, fall):
    tables = {"cell_rise": [[rise, rise], [rise, rise]], "cell_fall": [[fall, fall], [fall, fall]]}
    return {"cell": "tiny", "capacitance": {"A": {"capacitance": 0.002}},
            "arcs": [dict(ARC, tables=tables, grids={name: GRID for name in tables})]}


@pytest.mark.parametrize("rise, fall", [(0.3, 0.1), (0.1, 0.3)])
def test_half_period_takes_the_slower_edge(rise, fall):
    half = montecarlo.half_period(SETTINGS, nominal(rise, fall), ARC, HEADER, 12)
    print(f"chain plans: cell_rise {rise} ns, cell_fall {fall} ns give a half period of {half * 1e12:.0f} ps")
    assert half == pytest.approx(12 * 0.3e-9)


@pytest.mark.parametrize("stage, copies, expected_ps", [(0.2, 12, 2400.0), (0.20001, 12, 2500.0), (0.04, 5, 200.0),
                                                      (0.0401, 5, 300.0), (0.001, 5, 100.0)])
def test_half_period_is_whole_grains_of_the_stage_delays(stage, copies, expected_ps):
    half = montecarlo.half_period(SETTINGS, nominal(stage, stage / 2), ARC, HEADER, copies)
    print(f"chain plans: a stage of {stage} ns and {copies} copies give a half period of {half * 1e12:.0f} ps")
    assert half == pytest.approx(expected_ps * 1e-12)


@pytest.mark.parametrize("stage, copies, half_ps, tail_ps", [(0.05, 5, 600.0, 300.0), (0.05, 8, 600.0, 400.0),
                                                              (0.05, 12, 600.0, 600.0), (0.2, 5, 2400.0, 1000.0)])
def test_every_deck_takes_the_chain_half_period_and_its_own_tail(stage, copies, half_ps, tail_ps):
    half, tail = montecarlo.deck_times(SETTINGS, nominal(stage, stage / 2), ARC, HEADER, copies)
    print(f"chain plans: a stage of {stage} ns and {copies} copies give a half period of {half * 1e12:.0f} ps "
          f"and a tail of {tail * 1e12:.0f} ps")
    assert half == pytest.approx(half_ps * 1e-12)
    assert tail == pytest.approx(tail_ps * 1e-12)


@pytest.mark.parametrize("trtol", [0.0, -1.0, "1", True])
def test_garbled_trtol_fails(trtol):
    print(f"chain plans: trtol {trtol!r} fails")
    with pytest.raises(montecarlo.MonteCarloError, match="trtol"):
        montecarlo.options({"trtol": trtol})
    assert montecarlo.options({"trtol": 1.0}) == "method=gear reltol=1e-4 trtol=1"


def test_half_period_without_the_nominal_arc_fails():
    print("chain plans: an arc with no nominal tables fails")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.half_period(SETTINGS, nominal(0.1, 0.1), dict(ARC, pin="B"), HEADER, 12)


@pytest.mark.parametrize("single, passes", [(1099, True), (1098, False)])
def test_seed_ranges_may_not_overlap(single, passes):
    config = {"seeds": {"main": 1000, "single": single, "span": 99}}
    print(f"chain plans: main from 1000 and single from {single} with a span of 99")
    if passes:
        montecarlo.check_seed_ranges(config)
    else:
        with pytest.raises(montecarlo.MonteCarloError, match="overlap"):
            montecarlo.check_seed_ranges(config)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.seeds(config, "main", 100)


EDGES = [{"name": "rise", "settled": 1.8}]
TIMING_HEADER = {"time_scale": 1e-9, "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                 "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                 "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0,
                 "slew_derate_from_library": 1.0}
JOB = montecarlo.pool.Job("tiny A->Y seed 1000", "", [], ["rise"])


@pytest.mark.parametrize("settle, passes", [(1.8 - 0.0359, True), (1.8 - 0.0361, False)])
def test_sample_settles_within_two_percent(settle, passes):
    result = {"rise": {"d1": 20e-12, "settle": settle}}
    print(f"chain plans: a last stage at {settle:.4f} V of 1.8 V")
    if passes:
        rows = montecarlo.sample_rows("tiny", ARC, "main", 1000, JOB, EDGES, result, 1.8, 1)
        assert rows[0]["delay"] == repr(20e-12) and rows[0]["edge"] == "rise"
    else:
        with pytest.raises(montecarlo.MonteCarloError, match="did not settle"):
            montecarlo.sample_rows("tiny", ARC, "main", 1000, JOB, EDGES, result, 1.8, 1)


@pytest.mark.parametrize("result", [{"rise": {"d1": 0.0, "settle": 1.8}}, {"rise": {"d1": -1e-12, "settle": 1.8}},
                                    {"rise": {"settle": 1.8}}], ids=["zero", "negative", "missing"])
def test_sample_without_a_positive_delay_fails(result):
    print(f"chain plans: {result} fails")
    with pytest.raises(montecarlo.MonteCarloError, match="depth 1"):
        montecarlo.sample_rows("tiny", ARC, "main", 1000, JOB, EDGES, result, 1.8, 1)


def test_timing_ends_a_half_period_after_the_second_edge():
    settings = dict(SETTINGS, lead_ps=50.0, max_step_ps=10.0)
    plan = montecarlo.timing(TIMING_HEADER, 1.8, settings, 1200e-12)
    print(f"chain plans: stop at {plan['tstop']}, settle checks at {plan['settle_at']}")
    assert float(plan["tstop"]) == pytest.approx(2450e-12)
    assert [float(value) for value in plan["settle_at"]] == pytest.approx([1226e-12, 2426e-12])


def test_timing_ends_a_tail_after_the_second_edge():
    settings = dict(SETTINGS, lead_ps=50.0, max_step_ps=10.0)
    plan = montecarlo.timing(TIMING_HEADER, 1.8, settings, 2500e-12, 600e-12)
    print(f"chain plans: stop at {plan['tstop']}, settle checks at {plan['settle_at']}")
    assert float(plan["tstop"]) == pytest.approx(3150e-12)
    assert [float(value) for value in plan["settle_at"]] == pytest.approx([2500e-12, 3138e-12])
    assert float(plan["pwl"][-2]) == pytest.approx(5050e-12)


@pytest.mark.parametrize("order, passes", [(["b", "a", "c"], True), (["b", "a"], False), (["b", "a", "c", "a"], False),
                                           (["b", "a", "d"], False), (None, False)])
def test_release_order_names_every_cell_once(order, passes):
    config = {"library": {"cells": ["a", "b", "c"]}, "montecarlo": {"release_order": order}}
    print(f"chain plans: release order {order} of cells a, b and c")
    if passes:
        assert montecarlo.release_order(config) == order
    else:
        with pytest.raises(montecarlo.MonteCarloError, match="release_order"):
            montecarlo.release_order(config)
