from __future__ import annotations

import hashlib
import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import linprog
from sklearn.linear_model import LinearRegression

from .unified import PAPER, Coefficients, ModelError, Ratios, eq26_branches, eq26_ramp_ratio

ROUNDS = 50             # branch rounds of a fit, at most
SETTLE = 1e-6           # rounds stop once the worst ratio falls by less than this share of itself
BOUND_REL = 0.05        # the held-out gate: |error| <= max(5 % of the ngspice delay, 2 ps)
BOUND_ABS = 2e-12
NAMES = [f.name for f in fields(Coefficients)][1:]
STARTS = ("rc", "paper", "least_squares")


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


def worst_ratio(samples: list[Sample], coef: Coefficients) -> float:
    return worst([judged(s, coef) for s in samples])["ratio"]


def _enough(samples: list[Sample], name: str):
    if len(samples) < len(NAMES):
        raise FitError(f"{name}: {len(samples)} points cannot fit {len(NAMES)} coefficients")


def least_squares(samples: list[Sample], name: str, start: Coefficients = PAPER,
                  rounds: int = ROUNDS) -> tuple[Coefficients, int]:
    """Non-negative least squares on relative error, each point's branch fixed by the current set.

    The branches are refitted until no point changes branch; a fit still moving after ``rounds``
    rounds is an error, never a result.
    """
    _enough(samples, name)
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
    raise FitError(f"{name}: least squares: branches still change after {rounds} rounds")


def minimax_round(samples: list[Sample], branches: list[bool], name: str) -> tuple[Coefficients, float]:
    """One linear program: the eight coefficients (each >= 0) and t, the worst ratio of |error| to
    the bound, minimised with every point's branch fixed.

    Both branches stay under delay + t bound at every point and the point's own branch stays over
    delay - t bound, so the max of (25) lies within t bound of the delay.
    """
    a, b = [], []
    for s, own in zip(samples, branches):
        y, beta = s.delay / s.tf, bound(s.delay) / s.tf
        for on_inductive in (True, False):
            features, constant = row(s.ratios, on_inductive)
            a.append(features + [-beta])
            b.append(y - constant)
        features, constant = row(s.ratios, own)
        a.append([-v for v in features] + [-beta])
        b.append(constant - y)
    cost = [0.0] * len(NAMES) + [1.0]
    result = linprog(cost, A_ub=np.array(a), b_ub=np.array(b), bounds=[(0, None)] * (len(NAMES) + 1),
                     method="highs")
    if result.status != 0:
        raise FitError(f"{name}: the linear program ended with status {result.status}: {result.message}")

    # the solver's own tolerance may leave a coefficient a hair below zero
    values = [max(0.0, float(v)) for v in result.x[:len(NAMES)]]
    return Coefficients(name, *values), float(result.x[-1])


@dataclass(frozen=True)
class Minimax:
    """A minimax fit: the set, its worst ratio on the training points, the worst ratio after each
    round, and the start it came from."""
    coef: Coefficients
    ratio: float
    history: tuple[float, ...]
    start: str

    @property
    def rounds(self) -> int:
        return len(self.history)


def minimax_from(samples: list[Sample], name: str, branches: list[bool], start: str,
                 rounds: int = ROUNDS) -> Minimax:
    """Rounds of minimax_round, each point's branch moved to the larger under the last set.

    The last set is feasible in the next round at its own worst ratio, so the ratio never rises.
    Rounds stop when no branch moves or the ratio falls by less than SETTLE of itself; after
    ``rounds`` rounds the last set stands.
    """
    _enough(samples, name)
    history = []
    for _ in range(rounds):
        coef, _ = minimax_round(samples, branches, name)
        ratio = worst_ratio(samples, coef)
        moved = [inductive(s.ratios, coef) for s in samples]
        settled = len(history) > 0 and history[-1] - ratio < SETTLE * ratio
        history.append(ratio)
        if moved == branches or settled:
            break
        branches = moved
    return Minimax(coef, history[-1], tuple(history), start)


