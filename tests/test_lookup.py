# Bilinear lookup tests

import pytest

from osocvgen.lookup import TableError, bilinear

# worked inverter example: index_1 input slew (ns), index_2 load (pF)
SLEW = [0.020, 0.060]
LOAD = [0.004, 0.008]
CELL_FALL = [[0.026, 0.034], [0.040, 0.052]]
FALL_TRANSITION = [[0.024, 0.036], [0.030, 0.046]]

# 3 x 3 table whose corners all differ
WIDE_SLEW = [0.01, 0.05, 0.25]
WIDE_LOAD = [0.001, 0.004, 0.020]
WIDE = [[0.010, 0.020, 0.070],
        [0.030, 0.045, 0.100],
        [0.120, 0.150, 0.260]]


def test_worked_example_delay():
    print("lookup: worked inverter cell_fall at 40 ps, 6 fF")
    assert bilinear(SLEW, LOAD, CELL_FALL, 0.040, 0.006) == pytest.approx(0.038, abs=1e-9)


def test_worked_example_slew():
    print("lookup: worked inverter fall_transition at 40 ps, 6 fF")
    assert bilinear(SLEW, LOAD, FALL_TRANSITION, 0.040, 0.006) == pytest.approx(0.034, abs=1e-9)


def test_off_centre_in_slew():
    # u = 0.25 at the load of the first column: 0.026 + 0.25 * (0.040 - 0.026)
    print("lookup: off-centre in slew only")
    assert bilinear(SLEW, LOAD, CELL_FALL, 0.030, 0.004) == pytest.approx(0.0295, abs=1e-9)


def test_off_centre_in_load():
    # v = 0.75 at the slew of the first row: 0.026 + 0.75 * (0.034 - 0.026)
    print("lookup: off-centre in load only")
    assert bilinear(SLEW, LOAD, CELL_FALL, 0.020, 0.007) == pytest.approx(0.032, abs=1e-9)


def test_off_centre_in_both():
    # u = 0.25, v = 0.75: 0.1875*26 + 0.5625*34 + 0.0625*40 + 0.1875*52 = 36.25 ps
    print("lookup: off-centre in both axes")
    assert bilinear(SLEW, LOAD, CELL_FALL, 0.030, 0.007) == pytest.approx(0.03625, abs=1e-9)


def test_last_interval_of_wide_table():
    # slew 0.20 in [0.05, 0.25]: u = 0.75; load 0.016 in [0.004, 0.020]: v = 0.75
    # 0.0625*0.045 + 0.1875*0.100 + 0.1875*0.150 + 0.5625*0.260 = 0.1959375 ns
    print("lookup: last interval of both axes")
    assert bilinear(WIDE_SLEW, WIDE_LOAD, WIDE, 0.20, 0.016) == pytest.approx(0.1959375, abs=1e-9)


def test_first_interval_of_wide_table():
    # slew 0.02: u = 0.25; load 0.0025: v = 0.5
    # 0.375*0.010 + 0.375*0.020 + 0.125*0.030 + 0.125*0.045 = 0.020625 ns
    print("lookup: first interval of both axes")
    assert bilinear(WIDE_SLEW, WIDE_LOAD, WIDE, 0.02, 0.0025) == pytest.approx(0.020625, abs=1e-9)


def test_grid_points_return_table_values():
    print("lookup: every grid point returns its entry")
    for i, slew in enumerate(WIDE_SLEW):
        for j, load in enumerate(WIDE_LOAD):
            assert bilinear(WIDE_SLEW, WIDE_LOAD, WIDE, slew, load) == pytest.approx(WIDE[i][j], abs=1e-12)


def test_swapped_axes_give_another_value():
    print("lookup: swapped axes do not give the same value")
    transposed = [list(row) for row in zip(*WIDE)]
    assert bilinear(WIDE_LOAD, WIDE_SLEW, transposed, 0.016, 0.20) == pytest.approx(0.1959375, abs=1e-9)
    assert bilinear(WIDE_SLEW, WIDE_LOAD, WIDE, 0.016, 0.20) != pytest.approx(0.1959375, abs=1e-4)


def test_garbled_tables_fail():
    print("lookup: garbled tables are refused")
    with pytest.raises(TableError):
        bilinear([0.02, 0.01], LOAD, CELL_FALL, 0.03, 0.005)
    with pytest.raises(TableError):
        bilinear(SLEW, LOAD, [[0.026, 0.034]], 0.03, 0.005)
    with pytest.raises(TableError):
        bilinear([0.02], LOAD, [[0.026, 0.034]], 0.03, 0.005)
