from __future__ import annotations

import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..spice.run import Runner, SpiceError
from ..wires.ladder import LineLoad
from ..char import nldm
from ..char.bench import Conditions, cell_netlist, full_name, settled
from ..char.lineload import line_timing
from ..char.nldm import LOAD_AXIS, SLEW_AXIS, ArcTables
from ..char.pincap import PIN_LOAD, PIN_SLEW, PinCap, from_charges
from .search import (BRACKET, CHECK_SHARE, CONSTRAINT_SLEWS, MARGIN, SIDE_SLEW, Group, SearchError, bracket, centre,
                     clear_pulse_point, clock_pulse_point, constraint_point, least_pulse, outcome,
                     ramp, search, searched_tables)
from .bench import Measure, Point, Wave, seq_deck
from ..char.steps import next_tmax
from .vectors import Case, Flop, PulseCase, cases, flop, pulse_cases
from . import latch

CLOCK_QUANTITIES = ("d_rise", "d_fall", "s_rise", "s_fall")
CLEAR_QUANTITIES = ("d_fall", "s_fall")
SETUP_ROOM = 1.0e-9     # data settled this long before a clock edge that is not searched, s

# every table checks its grid point at these related and constrained transitions, and CI's
# sample simulates that point alone (architecture §15); a pulse width's point is the first
CHECKED_SLEWS = (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1])
CONSTRAINT_GRIDS = {"full": (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS),
                    "checked": ((CHECKED_SLEWS[0],), (CHECKED_SLEWS[1],), (CONSTRAINT_SLEWS[0],)),
                    "none": None}

PROBE_OHM = nldm.PROBE_OHM


@dataclass
class FlopTables:
    cell: str
    corner: str
    clock: str
    clear: str | None
    output: str
    settle_ohm: float
    arcs: list[ArcTables]
    constraints: list[dict] = field(default_factory=list)
    pulses: list[dict] = field(default_factory=list)
    pins: dict[str, dict] = field(default_factory=dict)     # pin -> PinCap fields
    checks: list[dict] = field(default_factory=list)
    kind: str = "ff"                                        # ff, latch or clock_gate

    def to_json(self) -> dict:
        data = dict(self.__dict__)
        data["arcs"] = [a.to_json() for a in self.arcs]
        return data


def _edge_measures(cond: Conditions, tag: str, edge: str, start: float, node: str = "out") -> list[Measure]:
    return [Measure(f"{tag}_mid", "when", node, start, cond.out_mid(edge), edge),
            Measure(f"{tag}_lo", "when", node, start, cond.slew_lo(edge), edge),
            Measure(f"{tag}_hi", "when", node, start, cond.slew_hi(edge), edge)]


def _step(cond: Conditions, full: float, settle_ohm: float, load: float) -> float:
    """A point's fixed largest step, for the decks that keep one (line loads, pin capacitances)."""
    # the output's 20-80 % time grows as ln 4 times its resistance times the load, from about 15 ps
    estimate = max(15e-12, math.log(4.0) * settle_ohm / nldm.SETTLE_TAUS * load)
    return next_tmax(min(full, estimate), min(full, estimate))


