from __future__ import annotations

import bisect
import math
from typing import Sequence


def _check_axis(name: str, axis: Sequence[float]):
    if len(axis) < 2:
        raise ValueError(f"{name} needs at least two index points")
    if any(not math.isfinite(v) for v in axis):
        raise ValueError(f"{name} has a value that is not finite")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"{name} is not strictly increasing")


def bilinear(index_1: Sequence[float], index_2: Sequence[float], values: Sequence[Sequence[float]],
             x: float, y: float) -> float:
    """Value at (x, y) of a table with rows over index_1 and columns over index_2, as OpenSTA reads it.

    Inside the index range only; a point outside is an error (the project's tables
    cover what they are used for, nothing is extrapolated here).
    """
    _check_axis("index_1", index_1)
    _check_axis("index_2", index_2)
    if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
        raise ValueError("table shape does not match its indices")
    if not (index_1[0] <= x <= index_1[-1]) or not (index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"point ({x}, {y}) lies outside the table")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    z00, z01 = values[i][j], values[i][j + 1]
    z10, z11 = values[i + 1][j], values[i + 1][j + 1]
    return (1 - u) * (1 - v) * z00 + (1 - u) * v * z01 + u * (1 - v) * z10 + u * v * z11
