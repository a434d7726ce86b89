from __future__ import annotations

import math
from dataclasses import dataclass

from ..char.lineload import ladder_text
from ..spice.run import Deck, SpiceError, fill, template

# the stated scale of the paper domain (design review L2): tf = 50 ps over a unit line of Z0 = 50 ohm
TF = 50e-12
Z0 = 50.0
STEP_EDGE = 1e-15             # a step input is a 1 fs ramp

SECTIONS = (200, 400, 800, 1600)  # the ladder's N, doubled until N and 2N agree
AGREE = 1e-3                      # N against 2N
LTRA_AGREE = 1e-2                 # LTRA against the converged ladder
LTRA_STEPS = 100                  # LTRA's time step is tf/100
LTRA_REL = 1e-4                   # LTRA's own error controls, set rather than left at ngspice's defaults
LTRA_ABS = 1e-7
BATCH = 8                         # points a deck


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


def physical(p: Point) -> dict:
    """The line of unit length at the stated scale: r, l, c per unit length, Rtr, CL, the ramp."""
    l, c = TF * Z0, TF / Z0
    return dict(r=p.rl_z0 * Z0, l=l, c=c, rtr=p.rtr_z0 * Z0, cl=p.cl_cl * c,
                tr=max(p.trise_tf * TF, STEP_EDGE))


def stop_time(p: Point) -> float:
    """A window that holds the far end's 50 % crossing: the ramp, two flights and 1.5 Elmore delays.

    A far end that has not crossed by then fails its measure, and the run with it.
    """
    x = physical(p)
    elmore = x["rtr"] * (x["c"] + x["cl"]) + x["r"] * (x["c"] / 2 + x["cl"])
    return x["tr"] + 2 * TF + 1.5 * elmore


def ladder_deck(points: list[Point], sections: int, name: str) -> Deck:
    if sections not in SECTIONS:
        raise SpiceError(f"a ladder has one of {SECTIONS} sections, not {sections}")
    blocks, expect = [], {}
    for k, p in enumerate(points):
        x = physical(p)
        blocks.append(fill(template("line_ladder_point.sp"), id=f"p{k}", tr=_num(x["tr"]), rtr=_num(x["rtr"]),
                           rs=_num(x["r"] / sections), ls=_num(x["l"] / sections), cs=_num(x["c"] / sections),
                           cl=_num(x["cl"]), tstep=_num(TF / (4 * sections)), tstop=_num(stop_time(p))))
        expect[f"p{k}"] = ["td"]
    text = fill(template("line_ladder.sp"), sections=sections, ladder=ladder_text(sections),
                points="\n".join(blocks))
    return Deck(name=name, text=text, expect=expect)


def ltra_deck(points: list[Point], name: str) -> Deck:
    blocks, expect = [], {}
    for k, p in enumerate(points):
        x = physical(p)
        blocks.append(fill(template("line_ltra_point.sp"), id=f"p{k}", tr=_num(x["tr"]), rtr=_num(x["rtr"]),
                           rl=_num(x["r"]), ll=_num(x["l"]), cc=_num(x["c"]), cl=_num(x["cl"]),
                           tstep=_num(TF / LTRA_STEPS), tstop=_num(stop_time(p))))
        expect[f"p{k}"] = ["td"]
    text = fill(template("line_ltra.sp"), rel=_num(LTRA_REL), abs=_num(LTRA_ABS), points="\n".join(blocks))
    return Deck(name=name, text=text, expect=expect)


def _num(x: float) -> str:
    return f"{x:.12g}"
