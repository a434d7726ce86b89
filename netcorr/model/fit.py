from __future__ import annotations

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from sklearn.linear_model import LinearRegression

from .unified import PAPER, Coefficients, ModelError, Ratios, eq26_branches, eq26_ramp_ratio

ROUNDS = 20             # branch rounds before a fit is given up
BOUND_REL = 0.05        # the held-out gate: |error| <= max(5 % of the ngspice delay, 2 ps)
BOUND_ABS = 2e-12
NAMES = [f.name for f in fields(Coefficients)][1:]


class FitError(RuntimeError):
    """A fit that cannot be made or a fits file that cannot be read."""


@dataclass(frozen=True)
class Sample:
    """A line point with its truth: the ratios of (1), its time of flight and the ngspice delay (s)."""
    name: str
    ratios: Ratios
    tf: float
    delay: float

    def __post_init__(self):
        if not (math.isfinite(self.tf) and self.tf > 0 and math.isfinite(self.delay) and self.delay > 0):
            raise FitError(f"sample {self.name}: tf and delay must be finite and > 0")


def inductive(x: Ratios, coef: Coefficients) -> bool:
    """The branch that the max of (25) takes; a tie counts as inductive."""
    flight, charge = eq26_branches(x, coef)
    return flight >= charge


def row(x: Ratios, on_inductive: bool) -> tuple[list[float], float]:
    """(25) over tf on a fixed branch, linear in the eight coefficients: features and the constant part."""
    t = x.trise_tf
    load = [x.cl_cl * x.rl_z0, x.cl_cl * x.rtr_z0, x.cl_cl]
    if on_inductive:
        return [x.rl_z0 * t, 0.0, 0.0, t, x.rtr_z0 * t] + load, 1.0
    return [0.0, x.rl_z0, x.rtr_z0, t, x.rtr_z0 * t] + load, 0.0


def fit(samples: list[Sample], name: str, start: Coefficients = PAPER, rounds: int = ROUNDS) -> tuple[Coefficients, int]:
    """Non-negative least squares on relative error, with each point's branch fixed by the current set.

    The branches are refitted until no point changes branch; a fit that is still moving after
    ``rounds`` rounds is an error, never a result.
    """
    if len(samples) < len(NAMES):
        raise FitError(f"{name}: {len(samples)} points cannot fit {len(NAMES)} coefficients")
    coef = start
    branches = [inductive(s.ratios, coef) for s in samples]
    for k in range(1, rounds + 1):
        rows = [row(s.ratios, b) for s, b in zip(samples, branches)]
        x = np.array([r[0] for r in rows])
        y = np.array([s.delay / s.tf - r[1] for s, r in zip(samples, rows)])

        # relative error: each residual over the point's own delay
        weight = np.array([(s.tf / s.delay) ** 2 for s in samples])
        model = LinearRegression(positive=True, fit_intercept=False).fit(x, y, sample_weight=weight)
        coef = Coefficients(name, *(float(v) for v in model.coef_))
        moved = [inductive(s.ratios, coef) for s in samples]
        if moved == branches:
            return coef, k
        branches = moved
    raise FitError(f"{name}: branches still change after {rounds} rounds")


def bound(delay: float) -> float:
    return max(BOUND_REL * delay, BOUND_ABS)


def predict(s: Sample, coef: Coefficients) -> float:
    return eq26_ramp_ratio(s.ratios, coef) * s.tf


def judged(s: Sample, coef: Coefficients) -> dict:
    model = predict(s, coef)
    error = model - s.delay
    return dict(name=s.name, ngspice=s.delay, model=model, error=error, rel=error / s.delay, abs_rel=abs(error) / s.delay,
                bound=bound(s.delay), ratio=abs(error) / bound(s.delay))


def worst(rows: list[dict], key: str = "ratio") -> dict:
    """The row with the largest ``key`` (ties: the first name in sort order)."""
    if not rows:
        raise FitError("no points to judge")
    return max(sorted(rows, key=lambda r: r["name"]), key=lambda r: r[key])


def regime(x: Ratios) -> float:
    """(33) for a single line with the paper's set, 0.377 rL/Z0 + 0.693 Rtr/Z0: fixed, whatever is fitted."""
    return eq26_branches(x, PAPER)[1]


