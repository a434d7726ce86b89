from __future__ import annotations

import math
from pathlib import Path

from ..kit import ClockGate, Kit
from ..spice.run import Runner
from ..char import nldm, pincap
from ..char.bench import Conditions, cell_netlist, full_name
from ..char.nldm import LOAD_AXIS, SLEW_AXIS
from ..char.pincap import PIN_SLEW, from_charges
from .bench import Measure, Point, Wave, seq_deck
from .search import (BRACKET, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, CONSTRAINT_STEP, MARGIN, RESOLUTION,
                     SETTLE, SIDE_SLEW, STORE, Group, SearchError, bracket, centre, least_pulse,
                     measures_between, outcome, pulse_width, ramp, search, searched_tables)
from .tables import CONSTRAINT_GRIDS, FlopTables, constraint_check_decks, pulse_check_decks, run_checks

KINDS = ("setup", "hold")
PERIOD = 7e-9       # the running clock's least period, s


def gate_case(kind: str, edge: str, running: bool = False) -> dict:
    """A gating check's case: the enable's first and second level, whether the clock's rising
    edge must pass a pulse (the level it takes is 1) or leave the output still, and the clock's
    history: idle low from the operating point, or running (one pulse a period before the measured
    rise, with the enable at its other level)."""
    if kind not in KINDS:
        raise SearchError(f"a gating check is setup or hold, not {kind!r}")
    if edge not in ("rise", "fall"):
        raise SearchError(f"an edge is rise or fall, not {edge!r}")
    first, second = (0, 1) if edge == "rise" else (1, 0)
    takes = second if kind == "setup" else first
    return dict(kind=kind, edge=edge, first=first, second=second, takes=takes, quiet=takes == 0, running=running)


def gate_cases(kind: str, edge: str) -> list[dict]:
    """A gating check's cases: the clock idle, then running."""
    return [gate_case(kind, edge, running) for running in (False, True)]


def _after_pulse(g: ClockGate, cond: Conditions, waves: dict, clock_ramp: float, free_from: float) -> float:
    """The enable high once the clock has fallen, then a later clock edge that passes a pulse
    whatever happened; returns the stop time."""
    side = ramp(cond, SIDE_SLEW)
    waves[g.enable].to(free_from + side / 2 + MARGIN, 1, side)
    waves[g.clock].to(free_from + side + MARGIN + STORE + clock_ramp / 2, 1, clock_ramp)
    return waves[g.clock].last.time + SETTLE + clock_ramp


def gating_point(g: ClockGate, cond: Conditions, case: dict, x: float, clock_slew: float, enable_slew: float,
                 pid: str) -> tuple[Point, dict]:
    """A try of a gating check: the enable moves ``x`` before the clock's rising threshold (setup)
    or ``x`` after it (hold). The clock is low from the start, so the latch is open and the
    DC solution holds its first level; where the case's clock runs, it pulses once with the
    enable at its other level, which then moves to its first while the clock is low, and the
    measured rise comes at least a period after the pulse's. A passed pulse must come within the
    push-out and last the high phase; a still output must stay within QUIET_LIMIT through the high
    phase and the fall, which last RESOLUTION at least."""
    rc, enable_ramp = ramp(cond, clock_slew), ramp(cond, enable_slew)
    lo, hi = bracket(cond, clock_slew, enable_slew)
    early = case["kind"] == "setup"
    lead = (hi if early else -lo) + enable_ramp
    trail = (-lo if early else hi) + enable_ramp
    running = case["running"]
    waves = {g.clock: Wave(0), g.enable: Wave(1 - case["first"] if running else case["first"])}
    clock = waves[g.clock]
    free = 20e-12
    earliest = 0.0

    # running clock
    if running:
        side = ramp(cond, SIDE_SLEW)
        first_rise = 20e-12 + max(rc, side)
        clock.to(first_rise, 1, rc)
        clock.to(first_rise + max(SETTLE, rc + MARGIN), 0, rc)
        waves[g.enable].to(clock.last.end + side / 2 + MARGIN, case["first"], side)
        free = waves[g.enable].last.end
        earliest = first_rise + PERIOD

    clock.to(max(free + MARGIN + lead + rc / 2, earliest), 1, rc)
    t2 = clock.last.time
    rising = clock.last.start + cond.in_mid("rise") * rc
    crossing = rising - x if early else rising + x
    waves[g.enable].to(centre(cond, crossing, case["second"], enable_ramp), case["second"], enable_ramp)
    high = max(RESOLUTION, trail + enable_ramp / 2 + MARGIN + SETTLE)
    clock.to(t2 + high, 0, rc)
    fall_start = clock.last.start
    window_end = clock.last.end + SETTLE
    watch = t2 - rc / 2
    later = window_end if case["quiet"] else fall_start
    stop = _after_pulse(g, cond, waves, rc, window_end)
    point = Point(pid=pid, waves=waves, measures=measures_between(cond, 1, watch, watch, later, case["quiet"]),
                  stop=stop, step=CONSTRAINT_STEP, load=CONSTRAINT_LOAD)
    return point, dict(x=x, reference_time=rising, later=later, state=0, rest=0, moves_to=1, quiet=case["quiet"],
                       window=(watch, window_end))