def clock_to_q_point(f: Flop, cond: Conditions, slew: float, load, settle_ohm: float, pid: str,
                     node: str = "out") -> tuple[Point, dict]:
    """The output rises after the second clock edge and falls after the third; the first sets it low."""
    rc, side = ramp(cond, slew), ramp(cond, SIDE_SLEW)
    total = load.total_c if isinstance(load, LineLoad) else load
    settle = 1.0e-9 + settle_ohm * total + rc
    if isinstance(load, LineLoad):
        settle = line_timing(cond, slew, load, settle_ohm)["tlow"] - line_timing(cond, slew, load, settle_ohm)["t2"]
    sides = f.following("D")
    waves = {f.clock: Wave(0), "D": Wave(0), **{p: Wave(v) for p, v in sides.items()}}
    clock, data = waves[f.clock], waves["D"]
    t = 20e-12 + max(rc, side)
    marks = {}
    for k, level in enumerate((0, 1, 0)):
        if k:
            data.to(t, level, side)
            t += side / 2 + SETUP_ROOM + rc
        clock.to(t, 1, rc)
        t = clock.last.time
        marks[k] = clock.last.start + cond.in_mid("rise") * rc
        high = max(settle, rc + MARGIN)
        clock.to(t + high, 0, rc)
        t += high + rc + side / 2 + MARGIN
    ms = [Measure("v_start", "find", node, marks[1] - rc)]
    ms += _edge_measures(cond, "r", "rise", marks[1] - rc, node)
    ms += [Measure("v_high", "find", node, marks[2] - rc)]
    ms += _edge_measures(cond, "f", "fall", marks[2] - rc, node)
    stop = t + settle
    ms += [Measure("v_low", "find", node, stop - 1e-12)]
    if isinstance(load, LineLoad):
        ms += [Measure("n_rise", "when", "out", marks[1] - rc, cond.out_mid("rise"), "rise"),
               Measure("n_fall", "when", "out", marks[2] - rc, cond.out_mid("fall"), "fall")]
    point = Point(pid=pid, waves=waves, measures=ms, stop=stop, step=_step(cond, rc, settle_ohm, total), load=load,
                  transitions=("r_hi - r_lo", "f_lo - f_hi"))
    return point, dict(rise_in=marks[1], fall_in=marks[2])


def clear_to_q_point(f: Flop, cond: Conditions, slew: float, load: float, settle_ohm: float, pid: str) -> tuple[Point, dict]:
    """The clock stores a 1; the clear then pulls the output low and lets go after it settles."""
    rr, side = ramp(cond, slew), ramp(cond, SIDE_SLEW)
    settle = 1.0e-9 + settle_ohm * load + rr
    off = f.inactive()[f.clear]
    waves = {f.clock: Wave(0), **{p: Wave(v) for p, v in f.following("D").items() if p != f.clear}, "D": Wave(1),
             f.clear: Wave(off)}
    t1 = 20e-12 + max(rr, side)
    high = max(settle, side + MARGIN)
    waves[f.clock].to(t1, 1, side).to(t1 + high, 0, side)
    waves[f.clear].to(centre(cond, t1 + high + side + MARGIN + rr, 1 - off, rr), 1 - off, rr)
    first = waves[f.clear].last.time
    mid = cond.in_mid("rise" if off == 0 else "fall")
    start = waves[f.clear].last.start + (mid if off == 0 else 1.0 - mid) * rr
    waves[f.clear].to(first + settle + rr, off, rr)
    stop = first + settle + 2 * rr + MARGIN
    ms = [Measure("v_high", "find", "out", start - rr)]
    ms += _edge_measures(cond, "f", "fall", start - rr)
    ms += [Measure("v_low", "find", "out", first + settle + rr / 2 - 1e-12)]
    point = Point(pid=pid, waves=waves, measures=ms, stop=stop, step=_step(cond, rr, settle_ohm, load), load=load,
                  transitions=("f_lo - f_hi",))
    return point, dict(fall_in=start)


def _deck_of(kit: Kit, cond: Conditions, f: Flop, netlist: Path, about: str, follow: bool = False):
    def deck(points, name):
        return seq_deck(kit, cond, f.seq.cell, f.output, netlist, points, name, about, follow)
    return deck


def _nldm_values(cond: Conditions, result: dict, meta: dict, quantities) -> dict:
    """Delays from the input's threshold; transitions between the slew thresholds, as tables give them."""
    out = {}
    if "d_rise" in quantities:
        out["d_rise"] = result["r_mid"] - meta["rise_in"]
        out["s_rise"] = cond.table_slew(result["r_hi"] - result["r_lo"])
    out["d_fall"] = result["f_mid"] - meta["fall_in"]
    out["s_fall"] = cond.table_slew(result["f_lo"] - result["f_hi"])
    return out


