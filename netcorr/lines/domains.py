from __future__ import annotations

import json
from pathlib import Path

from ..model.fit import WHOLE, Bin, FitError, FittedDomain, Sample, cut, fit, judged, to_json, worst
from . import kit
from .bench import TF
from .study import SETS, named_line, sample

GENERATOR = "netcorr fit (netcorr/lines/domains.py and netcorr/model/fit.py); do not edit"

# Bins are fixed before any fit, their edges set on prototype draws of other seeds. In the paper
# domain one set cannot follow the step points near the branch point of (22), where the front's
# height decides whether the far end crosses on the front, so the domain is cut on (33)'s value
# around 1. In the kit domain one set cannot follow a ramp's share of the delay (Trise/2 plus 0.69
# to 1.0 of the RC delay as Trise grows against it), so each class is cut on Trise over (33)'s RC
# delay.
KIT_BINS = cut("share", (0.5, 1.0, 2.0, 4.0))
BINS: dict[str, tuple[Bin, ...]] = {
    "paper": cut("regime", (0.8, 1.2)),
    "local": KIT_BINS,
    "intermediate": KIT_BINS,
    "global": KIT_BINS,
}


def paper_samples(result: dict) -> tuple[list[Sample], list[Sample]]:
    """Training points, and the judged ones: the held-out sets and the named line."""
    points = {p.name: p for name, (seed, count) in SETS.items() for p in sample(name, seed, count)}
    named = named_line()
    points[named.name] = named

    def of(rows):
        return [Sample(r["name"], points[r["name"]].ratios(), TF, r["ngspice"]) for r in rows]

    training = [s for name in SETS if name.startswith("train") for s in of(result["sets"][name]["rows"])]
    judged = [s for name in SETS if name.startswith("heldout") for s in of(result["sets"][name]["rows"])]
    n = result["named"]
    if n["delay"] is None:
        raise FitError(f"the named line {named.name} has no decided truth")
    judged.append(Sample(named.name, named.ratios(), TF, n["delay"]))
    return training, judged


def kit_samples(result: dict, layer_class: str) -> tuple[list[Sample], list[Sample]]:
    sets = result["classes"][layer_class]

    def of(rows):
        out = []
        for r in rows:
            p = kit.point_of(r)
            out.append(Sample(r["name"], p.ratios(), p.tf, r["delay"]))
        return out

    return of(sets["train"]["rows"]), of(sets["heldout"]["rows"])


def domain_name(layer_class: str, corner: str) -> str:
    return f"kit_{layer_class}_{corner}"


def studies(build: Path, corners=kit.CORNERS) -> list[tuple[str, str, list[Sample], list[Sample]]]:
    """Every domain: its name, its key in BINS, training and judged points."""
    training, judged = paper_samples(_read(build / "lines" / "paper.json"))
    out = [("paper", "paper", training, judged)]
    for corner in corners:
        result = _read(build / "lines" / f"kit_{corner}.json")
        for c in kit.LAYER_CLASSES:
            training, judged = kit_samples(result, c)
            out.append((domain_name(c, corner), c, training, judged))
    return out


def fit_parts(name: str, training: list[Sample], bins: tuple[Bin, ...]) -> dict:
    """The single set and each bin's set, or the error that stopped each fit."""
    parts = {"single": None, "single_error": "", "bins": []}
    try:
        parts["single"], parts["single_rounds"] = fit(training, name)
    except FitError as e:
        parts["single_error"] = str(e)
    for k, b in enumerate(bins if tuple(bins) != WHOLE else ()):
        inside = [s for s in training if b.holds(s.ratios)]
        try:
            coef, rounds = fit(inside, f"{name}_bin{k}")
            parts["bins"].append(dict(bin=b, coef=coef, rounds=rounds, training=len(inside), error=""))
        except FitError as e:
            parts["bins"].append(dict(bin=b, coef=None, rounds=None, training=len(inside), error=str(e)))
    return parts


def fitted_domain(name: str, parts: dict) -> FittedDomain | None:
    """The domain's sets where every part fitted, else None."""
    if parts["single"] is None or any(p["coef"] is None for p in parts["bins"]):
        return None
    bins = [(p["bin"], p["coef"]) for p in parts["bins"]] or [(Bin(), parts["single"])]
    return FittedDomain(name, bins, parts["single"])


def gate(d: dict) -> tuple[str, dict | None, list[dict], list[dict]]:
    """A domain's verdict on its judged points: "met", "missed" or "no set", the worst row that sets
    it, and the rows of its bins' sets and of its single set (empty where a set is missing)."""
    parts = d["parts"]
    errors = "; ".join(e for e in [parts["single_error"]] + [p["error"] for p in parts["bins"]] if e)
    single = [judged(s, parts["single"]) for s in d["judged"]] if parts["single"] is not None else []
    sets = [(p["bin"], p["coef"]) for p in parts["bins"]]
    binned = ([judged(s, next(c for b, c in sets if b.holds(s.ratios))) for s in d["judged"]]
              if sets and all(c is not None for _, c in sets) else [])
    rows = binned if sets else single
    if not rows:
        return "no set: " + errors, None, binned, single
    w = worst(rows)
    if w["ratio"] <= 1 and not errors:
        return "met", w, binned, single
    return "missed" + (f" (and {errors})" if errors else ""), w, binned, single


def fit_all(build: Path, out: Path, corners=kit.CORNERS) -> dict[str, dict]:
    """Every domain's parts; out/DOMAIN.json for each domain whose every part fitted."""
    out.mkdir(parents=True, exist_ok=True)
    summary = {}
    for name, key, training, judged in studies(build, corners):
        parts = fit_parts(name, training, BINS[key])
        fitted = fitted_domain(name, parts)
        path = out / f"{name}.json"
        if fitted is None:
            path.unlink(missing_ok=True)
        else:
            path.write_text(to_json(fitted, GENERATOR))
        summary[name] = dict(parts=parts, fitted=fitted, training=training, judged=judged)
    return summary


def _read(path: Path) -> dict:
    if not path.is_file():
        raise FitError(f"{path}: no line study (run netcorr lines)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FitError(f"{path}: cannot read the line study: {e}") from None
