from __future__ import annotations

import json
import statistics
from dataclasses import asdict, dataclass, field
from pathlib import Path

from scipy.stats import qmc

from ..model.unified import PAPER, Coefficients, Ratios, eq26_ramp_ratio
from ..spice.run import Runner
from .bench import AGREE, BATCH, LTRA_AGREE, SECTIONS, TF, Point, ladder_deck, ltra_deck

# the paper's domain (Section II-D) and the sets drawn from it: (seed, count) per set
RANGES = {"rl_z0": (0.1, 5.0), "cl_cl": (0.0, 0.1), "rtr_z0": (0.25, 1.0), "trise_tf": (0.0, 2.0)}
SETS = {
    "train_step": (101, 24),
    "train_ramp": (102, 24),
    "heldout_step": (201, 12),
    "heldout_ramp": (202, 12),
}
NAMED_FILE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "lines" / "max_to_min.json"


class StudyError(RuntimeError):
    """A held-out point whose truth is undecided, or a study that cannot run."""


def sample(set_name: str, seed: int, count: int) -> list[Point]:
    """A Latin hypercube over the paper's domain; step sets have Trise = 0."""
    step = set_name.endswith("_step")
    keys = [k for k in RANGES if not (step and k == "trise_tf")]
    unit = qmc.LatinHypercube(d=len(keys), seed=seed).random(count)
    lo = [RANGES[k][0] for k in keys]
    hi = [RANGES[k][1] for k in keys]
    scaled = qmc.scale(unit, lo, hi)
    points = []
    for i, row in enumerate(scaled):
        values = dict(zip(keys, (float(v) for v in row)))
        values.setdefault("trise_tf", 0.0)
        points.append(Point(name=f"{set_name}_{i}", **values))
    return points


def named_line(path: Path = NAMED_FILE) -> Point:
    data = json.loads(Path(path).read_text())
    return Point(name=data["name"], rl_z0=data["rl_z0"], cl_cl=data["cl_cl"], rtr_z0=data["rtr_z0"],
                 trise_tf=data["trise_tf"])


@dataclass
class Truth:
    point: Point
    ladder: dict[int, float] = field(default_factory=dict)   # N -> far-end 50 % delay (s)
    ltra: float | None = None
    delay: float | None = None          # the converged ladder's 2N value
    sections: int | None = None
    problem: str = ""


def converged(a: float, b: float) -> bool:
    """N against 2N: within AGREE of the 2N value."""
    return abs(a - b) <= AGREE * abs(b)


def decide(truth: Truth) -> Truth:
    """The converged ladder's delay, and whether LTRA agrees with it."""
    for n, n2 in zip(SECTIONS, SECTIONS[1:]):
        if n in truth.ladder and n2 in truth.ladder and converged(truth.ladder[n], truth.ladder[n2]):
            truth.delay, truth.sections = truth.ladder[n2], n2
            break
    if truth.delay is None:
        last = [truth.ladder[n] for n in SECTIONS[-2:] if n in truth.ladder]
        truth.problem = (f"ladder does not converge by N = {SECTIONS[-1]}"
                         + (f" ({last[0] / TF:.5f} tf against {last[1] / TF:.5f} tf)" if len(last) == 2 else ""))
    elif truth.ltra is None or abs(truth.ltra - truth.delay) > LTRA_AGREE * truth.delay:
        truth.problem = (f"LTRA {truth.ltra / TF:.5f} tf against the ladder's {truth.delay / TF:.5f} tf"
                         if truth.ltra is not None else "no LTRA run")
    return truth


def run_truth(runner: Runner, points: list[Point]) -> list[Truth]:
    """Ladders at N = 200, 400, and doubled for the points that need it; LTRA for all."""
    truths = [Truth(p) for p in points]
    todo = list(range(len(points)))
    pending_sections = list(SECTIONS[:2])
    while todo and pending_sections:
        for n in pending_sections:
            _simulate(runner, [truths[i] for i in todo], n)
        last = pending_sections[-1]
        prev = SECTIONS[SECTIONS.index(last) - 1]
        todo = [i for i in todo if not converged(truths[i].ladder[prev], truths[i].ladder[last])]
        nxt = SECTIONS.index(last) + 1
        pending_sections = [SECTIONS[nxt]] if nxt < len(SECTIONS) else []
    _ltra(runner, truths)
    return [decide(t) for t in truths]