def row_deck(kit: Kit, cond: Conditions, f: Flop, netlist: Path, settle_ohm: float, arc: str, slew: float,
             loads: list[float], follow: bool = True):
    """One deck of an arc's row, the loads of one input transition from the least up, and each
    point's (slew, load, meta). Each point's largest step follows the previous point's output
    transitions, or without ``follow`` is its own fixed _step."""
    if arc not in ("clock", "clear"):
        raise ValueError(f"arc must be clock or clear, got {arc!r}")
    point_of = clock_to_q_point if arc == "clock" else clear_to_q_point
    built = [point_of(f, cond, slew, c, settle_ohm, f"p{k}") for k, c in enumerate(loads)]
    digest = hashlib.sha256(repr(loads).encode()).hexdigest()[:10]
    tag = f"s{slew * 1e12:.4g}ps_{len(loads)}loads_{digest}{'' if follow else '_fixed'}".replace(".", "p")
    deck = seq_deck(kit, cond, f.seq.cell, f.output, netlist, [p for p, _ in built],
                    f"nldm_{f.seq.cell}_{arc}_{cond.corner}_{tag}", f"{arc} to output", follow)
    return deck, [(slew, c, m) for c, (_, m) in zip(loads, built)]


def nldm_simulator(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path, settle_ohm: float,
                   arc: str):
    """A simulate(points) for nldm.characterise: a deck a row of one input transition, from the
    least load up, on the step rule."""
    if arc not in ("clock", "clear"):
        raise ValueError(f"arc must be clock or clear, got {arc!r}")
    quantities = CLOCK_QUANTITIES if arc == "clock" else CLEAR_QUANTITIES

    def simulate(points):
        rows: dict[float, list[float]] = {}
        for s, c in sorted(set(points)):
            rows.setdefault(s, []).append(c)
        # a row stays whole: a split row's every deck would start again at FIRST_TMAX, and on the
        # step rule dfrtp_4's row of 13 loads at 10 ps takes about 10 s of one core (make bench-char)
        built = [row_deck(kit, cond, f, netlist, settle_ohm, arc, s, row) for s, row in sorted(rows.items())]
        decks = [deck for deck, _ in built]
        out = {}
        for (deck, meta), res in zip(built, runner.run(decks, stage=f"nldm {f.seq.cell} {arc} {cond.corner}")):
            for k, (s, c, m) in enumerate(meta):
                r = res[f"p{k}"]
                high, low = r["v_high"], r["v_low"]
                if not settled(high, low, cond.vdd):
                    raise SpiceError(f"deck {deck.name}: point {(s, c)} did not settle (v_high {high:.4g} V, "
                                     f"v_low {low:.4g} V)")
                if arc == "clock" and r["v_start"] > 0.01 * cond.vdd:
                    raise SpiceError(f"deck {deck.name}: point {(s, c)} starts at {r['v_start']:.4g} V, not low")
                values = _nldm_values(cond, r, m, quantities)
                if not all(v > 0 for v in values.values()):
                    raise SpiceError(f"deck {deck.name}: point {(s, c)} has a quantity <= 0: {values}")
                out[(s, c)] = values
        return out

    return simulate, quantities


def probe_settle_ohm(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path) -> float:
    """SETTLE_TAUS times the output resistance, from one clock-to-output point at the largest load
    with a window long enough for any output here, at the buffers' probe step."""
    slew, load = SLEW_AXIS[0], LOAD_AXIS[-1]
    point, meta = clock_to_q_point(f, cond, slew, load, PROBE_OHM, "p0")
    point.step = nldm.PROBE_STEP
    deck = _deck_of(kit, cond, f, netlist, "settle probe")([point], f"probe_{f.seq.cell}_{cond.corner}")
    (res,) = runner.run([deck], stage=f"settle probe {f.seq.cell} {cond.corner}")
    r = _nldm_values(cond, res["p0"], meta, CLOCK_QUANTITIES)
    poles = {e: math.log((1 - cond.slew_lo(e)) / (1 - cond.slew_hi(e))) for e in ("rise", "fall")}
    ohm = max(r["s_rise"] * cond.header.slew_derate_from_library / poles["rise"],
              r["s_fall"] * cond.header.slew_derate_from_library / poles["fall"]) / load
    return nldm.SETTLE_TAUS * ohm


