from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ..wires.ladder import LadderResponse, LineLoad
from ..char.table import bilinear
from .thevenin import ramp_rc_crossing

# the fixed point of Ceff: rounds are counted, and a stage that has not settled by then is an error
MAX_ROUNDS = 50
SETTLE_REL = 1e-6
MIN_LOADS = 3
BRACKET_DOUBLINGS = 20


class CeffError(ValueError):
    """A stage the Ceff Thevenin cannot serve: outside the table's axes, or not settled."""


@dataclass(frozen=True)
class DriverTable:
    """One output edge of a cell: the NLDM delay and transition over input slew x load.

    Delays run from the input's mid crossing to the output's; transitions are the output's
    lo-to-hi times as measured (table value times slew_derate_from_library). Thresholds are
    fractions of the swing.
    """

    slews: tuple[float, ...]
    loads: tuple[float, ...]
    delay: tuple[tuple[float, ...], ...]
    transition: tuple[tuple[float, ...], ...]
    lo: float = 0.2
    mid: float = 0.5
    hi: float = 0.8

    def __post_init__(self):
        if len(self.loads) < MIN_LOADS:
            raise CeffError(f"a driver table needs at least {MIN_LOADS} loads, got {len(self.loads)}")
        if len(self.slews) < 2:
            raise CeffError(f"a driver table needs at least 2 input slews, got {len(self.slews)}")
        if not (0.0 < self.lo < self.mid < self.hi < 1.0):
            raise CeffError(f"thresholds need 0 < lo < mid < hi < 1, got {self.lo}, {self.mid}, {self.hi}")
        for name, rows in (("delay", self.delay), ("transition", self.transition)):
            if len(rows) != len(self.slews) or any(len(r) != len(self.loads) for r in rows):
                raise CeffError(f"the {name} table's shape does not match its axes")
            if not all(math.isfinite(v) and v > 0 for r in rows for v in r):
                raise CeffError(f"the {name} table has a value that is not finite and > 0")
        for axis, values in (("slew", self.slews), ("load", self.loads)):
            if not all(math.isfinite(v) and v > 0 for v in values):
                raise CeffError(f"the {axis} axis has a value that is not finite and > 0")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise CeffError(f"the {axis} axis is not strictly increasing")
        for s, row in zip(self.slews, self.transition):
            if any(b <= a for a, b in zip(row, row[1:])):
                raise CeffError(f"the transition at input slew {s:.4g} s does not grow with load")

    @classmethod
    def from_arc(cls, arc, edge: str, derate: float, lo: float, mid: float, hi: float) -> "DriverTable":
        """The edge of an ArcTables (netcorr.char.nldm), transitions scaled back to measured times."""
        return cls(slews=tuple(arc.slews), loads=tuple(arc.loads),
                   delay=tuple(tuple(r) for r in arc.tables[f"d_{edge}"]),
                   transition=tuple(tuple(v * derate for v in r) for r in arc.tables[f"s_{edge}"]),
                   lo=lo, mid=mid, hi=hi)

    @property
    def step_factor(self) -> float:
        """lo-to-hi time of one pole over its time constant: ln 4 at 20-80 %."""
        return math.log((1.0 - self.lo) / (1.0 - self.hi))

    def rd_bins(self) -> list[float]:
        """Rd of each input-slew row: the transition's slope between the two largest loads over step_factor."""
        dc = self.loads[-1] - self.loads[-2]
        return [(row[-1] - row[-2]) / dc / self.step_factor for row in self.transition]

    def rd(self, slew: float) -> float:
        """Rd at an input slew, linear between the rows; outside the slew axis is an error."""
        self._check_slew(slew)
        return float(np.interp(slew, self.slews, self.rd_bins()))

    def at(self, slew: float, c: float) -> tuple[float, float]:
        """Delay and transition at (slew, c), bilinear as OpenSTA reads a table."""
        self._check_slew(slew)
        if not self.loads[0] <= c <= self.loads[-1]:
            raise CeffError(f"Ceff {c * 1e15:.4g} fF lies outside the load axis "
                            f"{self.loads[0] * 1e15:.4g} to {self.loads[-1] * 1e15:.4g} fF")
        return (bilinear(self.slews, self.loads, self.delay, slew, c),
                bilinear(self.slews, self.loads, self.transition, slew, c))

    def _check_slew(self, slew: float):
        if not self.slews[0] <= slew <= self.slews[-1]:
            raise CeffError(f"input slew {slew * 1e12:.4g} ps lies outside the slew axis "
                            f"{self.slews[0] * 1e12:.4g} to {self.slews[-1] * 1e12:.4g} ps")


@dataclass(frozen=True)
class PiModel:
    """The RC pi model of a line and its far-end load: c_near, then r, then c_far."""

    c_near: float
    r: float
    c_far: float

    @classmethod
    def of_line(cls, load: LineLoad) -> "PiModel":
        r, c, _ = load.line.totals(load.length_m)
        return cls(c / 6.0, 12.0 * r / 25.0, 5.0 * c / 6.0 + load.cl)

    @property
    def total(self) -> float:
        return self.c_near + self.c_far


