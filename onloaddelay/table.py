"""Two-dimensional table lookup"""

import bisect
import math
from dataclasses import dataclass

from .errors import ProjectError


class TableError(ProjectError, ValueError):
    pass


@dataclass(frozen=True)
class Lookup:
    value: float
    extrapolated: bool


class Table:
    """An NLDM table: values[i][j] at (index_1[i], index_2[j])."""

    def __init__(self, index_1, index_2, values):
        self.index_1, self.index_2 = _axis(index_1, "index_1"), _axis(index_2, "index_2")
        rows = [list(map(float, row)) for row in values]
        if len(rows) != len(self.index_1) or any(len(row) != len(self.index_2) for row in rows):
            raise TableError(f"values are not {len(self.index_1)} x {len(self.index_2)}")
        if not all(math.isfinite(value) for row in rows for value in row):
            raise TableError("values hold a number that is not finite")
        self.values = rows

    def lookup(self, first, second):
        """D(t, C) = k1 + k2 C + k3 t + k4 C t in the grid cell that holds the point, or in the nearest edge cell outside."""
        i, outside_1 = _interval(self.index_1, first)
        j, outside_2 = _interval(self.index_2, second)
        t0, t1 = self.index_1[i], self.index_1[i + 1]
        c0, c1 = self.index_2[j], self.index_2[j + 1]
        d00, d01 = self.values[i][j], self.values[i][j + 1]
        d10, d11 = self.values[i + 1][j], self.values[i + 1][j + 1]

        # fit the four coefficients to the cell's corners
        area = (t1 - t0) * (c1 - c0)
        k4 = (d11 - d10 - d01 + d00) / area
        k2 = (d01 - d00) / (c1 - c0) - k4 * t0
        k3 = (d10 - d00) / (t1 - t0) - k4 * c0
        k1 = d00 - k2 * c0 - k3 * t0 - k4 * c0 * t0
        return Lookup(k1 + k2 * second + k3 * first + k4 * second * first, outside_1 or outside_2)


def _axis(index, name):
    found = [float(value) for value in index]
    if len(found) < 2:
        raise TableError(f"{name} needs two points or more")
    if not all(math.isfinite(value) for value in found) or any(b <= a for a, b in zip(found, found[1:])):
        raise TableError(f"{name} is not a rising list of numbers")
    return found


def _interval(index, point):
    """(the interval that holds the point, or the nearest edge one, and whether the point lies outside the index)."""
    if not math.isfinite(point):
        raise TableError(f"cannot look up {point}")
    at = min(max(bisect.bisect_right(index, point) - 1, 0), len(index) - 2)
    return at, not index[0] <= point <= index[-1]