def recovery_cases(f: Flop) -> dict[str, list[Case]]:
    """Recovery and removal of the clear against the clock: the clear lets go of a cleared state
    with the data at the other level, before the edge (which must then store it) or after it
    (which must then leave the state cleared). Each twice: after a clock pulse under the clear,
    and with the clock idle since the clear came (the cell holds the data apart in the two)."""
    off = f.inactive()[f.clear]
    on = 1 - off
    data = {**f.following("D"), "D": 1}
    held = {**data, f.clear: on}
    edge = "rise" if off else "fall"
    after = {**data, f.clear: off}
    return {"recovery": [Case(pin=f.clear, edge=edge, setting=held, before=held, state=0, stores=1, after=after,
                              clocked=clocked) for clocked in (True, False)],
            "removal": [Case(pin=f.clear, edge=edge, setting=held, before=held, state=0, stores=0, after=after,
                             quiet=True, clocked=clocked) for clocked in (True, False)]}


def constraint_jobs(kit: Kit, cond: Conditions, f: Flop, netlist: Path) -> tuple[object, list[tuple[dict, tuple]]]:
    """The deck builder and each constraint table's fields and search job (its cases, its groups'
    names, its tries): setup and hold of every data pin, recovery and removal of the clear."""
    deck_of = _deck_of(kit, cond, f, netlist, "constraint search")
    jobs = []
    for pin in f.data:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                jobs.append((pin, kind, edge, cases(f, pin, edge, kind)))
    if f.clear:
        for kind, found in recovery_cases(f).items():
            jobs.append((f.clear, kind, found[0].edge, found))
    return deck_of, [
        (dict(pin=pin, related=f.clock, kind=kind, edge=edge),
         (found,
          lambda n, row, pin=pin, kind=kind, edge=edge: f"{kind}_{f.seq.cell}_{pin}_{edge}_{n}_{row}_{cond.corner}",
          lambda case, x, a, b, pid, kind=kind: constraint_point(f, cond, case, kind, x, a, b, pid)))
        for pin, kind, edge, found in jobs]


def constraint_tables(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path,
                      related=CONSTRAINT_SLEWS, constrained=CONSTRAINT_SLEWS) -> list[dict]:
    """Setup and hold of every data pin, recovery and removal of the clear, per edge of the
    constrained pin, over clock transition x that pin's transition; each value the largest over
    the pin's cases. Every case's search runs beside the others."""
    deck_of, jobs = constraint_jobs(kit, cond, f, netlist)
    return searched_tables(runner, cond, deck_of, jobs, related, constrained, f"constraints {f.seq.cell} {cond.corner}")


def pulse_tables(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path,
                 slews=CONSTRAINT_SLEWS) -> list[dict]:
    """The least high and low pulse of the clock, the largest over every vector that moves the
    state, and the least active pulse of the clear, over that pin's transition. A latch has its
    enable's high pulse alone: with the data still, a low pulse changes nothing."""
    deck_of = _deck_of(kit, cond, f, netlist, "pulse width search")
    jobs = pulse_jobs(f)
    keys = list(range(len(slews)))

    def judge(meta, result, reference):
        return outcome(cond, meta, result, reference)

    groups = []
    for pin, level, job_cases in jobs:
        least = {k: least_pulse(cond, ramp(cond, slews[k]), bool(level)) for k in keys}
        for n, case in enumerate(job_cases):
            def point_of(key, x, pid, pin=pin, level=level, case=case):
                return pulse_point(f, cond, pin, level, case, x, slews[key], pid)

            name = f"pulse_{f.seq.cell}_{pin}_{'high' if level else 'low'}" + (f"_{n}" if case else "")
            groups.append(Group(f"{name}_{cond.corner}", keys, point_of, judge, deck_of,
                                {k: (least[k], least[k] + BRACKET + least[k]) for k in keys}, least))
    found = search(runner, groups, f"pulse widths {f.seq.cell} {cond.corner}")
    out, at = [], 0
    for pin, level, job_cases in jobs:
        mine = groups[at:at + len(job_cases)]
        at += len(job_cases)
        out.append(dict(pin=pin, level=level, slews=list(slews), cases=len(job_cases),
                        values=[max(found[g.name][k]["value"] for g in mine) for k in keys],
                        rounds=max(r["rounds"] for g in mine for r in found[g.name].values())))
    return out


