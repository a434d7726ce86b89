from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from ..model.fit import (BOUND_ABS, BOUND_REL, KEYS, NAMES, ROUNDS, SETTLE, STARTS, WHOLE, Bin, FitError,
                         FittedDomain, Sample, cut, fit, judged, load, to_json, worst)
from . import bench, kit, survivors
from .bench import TF
from .survivors import SURVIVOR_FILE
from .study import RANGES, SETS, named_line, sample, training_sets

GENERATOR = "netcorr fit (netcorr/lines/domains.py and netcorr/model/fit.py); do not edit"
FITS = Path(__file__).resolve().parents[2] / "fits"

# Bins are fixed before any held-out point is judged. In the paper domain a step's far end crosses
# on the RC tail below a first front of 0.5 and just after the front above it, so the domain is cut
# on the front's height. In the kit domain a ramp adds Trise/2 and moves the RC coefficients from
# 0.69 towards 1.0 as it grows against the RC delay, so each class is cut on the ramp's share.
# The plan's paper edges, 0.4 and 0.5, were set on a probe whose truth was wrong in that band; on
# the project's truth their middle bin held 1.23 of the bound in cross-validation, so they moved
# once, to the candidate whose worst cross-validated ratio is least. The kit's edges stand: no
# candidate held every class under the bound.
PAPER_BINS = cut("front", (0.42, 0.5))
KIT_BINS = cut("share", (0.5, 1.0, 2.0, 4.0))
CANDIDATES = {
    "paper": ("front", [(0.4, 0.5), (0.45,), (0.5,), (0.4,), (0.35, 0.5), (0.4, 0.55), (0.3, 0.45, 0.6),
                        (0.4, 0.45, 0.5), (0.38, 0.52), (0.42, 0.5), (0.4, 0.6)]),
    "kit": ("share", [(0.5, 1.0, 2.0, 4.0), (1.0, 2.0, 4.0), (0.5, 1.0, 2.0), (0.25, 0.5, 1.0, 2.0, 4.0),
                      (0.5, 2.0), (1.0,), (0.5, 1.0, 2.0, 4.0, 8.0), (0.3, 1.0, 3.0)]),
}
BINS: dict[str, tuple[Bin, ...]] = {"paper": PAPER_BINS, "local": KIT_BINS, "intermediate": KIT_BINS,
                                    "global": KIT_BINS}

# a refit in the named run against the committed sets, which keep six significant digits
REFIT_REL = 1e-3
REFIT_ABS = 1e-6

FOLDS = 5
FOLD_SEED = 7


def _edges(bins: tuple[Bin, ...]) -> dict:
    return {k: sorted({getattr(b, k)[0] for b in bins} - {0.0}) for k in KEYS}


def _method(bins: tuple[Bin, ...]) -> dict:
    return dict(fit="minimax linear program, HiGHS", rounds=ROUNDS, settle=SETTLE, starts=list(STARTS),
                bound_rel=BOUND_REL, bound_abs=BOUND_ABS, bins=_edges(bins))


def _truth() -> dict:
    return dict(sections=list(bench.SECTIONS), agree=bench.AGREE, ltra_agree=bench.LTRA_AGREE,
                exact_agree=bench.EXACT_AGREE, ltra_refine=list(bench.LTRA_REFINE))


def paper_stamp() -> dict:
    """The paper domain's training study and method: a committed set made under another is stale."""
    return dict(study="paper", tf=TF, ranges={k: list(v) for k, v in RANGES.items()},
                sets={k: list(SETS[k]) for k in training_sets()}, truth=_truth(), method=_method(BINS["paper"]))


def kit_stamp(layer_class: str, corner: str) -> dict:
    seeds = kit.seeds(layer_class, corner)
    stamp = dict(study="kit", layer_class=layer_class, corner=corner,
                 ranges=dict(length_um=list(kit.LENGTH_UM), rtr_ohm=list(kit.RTR_OHM), trise_s=list(kit.TRISE_S),
                             cl_f=list(kit.CL_F)),
                 sets={k: list(v) for k, v in seeds.items() if k not in kit.HELDOUT_STUDY}, truth=_truth(),
                 method=_method(BINS[layer_class]))
    if "corner" in seeds:
        stamp["corner_ranges"] = dict(length_um=list(kit.CORNER_LENGTH_UM), rtr_ohm=list(kit.CORNER_RTR_OHM),
                                      share=list(kit.CORNER_SHARE))
    return stamp


def _point_samples(result: dict, names) -> list[Sample]:
    points = {p.name: p for name in names for p in sample(name, *SETS[name])}
    return [Sample(r["name"], points[r["name"]].ratios(), TF, r["ngspice"])
            for name in names for r in result["sets"][name]["rows"]]


def paper_training(result: dict) -> list[Sample]:
    missing = [name for name in training_sets() if name not in result["sets"]]
    if missing:
        raise FitError(f"the paper domain's training study has no set {', '.join(missing)}")
    return _point_samples(result, training_sets())


