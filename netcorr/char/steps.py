from __future__ import annotations

import math

from .bench import spice_num

# The largest time step of each point follows its own output edges. The points of a deck
# run from the smallest load up, so the previous point's 20-80 % transitions bound this
# point's from below, and a tenth of the shorter one is the step. The first point of a
# deck has no such bound and takes FIRST_TMAX. Steps are rounded down to 0.25 ps, 0.5 ps
# or a whole number of picoseconds so that they fall on the 1 ps grid of the edges.
STEPS_PER_EDGE = 10
PS = 1e-12
FIRST_TMAX = 1 * PS
TMAX_CEILING = 50 * PS


def next_tmax(s_rise: float, s_fall: float) -> float:
    """The largest step of the next point, from this point's measured transitions (s)."""
    for name, v in (("s_rise", s_rise), ("s_fall", s_fall)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be finite and > 0 to set a step, got {v!r}")
    x = min(s_rise, s_fall) / STEPS_PER_EDGE
    if x < 0.5 * PS:
        return 0.25 * PS
    if x < 1 * PS:
        return 0.5 * PS
    return min(math.floor(x / PS) * PS, TMAX_CEILING)


def first_lines(skew: float = 1.0) -> str:
    """Control lines at the top of a deck: the first point's largest step, times ``skew``."""
    return f"set stepmax = {spice_num(FIRST_TMAX * skew)}"


def update_lines(transitions: tuple[str, ...] = ("s_rise", "s_fall"), skew: float = 1.0) -> str:
    """Control lines after a point's measures: next_tmax of the shortest of ``transitions``
    (names or expressions of the point's measures) in ngspice's control language, times ``skew``."""
    if not transitions:
        raise ValueError("a step update needs at least one transition")
    first, *rest = transitions
    lines = [f"let next = {first}"]
    for other in rest:
        lines += [f"if {other} < next", f"  let next = {other}", "end"]
    lines += [
        f"let next = next / {STEPS_PER_EDGE}",
        "if next < 1e-12",
        "  if next < 5e-13",
        "    let next = 2.5e-13",
        "  else",
        "    let next = 5e-13",
        "  end",
        "else",
        "  let next = floor(next / 1e-12) * 1e-12",
        "end",
        f"if next > {spice_num(TMAX_CEILING)}",
        f"  let next = {spice_num(TMAX_CEILING)}",
        "end",
    ]
    if skew != 1.0:
        lines.append(f"let next = next * {spice_num(skew)}")
    lines.append("set stepmax = \"$&next\"")
    return "\n".join(lines)