def pulse_point(f: Flop, cond: Conditions, pin: str, level: int, case: PulseCase | None, x: float, slew: float,
                pid: str) -> tuple[Point, dict]:
    if pin == f.clock:
        return clock_pulse_point(f, cond, level, x, slew, pid, case)
    return clear_pulse_point(f, cond, x, slew, pid)


def pulse_jobs(f: Flop) -> list[tuple[str, int, list]]:
    """Each pulse table's pin, level and cases, in the order pulse_tables writes them."""
    found_cases = pulse_cases(f)
    jobs = [(f.clock, level, found_cases) for level in ((1,) if f.seq.kind == "latch" else (1, 0))]
    if f.clear:
        jobs.append((f.clear, 1 - f.inactive()[f.clear], [None]))
    return jobs


def pulse_check_decks(cond: Conditions, deck_of, cell: str, table: dict, builders: list) -> tuple[list, list, dict]:
    """A pulse table's second simulation at its first transition, a deck a case: the passing end
    for the reference, the value plus CHECK_SHARE of it and the value less that. ``builders``
    are the cases' (x, slew, pid) -> (Point, meta)."""
    slew, value = table["slews"][0], table["values"][0]
    step = CHECK_SHARE * abs(value)
    least = least_pulse(cond, ramp(cond, slew), bool(table["level"]))
    if value - step < least:
        raise SearchError(f"{cell} {table['pin']}: a pulse of {value * 1e12:.4g} ps less {100 * CHECK_SHARE:g} % is "
                          f"narrower than the least shape, {least * 1e12:.4g} ps, and cannot be checked")
    kind = f"{'high' if table['level'] else 'low'} pulse"
    name = f"check_pulse_{full_name(cell)}_{table['pin']}_{'high' if table['level'] else 'low'}_{cond.corner}"
    decks, metas = [], []
    for n, build in enumerate(builders):
        built = [build(x, slew, pid) for x, pid in ((least + BRACKET + least, "reference"), (value + step, "above"),
                                                    (value - step, "below"))]
        decks.append(deck_of([p for p, _ in built], f"{name}_{n}"))
        metas.append([m for _, m in built])
    out = dict(name=name, pin=table["pin"], kind=kind, edge="-", related_slew=slew, constrained_slew=slew,
               value=value, step=step, cases=[])
    return decks, metas, out


def pulse_checks(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path, pulses: list[dict]) -> list[dict]:
    """Each pulse-width table checked again at its first transition: every case works at the value
    plus CHECK_SHARE of it, and one fails at the value less that."""
    deck_of = _deck_of(kit, cond, f, netlist, "pulse width check")
    planned = []
    for table, (pin, level, job_cases) in zip(pulses, pulse_jobs(f), strict=True):
        builders = [lambda x, slew, pid, pin=pin, level=level, case=case: pulse_point(f, cond, pin, level, case, x,
                                                                                    slew, pid)
                    for case in job_cases]
        planned.append(pulse_check_decks(cond, deck_of, f.seq.cell, table, builders))
    return run_checks(runner, cond, planned, f"pulse width checks {f.seq.cell} {cond.corner}")