def paper_judged(result: dict) -> list[Sample]:
    """The held-out sets and the named line."""
    names = [name for name in SETS if name.startswith("heldout")]
    missing = [name for name in names if name not in result["sets"]]
    if missing:
        raise FitError(f"the paper domain's study has no set {', '.join(missing)}")
    out = _point_samples(result, names)
    n, named = result["named"], named_line()
    if n is None or n["delay"] is None:
        raise FitError(f"the named line {named.name} has no decided truth")
    out.append(Sample(named.name, named.ratios(), TF, n["delay"]))
    return out


def _kit_points(result: dict, layer_class: str, names: tuple[str, ...]) -> list[Sample]:
    sets = result["classes"][layer_class]
    names = tuple(name for name in names if name in kit.seeds(layer_class, result["corner"]))
    missing = [name for name in names if name not in sets]
    if missing:
        raise FitError(f"the kit study at {result['corner']} has no {layer_class} set {', '.join(missing)}; "
                       "netcorr lines-kit --training draws every set")
    out = []
    for name in names:
        for r in sets[name]["rows"]:
            p = kit.point_of(r)
            out.append(Sample(r["name"], p.ratios(), p.tf, r["delay"]))
    return out


def kit_judged(result: dict, layer_class: str) -> list[Sample]:
    """The held-out points of a class, both held-out sets."""
    return _kit_points(result, layer_class, kit.HELDOUT_STUDY)


def kit_samples(result: dict, layer_class: str) -> tuple[list[Sample], list[Sample]]:
    """Training points (the training, seen and corner sets) and the held-out points of a class."""
    return _kit_points(result, layer_class, kit.TRAINING_SETS), kit_judged(result, layer_class)


def domain_name(layer_class: str, corner: str) -> str:
    return f"kit_{layer_class}_{corner}"


def fit_domain(name: str, training: list[Sample], bins: tuple[Bin, ...], stamp: dict) -> dict:
    """The single set and each bin's set, with every start's outcome; a bin too thin to fit has no
    set, and then the domain has none."""
    single, single_outcome = fit(training, f"{name}_single")
    parts = []
    for k, b in enumerate(bins if tuple(bins) != WHOLE else ()):
        inside = [s for s in training if b.holds(s.ratios)]
        try:
            best, outcome = fit(inside, f"{name}_bin{k}")
            parts.append(dict(bin=b, best=best, outcome=outcome, training=len(inside), error=""))
        except FitError as e:
            parts.append(dict(bin=b, best=None, outcome={}, training=len(inside), error=str(e)))
    fitted = None
    if all(p["best"] is not None for p in parts):
        sets = [(p["bin"], p["best"].coef) for p in parts] or [(WHOLE[0], single.coef)]
        fitted = FittedDomain(name, sets, single.coef, stamp)
    return dict(single=single, single_outcome=single_outcome, bins=parts, fitted=fitted)


def gate(fitted: FittedDomain, points: list[Sample]) -> tuple[str, dict, list[dict], list[dict]]:
    """A domain's verdict on its judged points, "met" or "missed", the worst row that sets it, and
    the rows of its binned sets and of its single set."""
    binned = [fitted.judged(s) for s in points]
    single = [judged(s, fitted.single) for s in points]
    w = worst(binned)
    return ("met" if w["ratio"] <= 1.0 else "missed"), w, binned, single


def folds(samples: list[Sample], count: int = FOLDS, seed: int = FOLD_SEED) -> list[list[Sample]]:
    order = np.random.default_rng(seed).permutation(len(samples))
    return [[samples[i] for i in order[k::count]] for k in range(count)]


def cross_validate(training: list[Sample], bins: tuple[Bin, ...], name: str) -> list[dict]:
    """Each bin's worst ratio on held folds of its own training points, fitted on the other folds."""
    out = []
    for k, b in enumerate(bins):
        inside = [s for s in training if b.holds(s.ratios)]
        rows, error = [], ""
        try:
            for i, held in enumerate(folds(inside)):
                rest = [s for s in inside if s not in held]
                best, _ = fit(rest, f"{name}_bin{k}_fold{i}")
                rows += [judged(s, best.coef) for s in held]
        except FitError as e:
            error = str(e)
        out.append(dict(bin=b, training=len(inside), worst=worst(rows) if rows and not error else None, error=error))
    return out


def differences(committed: FittedDomain, refit: FittedDomain) -> list[str]:
    """Where a refit set leaves the committed one: bins, coefficients past REFIT_REL (or REFIT_ABS
    near zero), or the stamp."""
    out = []
    if committed.stamp != refit.stamp:
        out.append(f"{committed.domain}: the committed sets were made under another study or method")
    if [b for b, _ in committed.bins] != [b for b, _ in refit.bins]:
        return out + [f"{committed.domain}: the committed bins differ from the refit's"]
    pairs = [(b.label, c, r) for (b, c), (_, r) in zip(committed.bins, refit.bins)]
    pairs.append(("single set", committed.single, refit.single))
    for label, c, r in pairs:
        for k in NAMES:
            a, b = getattr(c, k), getattr(r, k)
            if abs(a - b) > REFIT_REL * max(abs(a), abs(b)) + REFIT_ABS:
                out.append(f"{committed.domain} {label}: {k} {b:.6g} refit against {a:.6g} committed")
    return out