def pulse_point(g: ClockGate, cond: Conditions, x: float, clock_slew: float, stored: int, pid: str) -> tuple[Point, dict]:
    """A low clock pulse, ``x`` between its thresholds: the latch, closed on ``stored``, opens for
    the pulse with the enable at the other level, and the rising edge after it must pass a pulse
    (the latch took a 1) or leave the output still (it took a 0)."""
    rc, side = ramp(cond, clock_slew), ramp(cond, SIDE_SLEW)
    width = pulse_width(cond, x, rc, high=False)
    waves = {g.clock: Wave(0), g.enable: Wave(stored)}
    clock = waves[g.clock]
    clock.to(20e-12 + max(rc, side), 1, rc)
    settled = clock.last.end + SETTLE
    waves[g.enable].to(settled + side / 2, 1 - stored, side)
    t2 = settled + side + MARGIN + STORE + width + rc
    clock.to(t2 - width, 0, rc)
    before_at = clock.last.start - 1e-12
    clock.to(t2, 1, rc)
    t2 = clock.last.time
    rising = clock.last.start + cond.in_mid("rise") * rc
    quiet = stored == 1
    high = max(RESOLUTION, SETTLE, rc + MARGIN)
    clock.to(t2 + high, 0, rc)
    fall_start = clock.last.start
    window_end = clock.last.end + SETTLE
    watch = t2 - rc / 2
    later = window_end if quiet else fall_start
    stop = _after_pulse(g, cond, waves, rc, window_end)
    point = Point(pid=pid, waves=waves, measures=measures_between(cond, 1, before_at, watch, later, quiet),
                  stop=stop, step=CONSTRAINT_STEP, load=CONSTRAINT_LOAD)
    return point, dict(x=x, reference_time=rising, later=later, state=stored, rest=0, moves_to=1, quiet=quiet,
                       window=(watch, window_end))


def _deck_of(kit: Kit, cond: Conditions, g: ClockGate, netlist: Path, about: str):
    def deck(points, name):
        return seq_deck(kit, cond, g.cell, g.output, netlist, points, name, about)
    return deck


def _judge(cond: Conditions):
    def judge(meta, result, reference):
        return outcome(cond, meta, result, reference)
    return judge


def constraint_jobs(kit: Kit, cond: Conditions, g: ClockGate, netlist: Path) -> tuple[object, list[tuple[dict, tuple]]]:
    """The deck builder and each table's fields and search job: setup and hold of the enable
    against the clock's rise, per edge of the enable, with the clock idle and running."""
    deck_of = _deck_of(kit, cond, g, netlist, "gating check search")
    return deck_of, [
        (dict(pin=g.enable, related=g.clock, related_edge="rise", kind=kind, edge=edge),
         (gate_cases(kind, edge), lambda n, row, kind=kind, edge=edge: _group_name(g, kind, edge, n, row, cond),
          lambda case, x, a, b, pid: gating_point(g, cond, case, x, a, b, pid)))
        for kind in KINDS for edge in ("rise", "fall")]


def constraint_tables(runner: Runner, kit: Kit, cond: Conditions, g: ClockGate, netlist: Path,
                      related=CONSTRAINT_SLEWS, constrained=CONSTRAINT_SLEWS) -> list[dict]:
    """Setup and hold of the enable against the clock's rise, per edge of the enable, over clock
    transition x enable transition."""
    deck_of, jobs = constraint_jobs(kit, cond, g, netlist)
    return searched_tables(runner, cond, deck_of, jobs, related, constrained, f"gating checks {g.cell} {cond.corner}")


def _group_name(g: ClockGate, kind: str, edge: str, n: int, row: str, cond: Conditions) -> str:
    return f"gating_{kind}_{g.cell}_{g.enable}_{edge}_{n}_{row}_{cond.corner}"


def pulse_tables(runner: Runner, kit: Kit, cond: Conditions, g: ClockGate, netlist: Path,
                 slews=CONSTRAINT_SLEWS) -> list[dict]:
    """The least low pulse of the clock, the larger of the two ways the latch can change in it."""
    deck_of = _deck_of(kit, cond, g, netlist, "pulse width search")
    keys = list(range(len(slews)))
    least = {k: least_pulse(cond, ramp(cond, slews[k]), False) for k in keys}
    groups = []
    for stored in (0, 1):
        def point_of(key, x, pid, stored=stored):
            return pulse_point(g, cond, x, slews[key], stored, pid)
        groups.append(Group(f"pulse_{g.cell}_{g.clock}_low_{stored}_{cond.corner}", keys, point_of, _judge(cond),
                            deck_of, {k: (least[k], least[k] + BRACKET + least[k]) for k in keys}, least))
    found = search(runner, groups, f"pulse widths {g.cell} {cond.corner}")
    return [dict(pin=g.clock, level=0, slews=list(slews), cases=len(groups),
                 values=[max(found[gr.name][k]["value"] for gr in groups) for k in keys],
                 rounds=max(r["rounds"] for gr in groups for r in found[gr.name].values()))]


