from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ..char import lineload, nldm, pincap
from ..char.bench import Conditions, cell_netlist
from ..kit import Kit, full_name
from ..seq import gate, tables as seq_tables
from ..seq.vectors import flop
from ..spice.run import Runner
from . import checks, joint, output, resistance
from .ceff import CeffError, far_end

# the cells whose far-end transitions on the fresh lines must lie on the slew axis at both corners
# (design review D3-5): CI's sample, the paths' repeaters and launch flop
ESTIMATED_CELLS = ("buf_8", "clkbuf_8", "dfrtp_4")

# the cells on whose training loads the rule for R was fixed (reports/driver_rule.md)
RULE_CELLS = ("buf_1", "buf_2", "buf_4", "buf_6", "buf_8", "buf_12", "buf_16",
              "clkbuf_1", "clkbuf_2", "clkbuf_4", "clkbuf_8", "clkbuf_16", "dfrtp_4", "sdfxtp_1", "edfxtp_1")

@dataclass
class Done:
    """A cell characterised: its driving arc, pin, check slews, line-load results and, for a flop,
    its tables."""
    arc: nldm.ArcTables
    pin: pincap.PinCap
    slews: list
    fit_lines: list
    fitted: dict
    unseen: list
    measured: dict
    tables: object = None


def buffer_lines(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path, wires, every: bool,
                 check_slews: str | None):
    """A buffer in full: its tables, pin capacitance, the fit lines at the grid's check slews and the
    unseen lines at every check slew (none without ``check_slews``, the rule's training study)."""
    arc = nldm.characterise(runner, kit, cond, cell, build=build)
    pin = pincap.characterise(runner, kit, cond, cell, build=build)
    return _arc_lines(runner, kit, cond, arc, pin, build, wires, every, check_slews)


def _arc_lines(runner: Runner, kit: Kit, cond: Conditions, arc, pin, build: Path, wires, every: bool,
               check_slews: str | None, tables=None) -> "Done":
    """An arc on the buffers' line benches: the fit lines at the grid's check slews, and the
    unseen lines, which end in a copy of its input pin, at every check slew."""
    netlist = cell_netlist(kit, cond, arc.cell, build)
    slews = checks.check_slews(arc.slews, every)
    grid = [s for s, on in slews if on]
    fit_lines = checks.fit_loads(wires)
    fitted = lineload.simulate(runner, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist, grid, fit_lines,
                               arc.settle_ohm)
    unseen, measured = [], {}
    if check_slews:
        unseen = checks.unseen_loads(wires, pin.mean_f, every)
        measured = lineload.simulate_points(runner, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist,
                                            [s for s, _ in slews], unseen, arc.settle_ohm, f"unseen_{check_slews}")
    return Done(arc=arc, pin=pin, slews=slews, fit_lines=fit_lines, fitted=fitted, unseen=unseen,
                 measured=measured, tables=tables)


def flop_lines(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path, wires, every: bool,
               check_slews: str | None, constraints: str):
    """A flop in full: its tables and constraints, then its Q driving the fit and unseen lines."""
    tables = seq_tables.characterise_flop(runner, kit, cond, cell, build=build, constraints=constraints)
    f = flop(kit.sequential(cond.corner, cell))
    netlist = cell_netlist(kit, cond, cell, build)
    arc = tables.arcs[0]
    pin = pincap.PinCap(tables.cell, f.clock, cond.corner, tables.pins[f.clock]["rise_f"],
                        tables.pins[f.clock]["fall_f"])
    data_pin = tables.pins["D"]
    slews = checks.check_slews(arc.slews, every)
    grid = [s for s, on in slews if on]
    fit_lines = checks.fit_loads(wires)
    fitted = seq_tables.line_loads(runner, kit, cond, f, netlist, grid, fit_lines, tables.settle_ohm, "lines")

    # the unseen lines end in a copy of the flop's own data pin, as a buffer's in its own input
    unseen, measured = [], {}
    if check_slews:
        unseen = checks.unseen_loads(wires, 0.5 * (data_pin["rise_f"] + data_pin["fall_f"]), every)
        measured = seq_tables.line_loads(runner, kit, cond, f, netlist, [s for s, _ in slews], unseen,
                                         tables.settle_ohm, f"unseen_{check_slews}")
    return Done(arc=arc, pin=pin, slews=slews, fit_lines=fit_lines, fitted=fitted, unseen=unseen, measured=measured,
                 tables=tables)


def gate_lines(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path, wires, every: bool,
               check_slews: str | None, constraints: str):
    """A clock gate in full: its tables and gating checks, then its gated clock driving the fit and
    unseen lines on the buffers' line benches, the enable held high."""
    tables = gate.characterise_gate(runner, kit, cond, cell, build=build, constraints=constraints)
    arc = tables.arcs[0]
    pin = pincap.PinCap(tables.cell, arc.inpin, cond.corner, tables.pins[arc.inpin]["rise_f"],
                        tables.pins[arc.inpin]["fall_f"])
    return _arc_lines(runner, kit, cond, arc, pin, build, wires, every, check_slews, tables)