KEYS = ("regime", "trise", "share")


def bin_values(x: Ratios) -> dict[str, float]:
    """What a bin can be cut on: (33)'s value, Trise/tf, and Trise over (33)'s RC delay (the ramp's share)."""
    value = regime(x)
    return dict(regime=value, trise=x.trise_tf, share=x.trise_tf / value if value > 0 else math.inf)


@dataclass(frozen=True)
class Bin:
    """Points whose values lie in [low, high) on each key; a domain's bins are fixed before any fit
    and hold every point once."""
    regime: tuple[float, float] = (0.0, math.inf)
    trise: tuple[float, float] = (0.0, math.inf)
    share: tuple[float, float] = (0.0, math.inf)

    def __post_init__(self):
        for k in KEYS:
            low, high = getattr(self, k)
            if not low < high:
                raise FitError(f"an empty bin on {k}: {low!r} to {high!r}")

    def holds(self, x: Ratios) -> bool:
        values = bin_values(x)
        return all(getattr(self, k)[0] <= values[k] < getattr(self, k)[1] for k in KEYS)

    @property
    def label(self) -> str:
        names = {"regime": "(33)", "trise": "Trise/tf", "share": "Trise/tf over (33)"}
        parts = [f"{names[k]} {getattr(self, k)[0]:g} to {getattr(self, k)[1]:g}" for k in KEYS
                 if getattr(self, k) != (0.0, math.inf)]
        return ", ".join(parts) or "whole domain"


def cut(key: str, edges: tuple[float, ...]) -> tuple[Bin, ...]:
    """Bins on one key at the given edges, from 0 to infinity."""
    points = [0.0, *edges, math.inf]
    return tuple(Bin(**{key: (a, b)}) for a, b in zip(points, points[1:]))


WHOLE = (Bin(),)


@dataclass(frozen=True)
class FittedDomain:
    """A domain's fitted sets, one a bin, and the single set over the whole domain, kept to report
    beside the bins."""
    domain: str
    bins: list[tuple[Bin, Coefficients]]
    single: Coefficients

    def coefficients(self, x: Ratios) -> Coefficients:
        inside = [coef for b, coef in self.bins if b.holds(x)]
        if len(inside) != 1:
            raise FitError(f"{self.domain}: {len(inside)} bins hold {x!r}, not one")
        return inside[0]


SIGNIFICANT = 6


def _rounded(coef: Coefficients) -> dict:
    return {k: float(f"{getattr(coef, k):.{SIGNIFICANT}g}") for k in NAMES}


def to_json(fitted: FittedDomain, generator: str) -> str:
    data = {"generated_by": generator, "domain": fitted.domain,
            "bins": [dict(_bounds(b), name=coef.name, coefficients=_rounded(coef)) for b, coef in fitted.bins],
            "single": dict(name=fitted.single.name, coefficients=_rounded(fitted.single))}
    return json.dumps(data, indent=1) + "\n"


def _bounds(b: Bin) -> dict:
    return {k: [getattr(b, k)[0], None if math.isinf(getattr(b, k)[1]) else getattr(b, k)[1]] for k in KEYS}


def load(path: Path) -> FittedDomain:
    """A fits file as to_json wrote it; a missing file or a garbled one is an error."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no fitted set (run netcorr fit)")
    try:
        data = json.loads(path.read_text())
        bins = []
        for entry in data["bins"]:
            unknown = set(entry) - set(KEYS) - {"name", "coefficients"}
            if unknown:
                raise ValueError(f"a bin with unknown keys {sorted(unknown)}")
            ranges = {k: (float(entry[k][0]), math.inf if entry[k][1] is None else float(entry[k][1])) for k in KEYS}
            bins.append((Bin(**ranges), Coefficients(entry["name"], **entry["coefficients"])))
        if not bins:
            raise ValueError("no bins")
        single = Coefficients(data["single"]["name"], **data["single"]["coefficients"])
        return FittedDomain(str(data["domain"]), bins, single)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, ModelError, FitError) as e:
        raise FitError(f"{path}: not a fits file: {e}") from None
