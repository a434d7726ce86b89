from __future__ import annotations

import math

import mpmath
from scipy.optimize import brentq

KEYS = ("r", "l", "c", "rtr", "cl", "tr")

# fixed talbot of degree 20, at which mpmath works to 20 digits. on lines across the paper domain
# the far end agrees with degree 48 and with de hoog to 1e-13 of the swing (degree 16: 1e-10,
# degree 12: 5e-7), at 15 to 60 ms an evaluation up to 4 tf. talbot's contour wraps the negative
# real axis, where the line's branch cut and the load's pole lie, so de hoog was not needed.
DEGREE = 20
WORKING = 30

BRACKET_SHARE = 40      # a bracket step is max(tf, tr, elmore) / BRACKET_SHARE
BRACKET_STEPS = 400     # steps from tf before a level counts as never reached
TOLERANCE = 1e-6        # of the crossing time


class ExactError(RuntimeError):
    """A line that cannot be evaluated, or a crossing that cannot be found."""


def far_end(x: dict, t: float) -> float:
    """The far-end voltage, of a 1 V swing, at time t (s) from the start of the source ramp."""
    line = _Line(x)
    return line.far_end(_number("t", t) / line.tf)


def crossing(x: dict, level: float = 0.5) -> float:
    """The first time (s) the far end reaches ``level``."""
    line = _Line(x)
    level = _number("level", level)
    if level <= 0:
        raise ExactError(f"level {level!r}: the far end is 0 until tf, so a level must be > 0")
    step = max(1.0, line.ramp, line.elmore) / BRACKET_SHARE
    before, below = 1.0, 0.0
    for i in range(1, BRACKET_STEPS + 1):
        tau = 1.0 + i * step
        value = line.far_end(tau)
        if value >= level:
            before, tau = _fronts(line, level, before, tau)
            root = brentq(lambda s: line.far_end(s) - level, before, tau, xtol=1e-15, rtol=TOLERANCE)
            return root * line.tf
        before, below = tau, value
    raise ExactError(f"the far end does not reach {level:g} by {before:.6g} tf ({BRACKET_STEPS} steps of "
                     f"{step:.6g} tf); it is {below:.6g} there")


def _fronts(line: _Line, level: float, before: float, after: float) -> tuple[float, float]:
    """The bracket narrowed to the corners of the fronts inside it.

    A front that carries the far end past the level is then bracketed by its own start and end.
    """
    corners = sorted(corner for k in range(int(after) // 2 + 1)
                     for corner in (2 * k + 1.0, 2 * k + 1.0 + line.ramp) if before < corner < after)
    for corner in corners:
        if line.far_end(corner) >= level:
            return before, corner
        before = corner
    return before, after


def _number(name: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ExactError(f"{name} = {v!r} is not a finite number")
    return float(v)


class _Line:
    """The line in flights and in Z0: time over tf, rL/Z0, Rtr/Z0, CL/cL, Trise/tf."""

    def __init__(self, x: dict):
        if not isinstance(x, dict):
            raise ExactError(f"a line is a dict of {', '.join(KEYS)}, not {type(x).__name__}")
        missing = [k for k in KEYS if k not in x]
        extra = sorted(set(x) - set(KEYS))
        if missing or extra:
            raise ExactError(f"line {x!r}: missing {missing}, unknown {extra}")
        v = {k: _number(k, x[k]) for k in KEYS}
        for k in ("l", "c", "tr"):
            if v[k] <= 0:
                raise ExactError(f"line {x!r}: {k} must be > 0")
        for k in ("r", "rtr", "cl"):
            if v[k] < 0:
                raise ExactError(f"line {x!r}: {k} must be >= 0")
        z0 = math.sqrt(v["l"] / v["c"])
        self.tf = math.sqrt(v["l"] * v["c"])
        self.loss = v["r"] / z0
        self.source = v["rtr"] / z0
        self.load = v["cl"] / v["c"]
        self.ramp = v["tr"] / self.tf
        self.elmore = self.source * (1 + self.load) + self.loss * (0.5 + self.load)
        derived = (self.tf, self.loss, self.source, self.load, self.ramp)
        if not all(math.isfinite(q) for q in derived) or self.tf == 0 or self.ramp == 0:
            raise ExactError(f"line {x!r} is out of range")
        # exact copies, so the image does not convert a float at every operation
        self.loss_mp, self.source_mp, self.load_mp = (mpmath.mpf(q) for q in (self.loss, self.source, self.load))

    def far_end(self, tau: float) -> float:
        # a ramp's far end is a difference of two ramp integrals over tr, divided by tr; on the
        # project's 1 fs step edge that multiplies their error by 5e4, so the difference is taken
        # at WORKING digits, and each jump's part of it (jump times the edge) in closed form
        with mpmath.workdps(WORKING):
            total = mpmath.mpf(0)
            k = 0
            while 2 * k + 1 < tau:
                start = tau - mpmath.mpf(2 * k + 1)
                jump = self.jump(k)
                total += jump * min(start, self.ramp)
                total += self._rest(k, start, jump) - self._rest(k, start - self.ramp, jump)
                k += 1
            value = float(total / self.ramp)
        if not math.isfinite(value):
            raise ExactError(f"the far end at {tau!r} tf is {value!r}")
        return value

    def jump(self, k: int) -> float:
        """The k-th term's jump at its start, for a unit step."""
        if self.load > 0:
            return 0.0
        reflection = (self.source - 1) / (self.source + 1)
        return 2 / (1 + self.source) * reflection ** k * math.exp(-(2 * k + 1) * self.loss / 2)

    def _rest(self, k: int, tau, jump: float):
        """The k-th term's response to a unit ramp 1/s^2 less its jump's, tau flights after its start."""
        if tau <= 0:
            return 0
        return mpmath.invertlaplace(lambda p: self._image(k, p, jump), tau, method="talbot", degree=DEGREE)

    def _image(self, k: int, p, jump: float):
        # zc = root_loss / root_p and zl = 1 / (p load); every ratio is taken over root_p
        root_p = mpmath.sqrt(p)
        root_loss = mpmath.sqrt(p + self.loss_mp)
        # the product of the two roots, not the root of p (p + loss): that root would cut
        # the plane along Re p = -loss / 2, which talbot's contour crosses
        gamma = root_p * root_loss
        source = self.source_mp * root_p
        load = p * self.load_mp * root_loss
        near, far = root_loss + source, root_p + load
        bounce = (source - root_loss) * (root_p - load)
        term = 2 * root_loss * root_p * bounce ** k / ((near * far) ** (k + 1) * p * p)
        return term * mpmath.exp(-(2 * k + 1) * (gamma - p)) - jump / (p * p)