def far_pin(d: Done) -> float:
    """The capacitance at the far end of a cell's unseen lines: a flop's or latch's own data pin,
    else the cell's own driving input."""
    if d.tables is None or d.tables.kind == "clock_gate":
        return d.pin.mean_f
    return 0.5 * (d.tables.pins["D"]["rise_f"] + d.tables.pins["D"]["fall_f"])


def sampled_lines(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path, wires, every: bool,
                  check_slews: str):
    """A sampled drive strength: its driver model's tables on a few slews and loads; no line load, as
    it meets no unseen line and has no plain Thevenin."""
    arc = nldm.characterise(runner, kit, cond, cell, build=build, slews=checks.SAMPLE_SLEWS,
                            loads=checks.SAMPLE_LOADS, max_rounds=0)
    pin = pincap.characterise(runner, kit, cond, cell, build=build)
    return Done(arc=arc, pin=pin, slews=[(s, True) for s in arc.slews], fit_lines=[], fitted={}, unseen=[],
                measured={})


def families(arcs) -> tuple[str, ...]:
    """The buffer families with two drive strengths or more among the characterised cells."""
    count = {}
    for a in arcs:
        family, _ = joint.drive_strength(a.cell)
        count[family] = count.get(family, 0) + 1
    for f in joint.FAMILIES:
        if 0 < count.get(f, 0) < 2:
            print(f"netcorr char: no joint Ro, Co for {f}: one drive strength characterised", file=sys.stderr)
    return tuple(f for f in joint.FAMILIES if count.get(f, 0) >= 2)


def output_curves(runner: Runner, kit: Kit, cond: Conditions, cells: list[str], build: Path) -> dict:
    """Every cell's output characteristic at the corner: cell, then edge, to its result."""
    found = output.characterise_many(runner, kit, cond, cells, build)
    return {full_name(cell): next(iter(o.pins.values())) for cell, o in found.items()}


def _training(job: tuple) -> list[dict]:
    return checks.training_points(*job)


def training(done: list[Done], cond: Conditions, curves: dict, jobs: int) -> list[dict]:
    """The candidates' figures on every cell's fit lines, a process a core."""
    derate = cond.header.slew_derate_from_library
    work = [(d.arc.cell, edge, checks.edge_table(d.arc, cond, edge), derate, d.fitted, d.fit_lines,
             [s for s, on in d.slews if on], curves[d.arc.cell][edge].curve)
            for d in done for edge in checks.EDGES]
    return [row for part in checks.pooled(_training, work, jobs) for row in part]


def hand_checks(runner: Runner, cond: Conditions, done: list[Done], curves: dict, hand: checks.HandLine) -> list[dict]:
    """The hand check's stage on its own committed line (checks.hand_line): its preferred cell where
    that is characterised in full, else the first cell in full; the line ends in a copy of the
    cell's input, as its unseen lines do."""
    if not done:
        raise ValueError("the hand check needs a cell characterised in full")
    d = next((d for d in done if d.arc.cell == full_name(hand.cell)), done[0])
    return checks.stage_hand_checks(runner, cond, d.arc.cell, d.arc, hand.slew, hand.load(far_pin(d)),
                                    curves[d.arc.cell])