def _batches(truths: list[Truth]) -> list[list[Truth]]:
    return [truths[i:i + BATCH] for i in range(0, len(truths), BATCH)]


def _deck_name(kind: str, batch: list[Truth]) -> str:
    first, last = batch[0].point.name, batch[-1].point.name
    return f"lines_{kind}_{first}_to_{last}"


def _simulate(runner: Runner, truths: list[Truth], sections: int):
    batches = _batches(truths)
    decks = [ladder_deck([t.point for t in b], sections, _deck_name(f"n{sections}", b)) for b in batches]
    for b, res in zip(batches, runner.run(decks, stage=f"line ladders N = {sections}")):
        for k, t in enumerate(b):
            t.ladder[sections] = res[f"p{k}"]["td"]


def _ltra(runner: Runner, truths: list[Truth]):
    batches = _batches(truths)
    decks = [ltra_deck([t.point for t in b], _deck_name("ltra", b)) for b in batches]
    for b, res in zip(batches, runner.run(decks, stage="line LTRA")):
        for k, t in enumerate(b):
            t.ltra = res[f"p{k}"]["td"]


def model_delay(p: Point, coef: Coefficients = PAPER) -> float:
    return eq26_ramp_ratio(Ratios(p.rl_z0, p.cl_cl, p.rtr_z0, p.trise_tf), coef) * TF


def errors(truths: list[Truth], coef: Coefficients = PAPER) -> list[dict]:
    """The model's relative error on each decided point."""
    out = []
    for t in truths:
        if t.delay is None or t.problem:
            continue
        m = model_delay(t.point, coef)
        out.append(dict(name=t.point.name, ngspice=t.delay, model=m, rel=(m - t.delay) / t.delay))
    return out


def worst(rows: list[dict]) -> dict:
    """The row of the largest |error| (ties: the first name in sort order)."""
    if not rows:
        raise StudyError("no decided points to judge")
    return max(sorted(rows, key=lambda r: r["name"]), key=lambda r: abs(r["rel"]))


def median_abs(rows: list[dict]) -> float:
    if not rows:
        raise StudyError("no decided points to judge")
    return statistics.median(abs(r["rel"]) for r in rows)


def _undecided(t: Truth) -> dict:
    return dict(name=t.point.name, point=asdict(t.point), problem=t.problem,
                ladder={str(n): v for n, v in t.ladder.items()}, ltra=t.ltra)


def study(runner: Runner) -> dict:
    """Every set and the named line: truths, the paper's errors, listed and failing points."""
    sets = {name: sample(name, seed, count) for name, (seed, count) in SETS.items()}
    named = named_line()
    every = [p for pts in sets.values() for p in pts] + [named]
    truths = {t.point.name: t for t in run_truth(runner, every)}
    result = {"sets": {}, "listed": [], "undecided_heldout": [], "named": None,
              "settings": dict(tf=TF, sections=SECTIONS, agree=AGREE, ltra_agree=LTRA_AGREE,
                               sets={k: dict(seed=s, count=c) for k, (s, c) in SETS.items()})}
    for name, pts in sets.items():
        ts = [truths[p.name] for p in pts]
        for t in ts:
            if t.problem:
                (result["undecided_heldout"] if name.startswith("heldout") else result["listed"]).append(_undecided(t))
        rows = errors(ts)
        result["sets"][name] = dict(points=len(pts), decided=len(rows), rows=rows,
                                    worst=worst(rows) if rows else None,
                                    median_abs=median_abs(rows) if rows else None)
    t = truths[named.name]
    if t.problem:
        result["undecided_heldout"].append(_undecided(t))
    result["named"] = dict(point=asdict(named), delay=t.delay, ltra=t.ltra, problem=t.problem,
                           model=model_delay(named), sections=t.sections)
    return result
