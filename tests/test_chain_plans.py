# Chain plan tests

import copy

import pytest

from osocvgen import config as cfg
from osocvgen import montecarlo

HEADER = {"time_scale": 1e-9}
SETTINGS = {"input_slew_ps": 40.0}
# one cell_rise and one cell_fall table in ns, on a 2 x 2 grid of slew (ns) and load (pF)
INDEX_1, INDEX_2 = [0.01, 1.0], [0.001, 0.1]
ARC = {"pin": "A", "output": "Y", "state": {}, "when": "", "type": "combinational"}
TINY = cfg.ROOT / "tests" / "cases" / "tiny_written.lib"


def written(rise, fall):
    """A cell as writers.verilog.read_cell reads it, with flat tables."""
    tables = {"cell_rise": (INDEX_1, INDEX_2, [[rise, rise], [rise, rise]]),
              "cell_fall": (INDEX_1, INDEX_2, [[fall, fall], [fall, fall]])}
    group = {"pin": "A", "sense": "negative_unate", "type": "combinational", "when": "", "sdf_cond": "",
             "tables": tables}
    return {"cell": "tiny", "time_scale": 1e-9, "cap_scale": 1e-12, "inputs": ["A"], "capacitance": {"A": 0.002},
            "outputs": [{"name": "Y", "function": "(!A)", "three_state": "", "timing": [group]}]}


@pytest.mark.parametrize("rise, fall", [(0.3, 0.1), (0.1, 0.3)])
def test_half_period_takes_the_slower_edge(rise, fall):
    half = montecarlo.half_period(SETTINGS, written(rise, fall), ARC, HEADER, 12)
    print(f"chain plans: cell_rise {rise} ns, cell_fall {fall} ns give a half period of {half * 1e12:.0f} ps")
    assert half == pytest.approx(12 * 0.3e-9)


@pytest.mark.parametrize("stage, copies, expected_ps", [(0.2, 12, 2400.0), (0.20001, 12, 2500.0), (0.04, 5, 200.0),
                                                      (0.0401, 5, 300.0), (0.001, 5, 100.0)])
def test_half_period_is_whole_grains_of_the_stage_delays(stage, copies, expected_ps):
    half = montecarlo.half_period(SETTINGS, written(stage, stage / 2), ARC, HEADER, copies)
    print(f"chain plans: a stage of {stage} ns and {copies} copies give a half period of {half * 1e12:.0f} ps")
    assert half == pytest.approx(expected_ps * 1e-12)


@pytest.mark.parametrize("stage, copies, half_ps, tail_ps", [(0.05, 5, 600.0, 300.0), (0.05, 8, 600.0, 400.0),
                                                              (0.05, 12, 600.0, 600.0), (0.2, 5, 2400.0, 1000.0)])
def test_every_deck_takes_the_chain_half_period_and_its_own_tail(stage, copies, half_ps, tail_ps):
    half, tail = montecarlo.deck_times(SETTINGS, written(stage, stage / 2), ARC, HEADER, copies)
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


def test_half_period_without_a_written_group_fails():
    print("chain plans: an arc with no written timing group fails")
    with pytest.raises(montecarlo.MonteCarloError, match="0 written timing groups hold B->Y when always"):
        montecarlo.half_period(SETTINGS, written(0.1, 0.1), dict(ARC, pin="B"), HEADER, 12)


def test_half_period_without_a_written_capacitance_fails():
    cell = written(0.1, 0.1)
    del cell["capacitance"]["A"]
    print("chain plans: an arc whose pin has no written capacitance fails")
    with pytest.raises(montecarlo.MonteCarloError, match="input A has no written capacitance"):
        montecarlo.half_period(SETTINGS, cell, ARC, HEADER, 12)


# written timing groups

@pytest.fixture(scope="module")
def tiny():
    return montecarlo.written_cells(TINY, ["tiny_rise", "tiny_fall", "tiny_mux", "tiny_ebuf"])


@pytest.mark.parametrize("pin, state, when", [("A0", {"A1": 0, "S": 0}, "(!A1&!S) | (A1&!S)"),
                                              ("A0", {"S": 0, "A1": 1}, "(!A1&!S) | (A1&!S)"),
                                              ("S", {"A0": 0, "A1": 1}, "!A0&A1"),
                                              ("S", {"A1": 0, "A0": 1}, "A0&!A1")])
def test_written_group_of_each_side_state(tiny, pin, state, when):
    arc = dict(ARC, pin=pin, state=state)
    found = montecarlo.written_group(tiny["tiny_mux"], arc)
    print(f"chain plans: tiny_mux {pin} with {state} is held by the group when {found['when']!r}")
    assert found["pin"] == pin and found["when"] == when


def test_written_group_missing_or_given_twice_fails(tiny):
    arc = dict(ARC, pin="S", state={"A0": 1, "A1": 1})
    print("chain plans: tiny_mux S with A0 and A1 high has no group")
    with pytest.raises(montecarlo.MonteCarloError, match="tiny_mux: 0 written timing groups hold"):
        montecarlo.written_group(tiny["tiny_mux"], arc)

    # a second group that allows A0's side state
    cell = copy.deepcopy(tiny["tiny_mux"])
    timing = cell["outputs"][0]["timing"]
    timing.append(dict(timing[0], when="!A1&!S"))
    print("chain plans: tiny_mux A0 with A1 and S low held by two groups")
    with pytest.raises(montecarlo.MonteCarloError, match="tiny_mux: 2 written timing groups hold"):
        montecarlo.written_group(cell, dict(ARC, pin="A0", state={"A1": 0, "S": 0}))


@pytest.mark.parametrize("kind, edge, stage_ps", [("three_state_enable", "rise", 50.0),
                                                  ("three_state_enable", "fall", 300.0),
                                                  ("three_state_disable", "fall", 90.0),
                                                  ("three_state_disable", "rise", 70.0),
                                                  ("combinational", "rise", 40.0)])
def test_three_state_arc_takes_its_own_edge(tiny, kind, edge, stage_ps):
    pin, state = ("A", {"TE_B": 0}) if kind == "combinational" else ("TE_B", {"A": int(edge == "rise")})
    arc = dict(ARC, pin=pin, output="Z", state=state, type=kind, edge=edge)
    stage = montecarlo.stage_delay(SETTINGS, tiny["tiny_ebuf"], arc, HEADER)
    print(f"chain plans: tiny_ebuf {montecarlo.arc_name(arc)} {edge} takes a stage of {stage * 1e12:.1f} ps")
    assert stage == pytest.approx(stage_ps * 1e-12, rel=1e-9)


@pytest.mark.parametrize("cell", ["tiny_rise", "tiny_fall"])
def test_stage_delay_by_hand(tiny, cell):
    # Slew 80 ps and load 3 fF lie 0.6 and 0.25 into the middle intervals, where the slower table holds 20, 40,
    # 30 and 60 ps, so 0.4 x 0.75 x 20 + 0.4 x 0.25 x 40 + 0.6 x 0.75 x 30 + 0.6 x 0.25 x 60 = 32.5 ps.
    stage = montecarlo.stage_delay(SETTINGS, tiny[cell], ARC, HEADER)
    half = montecarlo.half_period(SETTINGS, tiny[cell], ARC, HEADER, 12)
    print(f"chain plans: {cell} stage {stage * 1e12:.4f} ps against 32.5 ps by hand, half period "
          f"{half * 1e12:.0f} ps for 12 copies")
    assert stage == pytest.approx(32.5e-12, rel=1e-9)
    assert half == pytest.approx(400e-12)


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
