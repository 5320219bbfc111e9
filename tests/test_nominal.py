# Nominal step tests

import json
import re

import pytest

from osocvgen import config as cfg
from osocvgen import kit, logic, nominal, pool

TIME_SCALE = 1e-9
REL_PCT, ABS_PS = 2.0, 0.5
SHARE, ARC_PCT, ARC_PS = 0.8, 5.0, 2.0
BASE = {"cell_rise": [[0.100, 0.150], [0.200, 0.300]],
        "cell_fall": [[0.090, 0.140], [0.180, 0.280]],
        "rise_transition": [[0.050, 0.120], [0.110, 0.210]],
        "fall_transition": [[0.040, 0.100], [0.090, 0.190]]}


def tables(changes=()):
    result = {name: [list(row) for row in rows] for name, rows in BASE.items()}
    for name, i, j, value in changes:
        result[name][i][j] = value
    return result


def side_state(when, state, changes=(), sense="negative_unate"):
    return {"pin": "A0", "output": "Y", "sense": sense, "state": state, "when": when, "tables": tables(changes)}


def merged(first, second):
    """Groups of both orders of the arc list."""
    return [nominal.merge_states(arcs, REL_PCT, ABS_PS, TIME_SCALE) for arcs in ([first, second], [second, first])]


def test_just_past_two_percent_stays_apart():
    # 100 ps against 97.99 ps differs by 2.01 %, which is also 2.01 ps
    print("nominal: side states 2.01 % apart keep two groups in both orders")
    slow = side_state("!A1&!S", {"A1": 0, "S": 0})
    fast = side_state("A1&!S", {"A1": 1, "S": 0}, [("cell_rise", 0, 0, 0.100 * (1 - 0.0201))])
    assert not nominal.agree(slow["tables"], fast["tables"], REL_PCT, ABS_PS, TIME_SCALE)
    assert not nominal.agree(fast["tables"], slow["tables"], REL_PCT, ABS_PS, TIME_SCALE)
    for groups in merged(slow, fast):
        assert len(groups) == 2
        assert sorted(len(g["whens"]) for g in groups) == [1, 1]


def test_just_inside_two_percent_merges_to_the_slowest():
    # each state is the slower one at one point, so the group takes values from both
    print("nominal: side states 1.99 % apart merge into one group of the pointwise slowest")
    first = side_state("!A1&!S", {"A1": 0, "S": 0}, [("fall_transition", 1, 1, 0.190 * (1 - 0.0199))])
    second = side_state("A1&!S", {"A1": 1, "S": 0}, [("cell_rise", 0, 0, 0.100 * (1 - 0.0199))])
    assert nominal.agree(first["tables"], second["tables"], REL_PCT, ABS_PS, TIME_SCALE)
    assert nominal.agree(second["tables"], first["tables"], REL_PCT, ABS_PS, TIME_SCALE)
    for groups in merged(first, second):
        assert len(groups) == 1
        group = groups[0]
        assert group["tables"] == BASE
        assert sorted(group["whens"]) == ["!A1&!S", "A1&!S"]
        assert sorted(group["states"], key=lambda s: s["A1"]) == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]


@pytest.mark.parametrize("fast_value, groups_expected", [
    (0.0100 - 0.00049, 1),
    (0.0100 - 0.00051, 2),
])
def test_small_values_merge_under_half_a_picosecond(fast_value, groups_expected):
    # at 10 ps both differences are near 5 %, well past 2 %, so only the 0.5 ps allowance decides
    print(f"nominal: {(0.0100 - fast_value) * 1e3:.2f} ps apart at 10 ps gives {groups_expected} group(s)")
    slow = side_state("!A1&!S", {"A1": 0, "S": 0}, [("fall_transition", 0, 0, 0.0100)])
    fast = side_state("A1&!S", {"A1": 1, "S": 0}, [("fall_transition", 0, 0, fast_value)])
    for groups in merged(slow, fast):
        assert len(groups) == groups_expected
        if groups_expected == 1:
            assert groups[0]["tables"]["fall_transition"][0][0] == 0.0100


def test_other_sense_keeps_its_group():
    print("nominal: equal tables of another sense keep their own group")
    positive = side_state("A0&!A1", {"A0": 1, "A1": 0}, sense="positive_unate")
    negative = side_state("!A0&A1", {"A0": 0, "A1": 1})
    for groups in merged(positive, negative):
        assert len(groups) == 2


