from __future__ import annotations

import math
from dataclasses import asdict, astuple, dataclass, replace
from pathlib import Path

from scipy.stats import qmc

from ..model.fit import share
from ..model.unified import Ratios
from ..spice.run import Runner
from ..wires.line import CLASSES, Line, load_lines
from .bench import LTRA_STEPS, STEP_EDGE, elmore, ltra_as_rc
from .study import StudyError, ltra_settled, run_truth

# the kit domain (architecture §7): drawn wires of a class, lengths, and sources that cover the drivers
LENGTH_UM = (50.0, 6000.0)      # to the longest line of the repeater study (1 to 6 mm, unrepeated too)
RTR_OHM = (120.0, 16000.0)      # R: buf_16 falling at tt (154 ohm) to buf_1 rising at ss (11.2 kohm)
# Trise of the served unseen-line stages, 37 ps at tt to 1.72 ns (sdfxtp_1 falling on 4 mm of met5 at
# tt). The range starts at 30 ps, under the least stage with the margin: below it, ramps of 15 to 30 ps
# on long met5 lines behind a low Rtr held the global class's fit at tt to 1.36 of its bound on its
# training points, a corner that no driver reaches.
TRISE_S = (30e-12, 2000e-12)
CL_F = (0.5e-15, 25e-15)        # under the least input pin (dfrtp_4 D, 1.04 fF at ss) to two of the largest (12.3 fF)

# the corners of the domain that a draw over the whole of it leaves thin: long lines, where rL/Z0 is
# largest on the narrow wires, behind the lower Rtr, where Rtr/Z0 is least on met5, on both sides of
# each edge of the ramp's share
CORNER_LENGTH_UM = (1500.0, 6000.0)
CORNER_RTR_OHM = (120.0, 2000.0)
CORNER_SHARE = (0.35, 6.0)
# a training point this close to a survivor in every ratio and in tf is the survivor, whatever its name
SAME_POINT_REL = 1e-6
MARGIN = 1.1                    # the ranges reach 10 % past every driver value they cover
LAYER_CLASSES = ("local", "intermediate", "global")
CORNERS = ("tt", "ss")

# (seed, count) per set; a class and corner draw from their own seeds. The seen sets were the
# held-out sets while the method and bins were chosen (the study of 2b6ce30); they train now.
# The held-out sets of seed 501 judged the sets fitted while the drivers' R was Rd, and those of seed
# 601 the sets of the grown ranges with Trise from 15 ps; each change of the ranges draws fresh seeds.
# The corner sets draw from the domain's corners alone, one to train and one held out.
TRAIN = (301, 384)
SEEN = (401, 96)
CORNER = (801, 192)
HELDOUT = (701, 96)
HELDOUT_CORNER = (901, 96)
FORMER_HELDOUT = (501, 601)

# CI draws the held-out sets alone; make fit and the named run draw every set, for the fit and its refit
WHOLE_STUDY = ("train", "seen", "corner", "heldout", "heldout_corner")
HELDOUT_STUDY = ("heldout", "heldout_corner")
TRAINING_SETS = ("train", "seen", "corner")
CORNER_SETS = ("corner", "heldout_corner")
# (25) does not hold the global class at the least Rtr on long met5 (the fit report): trained on its
# corner, its bins miss the held-out set drawn over the whole domain. It draws no corner sets, and its
# fresh points there stand as survivors.
CORNER_CLASSES = ("local", "intermediate")

# the largest step: the time scale of the crossing over this count, for the ladder and for LTRA's
# first run; where LTRA is then more than 1 % off the ladder (3.1 % on 1.2 mm of met1), its step
# is refined as in the paper domain
STEPS_A_DELAY = 200
LTRA_STEPS_A_DELAY = 200


def seeds(layer_class: str, corner: str) -> dict[str, tuple[int, int]]:
    offset = 10 * LAYER_CLASSES.index(layer_class) + CORNERS.index(corner)
    out = {"train": (TRAIN[0] + offset, TRAIN[1]), "seen": (SEEN[0] + offset, SEEN[1]),
           "corner": (CORNER[0] + offset, CORNER[1]), "heldout": (HELDOUT[0] + offset, HELDOUT[1]),
           "heldout_corner": (HELDOUT_CORNER[0] + offset, HELDOUT_CORNER[1])}
    return out if layer_class in CORNER_CLASSES else {k: v for k, v in out.items() if k not in CORNER_SETS}