def driver_models(runner: Runner, kit: Kit, cond: Conditions, done: list[Done], samples: list[Done], pins: dict,
                  folder: Path, run: str, check_slews: str, build: Path, hand: checks.HandLine) -> list[dict]:
    """Every cell's driver model with its output characteristic, its unseen-line checks with Rd and
    the plain Thevenin beside it, the rule's training figures, the joint Ro and Co and the hand
    checks on ``hand``, the hand check's own line; writes drivers.json and driver_misses.json in
    ``folder`` and returns the misses."""
    curves = output_curves(runner, kit, cond, [d.arc.cell for d in done + samples], build)
    data = {"corner": cond.corner, "vdd": cond.vdd, "temp": cond.temp, "run": run, "cells": {},
            "rule": resistance.CHOSEN.name}
    found, unseen_lines = [], {}
    for d in done:
        grid = [s for s, on in d.slews if on]
        plain = checks.plain_fits(d.arc, cond, d.fitted, d.fit_lines, grid, runner.jobs)
        data["cells"][d.arc.cell] = checks.driver_record(d.arc, cond, d.pin, plain, curves[d.arc.cell])
        if d.tables is not None:
            data["cells"][d.arc.cell]["inputs"].update({p: {"Co_rise": c["rise_f"], "Co_fall": c["fall_f"]}
                                                        for p, c in d.tables.pins.items()})
        found += checks.unseen_checks(d.arc.cell, d.arc, cond, d.measured, d.unseen, d.slews, plain,
                                      {e: r.curve for e, r in curves[d.arc.cell].items()}, checks.seen_names())
        unseen_lines[d.arc.cell] = [dict(checks.line_record(x), seen=x.name in checks.seen_names()) for x in d.unseen]
    data["unseen"] = {"lines": unseen_lines, "slews": check_slews, "bound_pct": checks.BOUND_PCT,
                      "bound_s": checks.BOUND_S, "transition_bound": checks.TRANSITION_BOUND, "points": found}
    data["training"] = {"rules": [r.name for r in (resistance.TABLE,) + resistance.CANDIDATES],
                        "points": training(done, cond, curves, runner.jobs)}
    data["sampled"] = {}
    # a sampled cell meets no unseen line, so the plain Thevenin, a finding beside the unseen lines,
    # is not fitted for it: that took most of CI's driver stage
    for d in samples:
        data["sampled"][d.arc.cell] = checks.driver_record(d.arc, cond, d.pin, {e: [] for e in checks.EDGES},
                                                           curves[d.arc.cell])
        pins[(d.pin.cell, d.pin.pin)] = d.pin
    data["fit_lines"] = [checks.line_record(x) for x in done[0].fit_lines]

    buffers = [d.arc for d in done if d.tables is None] + [d.arc for d in samples]
    both = families(buffers)
    data["joint"] = [f.to_json() for f in joint.fit_families(buffers, pins, both)] if both else []
    data["hand_check"] = hand_checks(runner, cond, done, curves, hand)
    misses = checks.judge(data, found)
    (folder / "driver_misses.json").write_text(json.dumps(misses, indent=1))
    checks.save(data, folder / "drivers.json")
    return misses


def training_study(runner: Runner, kit: Kit, cond: Conditions, cells: list[str], build: Path, wires):
    """The rule's training figures at a corner: every cell's tables, fit lines and output
    characteristic, and no unseen line. Returns the figures, the cells and their curves."""
    done = []
    for cell in cells:
        kind = kit.kind(cond.corner, cell)
        if kind == "combinational":
            done.append(buffer_lines(runner, kit, cond, cell, build, wires, True, None))
        else:
            lines = gate_lines if kind == "clock_gate" else flop_lines
            done.append(lines(runner, kit, cond, cell, build, wires, True, None, "full"))
    curves = output_curves(runner, kit, cond, cells, build)
    return training(done, cond, curves, runner.jobs), done, curves


def estimates(done: list[Done], cond: Conditions, curves: dict, wires, cells: tuple[str, ...]) -> list[dict]:
    """Each named cell's far-end transition on each fresh line by the driver model, the worst over
    both edges and every slew of its table's axis, with Ceff/C over them (design review D3-5)."""
    derate = cond.header.slew_derate_from_library
    out = []
    for d in done:
        if d.arc.cell not in {full_name(c) for c in cells}:
            continue
        for load in checks.unseen_loads(wires, far_pin(d), False):
            worst_transition, shares, refused = 0.0, [], []
            for edge in checks.EDGES:
                table = checks.edge_table(d.arc, cond, edge)
                for slew in table.slews:
                    try:
                        st = resistance.settle(resistance.CHOSEN, table, slew, load, curves[d.arc.cell][edge].curve)
                        _, transition = far_end(table, st, load)
                    except CeffError as e:
                        refused.append(f"{edge} at {slew * 1e12:.4g} ps: {e}")
                        continue
                    worst_transition = max(worst_transition, transition / derate)
                    shares.append(st.ceff / st.c_total)
            out.append(dict(corner=cond.corner, cell=d.arc.cell, line=load.name, rule=resistance.CHOSEN.name,
                            far_transition=worst_transition, slew_axis_end=d.arc.slews[-1],
                            ceff_share=[min(shares), max(shares)] if shares else None, refused=refused))
    return out


def estimate_problems(rows: list[dict], lines: set[str], cells: tuple[str, ...], corners: tuple[str, ...]) -> list[str]:
    """What keeps the fresh lines from being judged (design review D3-5): a named cell, corner and
    line without an estimate, a stage the model refuses, or a far-end transition past the slew axis."""
    problems = []
    for corner in corners:
        for cell in cells:
            have = {r["line"] for r in rows if r["corner"] == corner and r["cell"] == full_name(cell)}
            problems += [f"{cell} at {corner}: no estimate on {x}" for x in sorted(lines - have)]
    for r in rows:
        at = f"{r['cell']} at {r['corner']} on {r['line']}"
        if r["refused"]:
            problems.append(f"{at}: {len(r['refused'])} stages refused, {r['refused'][0]}")
        if not r["far_transition"] <= r["slew_axis_end"]:
            problems.append(f"{at}: far-end transition {r['far_transition'] * 1e12:.4g} ps past the slew axis's "
                            f"{r['slew_axis_end'] * 1e12:.4g} ps")
    return problems