def run_checks(runner: Runner, cond: Conditions, planned: list, stage: str) -> list[dict]:
    """Every planned second simulation side by side, each judged by judge_check."""
    results = runner.run([d for decks, _, _ in planned for d in decks], stage=stage)
    out, at = [], 0
    for decks, metas, record in planned:
        out.append(judge_check(cond, metas, results[at:at + len(decks)], record))
        at += len(decks)
    return out


def pin_point(f: Flop, cond: Conditions, pin: str, pid: str) -> Point:
    """The pin rises and falls once with the others still; a clock pin stores the data it already
    holds, so the output stays."""
    full, side = ramp(cond, PIN_SLEW), ramp(cond, SIDE_SLEW)
    sides = f.following("D")
    waves = {f.clock: Wave(0), **{p: Wave(v) for p, v in sides.items()}, "D": Wave(0)}
    t = 20e-12 + max(full, side)
    if pin != f.clock:
        waves[f.clock].to(t, 1, side).to(t + 0.6e-9, 0, side)
        t += 0.6e-9 + side + MARGIN
    else:
        waves[f.clock].to(t, 1, full).to(t + 0.6e-9, 0, full)
        t += 0.6e-9 + full + MARGIN
    wave = waves[pin]
    first = 1 - (wave.edges[-1].level if wave.edges else wave.start)
    settle = 2.0e-9
    a = t + full / 2
    wave.to(a, first, full)
    one = wave.last.start
    wave.to(a + settle, 1 - first, full)
    two = wave.last.start
    stop = two + settle + full
    rise_at, fall_at = (one, two) if first else (two, one)
    ms = [Measure("q_rise", "integ", pin.lower(), rise_at, stop=rise_at + settle),
          Measure("q_fall", "integ", pin.lower(), fall_at, stop=fall_at + settle)]
    return Point(pid=pid, waves=waves, measures=ms, stop=stop, step=_step(cond, full, 1.0, 0.0), load=PIN_LOAD)


def pin_capacitances(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path) -> dict[str, PinCap]:
    deck_of = _deck_of(kit, cond, f, netlist, "pin capacitance")
    pins = list(f.seq.inputs)
    decks = [deck_of([pin_point(f, cond, pin, "p0")], f"pincap_{f.seq.cell}_{pin}_{cond.corner}") for pin in pins]
    out = {}
    for pin, res in zip(pins, runner.run(decks, stage=f"pin capacitance {f.seq.cell} {cond.corner}")):
        r = res["p0"]
        out[pin] = from_charges(f.seq.cell, pin, cond.corner, cond.vdd, r["q_rise"], r["q_fall"])
    return out


def check_decks(kit: Kit, cond: Conditions, f: Flop, netlist: Path, table: dict) -> tuple[list, list, dict]:
    """The decks of a table's second simulation, one a case, with what judging them needs."""
    kind = table["kind"]
    if f.seq.kind == "latch":
        return constraint_check_decks(cond, _deck_of(kit, cond, f, netlist, "latch constraint check"),
                                      f"check_latch_{kind}_{f.seq.cell}_{table['pin']}_{table['edge']}_{cond.corner}",
                                      table, latch.latch_cases(f, table["edge"], kind),
                                      lambda case, x, a, b, pid: latch.latch_point(f, cond, case, kind, x, a, b, pid))
    found = cases(f, table["pin"], table["edge"], kind) if kind in ("setup", "hold") else recovery_cases(f)[kind]
    return constraint_check_decks(cond, _deck_of(kit, cond, f, netlist, "constraint check"),
                                  f"check_{kind}_{f.seq.cell}_{table['pin']}_{table['edge']}_{cond.corner}",
                                  table, found, lambda case, x, a, b, pid: constraint_point(f, cond, case, kind, x, a,
                                                                                            b, pid))


