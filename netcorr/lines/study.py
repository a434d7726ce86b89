from __future__ import annotations

import json
import statistics
from dataclasses import asdict, dataclass, field
from pathlib import Path

from scipy.stats import qmc

from ..model.unified import PAPER, Coefficients, eq26_ramp_ratio
from ..spice.run import Runner
from . import exact
from .bench import (AGREE, BATCH, EXACT_AGREE, LONG_BATCH, LTRA_AGREE, LTRA_REFINE, SECTIONS, TF, Point, ladder_deck,
                    ltra_as_rc, ltra_deck)

# the paper's domain (Section II-D) and the sets drawn from it: (seed, count) per set
RANGES = {"rl_z0": (0.1, 5.0), "cl_cl": (0.0, 0.1), "rtr_z0": (0.25, 1.0), "trise_tf": (0.0, 2.0)}
SETS = {
    "train_step": (101, 48),
    "train_ramp": (102, 48),
    "seen_step": (201, 12),
    "seen_ramp": (202, 12),
    "train2_step": (103, 240),
    "train2_ramp": (104, 240),
    "heldout_step": (211, 48),
    "heldout_ramp": (212, 48),
}
# the held-out sets that fits were judged on while the method and bins were chosen; they train now
SEEN = {
    "seen_step": "judged as the held-out step set from the first fit to the study of 2b6ce30",
    "seen_ramp": "judged as the held-out ramp set from the first fit to the study of 2b6ce30",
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
    ltra: float | None = None                                 # LTRA at tf/100, the cross-check
    ltra_steps: dict[int, float] = field(default_factory=dict)   # steps a flight -> delay, where refined
    exact: float | None = None                               # the exact line, where LTRA decides
    exact_problem: str = ""
    check: str = "ltra"                # what checked the truth: LTRA, or the exact line where LTRA missed
    delay: float | None = None
    sections: int | None = None        # the ladder's 2N, or None where LTRA decides
    source: str = ""                   # "ladder" or "ltra"
    problem: str = ""


def converged(a: float, b: float) -> bool:
    """N against 2N: within AGREE of the 2N value."""
    return abs(a - b) <= AGREE * abs(b)


def _first_agreeing(values: dict[int, float], order: tuple[int, ...]) -> int | None:
    for a, b in zip(order, order[1:]):
        if a in values and b in values and converged(values[a], values[b]):
            return b
    return None


def _show(truth: Truth, delay: float) -> str:
    """A delay in tf at the paper domain's scale, in ps elsewhere."""
    return f"{delay / TF:.5f} tf" if isinstance(truth.point, Point) else f"{delay * 1e12:.4f} ps"


def _ltra_values(truth: Truth) -> dict[int, float]:
    steps = dict(truth.ltra_steps)
    if truth.ltra is not None:
        steps[LTRA_REFINE[0]] = truth.ltra
    return steps


def ltra_settled(truth: Truth) -> tuple[int | None, float | None]:
    """LTRA's value for the cross-check: at tf/100, or where its step was refined, the finer of the
    first two steps that agree (None while none do)."""
    steps = _ltra_values(truth)
    if not truth.ltra_steps:
        return (LTRA_REFINE[0], truth.ltra) if truth.ltra is not None else (None, None)
    fine = _first_agreeing(steps, LTRA_REFINE)
    return (fine, steps[fine]) if fine is not None else (None, None)


def decide(truth: Truth) -> Truth:
    """The converged ladder's delay, checked against LTRA.

    LTRA at tf/100 is the cross-check; where it is more than 1 % off, its step is halved until two
    agree, and that value is the cross-check. Where that still misses, the exact line checks the
    ladder instead, within 0.5 %. Where the ladder does not converge by the last N,
    LTRA refined in the same way decides the delay and the exact line is its cross-check: a lumped
    ladder's step front overshoots to about 1.27 times its height whatever N is, so the ladder cannot
    check a crossing just after the front.
    """
    n = _first_agreeing(truth.ladder, SECTIONS)
    if n is not None:
        _, ltra = ltra_settled(truth)
        truth.delay, truth.sections, truth.source = truth.ladder[n], n, "ladder"
        if ltra is None:
            problem = ("no LTRA run" if truth.ltra is None
                       else f"LTRA does not settle by tf/{LTRA_REFINE[-1]} ({_show(truth, truth.ltra)} at tf/100)")
        elif abs(ltra - truth.delay) > LTRA_AGREE * truth.delay:
            problem = f"LTRA {_show(truth, ltra)} against the ladder's {_show(truth, truth.delay)}"
        else:
            return truth

        # where LTRA misses a converged ladder, the exact line decides between them
        if truth.exact is not None and abs(truth.exact - truth.delay) <= EXACT_AGREE * truth.delay:
            truth.check = "exact"
        else:
            truth.problem = problem + (f", the exact line {_show(truth, truth.exact)}" if truth.exact is not None
                                       else f", and the exact line has no value ({truth.exact_problem})")
        return truth
    last = truth.ladder.get(SECTIONS[-1])
    ladder = (f"ladder does not converge by N = {SECTIONS[-1]}"
              + (f" ({_show(truth, truth.ladder[SECTIONS[-2]])} against {_show(truth, last)})"
                 if SECTIONS[-2] in truth.ladder and last is not None else ""))
    fine = _first_agreeing(_ltra_values(truth), LTRA_REFINE)
    if fine is None or ltra_as_rc(truth.point):
        truth.problem = ladder + (", nor LTRA by tf/" + str(LTRA_REFINE[-1]) if fine is None
                                  else ", and LTRA runs it as an RC line")
        return truth
    ltra = _ltra_values(truth)[fine]
    if truth.exact is None:
        truth.problem = ladder + f"; LTRA at tf/{fine} gives {_show(truth, ltra)} and the exact line has no value" + (
            f" ({truth.exact_problem})" if truth.exact_problem else "")
        return truth
    if abs(truth.exact - ltra) > EXACT_AGREE * truth.exact:
        truth.problem = ladder + (f"; LTRA at tf/{fine} gives {_show(truth, ltra)}, the exact line "
                                  f"{_show(truth, truth.exact)}")
        return truth
    truth.delay, truth.source, truth.check = ltra, "ltra", "exact"
    return truth


def _needs_finer_ltra(t: Truth) -> bool:
    n = _first_agreeing(t.ladder, SECTIONS)
    if n is None:
        return not ltra_as_rc(t.point) and _first_agreeing(_ltra_values(t), LTRA_REFINE) is None
    if not t.ltra_steps:
        return abs(t.ltra - t.ladder[n]) > LTRA_AGREE * t.ladder[n]
    return _first_agreeing(_ltra_values(t), LTRA_REFINE) is None


def run_truth(runner: Runner, points: list) -> list[Truth]:
    """Ladders at N = 200, 400, and doubled for the points that need it; LTRA for all, refined where
    the ladder does not converge or LTRA disagrees with it."""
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
    _ltra(runner, truths, LTRA_REFINE[0])
    todo = list(range(len(points)))
    for steps in LTRA_REFINE[1:]:
        todo = [i for i in todo if _needs_finer_ltra(truths[i])]
        if not todo:
            break
        _ltra(runner, [truths[i] for i in todo], steps)
    for t in truths:
        if _needs_exact(t):
            _exact(t)
    return [decide(t) for t in truths]


def _needs_exact(t: Truth) -> bool:
    """Where LTRA decides, or misses a converged ladder."""
    n = _first_agreeing(t.ladder, SECTIONS)
    if n is None:
        return True
    _, ltra = ltra_settled(t)
    return ltra is None or abs(ltra - t.ladder[n]) > LTRA_AGREE * t.ladder[n]


def _exact(t: Truth):
    try:
        t.exact = exact.crossing(t.point.physical())
    except exact.ExactError as e:
        t.exact_problem = str(e)


def _batches(truths: list[Truth], size: int = BATCH) -> list[list[Truth]]:
    return [truths[i:i + size] for i in range(0, len(truths), size)]


def _deck_name(kind: str, batch: list[Truth]) -> str:
    first, last = batch[0].point.name, batch[-1].point.name
    return f"lines_{kind}_{first}_to_{last}"


def _simulate(runner: Runner, truths: list[Truth], sections: int):
    batches = _batches(truths, BATCH if sections < 800 else LONG_BATCH)
    decks = [ladder_deck([t.point for t in b], sections, _deck_name(f"n{sections}", b)) for b in batches]
    for b, res in zip(batches, runner.run(decks, stage=f"line ladders N = {sections}")):
        for k, t in enumerate(b):
            t.ladder[sections] = res[f"p{k}"]["td"]


def _ltra(runner: Runner, truths: list[Truth], steps: int):
    batches = _batches(truths)
    kind = "ltra" if steps == LTRA_REFINE[0] else f"ltra{steps}"
    decks = [ltra_deck([t.point for t in b], _deck_name(kind, b), steps) for b in batches]
    stage = "line LTRA" if steps == LTRA_REFINE[0] else f"line LTRA, step / {steps // LTRA_REFINE[0]}"
    for b, res in zip(batches, runner.run(decks, stage=stage)):
        for k, t in enumerate(b):
            if steps == LTRA_REFINE[0]:
                t.ltra = res[f"p{k}"]["td"]
            else:
                t.ltra_steps[steps] = res[f"p{k}"]["td"]


def model_delay(p: Point, coef: Coefficients = PAPER) -> float:
    return eq26_ramp_ratio(p.ratios(), coef) * TF


def errors(truths: list[Truth], coef: Coefficients = PAPER) -> list[dict]:
    """The model's relative error on each decided point."""
    out = []
    for t in truths:
        if t.delay is None or t.problem:
            continue
        m = model_delay(t.point, coef)
        out.append(dict(name=t.point.name, ngspice=t.delay, model=m, rel=(m - t.delay) / t.delay, source=t.source,
                        ladder={str(n): v for n, v in t.ladder.items()}, ltra=t.ltra, exact=t.exact, check=t.check,
                        ltra_steps={str(n): v for n, v in t.ltra_steps.items()}))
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
    return dict(name=t.point.name, point=asdict(t.point), problem=t.problem, exact=t.exact,
                ladder={str(n): v for n, v in t.ladder.items()}, ltra=t.ltra,
                ltra_steps={str(n): v for n, v in t.ltra_steps.items()})


def training_sets() -> list[str]:
    return [name for name in SETS if not name.startswith("heldout")]


def heldout_sets() -> list[str]:
    return [name for name in SETS if name.startswith("heldout")]


def study(runner: Runner, training: bool = False) -> dict:
    """The held-out sets and the named line, or the training sets: truths, the paper's errors,
    listed and failing points."""
    names = training_sets() if training else heldout_sets()
    sets = {name: sample(name, *SETS[name]) for name in names}
    named = None if training else named_line()
    every = [p for pts in sets.values() for p in pts] + ([named] if named else [])
    truths = {t.point.name: t for t in run_truth(runner, every)}
    result = {"sets": {}, "listed": [], "undecided_heldout": [], "named": None,
              "settings": dict(tf=TF, sections=SECTIONS, agree=AGREE, ltra_agree=LTRA_AGREE, exact_agree=EXACT_AGREE,
                               sets={k: dict(seed=SETS[k][0], count=SETS[k][1]) for k in names})}
    for name, pts in sets.items():
        ts = [truths[p.name] for p in pts]
        for t in ts:
            if t.problem:
                (result["undecided_heldout"] if name.startswith("heldout") else result["listed"]).append(_undecided(t))
        rows = errors(ts)
        result["sets"][name] = dict(points=len(pts), decided=len(rows), rows=rows,
                                    worst=worst(rows) if rows else None,
                                    median_abs=median_abs(rows) if rows else None)
    if named is not None:
        t = truths[named.name]
        if t.problem:
            result["undecided_heldout"].append(_undecided(t))
        result["named"] = dict(point=asdict(named), delay=t.delay, ltra=t.ltra, exact=t.exact, problem=t.problem,
                               model=model_delay(named), sections=t.sections)
    return result