def committed(name: str, fits: Path, stamp: dict) -> FittedDomain:
    """The committed sets of a domain; sets made under another study or method than ``stamp`` fail."""
    fitted = load(Path(fits) / f"{name}.json")
    if fitted.stamp != stamp:
        raise FitError(f"{fits}/{name}.json was made under another study or method; run make fit")
    return fitted


def studies(build: Path, corners=kit.CORNERS) -> list[tuple[str, str, list[Sample], list[Sample], dict]]:
    """Every domain: its name, its key in BINS, training and judged points, and its stamp."""
    lines = Path(build) / "lines"
    out = [("paper", "paper", paper_training(read(lines / "paper_training.json", "netcorr lines --training")),
            paper_judged(read(lines / "paper.json")), paper_stamp())]
    for corner in corners:
        result = read(lines / kit.study_file(corner, training=True), _kit_command(corner))
        for c in kit.LAYER_CLASSES:
            training, judged_points = kit_samples(result, c)
            untrained(result, training, c)
            out.append((domain_name(c, corner), c, training, judged_points, kit_stamp(c, corner)))
    return out


def untrained(result: dict, training: list[Sample], layer_class: str, path: Path = SURVIVOR_FILE):
    """No survivor of the class and corner among the training points, by name or by its inputs
    (design review D4-4); the study must hold every committed survivor of its corner."""
    corner = result["corner"]
    rows = {r["name"]: r for r in result.get("survivors", [])}
    names = {r["name"] for r in result.get("undecided_heldout", [])}
    for s in survivors.at(survivors.read(path), corner):
        if s.layer_class != layer_class:
            continue
        if s.name not in rows and s.name not in names:
            raise FitError(f"the kit study at {corner} has no survivor {s.name}; run {_kit_command(corner)}")
        for t in training:
            if t.name == s.name:
                raise FitError(f"survivor {s.name} stands among the training points of {layer_class} at {corner}")
        if s.name in rows:
            p = kit.point_of(rows[s.name])
            for t in training:
                if kit.same_inputs((t.ratios, t.tf), (p.ratios(), p.tf)):
                    raise FitError(f"training point {t.name} of {layer_class} at {corner} is survivor {s.name}")


def training_studies(build: Path, corners=kit.CORNERS) -> list[tuple[str, str, list[Sample]]]:
    """Every domain's training points alone, for cross-validation before a held-out point is judged."""
    lines = Path(build) / "lines"
    out = [("paper", "paper", paper_training(read(lines / "paper_training.json", "netcorr lines --training")))]
    for corner in corners:
        result = read(lines / kit.study_file(corner, training=True), _kit_command(corner))
        out += [(domain_name(c, corner), c, kit_samples(result, c)[0]) for c in kit.LAYER_CLASSES]
    return out


def candidates(build: Path, corners=kit.CORNERS) -> list[dict]:
    """Each candidate's edges and the worst cross-validated ratio of its bins, per domain."""
    out = []
    for name, key, training in training_studies(build, corners):
        group = "paper" if key == "paper" else "kit"
        on, edge_sets = CANDIDATES[group]
        for edges in edge_sets:
            cv = cross_validate(training, cut(on, edges), name)
            ratios = [c["worst"]["ratio"] if c["worst"] else float("inf") for c in cv]
            out.append(dict(domain=name, on=on, edges=edges, ratios=ratios))
    return out


def fit_all(build: Path, out: Path = FITS, corners=kit.CORNERS) -> dict[str, dict]:
    """Every domain's fit; out/DOMAIN.json for each domain whose every bin fitted."""
    found = studies(build, corners)
    out.mkdir(parents=True, exist_ok=True)
    summary = {}
    for name, key, training, judged_points, stamp in found:
        parts = fit_domain(name, training, BINS[key], stamp)
        path = out / f"{name}.json"
        if parts["fitted"] is None:
            path.unlink(missing_ok=True)
        else:
            path.write_text(to_json(parts["fitted"], GENERATOR))
        cv = cross_validate(training, BINS[key], name)
        summary[name] = dict(key=key, parts=parts, training=training, judged=judged_points, cross=cv)
    return summary


def _kit_command(corner: str) -> str:
    return f"netcorr lines-kit --corner {corner} --training --study-only"


def read(path: Path, command: str = "netcorr lines") -> dict:
    if not path.is_file():
        raise FitError(f"{path}: no line study (run {command})")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FitError(f"{path}: cannot read the line study: {e}") from None