def constraint_check_decks(cond: Conditions, deck_of, name: str, table: dict, found: list, point) -> tuple[list, list,
                                                                                                              dict]:
    """A table's second simulation at its checked grid point, a deck a case: the passing end for
    the reference, the value plus CHECK_SHARE of it and the value less that. ``point`` is
    (case, x, related transition, constrained transition, pid) -> (Point, meta)."""
    i, j = checked_point(table)
    value = table["values"][i][j]
    step = CHECK_SHARE * abs(value)
    slews = (table["related_slews"][i], table["constrained_slews"][j])
    decks, metas = [], []
    for n, case in enumerate(found):
        built = [point(case, x, *slews, pid) for x, pid in ((bracket(cond, *slews)[1], "reference"),
                                                            (value + step, "above"), (value - step, "below"))]
        decks.append(deck_of([p for p, _ in built], f"{name}_{n}"))
        metas.append([m for _, m in built])
    out = dict(name=name, pin=table["pin"], kind=table["kind"], edge=table["edge"], related_slew=slews[0],
               constrained_slew=slews[1], value=value, step=step, cases=[])
    return decks, metas, out


def checked_point(table: dict) -> tuple[int, int]:
    """The indices of the table's checked grid point, CHECKED_SLEWS; a table without it fails."""
    try:
        return (table["related_slews"].index(CHECKED_SLEWS[0]), table["constrained_slews"].index(CHECKED_SLEWS[1]))
    except ValueError:
        raise SearchError(f"{table['kind']} of {table['pin']} {table['edge']}: no grid point at the checked "
                          f"transitions {CHECKED_SLEWS[0] * 1e12:g} ps and {CHECKED_SLEWS[1] * 1e12:g} ps") from None


def judge_check(cond: Conditions, metas: list, results: list[dict], out: dict) -> dict:
    """Every case must hold above the value and one must break below it."""
    out = dict(out, cases=[])
    for res, (ref_meta, above_meta, below_meta) in zip(results, metas, strict=True):
        reference = outcome(cond, ref_meta, res["reference"], None).delay
        held = outcome(cond, above_meta, res["above"], reference)
        broke = outcome(cond, below_meta, res["below"], reference)
        out["cases"].append(dict(held=held.passed, broke=not broke.passed, delay_held=held.delay,
                                 delay_broke=broke.delay, reference=reference, excursion_held=held.excursion,
                                 excursion_broke=broke.excursion))
    if not all(c["held"] for c in out["cases"]) or not any(c["broke"] for c in out["cases"]):
        raise SearchError(f"{out['name']}: the second simulation disagrees with the search at "
                          f"{out['value'] * 1e12:.4g} ps: {out['cases']}")
    return out


def second_simulations(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path,
                       tables: list[dict]) -> list[dict]:
    """Each table checked again at its checked grid point: the cell holds at the value plus
    CHECK_SHARE of it in every case, and fails at the value less that in a case. Every table's
    decks run side by side."""
    planned = [check_decks(kit, cond, f, netlist, t) for t in tables]
    return run_checks(runner, cond, planned, f"constraint checks {f.seq.cell} {cond.corner}")


def flop_arcs(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path = Path("build"),
              slews=SLEW_AXIS, loads=LOAD_AXIS) -> tuple[float, list[ArcTables]]:
    """The settle resistance, and the tables of the clock's arc to the output, of the clear's
    and of an open latch's data."""
    f = flop(kit.sequential(cond.corner, cell))
    netlist = cell_netlist(kit, cond, cell, build)
    settle_ohm = probe_settle_ohm(runner, kit, cond, f, netlist)
    arcs = []
    clock_sim, clock_q = nldm_simulator(runner, kit, cond, f, netlist, settle_ohm, "clock")
    arcs.append(nldm.characterise(runner, kit, cond, cell, f.clock, f.output, build, slews, loads,
                                  bench=(settle_ohm, clock_sim), quantities=clock_q))
    if f.seq.kind == "latch":
        # the open latch's data arc, on the buffers' bench with the enable held high
        arcs.append(nldm.characterise(runner, kit, cond, cell, f.data[0], f.output, build, slews, loads))
    if f.clear:
        clear_sim, clear_q = nldm_simulator(runner, kit, cond, f, netlist, settle_ohm, "clear")
        arcs.append(nldm.characterise(runner, kit, cond, cell, f.clear, f.output, build, slews, loads,
                                      bench=(settle_ohm, clear_sim), quantities=clear_q))
    return settle_ohm, arcs