@dataclass(frozen=True)
class KitPoint:
    """A drawn wire of the kit at a length, behind an ideal Thevenin source (Rtr, Trise), with CL."""
    name: str
    layer: str
    width_um: float
    length_um: float
    r: float        # ohm/m
    l: float        # H/m
    c: float        # F/m
    rtr: float
    trise: float
    cl: float

    def __post_init__(self):
        for k in ("width_um", "length_um", "r", "l", "c", "rtr", "trise"):
            v = getattr(self, k)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"point {self.name}: {k} must be finite and > 0, got {v!r}")
        if not (math.isfinite(self.cl) and self.cl >= 0):
            raise ValueError(f"point {self.name}: cl must be finite and >= 0, got {self.cl!r}")

    @property
    def length(self) -> float:
        return self.length_um * 1e-6

    @property
    def z0(self) -> float:
        return math.sqrt(self.l / self.c)

    @property
    def tf(self) -> float:
        return self.length * math.sqrt(self.l * self.c)

    def ratios(self) -> Ratios:
        return Ratios(self.r * self.length / self.z0, self.cl / (self.c * self.length), self.rtr / self.z0,
                      self.trise / self.tf)

    def physical(self) -> dict:
        return dict(r=self.r * self.length, l=self.l * self.length, c=self.c * self.length, rtr=self.rtr,
                    cl=self.cl, tr=max(self.trise, STEP_EDGE))

    def scale(self) -> float:
        """The crossing's time scale: the ramp and the Elmore delay.

        Every driver has Rtr above 1.7 Z0 and Trise above 0.4 tf here, so the line's waves are damped
        and the flight time does not set the step, as it does in the paper domain.
        """
        return self.trise + elmore(self.physical())

    def ladder_step(self, sections: int) -> float:
        return self.scale() / STEPS_A_DELAY

    def ltra_step(self, steps: int) -> float:
        return self.scale() / (LTRA_STEPS_A_DELAY * steps / LTRA_STEPS)


def class_lines(lines: list[Line], layer_class: str) -> list[Line]:
    """The class's drawn wires, every layer and width, in a fixed order."""
    if layer_class not in LAYER_CLASSES:
        raise ValueError(f"no layer class {layer_class!r}; the classes are {', '.join(LAYER_CLASSES)}")
    out = sorted((x for x in lines if CLASSES[x.layer] == layer_class), key=lambda x: (x.layer, x.width_um))
    if not out:
        raise ValueError(f"no extracted wire of the {layer_class} class")
    return out


def sample(lines: list[Line], layer_class: str, set_name: str, seed: int, count: int) -> list[KitPoint]:
    """A Latin hypercube over wire, length, Rtr, Trise and CL; length, Rtr and Trise are spread on a log scale."""
    wires = class_lines(lines, layer_class)
    unit = qmc.LatinHypercube(d=5, seed=seed).random(count)
    points = []
    for i, (u_wire, u_len, u_rtr, u_tr, u_cl) in enumerate(unit):
        w = wires[min(int(u_wire * len(wires)), len(wires) - 1)]
        points.append(KitPoint(
            name=f"{layer_class}_{set_name}_{i}", layer=w.layer, width_um=w.width_um,
            length_um=_log(LENGTH_UM, u_len), r=w.r, l=w.l, c=w.c, rtr=_log(RTR_OHM, u_rtr),
            trise=_log(TRISE_S, u_tr),
            cl=float(CL_F[0] + u_cl * (CL_F[1] - CL_F[0]))))
    return points


def corner_sample(lines: list[Line], layer_class: str, set_name: str, seed: int, count: int) -> list[KitPoint]:
    """A Latin hypercube over the domain's corners: long lines of every wire of the class behind the
    lower Rtr, with Trise set by the ramp's share across every bin edge. Length, Rtr and the share are
    spread on a log scale; a Trise that the share puts outside the domain's range is held at its end."""
    wires = class_lines(lines, layer_class)
    unit = qmc.LatinHypercube(d=5, seed=seed).random(count)
    points = []
    for i, (u_wire, u_len, u_rtr, u_share, u_cl) in enumerate(unit):
        w = wires[min(int(u_wire * len(wires)), len(wires) - 1)]
        p = KitPoint(
            name=f"{layer_class}_{set_name}_{i}", layer=w.layer, width_um=w.width_um,
            length_um=_log(CORNER_LENGTH_UM, u_len), r=w.r, l=w.l, c=w.c, rtr=_log(CORNER_RTR_OHM, u_rtr),
            trise=TRISE_S[0], cl=float(CL_F[0] + u_cl * (CL_F[1] - CL_F[0])))
        step = p.trise / share(p.ratios())
        trise = _log(CORNER_SHARE, u_share) * step
        points.append(replace(p, trise=min(max(trise, TRISE_S[0]), TRISE_S[1])))
    return points


def _log(bounds: tuple[float, float], u: float) -> float:
    lo, hi = bounds
    return float(lo * (hi / lo) ** u)


def study_file(corner: str, training: bool) -> str:
    """The study's file under build/lines. netcorr fit reads the whole study's, so the held-out study
    has a file of its own and never stands where fit expects training points."""
    return f"kit_{corner}.json" if training else f"kit_heldout_{corner}.json"


def domain(wires: Path, layer_class: str, corner: str, sets: tuple[str, ...]) -> dict[str, list[KitPoint]]:
    if not sets or any(name not in WHOLE_STUDY for name in sets):
        raise ValueError(f"kit sets {', '.join(sets) or 'none'}: the sets are {', '.join(WHOLE_STUDY)}")
    lines = load_lines(Path(wires) / f"{corner}.json")
    drawn = seeds(layer_class, corner)
    return {name: (corner_sample if name in CORNER_SETS else sample)(lines, layer_class, name, *drawn[name])
            for name in sets if name in drawn}