def enable_pin_point(g: ClockGate, cond: Conditions, pid: str) -> Point:
    """The enable rises and falls once with the clock low: the latch follows it and the output
    stays low."""
    full = ramp(cond, PIN_SLEW)
    waves = {g.clock: Wave(0), g.enable: Wave(0)}
    settle = 2.0e-9
    a = 20e-12 + full + MARGIN
    waves[g.enable].to(a, 1, full)
    one = waves[g.enable].last.start
    waves[g.enable].to(a + settle, 0, full)
    two = waves[g.enable].last.start
    ms = [Measure("q_rise", "integ", g.enable.lower(), one, stop=one + settle),
          Measure("q_fall", "integ", g.enable.lower(), two, stop=two + settle)]
    return Point(pid=pid, waves=waves, measures=ms, stop=two + settle + full, step=CONSTRAINT_STEP,
                 load=pincap.PIN_LOAD)


def pin_capacitances(runner: Runner, kit: Kit, cond: Conditions, g: ClockGate, netlist: Path) -> dict[str, dict]:
    """The clock's from the buffers' bench (the enable held high), the enable's with the clock low."""
    clock = pincap.characterise(runner, kit, cond, g.cell, g.clock, g.output)
    deck = _deck_of(kit, cond, g, netlist, "pin capacitance")([enable_pin_point(g, cond, "p0")],
                                                             f"pincap_{full_name(g.cell)}_{g.enable}_{cond.corner}")
    (res,) = runner.run([deck], stage=f"pin capacitance {g.cell} {cond.corner}")
    enable = from_charges(g.cell, g.enable, cond.corner, cond.vdd, res["p0"]["q_rise"], res["p0"]["q_fall"])
    return {g.clock: dict(rise_f=clock.rise_f, fall_f=clock.fall_f),
            g.enable: dict(rise_f=enable.rise_f, fall_f=enable.fall_f)}


def check_decks(kit: Kit, cond: Conditions, g: ClockGate, netlist: Path, table: dict):
    """A gating table's second simulation at its checked grid point."""
    return constraint_check_decks(cond, _deck_of(kit, cond, g, netlist, "gating check"),
                                  f"check_gating_{table['kind']}_{full_name(g.cell)}_{table['edge']}_{cond.corner}",
                                  table, gate_cases(table["kind"], table["edge"]),
                                  lambda case, x, a, b, pid: gating_point(g, cond, case, x, a, b, pid))


def second_simulations(runner: Runner, kit: Kit, cond: Conditions, g: ClockGate, netlist: Path,
                       tables: list[dict], pulses: list[dict]) -> list[dict]:
    """Each gating table at its checked grid point, and the pulse table at its first transition."""
    planned = [check_decks(kit, cond, g, netlist, t) for t in tables]
    deck_of = _deck_of(kit, cond, g, netlist, "pulse width check")
    for table in pulses:
        builders = [lambda x, slew, pid, stored=stored: pulse_point(g, cond, x, slew, stored, pid) for stored in (0, 1)]
        planned.append(pulse_check_decks(cond, deck_of, g.cell, table, builders))
    return run_checks(runner, cond, planned, f"gating checks {g.cell} {cond.corner}")


def characterise_gate(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path = Path("build"),
                      slews=SLEW_AXIS, loads=LOAD_AXIS, constraints: str = "full") -> FlopTables:
    """The clock gate's tables: the clock's arc to the gated output with the enable held high,
    pin capacitances, and, unless ``constraints`` is "none", the gating checks and the clock's
    least low pulse."""
    if constraints not in CONSTRAINT_GRIDS:
        raise ValueError(f"constraints must be one of {', '.join(CONSTRAINT_GRIDS)}, got {constraints!r}")
    g = kit.clock_gate(cond.corner, cell)
    netlist = cell_netlist(kit, cond, cell, build)
    arc = nldm.characterise(runner, kit, cond, cell, g.clock, g.output, build, slews, loads)
    grid = CONSTRAINT_GRIDS[constraints]
    tables, checks, pulses = [], [], []
    if grid is not None:
        related, constrained, pulse = grid
        tables = constraint_tables(runner, kit, cond, g, netlist, related, constrained)
        pulses = pulse_tables(runner, kit, cond, g, netlist, pulse)
        checks = second_simulations(runner, kit, cond, g, netlist, tables, pulses)
    pins = pin_capacitances(runner, kit, cond, g, netlist)
    if not all(math.isfinite(v) for t in tables for row in t["values"] for v in row):
        raise SearchError(f"{cell} at {cond.corner}: a gating table has no value")
    return FlopTables(cell=full_name(cell), corner=cond.corner, clock=g.clock, clear=None, output=g.output,
                      settle_ohm=arc.settle_ohm, arcs=[arc], constraints=tables, pulses=pulses, pins=pins,
                      checks=checks, kind="clock_gate")
