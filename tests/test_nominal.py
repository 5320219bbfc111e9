# Nominal step tests

import pytest

from osocvgen import nominal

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
