# Two-axis tables

import bisect

import numpy as np


class TableError(ValueError):
    """A table or a look-up that cannot be interpolated."""


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value at (x, y), as OpenSTA reads a Liberty table inside its range."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table is {values.shape}, indexes are {len(index_1)} by {len(index_2)}")
    if len(index_1) < 2 or len(index_2) < 2:
        raise TableError("each axis needs two points at least")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError("indexes must rise strictly")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    if not (index_1[0] <= x <= index_1[-1]) or not (index_2[0] <= y <= index_2[-1]):
        raise TableError(f"({x:g}, {y:g}) lies outside the table ({index_1[0]:g}..{index_1[-1]:g}, "
                         f"{index_2[0]:g}..{index_2[-1]:g})")

    # Find the enclosing interval, the last one for a point on the top edge
    row = min(bisect.bisect_right(index_1, x) - 1, len(index_1) - 2)
    column = min(bisect.bisect_right(index_2, y) - 1, len(index_2) - 2)
    u = (x - index_1[row]) / (index_1[row + 1] - index_1[row])
    v = (y - index_2[column]) / (index_2[column + 1] - index_2[column])
    return float((1 - u) * (1 - v) * values[row, column] + u * (1 - v) * values[row + 1, column]
                 + (1 - u) * v * values[row, column + 1] + u * v * values[row + 1, column + 1])


def midpoints(index_1, index_2):
    """Every interval midpoint of a grid: along each axis at every line of the other, and each centre."""
    points = []
    for i in range(len(index_1) - 1):
        middle = (index_1[i] + index_1[i + 1]) / 2
        for j in range(len(index_2)):
            points.append(("slew", middle, index_2[j]))
    for i in range(len(index_1)):
        for j in range(len(index_2) - 1):
            points.append(("load", index_1[i], (index_2[j] + index_2[j + 1]) / 2))
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            points.append(("centre", (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2))
    return points