class PiResponse:
    """Both node voltages of a pi model behind rd, for a unit source ramp, from its two modes."""

    def __init__(self, pi: PiModel, rd: float):
        if not (pi.r > 0 and pi.c_near > 0 and pi.c_far > 0 and rd > 0):
            raise CeffError("a pi response needs r, both capacitances and rd > 0")
        c1, c2, r = pi.c_near, pi.c_far, pi.r
        a = np.array([[-(1.0 / rd + 1.0 / r) / c1, 1.0 / (r * c1)],
                      [1.0 / (r * c2), -1.0 / (r * c2)]])
        b = np.array([1.0 / (rd * c1), 0.0])

        # scaled by sqrt(C) the state matrix is symmetric, so its modes are real and orthogonal
        d = np.sqrt(np.array([c1, c2]))
        lam, vec = np.linalg.eigh(a * d[:, None] / d[None, :])
        self.lam = lam
        self.weight = (vec / d[:, None]) * (vec.T @ (b * d))[None, :]
        self.slowest = float(-1.0 / np.max(self.lam))

    def _step_integral(self, t):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        x = np.multiply.outer(t, self.lam)
        return (np.expm1(x) - x) @ (self.weight / self.lam ** 2).T

    def ramp(self, t, trise: float):
        """Near and far voltages at t (last axis: near, far) for a ramp of duration trise from t = 0."""
        if trise == 0.0:
            t = np.maximum(np.asarray(t, dtype=float), 0.0)
            return np.expm1(np.multiply.outer(t, self.lam)) @ (self.weight / self.lam).T
        return (self._step_integral(t) - self._step_integral(np.asarray(t, dtype=float) - trise)) / trise

    def near_crossing(self, frac: float, trise: float) -> float:
        """The first time the near end reaches frac; it rises monotonically, so a bracket holds it."""
        hi = trise + self.slowest * (math.log(1.0 / (1.0 - frac)) + 1.0)
        for _ in range(BRACKET_DOUBLINGS):
            if self.ramp(hi, trise)[0] >= frac:
                break
            hi *= 2.0
        else:
            raise CeffError(f"the near end does not reach {frac} within {hi:.3g} s")
        return float(brentq(lambda t: self.ramp(t, trise)[0] - frac, 0.0, hi, xtol=1e-18, rtol=1e-12,
                             maxiter=200))


@dataclass(frozen=True)
class Thevenin:
    """A ramp of duration trise starting t0 after the input's mid crossing, behind r."""

    t0: float
    trise: float
    r: float


def thevenin_at(table: DriverTable, slew: float, c: float, r: float) -> Thevenin:
    """The source behind r that reproduces the table's delay and transition into a lumped c."""
    delay, transition = table.at(slew, c)
    tau = r * c
    fastest = tau * table.step_factor
    if not transition > fastest:
        raise CeffError(f"the table's transition at {c * 1e15:.4g} fF ({transition * 1e12:.4g} ps) is "
                        f"faster than a step behind R ({fastest * 1e12:.4g} ps)")

    def slew_of(trise):
        return ramp_rc_crossing(table.hi, trise, tau) - ramp_rc_crossing(table.lo, trise, tau) - transition

    # a ramp through one pole rises no faster than the ramp, so the root lies below transition/(hi - lo);
    # the bracket ends a little past it, where a pole far faster than the ramp leaves rounding alone
    upper = transition / (table.hi - table.lo) * (1.0 + 1e-6)
    trise = brentq(slew_of, 0.0, upper, xtol=1e-18, rtol=1e-12, maxiter=200)
    return Thevenin(t0=delay - ramp_rc_crossing(table.mid, trise, tau), trise=float(trise), r=r)


@dataclass(frozen=True)
class Stage:
    """A settled Ceff stage: the Thevenin, Ceff, the pin's mid time and the rounds it took."""

    source: Thevenin
    ceff: float
    c_total: float
    pin_time: float
    rounds: int


def ceff_of(pi: PiModel, source: Thevenin, mid: float) -> tuple[float, float]:
    """Ceff of the pi model under a source, and the near end's mid time from the input's mid crossing.

    Ceff is the charge the pi model holds at the near end's mid time over that voltage.
    """
    if pi.r == 0.0:
        return pi.total, source.t0 + ramp_rc_crossing(mid, source.trise, source.r * pi.total)
    response = PiResponse(pi, source.r)
    t_mid = response.near_crossing(mid, source.trise)
    near, far = response.ramp(t_mid, source.trise)
    return (pi.c_near * near + pi.c_far * far) / near, source.t0 + t_mid


def stage(table: DriverTable, slew: float, pi: PiModel, rounds: int = MAX_ROUNDS, r: float | None = None) -> Stage:
    """Ceff and its Thevenin behind r (Rd of the table where none is given) at a fixed point,
    from the total C down.

    The first trial is the total C, or the load axis's end where the total lies past it;
    every trial after it must lie on the axis.
    """
    r = table.rd(slew) if r is None else r
    c = min(pi.total, table.loads[-1])
    for k in range(1, rounds + 1):
        source = thevenin_at(table, slew, c, r)
        c_next, _ = ceff_of(pi, source, table.mid)
        if abs(c_next - c) <= SETTLE_REL * c:
            source = thevenin_at(table, slew, c_next, r)
            return Stage(source, c_next, pi.total, ceff_of(pi, source, table.mid)[1], k)
        c = c_next
    raise CeffError(f"Ceff has not settled after {rounds} rounds ({c * 1e15:.6g} fF, "
                    f"{pi.total * 1e15:.4g} fF in all)")


def far_end(table: DriverTable, st: Stage, load: LineLoad) -> tuple[float, float]:
    """Far-end mid time from the input's mid crossing, and the far end's lo-to-hi transition,
    of the stage's Thevenin driving the line's ladder."""
    t_lo, t_mid, t_hi = LadderResponse(load, st.source.r).crossings((table.lo, table.mid, table.hi),
                                                                     st.source.trise)
    return st.source.t0 + t_mid, t_hi - t_lo
