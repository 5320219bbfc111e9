# Bilinear table lookup

from bisect import bisect_right


class TableError(Exception):
    pass


def _interval(index, value):
    """Lower index of the interval that holds value; the edge interval outside the range."""
    if len(index) < 2:
        raise TableError("an index needs at least two points")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"index {index} is not strictly increasing")
    position = bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Value of a 2-D NLDM table at (x, y), extrapolated linearly outside the grid as STA does."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("table values do not match the index lengths")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])