GRID = {"index_1": [0.01, 0.05], "index_2": [0.001, 0.004]}
CENTRE = nominal.centres(GRID)[(0, 0)]


def plane(name, slew, load):
    # a bilinear surface, so every corner differs and interpolation is exact
    factor = {"cell_rise": 1.0, "cell_fall": 0.9, "rise_transition": 0.7, "fall_transition": 0.6}[name]
    return factor * (0.08 + 2.0 * slew + 30.0 * load + 400.0 * slew * load)


def grid_values():
    points = [(s, l) for s in GRID["index_1"] for l in GRID["index_2"]]
    points += [CENTRE] + list(nominal.edge_midpoints(GRID, 0, 0).values())
    return {point: {name: plane(name, *point) for name in nominal.TABLES} for point in points}


def test_corners_differ():
    print("nominal: the synthetic table has four different corners")
    corners = [grid_values()[(s, l)]["cell_rise"] for s in GRID["index_1"] for l in GRID["index_2"]]
    assert len(set(corners)) == 4
    assert list(nominal.centres(GRID)) == [(0, 0)]
    assert CENTRE == pytest.approx((0.03, 0.0025))


@pytest.mark.parametrize("step, missed", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
def test_centre_miss_relative_bound(step, missed):
    # the bound is 80 % of 5 % of the simulated value, and the truth sits below or above the guess
    print(f"nominal: centre off by {step:+.3f} of the refine bound, miss {missed}")
    values = grid_values()
    guess = values[CENTRE]["cell_rise"]
    truth = guess / (1.0 + step * SHARE * ARC_PCT / 100.0)
    values[CENTRE]["cell_rise"] = truth
    misses = nominal.centre_misses(values, GRID, SHARE, ARC_PCT, ARC_PS, TIME_SCALE)
    assert [m["table"] for m in misses] == (["cell_rise"] if missed else [])
    if missed:
        assert misses[0]["rectangle"] == (0, 0)
        assert misses[0]["bound"] == pytest.approx(SHARE * ARC_PCT / 100.0 * truth)


@pytest.mark.parametrize("step, missed", [(1.001, True), (0.999, False)])
def test_centre_miss_absolute_bound(step, missed):
    # near 20 ps the 1.6 ps floor of the bound is larger than 4 % of the value
    print(f"nominal: small centre off by {step:.3f} of the 1.6 ps floor, miss {missed}")
    values = grid_values()
    for point in values:
        values[point]["fall_transition"] *= 0.1
    guess = values[CENTRE]["fall_transition"]
    assert SHARE * ARC_PCT / 100.0 * guess < SHARE * ARC_PS * 1e-3
    values[CENTRE]["fall_transition"] = guess - step * SHARE * ARC_PS * 1e-3
    misses = nominal.centre_misses(values, GRID, SHARE, ARC_PCT, ARC_PS, TIME_SCALE)
    assert [m["table"] for m in misses] == (["fall_transition"] if missed else [])


@pytest.mark.parametrize("steps, expected", [
    ({"slew_low": 0.5, "slew_high": 1.001}, (1.001, 0.0)),
    ({"slew_low": 1.001, "slew_high": 0.5}, (1.001, 0.0)),
    ({"load_low": 0.999, "load_high": 0.3}, (0.0, 0.999)),
    ({"load_low": 0.3, "load_high": 0.999, "slew_high": 0.2}, (0.2, 0.999)),
])
def test_axis_errors(steps, expected):
    print(f"nominal: edge misses {steps} give slew and load errors {expected}")
    values = grid_values()
    midpoints = nominal.edge_midpoints(GRID, 0, 0)
    for name, step in steps.items():
        entry = values[midpoints[name]]
        guess = entry["cell_fall"]
        entry["cell_fall"] = guess / (1.0 + step * SHARE * ARC_PCT / 100.0)
    slew_error, load_error = nominal.axis_errors(values, GRID, 0, 0, SHARE, ARC_PCT, ARC_PS, TIME_SCALE)
    assert (slew_error, load_error) == pytest.approx(expected, abs=1e-9)


WIDE_GRID = {"index_1": [0.01, 0.05, 0.25], "index_2": [0.001, 0.004, 0.02]}
ARC = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate"}


def wide_values(scale=1.0):
    """A bilinear surface at every point that refinement judges on the 3 x 3 grid, so nothing misses."""
    points = nominal.table_points({0: {"cell_fall": WIDE_GRID}})[0]
    points += [p for rectangle in nominal.centres(WIDE_GRID)
               for p in nominal.edge_midpoints(WIDE_GRID, *rectangle).values()]
    return {point: {name: scale * plane(name, *point) for name in nominal.TABLES} for point in points}


def additions_of(values):
    settings = REFINE_SETTINGS
    misses = nominal.table_misses("tiny", [ARC], {0: values}, {0: {"cell_fall": WIDE_GRID}}, settings["refine"],
                                  settings["accuracy"], TIME_SCALE)
    additions = nominal.table_additions(misses, {0: values}, {0: {"cell_fall": WIDE_GRID}}, settings["refine"],
                                        settings["accuracy"], TIME_SCALE)
    return misses, additions


def test_boundary_edges_of_a_wide_grid():
    print("nominal: a 3 x 3 grid has 8 boundary edges, and its one inner point lies on none")
    edges = nominal.boundary_edges(WIDE_GRID)
    assert sorted(edges) == [("index_1", 0, 0), ("index_1", 0, 2), ("index_1", 1, 0), ("index_1", 1, 2),
                             ("index_2", 0, 0), ("index_2", 0, 1), ("index_2", 2, 0), ("index_2", 2, 1)]
    assert sum(edges[("index_2", 2, 1)], ()) == pytest.approx((0.25, 0.012, 0.25, 0.004, 0.25, 0.02), rel=1e-12)
    assert sum(edges[("index_1", 0, 2)], ()) == pytest.approx((0.03, 0.02, 0.01, 0.02, 0.05, 0.02), rel=1e-12)
    assert not [p for p, _, _ in edges.values() if p[0] == 0.05 and p[1] == 0.004]
    assert not additions_of(wide_values())[0]


@pytest.mark.parametrize("edge, added", [
    (("index_2", 0, 0), ("index_2", 0.0025)), (("index_2", 2, 1), ("index_2", 0.012)),
    (("index_1", 0, 0), ("index_1", 0.03)), (("index_1", 1, 2), ("index_1", 0.15)),
])
@pytest.mark.parametrize("step, missed", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
def test_boundary_edge_adds_its_own_midpoint(edge, added, step, missed):
    # the bound is 80 % of 5 % of the simulated value, and the truth sits below or above the linear guess
    print(f"nominal: boundary edge {edge} off by {step:+.3f} of the refine bound adds "
          f"{added if missed else 'nothing'}")
    values = wide_values()
    point, low, high = nominal.boundary_edges(WIDE_GRID)[edge]
    guess = (values[low]["cell_fall"] + values[high]["cell_fall"]) / 2.0
    assert guess == pytest.approx(values[point]["cell_fall"], rel=1e-12)
    values[point]["cell_fall"] = guess / (1.0 + step * SHARE * ARC_PCT / 100.0)
    misses, additions = additions_of(values)
    assert [(m["edge"], m["point"]) for m in misses] == ([(edge, point)] if missed else [])
    if missed:
        slews, loads = additions[(0, "cell_fall")]
        assert (len(slews), len(loads)) == ((1, 0) if added[0] == "index_1" else (0, 1))
        assert list(slews | loads) == pytest.approx([added[1]], rel=1e-12)
        assert misses[0]["bound"] == pytest.approx(SHARE * ARC_PCT / 100.0 * values[point]["cell_fall"])
    else:
        assert additions == {}


@pytest.mark.parametrize("step, missed", [(1.001, True), (0.999, False)])
def test_boundary_edge_absolute_bound(step, missed):
    # at a tenth of the surface the values lie near 10 ps, where the 1.6 ps floor is larger than 4 %
    print(f"nominal: small boundary edge off by {step:.3f} of the 1.6 ps floor, miss {missed}")
    values = wide_values(0.1)
    point, low, high = nominal.boundary_edges(WIDE_GRID)[("index_1", 0, 0)]
    guess = (values[low]["cell_fall"] + values[high]["cell_fall"]) / 2.0
    assert SHARE * ARC_PCT / 100.0 * guess < SHARE * ARC_PS * 1e-3
    values[point]["cell_fall"] = guess - step * SHARE * ARC_PS * 1e-3
    misses, additions = additions_of(values)
    assert bool(misses) == missed and bool(additions) == missed
    if missed:
        slews, loads = additions[(0, "cell_fall")]
        assert list(slews) == pytest.approx([0.03], rel=1e-12) and loads == set()


@pytest.mark.parametrize("probes, slews, loads", [
    (("slew_low",), {0.15}, set()),
    (("load_low",), set(), {0.012}),
    (("slew_low", "load_low"), {0.15}, {0.012}),
])
def test_centre_miss_still_probes_its_rectangle(probes, slews, loads):
    # the inner probes of rectangle (1, 1) lie on no boundary edge, so only the centre's rule adds points
    print(f"nominal: a missed inner centre with probes {probes} missing adds slews {slews} and loads {loads}")
    values = wide_values()
    centre = nominal.centres(WIDE_GRID)[(1, 1)]
    values[centre]["cell_fall"] *= 1.10
    for probe in probes:
        values[nominal.edge_midpoints(WIDE_GRID, 1, 1)[probe]]["cell_fall"] *= 1.06
    misses, additions = additions_of(values)
    assert [m["rectangle"] for m in misses if "rectangle" in m] == [(1, 1)]
    assert [m for m in misses if "edge" in m] == []
    found = additions[(0, "cell_fall")]
    assert list(additions) == [(0, "cell_fall")]
    assert sorted(found[0]) == pytest.approx(sorted(slews), rel=1e-12)
    assert sorted(found[1]) == pytest.approx(sorted(loads), rel=1e-12)


def test_first_round_points_hold_the_boundary_midpoints():
    print("nominal: the first-round points of a kit grid hold its grid, centres and boundary midpoints")
    points = nominal.table_points({0: {"cell_rise": WIDE_GRID, "cell_fall": WIDE_GRID}})[0]
    boundary = [point for point, _, _ in nominal.boundary_edges(WIDE_GRID).values()]
    assert set(points) == set(nominal.grid_points(WIDE_GRID)) | set(nominal.centres(WIDE_GRID).values()) | set(
        boundary)
    assert len(set(points)) == 9 + 4 + 8
    assert not set(boundary) & set(nominal.table_points({0: {"cell_fall": WIDE_GRID}}, with_checks=False)[0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_in_both_orders(order):
    print(f"nominal: the miss at 2.5 times its bound is the worst, {'given' if order == 1 else 'reversed'} order")
    misses = [{"arc": "x A->Y", "table": "cell_rise", "table_value": 1.2, "simulated": 1.0, "bound": 0.1},
              {"arc": "x B->Y", "table": "cell_fall", "table_value": 1.0, "simulated": 1.25, "bound": 0.1}][::order]
    assert nominal.worst_miss(misses)["arc"] == "x B->Y"
    assert nominal.miss_ratio(nominal.worst_miss(misses)) == pytest.approx(2.5)


TINY_HEADER = {"time_scale": 1e-9, "cap_scale": 1e-12, "slew_derate_from_library": 1.0,
               "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 30.0,
               "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
               "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
               "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0}


@pytest.mark.parametrize("in_dir", ["rise", "fall"])
def test_charge_is_averaged_over_the_input_ramp(in_dir):
    print(f"nominal: the {in_dir} input's drawn charge is integrated from the start to the end of its ramp")
    plan = nominal.run_plan("p0", 0.06, 0.001, TINY_HEADER, 1.8, "negative_unate", in_dir)
    assert plan["swing_volts"] == pytest.approx(1.8)
    deck = logic.deck_env().get_template("arc.sp.j2").render(
        cell="x", pin="A", output="Y", when="", models="m", netlist="n", temp=25, ports=["A", "Y"], supplies={},
        sides={}, options="", runs=[plan])
    assert "let drawn = integ(i(vin))" in deck
    assert f"meas tran area integ drawn from={plan['lead']} to={plan['ramp_end']}" in deck
    assert (plan["lead"], plan["ramp_end"]) == (plan["pwl"][2], plan["pwl"][4])
    assert plan["ramp_seconds"] == pytest.approx(0.1e-9)


@pytest.mark.parametrize("in_dir, sign", [("rise", -1.0), ("fall", 1.0)])
def test_ramp_capacitance_of_an_ideal_and_a_two_part_pin(in_dir, sign):
    """Over a 100 ps ramp an ideal 2 fF draws Q = 3.6 fC t / T, whose integral over the ramp is 0.18 fC ns, so
    twice it over 1.8 V and 100 ps is 2 fF. A pin of 1 fF over the first half of the swing and 3 fF over the second
    has the integral 0.1215 fC ns: (3 x 1 + 3) / 4 = 1.5 fF. A rising input draws its charge out of the source."""
    run = {"in_dir": in_dir, "swing_volts": 1.8, "ramp_seconds": 100e-12}
    ideal = nominal.ramp_capacitance("x", run, {"area": sign * 0.18e-24}, "p0")
    two_part = nominal.ramp_capacitance("x", run, {"area": sign * 0.1215e-24}, "p0")
    print(f"nominal: {in_dir} input, ideal {ideal * 1e15:.4f} fF, two-part pin {two_part * 1e15:.4f} fF", flush=True)
    assert ideal == pytest.approx(2e-15, rel=1e-12) and two_part == pytest.approx(1.5e-15, rel=1e-12)
    with pytest.raises(nominal.NominalError, match="input charge at p0 is not positive"):
        nominal.ramp_capacitance("x", run, {"area": -sign * 0.18e-24}, "p0")


def capacitance_points(first, second):
    # input capacitance in farads at two loads of one slew and one slower point that is larger
    return {(0.01, 0.001): {"capacitance_rise": first, "capacitance_fall": 1.0e-15},
            (0.01, 0.004): {"capacitance_rise": second, "capacitance_fall": 1.1e-15},
            (0.05, 0.001): {"capacitance_rise": 9.0e-15, "capacitance_fall": 9.0e-15}}


@pytest.mark.parametrize("first, second, load", [(2.0e-15, 2.1e-15, 0.004), (2.1e-15, 2.0e-15, 0.001)])
def test_pin_capacitance_is_the_largest_at_the_given_slew(first, second, load):
    print(f"nominal: capacitance {first * 1e15:g} and {second * 1e15:g} fF at 10 ps give 2.1 fF at load {load:g}")
    found = nominal.pin_capacitance(capacitance_points(first, second), TINY_HEADER, 0.01)
    assert found["rise"] == pytest.approx(0.0021) and found["rise_point"] == [0.01, load]
    assert found["fall"] == pytest.approx(0.0011) and found["fall_point"] == [0.01, 0.004]


def test_pin_capacitance_without_the_slew_fails():
    print("nominal: no point at the measuring slew is an error")
    with pytest.raises(nominal.NominalError, match="no point at input slew"):
        nominal.pin_capacitance(capacitance_points(2e-15, 2e-15), TINY_HEADER, 0.02)


def state_capacitance(when, rise, fall):
    return {"rise": rise, "fall": fall, "rise_point": [0.01, 0.001], "fall_point": [0.01, 0.004],
            "when": when, "state": {"B": int(when == "B")}, "output": "Y"}


@pytest.mark.parametrize("order", [1, -1])
def test_written_capacitance_names_its_state_and_edge(order):
    print(f"nominal: capacitance is the fall of state B, rise that of !B, in {'given' if order == 1 else 'reversed'} order")
    states = [state_capacitance("!B", 0.0020, 0.0019), state_capacitance("B", 0.0018, 0.0022)][::order]
    written = nominal.written_capacitance("A", states)
    assert (written["capacitance"], written["rise"], written["fall"]) == (0.0022, 0.0020, 0.0022)
    assert written["sources"]["fall"]["when"] == "B" and written["sources"]["fall"]["load"] == 0.004
    assert written["sources"]["rise"]["when"] == "!B" and written["sources"]["rise"]["load"] == 0.001


def test_written_capacitance_without_a_state_fails():
    print("nominal: an input with no arc has no capacitance and fails")
    with pytest.raises(nominal.NominalError, match="no arc"):
        nominal.written_capacitance("A", [])


REFINE_SETTINGS = {"refine": {"share": SHARE, "rounds": 3, "max_added": 8},
                   "accuracy": {"arc_error_pct": ARC_PCT, "arc_error_ps": ARC_PS},
                   "merge": {"rel_pct": REL_PCT, "abs_ps": ABS_PS}, "writer": {"max_bytes": 1000}}


def curved(slew, load):
    # strongly curved in slew, so the kit grid's single rectangle misses at its centre
    return 0.02 + 8.0 * slew ** 2 + 5.0 * load


def gentle(slew, load):
    # curved in slew as well, but far enough above zero at the lightest load that three rounds meet the bound
    return 0.2 + 2.0 * slew ** 2 + 5.0 * load


# The boundary edge at the lightest load of the curved surface still misses after three rounds, at slew 0.0406 ns
# 45.7 ps linear against 38.2 ps, 4.69 times the refine bound. The centre-only refinement never judged it.
CURVED_EDGE = "the curved surface's lightest-load edge misses 4.69 times the refine bound after three rounds"


def fake_simulate_on(surface):
    """A fake simulation that gives every table the surface's value."""
    def fake(cell, arcs, wanted, header, corner, netlist, models, cell_data, measured, settings=None):
        for key, points in wanted.items():
            for slew, load in points:
                value = surface(slew, load)
                measured[key][(slew, load)] = {"cell_rise": value, "cell_fall": value, "rise_transition": value,
                                               "fall_transition": value, "capacitance_rise": 2e-15,
                                               "capacitance_fall": 2e-15}
    return fake


fake_simulate = fake_simulate_on(curved)


class Corner:
    name, vdd = "tt", 1.8


@pytest.mark.parametrize("surface, size, refined", [
    pytest.param(curved, 1000, True, marks=pytest.mark.xfail(strict=True, reason=CURVED_EDGE)),
    (curved, 1001, False), (gentle, 1000, True), (gentle, 1001, False),
])
def test_refinement_counts_bytes_first(monkeypatch, tmp_path, surface, size, refined):
    print(f"nominal: a refined file of {size} bytes against a 1000-byte limit is "
          f"{'made' if refined else 'not made, and the misses stay'}, {surface.__name__} surface")
    monkeypatch.setattr(nominal, "simulate", fake_simulate_on(surface))
    arc = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate"}
    kit_grid = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    kit_data = {"header": TINY_HEADER, "cells": {"tiny": {"grids": {"Y": kit_grid}}}}
    sizes = []

    def size_of(data):
        grid = data["groups"][0]["grids"]["cell_rise"]
        sizes.append(grid)
        return size if grid != kit_grid else 500

    data = nominal.characterise("tiny", {"arcs": [arc], "inputs": ["A"]}, kit_data, Corner, "n", "m",
                                REFINE_SETTINGS, tmp_path, size_of)
    assert sizes[0] == kit_grid and len(sizes[1]["index_1"]) == 3
    written = data["groups"][0]["grids"]["cell_rise"]
    if refined:
        assert len(written["index_1"]) > 2 and not data["misses"]
    else:
        assert written == kit_grid and data["misses"]
        assert "1000-byte limit" in data["refinement"][-1]["stopped"]
    assert [step["bytes"] for step in data["refinement"]][0] == 500


def plane_or_curved(curved_tables, surface=curved):
    """A fake simulation whose named tables curve in slew and whose others are bilinear."""
    def fake(cell, arcs, wanted, header, corner, netlist, models, cell_data, measured, settings=None):
        for key, points in wanted.items():
            for slew, load in points:
                measured[key][(slew, load)] = {
                    name: surface(slew, load) if name in curved_tables else 0.05 + 0.3 * slew + 4.0 * load + slew * load
                    for name in nominal.TABLES}
                measured[key][(slew, load)].update(capacitance_rise=2e-15, capacitance_fall=2e-15)
    return fake


@pytest.mark.parametrize("surface", [pytest.param(curved, marks=pytest.mark.xfail(strict=True, reason=CURVED_EDGE)),
                                     gentle])
def test_only_the_missing_table_is_refined(monkeypatch, tmp_path, surface):
    print(f"nominal: a {surface.__name__} cell_fall gains slews, and the bilinear tables of the same arc keep the "
          "kit grid")
    monkeypatch.setattr(nominal, "simulate", plane_or_curved({"cell_fall"}, surface))
    arc = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate"}
    kit_grid = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    kit_data = {"header": TINY_HEADER, "cells": {"tiny": {"grids": {"Y": kit_grid}}}}
    settings = dict(REFINE_SETTINGS, writer={"max_bytes": 50000})
    data = nominal.characterise("tiny", {"arcs": [arc], "inputs": ["A"]}, kit_data, Corner, "n", "m",
                                settings, tmp_path)
    grids = data["groups"][0]["grids"]
    print(f"nominal: cell_fall on {len(grids['cell_fall']['index_1'])} x {len(grids['cell_fall']['index_2'])}, "
          f"the others on {len(grids['cell_rise']['index_1'])} x {len(grids['cell_rise']['index_2'])}")
    assert not data["misses"]
    assert len(grids["cell_fall"]["index_1"]) > 2 and grids["cell_fall"]["index_2"] == kit_grid["index_2"]
    for table in ("cell_rise", "rise_transition", "fall_transition"):
        assert grids[table] == kit_grid
    assert list(data["refinement"][0]["added"]) == ["tiny A->Y when always"]
    assert list(data["refinement"][0]["added"]["tiny A->Y when always"]) == ["cell_fall"]


def two_states(scale):
    """Two side states of one pin pair: the first refined in cell_fall, the second on the kit grid and
    scale times the first at every point."""
    kit = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    refined = {"index_1": [0.01, 0.255, 0.5], "index_2": [0.001, 0.1]}
    arcs = [side_state("!A1", {"A1": 0}), side_state("A1", {"A1": 1})]
    for arc in arcs:
        del arc["tables"]
    grids = {0: {table: (refined if table == "cell_fall" else kit) for table in nominal.TABLES},
             1: {table: kit for table in nominal.TABLES}}
    points = nominal.grid_points(refined)
    measured = {key: {point: {name: (1.0 if key == 0 else scale) * plane(name, *point) for name in nominal.TABLES}
                      for point in points} for key in (0, 1)}
    for key in measured:
        for point in measured[key]:
            measured[key][point].update(capacitance_rise=2e-15, capacitance_fall=2e-15)
    return arcs, measured, grids, kit, refined


class Corner2:
    name = "tt"


@pytest.mark.parametrize("scale, groups_expected", [(0.99, 1), (1.01, 1), (0.97, 2), (1.03, 2)])
def test_merged_states_write_the_union_of_their_grids(scale, groups_expected):
    print(f"nominal: a second state {scale:g} times the first gives {groups_expected} group(s), each table "
          "on the union of its members' grids")
    arcs, measured, grids, kit, refined = two_states(scale)
    settings = {"merge": {"rel_pct": REL_PCT, "abs_ps": ABS_PS}}
    data = nominal.assemble("tiny", arcs, measured, grids, ["A0"], TINY_HEADER, Corner2, settings, None, {"Y": kit})
    assert len(data["groups"]) == groups_expected
    if groups_expected == 1:
        group = data["groups"][0]
        assert group["grids"]["cell_fall"] == refined and group["grids"]["cell_rise"] == kit
        slowest = 0 if scale < 1.0 else 1
        assert group["tables"]["cell_fall"][1][1] == measured[slowest][(0.255, 0.1)]["cell_fall"]
        assert sorted(group["members"]) == [0, 1]
    else:
        first, second = sorted(data["groups"], key=lambda g: g["members"])
        assert first["grids"]["cell_fall"] == refined and second["grids"]["cell_fall"] == kit
        assert len(second["tables"]["cell_fall"]) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("kit_scale, partners_expected", [(0.99, True), (0.97, False)])
def test_merge_partners_on_the_kit_grid(order, kit_scale, partners_expected):
    print(f"nominal: states {kit_scale:g} apart on the kit grid are partners: {partners_expected}, order {order}")
    arcs, measured, grids, kit, refined = two_states(kit_scale)
    arcs = [arcs[i] for i in order]
    measured = {new: measured[old] for new, old in enumerate(order)}
    partners = nominal.merge_partners(arcs, measured, {"Y": kit}, {"merge": {"rel_pct": REL_PCT, "abs_ps": ABS_PS}},
                                      TIME_SCALE)
    assert partners == ({0: {1}, 1: {0}} if partners_expected else {0: set(), 1: set()})


def test_partners_that_part_at_an_added_point_keep_two_groups():
    print("nominal: states equal on the kit grid and 3 % apart at the refined slew keep two groups")
    arcs, measured, grids, kit, refined = two_states(1.0)
    measured[1][(0.255, 0.1)]["cell_fall"] *= 1.03
    settings = {"merge": {"rel_pct": REL_PCT, "abs_ps": ABS_PS}}
    partners = nominal.merge_partners(arcs, measured, {"Y": kit}, settings, TIME_SCALE)
    assert partners == {0: {1}, 1: {0}}
    data = nominal.assemble("tiny", arcs, measured, grids, ["A0"], TINY_HEADER, Corner2, settings, None, {"Y": kit},
                            partners)
    assert len(data["groups"]) == 2
    points = nominal.table_points(grids, partners, with_checks=False)
    assert (0.255, 0.1) in points[1] and (0.255, 0.1) not in nominal.table_points(grids, with_checks=False)[1]


def test_stopped_round_lists_every_simulated_point(monkeypatch, tmp_path):
    print("nominal: a round stopped at the byte limit still lists its probes and trial grid as simulated")
    monkeypatch.setattr(nominal, "simulate", fake_simulate)
    arc = {"pin": "A", "output": "Y", "state": {}, "when": "", "sense": "negative_unate"}
    kit_grid = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.1]}
    kit_data = {"header": TINY_HEADER, "cells": {"tiny": {"grids": {"Y": kit_grid}}}}
    data = nominal.characterise("tiny", {"arcs": [arc], "inputs": ["A"]}, kit_data, Corner, "n", "m",
                                REFINE_SETTINGS, tmp_path,
                                lambda d: 500 if d["groups"][0]["grids"]["cell_rise"] == kit_grid else 1001)
    simulated = {tuple(point) for point in data["arcs"][0]["simulated"]}
    assert "1000-byte limit" in data["refinement"][-1]["stopped"]
    assert (0.255, 0.001) in simulated and len(simulated) > 5


class FirstRound(Exception):
    pass


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__mux2i_2",
                                  "sky130_fd_sc_hd__ebufn_2"])
def test_first_round_decks_are_the_ones_characterise_runs_first(monkeypatch, tmp_path, cell):
    config = cfg.load()
    corner = cfg.corner_by_name(config, "tt")
    prepared = kit.prepare(corner, config["library"]["cells"], extracted=config["library"].get("extracted", []))
    logic_result = json.loads((cfg.ROOT / "build" / "logic" / f"{cell}.json").read_text())
    common = (cell, logic_result, prepared["liberty"], corner, prepared["netlists"][cell], prepared["models"][cell])
    rendered = [(job.name, pool.cache_key(job)) for job in nominal.first_round_jobs(*common, config)]

    # stop characterise at its first simulation of arc decks
    first = []

    def capture(jobs, **options):
        first.extend((job.name, pool.cache_key(job)) for job in jobs)
        raise FirstRound

    monkeypatch.setattr(nominal, "output_capacitance", lambda *args: {})
    monkeypatch.setattr(pool, "run_jobs", capture)
    with pytest.raises(FirstRound):
        nominal.characterise(*common, config, tmp_path)
    print(f"nominal: {cell} renders {len(rendered)} first-round decks, the ones characterise simulates first")
    assert rendered == first and len({name for name, _ in rendered}) == len(logic_result["arcs"])

    # find every boundary midpoint of the kit grid in each deck
    grids = prepared["liberty"]["cells"][cell]["grids"]
    for job, arc in zip(nominal.first_round_jobs(*common, config), logic_result["arcs"]):
        grid = {axis: list(grids[arc["output"]][axis]) for axis in ("index_1", "index_2")}
        found = {(float(slew), float(load)) for slew, load in re.findall(r"^\* p\d+[rf]: input \w+, slew (\S+), "
                                                                         r"load (\S+)$", job.deck, re.M)}
        boundary = {point for point, _, _ in nominal.boundary_edges(grid).values()}
        wanted = len(grid["index_1"]) * len(grid["index_2"]) + len(nominal.centres(grid)) + len(boundary)
        assert boundary <= found and len(found) == job.points == wanted


@pytest.mark.parametrize("trend", ["rising", "falling"])
def test_assembled_capacitance_is_taken_at_the_slowest_slew(trend):
    """Whether a pin draws more or less at fast slews, the written value is the one at the grid's slowest
    slew (0.5), not the largest over the slews: the values at 0.01, 0.255 and 0.5 all differ."""
    arcs, measured, grids, kit, refined = two_states(1.0)
    by_slew = {0.01: 2.0e-15, 0.255: 2.5e-15, 0.5: 3.0e-15} if trend == "rising" else \
        {0.01: 3.0e-15, 0.255: 2.5e-15, 0.5: 2.0e-15}
    for key in measured:
        for point in measured[key]:
            measured[key][point].update(capacitance_rise=by_slew[point[0]], capacitance_fall=by_slew[point[0]] * 0.9)
    settings = {"merge": {"rel_pct": REL_PCT, "abs_ps": ABS_PS}}
    data = nominal.assemble("tiny", arcs, measured, grids, ["A0"], TINY_HEADER, Corner2, settings, None, {"Y": kit})
    found = data["capacitance"]["A0"]
    print(f"nominal: capacitance {trend} with slew gives rise {found['rise']:g} pF and fall {found['fall']:g} pF",
          flush=True)
    assert found["rise"] == pytest.approx(by_slew[0.5] / TINY_HEADER["cap_scale"])
    assert found["fall"] == pytest.approx(0.9 * by_slew[0.5] / TINY_HEADER["cap_scale"])
