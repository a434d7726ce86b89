from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from ..char import nldm, pincap
from ..char.bench import Conditions, cell_netlist
from ..kit import Kit, full_name
from ..seq import tables as seq_tables
from ..seq.vectors import flop
from ..spice.run import Runner
from . import checks, joint, lineload

# the hand check's stage: the path repeater on the most shielded unseen line at one grid slew
HAND_CELL = "buf_8"
HAND_LINE = "met2_w0.14_3000um"
HAND_SLEW = 0.18e-9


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
                 check_slews: str):
    """A buffer in full: its tables, pin capacitance, the fit lines at the grid's check slews and the
    unseen lines at every check slew."""
    arc = nldm.characterise(runner, kit, cond, cell, build=build)
    pin = pincap.characterise(runner, kit, cond, cell, build=build)
    netlist = cell_netlist(kit, cond, cell, build)
    slews = checks.check_slews(arc.slews, every)
    grid = [s for s, on in slews if on]
    fit_lines = checks.fit_loads(wires)
    fitted = lineload.simulate(runner, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist, grid, fit_lines,
                               arc.settle_ohm)
    unseen = checks.unseen_loads(wires, pin.mean_f)
    measured = lineload.simulate_points(runner, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist,
                                        [s for s, _ in slews], unseen, arc.settle_ohm, f"unseen_{check_slews}")
    return Done(arc=arc, pin=pin, slews=slews, fit_lines=fit_lines, fitted=fitted, unseen=unseen,
                 measured=measured)


def flop_lines(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path, wires, every: bool,
               check_slews: str, constraints: str):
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
    unseen = checks.unseen_loads(wires, 0.5 * (data_pin["rise_f"] + data_pin["fall_f"]))
    measured = seq_tables.line_loads(runner, kit, cond, f, netlist, [s for s, _ in slews], unseen, tables.settle_ohm,
                                     f"unseen_{check_slews}")
    return Done(arc=arc, pin=pin, slews=slews, fit_lines=fit_lines, fitted=fitted, unseen=unseen, measured=measured,
                 tables=tables)


def sampled_lines(runner: Runner, kit: Kit, cond: Conditions, cell: str, build: Path, wires, every: bool,
                  check_slews: str):
    """A sampled drive strength: its driver model's tables on a few slews and loads, and the fit lines."""
    arc = nldm.characterise(runner, kit, cond, cell, build=build, slews=checks.SAMPLE_SLEWS,
                            loads=checks.SAMPLE_LOADS, max_rounds=0)
    pin = pincap.characterise(runner, kit, cond, cell, build=build)
    netlist = cell_netlist(kit, cond, cell, build)
    fit_lines = checks.fit_loads(wires)
    fitted = lineload.simulate(runner, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist, list(arc.slews),
                               fit_lines, arc.settle_ohm)
    return Done(arc=arc, pin=pin, slews=[(s, True) for s in arc.slews], fit_lines=fit_lines, fitted=fitted,
                 unseen=[], measured={})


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


def driver_models(runner: Runner, kit: Kit, cond: Conditions, done: list, samples: list, pins: dict,
                  folder: Path, run: str, check_slews: str) -> list[dict]:
    """Every cell's driver model, its unseen-line checks with the plain Thevenin beside it, the joint
    Ro and Co, and the hand checks; writes drivers.json and driver_misses.json in ``folder`` and
    returns the misses."""
    data = {"corner": cond.corner, "vdd": cond.vdd, "temp": cond.temp, "run": run, "cells": {}, "left_out": {}}
    found, unseen_lines = [], {}
    for d in done:
        grid = [s for s, on in d.slews if on]
        plain = checks.plain_fits(d.arc, cond, d.fitted, d.fit_lines, grid, runner.jobs)
        data["cells"][d.arc.cell] = checks.driver_record(d.arc, cond, d.pin, plain)
        if d.tables is not None:
            data["cells"][d.arc.cell]["inputs"].update({p: {"Co_rise": c["rise_f"], "Co_fall": c["fall_f"]}
                                                        for p, c in d.tables.pins.items()})
        found += checks.unseen_checks(d.arc.cell, d.arc, cond, d.measured, d.unseen, d.slews, plain)
        unseen_lines[d.arc.cell] = [checks.line_record(x) for x in d.unseen]
    data["unseen"] = {"lines": unseen_lines, "slews": check_slews, "bound_pct": checks.BOUND_PCT,
                      "bound_s": checks.BOUND_S, "transition_bound": checks.TRANSITION_BOUND, "points": found}
    data["sampled"] = {}
    for d in samples:
        plain = checks.plain_fits(d.arc, cond, d.fitted, d.fit_lines, list(d.arc.slews), runner.jobs)
        data["sampled"][d.arc.cell] = checks.driver_record(d.arc, cond, d.pin, plain)
        pins[(d.pin.cell, d.pin.pin)] = d.pin
    data["fit_lines"] = [checks.line_record(x) for x in (done + samples)[0].fit_lines]

    buffers = [d.arc for d in done if d.tables is None] + [d.arc for d in samples]
    both = families(buffers)
    data["joint"] = [f.to_json() for f in joint.fit_families(buffers, pins, both)] if both else []
    hand = next((d for d in done if d.arc.cell == full_name(HAND_CELL)), done[0])
    hand_line = next(x for x in hand.unseen if x.name.startswith(HAND_LINE))
    data["hand_check"] = checks.stage_hand_checks(runner, cond, hand.arc.cell, hand.arc, HAND_SLEW, hand_line)
    misses = checks.leave_out_misses(data, found)
    (folder / "driver_misses.json").write_text(json.dumps(misses, indent=1))
    checks.save(data, folder / "drivers.json")
    return misses

