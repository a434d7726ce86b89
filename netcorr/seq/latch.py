from __future__ import annotations

from pathlib import Path

from ..kit import Kit
from ..spice.run import Runner
from ..char.bench import Conditions
from .bench import GRID, Point, Wave, seq_deck
from .search import (CONSTRAINT_LOAD, CONSTRAINT_SLEWS, CONSTRAINT_STEP, MARGIN, RESOLUTION, SETTLE,
                     SIDE_SLEW, SearchError, bracket, centre, measures_between, ramp, searched_tables)
from .vectors import Case, Flop

KINDS = ("setup", "hold")


def latch_cases(f: Flop, edge: str, kind: str) -> list[Case]:
    """The cases of a setup or hold of the latch's data against the enable's fall, one a history
    of the enable: opened shortly before the closing edge, and open since the operating point.
    Setup: the data moves to its second level while the latch is open, and the closing edge must
    store it. Hold: the data moves after the closing edge, and the output must stay still."""
    if kind not in KINDS:
        raise SearchError(f"a latch constraint is setup or hold, not {kind!r}")
    if edge not in ("rise", "fall"):
        raise SearchError(f"an edge is rise or fall, not {edge!r}")
    (pin,) = f.data
    a, b = (0, 1) if edge == "rise" else (1, 0)
    stores = b if kind == "setup" else a
    return [Case(pin=pin, edge=edge, setting={pin: a}, before={pin: a}, state=a, stores=stores, after={pin: b},
                 quiet=kind == "hold", clocked=opened) for opened in (True, False)]


def latch_point(f: Flop, cond: Conditions, case: Case, kind: str, x: float, enable_slew: float, data_slew: float,
                pid: str) -> tuple[Point, dict]:
    """A try of the latch: the enable opens it with the data at the case's first level (or, unless
    the case is clocked, holds it open from the operating point), the data moves ``x`` before the
    enable's closing threshold (setup) or ``x`` after it (hold), and the enable opens it again later
    with the data at its second level, which moves the output whatever happened. A setup's delay
    runs from the data's threshold, as the output follows the data."""
    rc, rd, side = ramp(cond, enable_slew), ramp(cond, data_slew), ramp(cond, SIDE_SLEW)
    lo, hi = bracket(cond, enable_slew, data_slew)
    early = kind == "setup"
    lead = (hi if early else -lo) + rd
    trail = (-lo if early else hi) + rd
    pin = case.pin
    waves = {f.clock: Wave(0 if case.clocked else 1), pin: Wave(case.setting[pin])}
    enable = waves[f.clock]
    t1 = 20e-12 + max(rc, side)
    if case.clocked:
        enable.to(t1, 1, rc)
    settled = t1 + rc / 2 + SETTLE
    enable.to(settled + MARGIN + lead + rc / 2, 0, rc)
    t2 = enable.last.time
    closing = enable.last.start + (1.0 - cond.in_mid("fall")) * rc
    crossing = closing - x if early else closing + x
    waves[pin].to(centre(cond, crossing, case.levels[1], rd), case.levels[1], rd)
    # the later edge's start moves to the grid, so the window gets a grid step over RESOLUTION
    window_end = max(closing + trail + rd / 2 + MARGIN + SETTLE, t2 - rc / 2 + RESOLUTION + GRID)
    enable.to(window_end + rc / 2, 1, rc)
    t3 = enable.last.time
    # the output may follow the data before the closing edge, so its crossing is watched from the
    # open latch's settled output, the quiet window from the closing edge
    watch = t2 - rc / 2
    point = Point(pid=pid, waves=waves,
                  measures=measures_between(cond, case.moves_to, settled, settled, t3 - rc / 2, case.quiet,
                                            window_from=watch),
                  stop=t3 + SETTLE + rc, step=CONSTRAINT_STEP, load=CONSTRAINT_LOAD)
    return point, dict(x=x, reference_time=crossing, later=t3 - rc / 2, state=case.state, moves_to=case.moves_to,
                       quiet=case.quiet, window=(watch, t3 - rc / 2))


def _deck_of(kit: Kit, cond: Conditions, f: Flop, netlist: Path, about: str):
    def deck(points, name):
        return seq_deck(kit, cond, f.seq.cell, f.output, netlist, points, name, about)
    return deck


def constraint_jobs(kit: Kit, cond: Conditions, f: Flop, netlist: Path) -> tuple[object, list[tuple[dict, tuple]]]:
    """The deck builder and each table's fields and search job: setup and hold of the data against
    the enable's fall, per edge of the data."""
    deck_of = _deck_of(kit, cond, f, netlist, "latch constraint search")
    return deck_of, [
        (dict(pin=f.data[0], related=f.clock, related_edge="fall", kind=kind, edge=edge),
         (latch_cases(f, edge, kind), lambda n, row, kind=kind, edge=edge: _group_name(f, kind, edge, n, row, cond),
          lambda case, x, a, b, pid, kind=kind: latch_point(f, cond, case, kind, x, a, b, pid)))
        for kind in KINDS for edge in ("rise", "fall")]


def constraint_tables(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path,
                      related=CONSTRAINT_SLEWS, constrained=CONSTRAINT_SLEWS) -> list[dict]:
    """Setup and hold of the data against the enable's fall, per edge of the data, over enable
    transition x data transition."""
    deck_of, jobs = constraint_jobs(kit, cond, f, netlist)
    return searched_tables(runner, cond, deck_of, jobs, related, constrained,
                           f"latch constraints {f.seq.cell} {cond.corner}")


def _group_name(f: Flop, kind: str, edge: str, n: int, row: str, cond: Conditions) -> str:
    return f"latch_{kind}_{f.seq.cell}_{f.data[0]}_{edge}_{n}_{row}_{cond.corner}"