def uncovered(drivers: dict) -> list[str]:
    """Driver models (every edge, listed ones too, and the sampled) that the sampled ranges do not cover
    with MARGIN: every edge's R, the Trise and R of every unseen-line stage that the model serves
    (settled, and its far-end transition on the slew axis), every input capacitance, and the unseen
    lines' lengths (those without a margin, as the sampled lengths end at a drawn one)."""
    out = []

    def outside(what: str, value: float, bounds: tuple[float, float], scale: float, unit: str, margin=MARGIN):
        if not bounds[0] * margin <= value <= bounds[1] / margin:
            out.append(f"{what} {value * scale:.4g} {unit} outside {bounds[0] * scale:g} to {bounds[1] * scale:g} "
                       f"{unit}" + (f" with a margin of {100 * (margin - 1):g} %" if margin != 1.0 else ""))

    for group in ("cells", "sampled"):
        for cell, cd in drivers[group].items():
            for pin, od in cd["outputs"].items():
                for edge, ed in od["edges"].items():
                    if ed["r"] is not None:
                        outside(f"{cell} {pin} {edge}: R", ed["r"], RTR_OHM, 1.0, "ohm")
            for pin, caps in cd["inputs"].items():
                for edge, co in caps.items():
                    outside(f"{cell} {pin} {edge}:", co, CL_F, 1e15, "fF")
    for p in drivers["unseen"]["points"]:
        if p["error"] is None and p["effect"] is not None:
            at = f"{p['cell']} {p['edge']} on {p['line']} at {p['slew'] * 1e12:.4g} ps"
            outside(f"{at}: Trise", p["trise"], TRISE_S, 1e12, "ps")
            outside(f"{at}: R", p["r"], RTR_OHM, 1.0, "ohm")
    for lines in drivers["unseen"]["lines"].values():
        for x in lines:
            outside(f"unseen line {x['name']}: length", x["length_um"], LENGTH_UM, 1.0, "um", margin=1.0)
    return out


def study(runner: Runner, wires: Path, drivers: dict, corner: str, sets: tuple[str, ...],
          survivors: list[tuple[str, KitPoint]] = ()) -> dict:
    """Every class's points of the named sets at a corner, with their truths, and the survivors
    (class, point) beside them; a survivor without a decided truth counts as an undecided held-out
    point."""
    missing = uncovered(drivers)
    if missing:
        raise StudyError(f"the kit domain at {corner} does not cover the fitted drivers: " + "; ".join(missing))
    classes = {c: domain(wires, c, corner, sets) for c in LAYER_CLASSES}
    every = [p for drawn in classes.values() for pts in drawn.values() for p in pts]
    for c, p in survivors:
        for name, pts in classes[c].items():
            for q in pts:
                if q.name == p.name or (name not in HELDOUT_STUDY and same_inputs((q.ratios(), q.tf), (p.ratios(), p.tf))):
                    raise StudyError(f"survivor {p.name} stands among the drawn {name} points of {c} at {corner} "
                                     f"as {q.name}")
    truths = {t.point.name: t for t in run_truth(runner, every + [p for _, p in survivors])}
    result = {"corner": corner, "sets": list(sets), "classes": {}, "undecided_heldout": [], "listed": [],
              "survivors": [],
              "settings": dict(length_um=LENGTH_UM, rtr_ohm=RTR_OHM, trise_s=TRISE_S, cl_f=CL_F,
                               steps_a_delay=STEPS_A_DELAY, ltra_steps_a_delay=LTRA_STEPS_A_DELAY)}
    for c, drawn in classes.items():
        out = {}
        for name, pts in drawn.items():
            rows = []
            for p in pts:
                t = truths[p.name]
                if t.problem:
                    (result["undecided_heldout"] if name in HELDOUT_STUDY else result["listed"]).append(
                        dict(name=p.name, point=asdict(p), problem=t.problem))
                    continue
                rows.append(dict(name=p.name, point=asdict(p), delay=t.delay, source=t.source,
                                 ltra=t.ltra, ltra_check=ltra_settled(t)[1], ltra_rc=ltra_as_rc(p), exact=t.exact,
                                 check=t.check))
            out[name] = dict(seed=seeds(c, corner)[name][0], points=len(pts), rows=rows)
        result["classes"][c] = out
    for c, p in survivors:
        t = truths[p.name]
        if t.problem:
            result["undecided_heldout"].append(dict(name=p.name, point=asdict(p), problem=f"survivor: {t.problem}"))
            continue
        result["survivors"].append(dict(name=p.name, layer_class=c, point=asdict(p), delay=t.delay, source=t.source))
    return result


def same_inputs(a: tuple[Ratios, float], b: tuple[Ratios, float]) -> bool:
    """Two points with the same ratios and time of flight, to SAME_POINT_REL."""
    return all(math.isclose(x, y, rel_tol=SAME_POINT_REL) for x, y in zip(astuple(a[0]) + (a[1],),
                                                                           astuple(b[0]) + (b[1],)))


def point_of(row: dict) -> KitPoint:
    return KitPoint(**row["point"])
