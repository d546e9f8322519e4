"""Bilinear interpolation in a Liberty table, as a timer reads one between its index points."""

import bisect


class TableError(ValueError):
    pass


def bilinear(slews, loads, values, slew, load):
    """values[i][j] at slews[i], loads[j]; outside the index the end intervals extrapolate."""
    if len(slews) < 2 or len(loads) < 2:
        raise TableError("a table needs two index points on each axis")
    if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
        raise TableError("index points must increase")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise TableError("the values do not match the index")
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