def characterise_flop(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path = Path("build"),
                      slews=SLEW_AXIS, loads=LOAD_AXIS, constraints: str = "full") -> FlopTables:
    """The flop's tables; ``constraints`` is "full" (every grid point), "checked" (each
    constraint and pulse-width table at its checked grid point alone, CI's sample) or "none"."""
    if constraints not in CONSTRAINT_GRIDS:
        raise ValueError(f"constraints must be one of {', '.join(CONSTRAINT_GRIDS)}, got {constraints!r}")
    f = flop(kit.sequential(cond.corner, cell))
    netlist = cell_netlist(kit, cond, cell, build)
    settle_ohm, arcs = flop_arcs(runner, kit, cond, cell, build, slews, loads)
    grid = CONSTRAINT_GRIDS[constraints]
    tables, checks, pulses = [], [], []
    if grid is not None:
        related, constrained, pulse = grid
        searched = latch.constraint_tables if f.seq.kind == "latch" else constraint_tables
        tables = searched(runner, kit, cond, f, netlist, related, constrained)
        checks = second_simulations(runner, kit, cond, f, netlist, tables)
        pulses = pulse_tables(runner, kit, cond, f, netlist, pulse)
        checks += pulse_checks(runner, kit, cond, f, netlist, pulses)
    pins = pin_capacitances(runner, kit, cond, f, netlist)
    return FlopTables(cell=full_name(cell), corner=cond.corner, clock=f.clock, clear=f.clear, output=f.output,
                      settle_ohm=settle_ohm, arcs=arcs, constraints=tables, pulses=pulses,
                      pins={p: dict(rise_f=c.rise_f, fall_f=c.fall_f) for p, c in pins.items()}, checks=checks,
                      kind=f.seq.kind)


def save(tables: FlopTables, path: Path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(tables.to_json(), indent=1, sort_keys=True))


def load(path: Path) -> FlopTables:
    data = json.loads(Path(path).read_text())
    data["arcs"] = [ArcTables(**a) for a in data["arcs"]]
    return FlopTables(**data)


def line_loads(runner: Runner, kit: Kit, cond: Conditions, f: Flop, netlist: Path, slews: list[float],
               loads: list[LineLoad], settle_ohm: float, tag: str) -> dict[tuple[float, str], dict]:
    """The clock-to-output arc into each line load at each clock transition, far end and pin,
    a deck a clock transition, from the least total C up on the step rule."""
    names = [x.name for x in loads]
    if len(set(names)) != len(names):
        raise SpiceError("two line loads share a name")
    loads = sorted(loads, key=lambda x: x.total_c)
    deck_of = _deck_of(kit, cond, f, netlist, "clock to output into line loads", follow=True)
    decks, metas = [], []
    for n, s in enumerate(sorted(slews)):
        built = [clock_to_q_point(f, cond, s, x, settle_ohm, f"p{k}", node="far") for k, x in enumerate(loads)]
        decks.append(deck_of([p for p, _ in built], f"{tag}_{f.seq.cell}_{cond.corner}_s{n}"))
        metas.append([(s, x, meta) for x, (_, meta) in zip(loads, built)])
    out = {}
    for deck, meta, res in zip(decks, metas, runner.run(decks, stage=f"{tag} {f.seq.cell} {cond.corner}")):
        for k, (s, x, m) in enumerate(meta):
            r = res[f"p{k}"]
            if not settled(r["v_high"], r["v_low"], cond.vdd):
                raise SpiceError(f"deck {deck.name}: {x.name} at {s * 1e12:g} ps did not settle")
            values = _nldm_values(cond, r, m, CLOCK_QUANTITIES)
            values["near_rise"] = r["n_rise"] - m["rise_in"]
            values["near_fall"] = r["n_fall"] - m["fall_in"]
            out[(s, x.name)] = values
    return out