def fit(samples: list[Sample], name: str, rounds: int = ROUNDS) -> tuple[Minimax, dict]:
    """The minimax set from each start (every point on the RC branch, the paper's set, the
    least-squares set); the lowest worst ratio stands, ties to the earlier start. Returns it and
    every start's outcome, the least-squares set among them (or the error that stopped it)."""
    _enough(samples, name)
    starts = {"rc": [False] * len(samples), "paper": [inductive(s.ratios, PAPER) for s in samples]}
    outcome: dict = {}
    try:
        lsq, lsq_rounds = least_squares(samples, name, rounds=rounds)
        starts["least_squares"] = [inductive(s.ratios, lsq) for s in samples]
        outcome["least_squares_set"] = dict(coef=lsq, rounds=lsq_rounds, ratio=worst_ratio(samples, lsq), error="")
    except FitError as e:
        outcome["least_squares_set"] = dict(coef=None, rounds=None, ratio=None, error=str(e))
    best = None
    for start, branches in starts.items():
        result = minimax_from(samples, name, branches, start, rounds)
        outcome[start] = result
        if best is None or result.ratio < best.ratio:
            best = result
    return best, outcome


def front(x: Ratios) -> float:
    """The first incident wave's height at the open far end, 2 Z0/(Z0 + Rtr) exp(-rL/2Z0)."""
    return 2.0 / (1.0 + x.rtr_z0) * math.exp(-x.rl_z0 / 2.0)


def share(x: Ratios) -> float:
    """The ramp's share: Trise over the step RC delay of (16) with its load terms, in ratio form."""
    rc = (PAPER.distributed * x.rl_z0 + PAPER.driver * x.rtr_z0 * (1.0 + x.cl_cl)
          + PAPER.driver * x.rl_z0 * x.cl_cl)
    return x.trise_tf / rc if rc > 0 else math.inf


KEYS = ("front", "share")


def bin_values(x: Ratios) -> dict[str, float]:
    return dict(front=front(x), share=share(x))


@dataclass(frozen=True)
class Bin:
    """Points whose values lie in [low, high) on each key; a domain's bins are fixed before any
    held-out point is judged and hold every point once."""
    front: tuple[float, float] = (0.0, math.inf)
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
        names = {"front": "v_f", "share": "share"}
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
    beside the bins; ``stamp`` is the definition of the study and method that made them."""
    domain: str
    bins: list[tuple[Bin, Coefficients]]
    single: Coefficients
    stamp: dict | None = None

    def coefficients(self, x: Ratios) -> Coefficients:
        inside = [coef for b, coef in self.bins if b.holds(x)]
        if len(inside) != 1:
            raise FitError(f"{self.domain}: {len(inside)} bins hold {x!r}, not one")
        return inside[0]

    def judged(self, s: Sample) -> dict:
        return judged(s, self.coefficients(s.ratios))


SIGNIFICANT = 6


def _rounded(coef: Coefficients) -> dict:
    return {k: float(f"{getattr(coef, k):.{SIGNIFICANT}g}") for k in NAMES}


def stamp_digest(stamp: dict) -> str:
    return hashlib.sha256(json.dumps(stamp, sort_keys=True).encode()).hexdigest()[:16]


def to_json(fitted: FittedDomain, generator: str) -> str:
    data = {"generated_by": generator, "domain": fitted.domain}
    if fitted.stamp is not None:
        data["stamp"] = fitted.stamp
        data["stamp_digest"] = stamp_digest(fitted.stamp)
    data["bins"] = [dict(_bounds(b), name=coef.name, coefficients=_rounded(coef)) for b, coef in fitted.bins]
    data["single"] = dict(name=fitted.single.name, coefficients=_rounded(fitted.single))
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
        stamp = data.get("stamp")
        if stamp is not None and data.get("stamp_digest") != stamp_digest(stamp):
            raise ValueError("the stamp does not match its digest")
        return FittedDomain(str(data["domain"]), bins, single, stamp)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, ModelError, FitError) as e:
        raise FitError(f"{path}: not a fits file: {e}") from None
