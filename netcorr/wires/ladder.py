from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .line import Line, WireError

SECTIONS = 20     # pi sections of a line load, in the benches and in the fit alike

# a crossing's end value may lie this far (a share of the swing) on the wrong side of its
# threshold: a ramp's response is a difference of two integrals of the step, divided by the
# ramp's duration, and rounds apart between a vector of times and one time
ROUNDING = 1e-9
SHORT_RAMP = 1e-3


@dataclass(frozen=True)
class LineLoad:
    """A length of drawn wire as an N-section pi ladder, with CL at its far end.

    Each section is R/N and L/N in series with C/2N to ground at either side, so the
    near end (the driver's pin) and the far end carry C/2N and the inner nodes C/N.
    """

    line: Line
    length_m: float
    cl: float = 0.0
    sections: int = SECTIONS

    def __post_init__(self):
        if not (math.isfinite(self.length_m) and self.length_m > 0.0):
            raise WireError(f"line length must be finite and > 0, got {self.length_m!r}")
        if not (math.isfinite(self.cl) and self.cl >= 0.0):
            raise WireError(f"far-end load must be finite and >= 0, got {self.cl!r}")
        if self.sections < 1:
            raise WireError(f"a ladder needs at least one section, got {self.sections!r}")

    @property
    def name(self) -> str:
        return f"{self.line.layer}_w{self.line.width_um:g}_{self.length_m * 1e6:g}um"

    def section_values(self) -> tuple[float, float, float]:
        """R (ohm), L (H) and C (F) of one section."""
        r, c, l = self.line.totals(self.length_m)
        n = self.sections
        return r / n, l / n, c / n

    @property
    def total_c(self) -> float:
        return self.line.c * self.length_m + self.cl


class LadderResponse:
    """Far-end response of a unit source ramp behind ``rtr`` into a line load.

    The state is the N+1 node voltages and N inductor currents. Scaled by the square
    roots of the capacitances and inductances, the state matrix is a symmetric negative
    definite part plus a skew part, which keeps its eigenvectors well conditioned; the
    step and ramp responses then follow in closed form from the modes.
    """

    def __init__(self, load: LineLoad, rtr: float):
        if not (math.isfinite(rtr) and rtr > 0.0):
            raise WireError(f"driver resistance must be finite and > 0, got {rtr!r}")
        rs, ls, cs = load.section_values()
        n = load.sections
        caps = np.full(n + 1, cs)
        caps[0] = caps[-1] = cs / 2.0
        caps[-1] += load.cl
        size = 2 * n + 1
        a = np.zeros((size, size))
        b = np.zeros(size)

        # node equations: C dv/dt = currents in - currents out
        a[0, 0] = -1.0 / (rtr * caps[0])
        b[0] = 1.0 / (rtr * caps[0])
        for k in range(1, n + 1):
            i = n + k                       # current of section k, from node k-1 to node k
            a[k - 1, i] -= 1.0 / caps[k - 1]
            a[k, i] += 1.0 / caps[k]
            a[i, k - 1] = 1.0 / ls
            a[i, k] = -1.0 / ls
            a[i, i] = -rs / ls

        # scaled state: sqrt(C) v and sqrt(L) i
        d = np.sqrt(np.concatenate((caps, np.full(n, ls))))
        a_scaled = (a * d[:, None]) / d[None, :]
        lam, vec = np.linalg.eig(a_scaled)
        if np.max(lam.real) >= 0.0:
            raise WireError("ladder state matrix has a mode that does not decay")
        coef = np.linalg.solve(vec, b * d)
        self.lam = lam
        self.weight = vec[n, :] / d[n] * coef            # step response: sum w (exp(lam t) - 1) / lam
        self.near_weight = vec[0, :] / d[0] * coef       # the same at the driver's pin
        for w in (self.near_weight, self.weight):
            self.final = float(np.real(np.sum(-w / lam)))
            if abs(self.final - 1.0) > 1e-6:
                raise WireError(f"ladder response settles at {self.final!r} of the source, not 1")
        self.slowest = float(-1.0 / np.max(lam.real))
        self.fastest = float(1.0 / np.max(np.abs(lam)))

    def step(self, t, near: bool = False):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        x = np.multiply.outer(t, self.lam)
        return np.real(np.expm1(x) @ ((self.near_weight if near else self.weight) / self.lam))

    def step_integral(self, t, near: bool = False):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        x = np.multiply.outer(t, self.lam)
        return np.real((np.expm1(x) - x) @ ((self.near_weight if near else self.weight) / self.lam ** 2))

    def ramp(self, t, trise: float, near: bool = False):
        """Response to a source that goes 0 to 1 over ``trise`` from t = 0, at the far end or the near."""
        if trise == 0.0:
            return self.step(t, near)

        # a ramp far shorter than the fastest mode is a step at its middle: the difference
        # of the two integrals would cancel to noise (0.1 % of the swing at trise near 1e-22 s,
        # where the plain Thevenin's fit drives it)
        if trise < SHORT_RAMP * self.fastest:
            return self.step(np.asarray(t, dtype=float) - 0.5 * trise, near)
        t = np.asarray(t, dtype=float)
        return (self.step_integral(t, near) - self.step_integral(t - trise, near)) / trise

    def crossings(self, fracs, trise: float) -> list[float]:
        """First times the far end reaches each of ``fracs``, from the ramp's start.

        A coarse grid brackets each crossing and Brent's method refines it; the grid
        reaches 5 slowest time constants past the ramp and grows to 40 if it must.
        """
        fracs = [float(f) for f in fracs]
        if not all(0.0 < f < 1.0 for f in fracs):
            raise WireError(f"thresholds must lie in (0, 1), got {fracs!r}")
        for span in (5.0, 40.0):
            horizon = trise + span * self.slowest
            grid = np.linspace(0.0, horizon, 81)
            v = self.ramp(grid, trise)
            if np.max(v) >= max(fracs):
                break
        else:
            raise WireError(f"far end never reaches {max(fracs)} within {horizon:.3g} s")
        out = []
        for f in fracs:
            k = int(np.nonzero(v >= f)[0][0])
            if k == 0:
                out.append(0.0)
                continue
            out.append(self._refine(f, trise, grid[k - 1], grid[k]))
        return out

    def _refine(self, frac: float, trise: float, lo: float, hi: float) -> float:
        """The crossing of ``frac`` inside the grid interval [lo, hi], by Brent's method.

        The grid's sums and the scalar ones here round apart: where an end lies on the wrong
        side by no more than ROUNDING, the crossing is that end; by more, it is an error."""
        def gap(x):
            return float(self.ramp(x, trise)) - frac

        below, above = gap(lo), gap(hi)
        if below >= 0.0 or above <= 0.0:
            end, miss = (lo, below) if below >= 0.0 else (hi, -above)
            if miss > ROUNDING:
                raise WireError(f"the crossing of {frac} lies outside its grid interval "
                                f"[{lo:.6g}, {hi:.6g}] s by {miss:.3g} of the swing")
            return end
        return float(brentq(gap, lo, hi, xtol=1e-18, rtol=1e-12, maxiter=200))


def line_delay_slew(t0: float, trise: float, rtr: float, load: LineLoad,
                    lo: float = 0.2, mid: float = 0.5, hi: float = 0.8) -> tuple[float, float]:
    """Far-end delay (from the input's mid crossing) and far-end slew of a Thevenin driver."""
    t_lo, t_mid, t_hi = LadderResponse(load, rtr).crossings((lo, mid, hi), trise)
    return t0 + t_mid, t_hi - t_lo
