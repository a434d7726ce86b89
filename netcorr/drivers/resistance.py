from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..spice.run import SpiceError
from ..wires.ladder import LadderResponse, LineLoad
from .ceff import CeffError, DriverTable, PiModel, Stage, stage, thevenin_at
from .output import Curve, range_resistance

# the window rule's rounds are counted, as Ceff's are
WINDOW_ROUNDS = 30
WINDOW_SETTLE = 1e-6


@dataclass(frozen=True)
class Rule:
    """How a stage's R is taken: Rd of the table's transition slope (table), the curve's range
    resistance over a fixed range of deviations from the rail (range), or over the near end's
    deviations while the far end crosses lo to hi, iterated with Ceff (window)."""
    name: str
    kind: str
    low: float = 0.0
    high: float = 0.0

    def __post_init__(self):
        if self.kind not in ("table", "range", "window"):
            raise ValueError(f"rule {self.name}: kind {self.kind!r} is table, range or window")
        if self.kind == "range" and not 0.0 < self.low < self.high <= 0.5:
            raise ValueError(f"rule {self.name}: a range needs 0 < low < high <= 0.5 of Vdd")


# the candidates, judged on the training loads (the table's lumped loads and the fit lines);
# Rd stands beside them as the table-only Ceff Thevenin
TABLE = Rule("Rd", "table")
CANDIDATES = (Rule("range 0.05-0.2", "range", 0.05, 0.2), Rule("range 0.05-0.3", "range", 0.05, 0.3),
              Rule("range 0.05-0.5", "range", 0.05, 0.5), Rule("range 0.1-0.5", "range", 0.1, 0.5),
              Rule("range 0.2-0.5", "range", 0.2, 0.5), Rule("range 0.3-0.5", "range", 0.3, 0.5),
              Rule("window", "window"))
RULES = {r.name: r for r in (TABLE,) + CANDIDATES}
CHOSEN = RULES["range 0.2-0.5"]


def fixed_r(rule: Rule, curve: Curve) -> float:
    if rule.kind != "range":
        raise ValueError(f"rule {rule.name} has no fixed R")
    return range_resistance(curve, rule.low, rule.high)


def settle(rule: Rule, table: DriverTable, slew: float, load: LineLoad, curve: Curve | None) -> Stage:
    """The stage of a driver edge into a line under a rule; an R the rule cannot give is a CeffError."""
    pi = PiModel.of_line(load)
    if rule.kind == "table":
        return stage(table, slew, pi)
    if curve is None:
        raise CeffError(f"rule {rule.name} needs the cell's output characteristic")
    try:
        if rule.kind == "range":
            return stage(table, slew, pi, r=fixed_r(rule, curve))
        return _window(table, slew, pi, load, curve)
    except SpiceError as e:
        raise CeffError(str(e)) from None


def window_of(table: DriverTable, st: Stage, load: LineLoad) -> tuple[float, float]:
    """The near end's deviations from its final rail, as fractions of the swing, at the far end's
    lo and hi crossings: (at hi, at lo)."""
    response = LadderResponse(load, st.source.r)
    t_lo, t_hi = response.crossings((table.lo, table.hi), st.source.trise)
    near = response.ramp(np.array([t_lo, t_hi]), st.source.trise, near=True)
    return float(1.0 - near[1]), float(1.0 - near[0])


def _window(table: DriverTable, slew: float, pi: PiModel, load: LineLoad, curve: Curve) -> Stage:
    # the first R is the curve's over the whole window a step would sweep at the far end
    r = range_resistance(curve, 1.0 - table.hi, 0.5)
    for _ in range(WINDOW_ROUNDS):
        st = stage(table, slew, pi, r=r)
        low, high = window_of(table, st, load)
        if high > 0.5:
            raise CeffError(f"the near end lies {high:.3g} of the swing from its rail when the far end crosses "
                            f"{table.lo:g}, past the characteristic's 0.5")
        r_next = range_resistance(curve, low, high)
        if abs(r_next - r) <= WINDOW_SETTLE * r:
            return stage(table, slew, pi, r=r_next)
        r = r_next
    raise CeffError(f"the window's R has not settled after {WINDOW_ROUNDS} rounds ({r:.6g} ohm)")


def lumped_refusals(rule: Rule, table: DriverTable, curve: Curve | None) -> int:
    """Table points (every slew and load) where no ramp behind the rule's R gives the table's
    transition; the window rule has no lumped R and is counted on its lines alone."""
    if rule.kind == "window":
        return 0
    count = 0
    for slew in table.slews:
        r = table.rd(slew) if rule.kind == "table" else fixed_r(rule, curve)
        for c in table.loads:
            try:
                thevenin_at(table, slew, c, r)
            except CeffError:
                count += 1
    return count

