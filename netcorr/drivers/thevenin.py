from __future__ import annotations

from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import brentq, least_squares

from ..wires.ladder import LadderResponse, LineLoad

__all__ = [
    "TheveninFit",
    "ramp_rc_response",
    "ramp_rc_crossing",
    "thevenin_delay_slew",
    "fit_thevenin",
]

# root-finder tolerance, relative to the time scale of the bracket
_CROSSING_RTOL = 1e-12


def _check_time_constant(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value < 0.0:
        raise ValueError(f"{name} must be finite and >= 0, got {value!r}")
    return value


def _check_thresholds(lo: float, mid: float, hi: float) -> None:
    if not (0.0 < lo < hi < 1.0):
        raise ValueError(f"slew thresholds need 0 < lo < hi < 1, got lo={lo!r}, hi={hi!r}")
    if not (0.0 < mid < 1.0):
        raise ValueError(f"delay threshold needs 0 < mid < 1, got mid={mid!r}")


def ramp_rc_response(t, trise: float, tau: float):
    """Normalised response (0..1) of a unit ramp of duration ``trise`` through one pole ``tau``.

    ``t`` is measured from the start of the ramp and may be a scalar or an
    array; ``t < 0`` gives 0.  ``trise = 0`` is a step (v = 1 - exp(-t/tau)),
    ``tau = 0`` returns the ramp itself (v = t/trise clipped to 0..1), and
    both zero is an ideal step (v = 1 for t > 0).

    After the ramp the closed form is evaluated as

        v = 1 - exp(-(t - trise)/tau) * (1 - exp(-a)) / a,   a = trise/tau,

    which tends to the step response as trise -> 0 without dividing by zero.
    """
    trise = _check_time_constant("trise", trise)
    tau = _check_time_constant("tau", tau)
    t_arr = np.asarray(t, dtype=float)
    v = np.zeros_like(t_arr)

    if tau == 0.0:
        if trise == 0.0:
            v = np.where(t_arr > 0.0, 1.0, 0.0)
        else:
            v = np.clip(t_arr / trise, 0.0, 1.0)
    else:
        x = np.maximum(t_arr, 0.0) / tau
        on_ramp = (t_arr >= 0.0) & (t_arr <= trise)
        after_ramp = t_arr > trise
        if trise > 0.0:
            # (t - tau*(1 - exp(-t/tau))) / trise, with expm1 for accuracy at small t/tau
            v = np.where(on_ramp, (tau / trise) * (x + np.expm1(-x)), v)
            a = trise / tau
            settle = -np.expm1(-a) / a
        else:
            settle = 1.0
        # clamped at 0 so the unused entries (t <= trise) cannot overflow
        since_ramp_end = np.maximum(x - trise / tau, 0.0)
        v = np.where(after_ramp, 1.0 - np.exp(-since_ramp_end) * settle, v)

    if np.ndim(t) == 0:
        return float(v)
    return v


def _ramp_rc_scalar(t: float, trise: float, tau: float) -> float:
    """ramp_rc_response for one t > 0 and tau > 0, in plain floats: the fits call it millions of times."""
    x = t / tau
    if trise == 0.0:
        return -math.expm1(-x)
    if t <= trise:
        return (tau / trise) * (x + math.expm1(-x))
    a = trise / tau
    return 1.0 - math.exp(-(x - a)) * (-math.expm1(-a) / a)


def ramp_rc_crossing(frac: float, trise: float, tau: float) -> float:
    """Time from the ramp start at which ``ramp_rc_response`` reaches ``frac`` (0 < frac < 1).

    The response is monotonic, so the root is bracketed by t = 0 (v = 0) and
    t = trise + tau*(ln(1/(1 - frac)) + 1) (there 1 - v <= (1 - frac)/e, a
    margin that survives rounding), and found with Brent's method to 1e-12 of
    the bracket.
    """
    frac = float(frac)
    if not (0.0 < frac < 1.0):
        raise ValueError(f"frac must satisfy 0 < frac < 1, got {frac!r}")
    trise = _check_time_constant("trise", trise)
    tau = _check_time_constant("tau", tau)
    if trise == 0.0 and tau == 0.0:
        return 0.0

    t_upper = trise + tau * (math.log(1.0 / (1.0 - frac)) + 1.0)
    if tau == 0.0:
        return frac * trise
    root, info = brentq(
        lambda t: _ramp_rc_scalar(t, trise, tau) - frac,
        0.0,
        t_upper,
        xtol=_CROSSING_RTOL * t_upper,
        rtol=_CROSSING_RTOL,
        maxiter=200,
        full_output=True,
    )
    if not info.converged:
        raise RuntimeError(
            f"crossing of {frac} did not converge for trise={trise!r} s, tau={tau!r} s: {info.flag}"
        )
    return float(root)


def thevenin_delay_slew(
    t0: float,
    trise: float,
    rtr: float,
    c: float,
    lo: float = 0.2,
    mid: float = 0.5,
    hi: float = 0.8,
) -> tuple[float, float]:
    """Model delay and slew of a Thevenin driver into a lumped load ``c``.

    delay = t0 + t_cross(mid), slew = t_cross(hi) - t_cross(lo), with
    tau = rtr * c.  Delay is measured from the input's ``mid`` crossing.
    """
    _check_thresholds(lo, mid, hi)
    rtr = float(rtr)
    c = float(c)
    if not math.isfinite(rtr) or rtr < 0.0:
        raise ValueError(f"rtr must be finite and >= 0, got {rtr!r}")
    if not math.isfinite(c) or c < 0.0:
        raise ValueError(f"c must be finite and >= 0, got {c!r}")
    tau = rtr * c
    delay = float(t0) + ramp_rc_crossing(mid, trise, tau)
    slew = ramp_rc_crossing(hi, trise, tau) - ramp_rc_crossing(lo, trise, tau)
    return delay, slew


@dataclass(frozen=True)
class TheveninFit:
    """Fitted Thevenin driver for one edge.

    The source ramp starts t0 after the input's 50 % crossing and takes trise from 0 to
    100 % of the swing, behind rtr. t0, trise in seconds, rtr in ohms; rms_rel_error
    and max_rel_error are the RMS and largest magnitude of the relative delay and slew
    residuals (model - measured) / measured over all ``n`` lumped loads and ``n_lines``
    line loads; max_delay_rel_error and max_slew_rel_error are the largest magnitudes
    of the lumped loads' delay and slew residuals apart, max_line_delay_rel_error and
    max_line_slew_rel_error those of the line loads' far ends (nan without lines).
    """

    t0: float
    trise: float
    rtr: float
    rms_rel_error: float
    max_rel_error: float
    max_delay_rel_error: float
    max_slew_rel_error: float
    n: int
    n_lines: int = 0
    max_line_delay_rel_error: float = math.nan
    max_line_slew_rel_error: float = math.nan


def _check_sweep(loads, delays, slews) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    arrays = []
    for name, values in (("loads", loads), ("delays", delays), ("slews", slews)):
        arr = np.asarray(values, dtype=float)
        if arr.ndim != 1:
            raise ValueError(f"{name} must be a 1-D sequence, got shape {arr.shape}")
        if not np.all(np.isfinite(arr)):
            raise ValueError(f"{name} must all be finite, got {arr.tolist()}")
        if not np.all(arr > 0.0):
            raise ValueError(f"{name} must all be > 0, got {arr.tolist()}")
        arrays.append(arr)
    c, d, s = arrays
    if not (len(c) == len(d) == len(s)):
        raise ValueError(
            f"loads, delays and slews must have equal length, got {len(c)}, {len(d)}, {len(s)}"
        )
    if len(c) < 3:
        raise ValueError(f"at least 3 loads are needed to fit t0, trise and rtr, got {len(c)}")
    order = np.argsort(c, kind="stable")
    c, d, s = c[order], d[order], s[order]
    if not np.all(np.diff(c) > 0.0):
        raise ValueError(f"loads must be distinct, got {c.tolist()}")
    return c, d, s


def _check_lines(lines, line_delays, line_slews) -> tuple[list, np.ndarray, np.ndarray]:
    lines = list(lines)
    if not all(isinstance(x, LineLoad) for x in lines):
        raise ValueError("line loads must be LineLoad")
    d = np.asarray(line_delays, dtype=float).reshape(-1)
    s = np.asarray(line_slews, dtype=float).reshape(-1)
    if not (len(lines) == len(d) == len(s)):
        raise ValueError(f"line loads, delays and slews must have equal length, got {len(lines)}, {len(d)}, {len(s)}")
    if not (np.all(np.isfinite(d)) and np.all(d > 0.0) and np.all(np.isfinite(s)) and np.all(s > 0.0)):
        raise ValueError(f"line delays and slews must all be finite and > 0, got {d.tolist()}, {s.tolist()}")
    return lines, d, s


class _LineModel:
    """Far-end crossings of the line loads, kept per rtr and trise: t0 only shifts them."""

    def __init__(self, lines, lo: float, mid: float, hi: float):
        self.lines, self.fracs = lines, (lo, mid, hi)
        self.responses: dict[tuple[int, float], LadderResponse] = {}
        self.crossings: dict[tuple[int, float, float], list[float]] = {}

    def delay_slew(self, k: int, t0: float, trise: float, rtr: float) -> tuple[float, float]:
        key = (k, rtr, trise)
        if key not in self.crossings:
            if (k, rtr) not in self.responses:
                self.responses[(k, rtr)] = LadderResponse(self.lines[k], rtr)
            self.crossings[key] = self.responses[(k, rtr)].crossings(self.fracs, trise)
        t_lo, t_mid, t_hi = self.crossings[key]
        return t0 + t_mid, t_hi - t_lo


def fit_thevenin(
    loads,
    delays,
    slews,
    lo: float = 0.2,
    mid: float = 0.5,
    hi: float = 0.8,
    lines=(),
    line_delays=(),
    line_slews=(),
    delays_only: bool = False,
) -> TheveninFit:
    """Least-squares fit of (t0, trise, rtr) to a sweep of lumped loads and line loads.

    ``loads`` in farads, measured ``delays`` (input mid to output mid) and
    ``slews`` (output lo to hi) in seconds, one entry per load.  The residuals
    are relative, (model - measured) / measured, so small and large loads
    weigh alike.  Bounds: trise >= 0, rtr > 0, t0 free.  ``lines`` are LineLoad
    ladders with the measured far-end delays (input mid to far-end mid) and far-end
    slews; their residuals join the lumped ones with the same weight. With ``delays_only`` the
    transitions are left out of the fit and only reported.

    Starting point, from the data:

    * rtr from the slope of slew against load: for a step into RC the
      lo-to-hi slew is tau * ln((1 - lo)/(1 - hi)) (tau*ln 4 for 20/80);
    * trise from the slew extrapolated to zero load, which is (hi - lo)*trise;
    * t0 from the smallest-load delay minus the model's mid crossing there.

    Raises ValueError on bad input and RuntimeError if the fit does not
    converge.
    """
    _check_thresholds(lo, mid, hi)
    c, d, s = _check_sweep(loads, delays, slews)
    lines, line_d, line_s = _check_lines(lines, line_delays, line_slews)
    line_model = _LineModel(lines, lo, mid, hi)

    step_slew_factor = math.log((1.0 - lo) / (1.0 - hi))
    slope, intercept = np.polyfit(c, s, 1)
    if slope > 0.0:
        rtr_start = slope / step_slew_factor
    else:
        rtr_start = s[-1] / (step_slew_factor * c[-1])
    trise_start = max(intercept, 0.5 * s[0]) / (hi - lo)
    t0_start = d[0] - ramp_rc_crossing(mid, trise_start, rtr_start * c[0])

    # fit in units of order one: times in units of the smallest-load delay,
    # resistance in units of the starting rtr
    t_unit = d[0]
    r_unit = rtr_start

    def to_params(x):
        return x[0] * t_unit, x[1] * t_unit, x[2] * r_unit

    def residuals(x, every=False):
        t0, trise, rtr = to_params(x)
        model = np.array([thevenin_delay_slew(t0, trise, rtr, ci, lo, mid, hi) for ci in c])
        delay, slew = (model[:, 0] - d) / d, (model[:, 1] - s) / s
        line_delay, line_slew = np.zeros(0), np.zeros(0)
        if lines:
            far = np.array([line_model.delay_slew(k, t0, trise, rtr) for k in range(len(lines))])
            line_delay, line_slew = (far[:, 0] - line_d) / line_d, (far[:, 1] - line_s) / line_s
        if delays_only and not every:
            return np.concatenate([delay, line_delay])
        return np.concatenate([delay, slew, line_delay, line_slew])

    x_start = np.array([t0_start / t_unit, trise_start / t_unit, 1.0])
    result = least_squares(
        residuals,
        x_start,
        jac="2-point",
        bounds=([-np.inf, 0.0, 0.0], [np.inf, np.inf, np.inf]),
        method="trf",
        ftol=1e-12,
        xtol=1e-12,
        gtol=1e-12,
        max_nfev=2000,
    )
    if result.status <= 0:
        raise RuntimeError(f"Thevenin fit did not converge: {result.message}")

    t0, trise, rtr = to_params(result.x)
    if not rtr > 0.0:
        raise RuntimeError(f"Thevenin fit reached rtr = {rtr!r} ohm, no driver resistance")
    rel = residuals(result.x, every=True)
    n, m = len(c), len(lines)
    return TheveninFit(
        t0=float(t0),
        trise=float(trise),
        rtr=float(rtr),
        rms_rel_error=float(np.sqrt(np.mean(rel**2))),
        max_rel_error=float(np.max(np.abs(rel))),
        max_delay_rel_error=float(np.max(np.abs(rel[:n]))),
        max_slew_rel_error=float(np.max(np.abs(rel[n:2 * n]))),
        n=n,
        n_lines=m,
        max_line_delay_rel_error=float(np.max(np.abs(rel[2 * n:2 * n + m]))) if m else math.nan,
        max_line_slew_rel_error=float(np.max(np.abs(rel[2 * n + m:]))) if m else math.nan,
    )
