from __future__ import annotations

import math
from dataclasses import dataclass

from ..char.lineload import ladder_text
from ..model.unified import Ratios
from ..spice.run import Deck, SpiceError, fill, template

# the stated scale of the paper domain (design review L2): tf = 50 ps over a unit line of Z0 = 50 ohm
TF = 50e-12
Z0 = 50.0
STEP_EDGE = 1e-15             # a step input is a 1 fs ramp

SECTIONS = (200, 400, 800)       # the ladder's N, doubled until N and 2N agree
AGREE = 1e-3                      # N against 2N
LTRA_AGREE = 1e-2                 # LTRA against the converged ladder
EXACT_AGREE = 5e-3                # LTRA, where it decides, against the exact line
LTRA_STEPS = 100                  # LTRA's time step is tf/100
LTRA_REFINE = (100, 200, 400, 800, 1600)   # tf/100 halved until two agree, where LTRA must decide or disagrees
# ngspice's LTRA evaluates exp(r t / 2l) and fails with "Timestep too small" as that nears the
# double's range (709.78); past this share of it the cross-check runs LTRA as an RC line (l = 0)
LTRA_EXP_LIMIT = 600.0
LTRA_REL = 1e-4                   # LTRA's own error controls, set rather than left at ngspice's defaults
LTRA_ABS = 1e-7
BATCH = 8                         # points a deck
LONG_BATCH = 1                    # points a deck from N = 800 on, where one point runs for minutes


@dataclass(frozen=True)
class Point:
    """A line in the ratio notation of (1), with Trise/tf; ``name`` is its set and index."""
    name: str
    rl_z0: float
    cl_cl: float
    rtr_z0: float
    trise_tf: float

    def __post_init__(self):
        for k in ("rl_z0", "cl_cl", "rtr_z0", "trise_tf"):
            v = getattr(self, k)
            if not (math.isfinite(v) and v >= 0):
                raise ValueError(f"point {self.name}: {k} must be finite and >= 0, got {v!r}")
        if self.rtr_z0 <= 0:
            raise ValueError(f"point {self.name}: rtr_z0 must be > 0")

    def ratios(self) -> Ratios:
        return Ratios(self.rl_z0, self.cl_cl, self.rtr_z0, self.trise_tf)

    def physical(self) -> dict:
        return physical(self)

    def ladder_step(self, sections: int) -> float:
        return TF / (4 * sections)

    def ltra_step(self, steps: int) -> float:
        return TF / steps


def physical(p: Point) -> dict:
    """The line of unit length at the stated scale: its total r, l and c, Rtr, CL, the ramp."""
    l, c = TF * Z0, TF / Z0
    return dict(r=p.rl_z0 * Z0, l=l, c=c, rtr=p.rtr_z0 * Z0, cl=p.cl_cl * c,
                tr=max(p.trise_tf * TF, STEP_EDGE))


def elmore(x: dict) -> float:
    return x["rtr"] * (x["c"] + x["cl"]) + x["r"] * (x["c"] / 2 + x["cl"])


def stop_time(p) -> float:
    """A window that holds the far end's 50 % crossing: the ramp, two flights and 1.5 Elmore delays.

    A far end that has not crossed by then fails its measure, and the run with it.
    """
    x = p.physical()
    return x["tr"] + 2 * math.sqrt(x["l"] * x["c"]) + 1.5 * elmore(x)


def ladder_deck(points: list, sections: int, name: str) -> Deck:
    """Points of either domain: each gives its totals (physical) and its step rules."""
    if sections not in SECTIONS:
        raise SpiceError(f"a ladder has one of {SECTIONS} sections, not {sections}")
    blocks, expect = [], {}
    for k, p in enumerate(points):
        x = p.physical()
        blocks.append(fill(template("line_ladder_point.sp"), id=f"p{k}", tr=_num(x["tr"]), rtr=_num(x["rtr"]),
                           rs=_num(x["r"] / sections), ls=_num(x["l"] / sections), cs=_num(x["c"] / sections),
                           cl=_num(x["cl"]), tstep=_num(p.ladder_step(sections)), tstop=_num(stop_time(p))))
        expect[f"p{k}"] = ["td"]
    text = fill(template("line_ladder.sp"), sections=sections, ladder=ladder_text(sections),
                points="\n".join(blocks))
    return Deck(name=name, text=text, expect=expect)


def ltra_as_rc(p) -> bool:
    """Whether LTRA must run the point as an RC line: its window reaches r t / 2l = LTRA_EXP_LIMIT."""
    x = p.physical()
    return x["r"] * stop_time(p) / (2 * x["l"]) > LTRA_EXP_LIMIT


def ltra_deck(points: list, name: str, steps: int = LTRA_STEPS) -> Deck:
    if steps not in LTRA_REFINE:
        raise SpiceError(f"an LTRA run has one of {LTRA_REFINE} steps a flight, not {steps}")
    blocks, expect = [], {}
    for k, p in enumerate(points):
        x = p.physical()
        blocks.append(fill(template("line_ltra_point.sp"), id=f"p{k}", tr=_num(x["tr"]), rtr=_num(x["rtr"]),
                           rl=_num(x["r"]), ll=_num(0.0 if ltra_as_rc(p) else x["l"]), cc=_num(x["c"]), cl=_num(x["cl"]),
                           tstep=_num(p.ltra_step(steps)), tstop=_num(stop_time(p))))
        expect[f"p{k}"] = ["td"]
    text = fill(template("line_ltra.sp"), rel=_num(LTRA_REL), abs=_num(LTRA_ABS), points="\n".join(blocks))
    return Deck(name=name, text=text, expect=expect)


def _num(x: float) -> str:
    return f"{x:.12g}"
