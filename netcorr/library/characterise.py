from __future__ import annotations

import concurrent.futures as cf
import json
import queue
import time
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from .. import inputs
from ..char import nldm, pincap
from ..char.bench import Conditions, conditions
from ..drivers import checks, models
from ..files import revision
from ..kit import Kit, full_name
from ..seq import tables as seq_tables
from ..spice.run import Runner, cores, ngspice_version
from . import liberty
from .report import write_char_report, write_driver_report, write_flop_report

# every drive strength of the repeaters (architecture §5), buf_8 and clkbuf_8 the paths', the flops,
# the latch and the clock gate
DEFAULT_CELLS = ("buf_1", "buf_2", "buf_4", "buf_6", "buf_8", "buf_12", "buf_16",
                 "clkbuf_1", "clkbuf_2", "clkbuf_4", "clkbuf_8", "clkbuf_16", "dfrtp_4", "sdfxtp_1", "edfxtp_1",
                 "dlxtp_1", "dlclkp_2")

# what the Liberty header says of the flops' constraint tables in CI's sample, and of a clock gate
# written without its gating checks
CHECKED_NOTE = ("Constraint and pulse-width tables hold their checked grid point alone (related pin 10 ps, "
                "constrained pin 400 ps; a pulse at 10 ps), CI's sample; the full tables are the named run's "
                "(make char).")
NO_GATING_NOTE = "The clock gate's gating checks and pulse width are the named run's (make char)."

LANE_JOBS = 3         # ngspice workers a cell lane keeps busy through its refinement rounds


@dataclass(frozen=True)
class Request:
    """One corner's characterisation: the cells in full, the sampled drive strengths' driver models,
    and what is written."""
    corner: str
    cells: tuple[str, ...]
    sampled: tuple[str, ...] = ()
    check_slews: str = "every"
    constraints: str = "full"
    liberty: bool = True
    lib_dir: Path | None = None
    build: Path = Path("build")
    wires: Path = Path("build/wires")
    reports: Path | None = None        # default: BUILD/reports; the named run (make char) gives reports/
    kit: str | None = None
    parasitics: str = "none"
    jobs: int | None = None
    gating: bool = True

    def __post_init__(self):
        if not self.cells:
            raise ValueError("no cells given")
        both = sorted(set(self.cells) & set(self.sampled))
        if both:
            raise ValueError(f"{', '.join(both)} both in full and sampled")
        if self.constraints not in ("full", "checked", "none"):
            raise ValueError(f"constraints {self.constraints!r}: full, checked or none")
        if self.constraints == "none" and self.liberty:
            raise ValueError("--constraints none leaves the flops without constraints; give --no-liberty")
        if self.check_slews not in ("every", "ci"):
            raise ValueError(f"check slews {self.check_slews!r}: every or ci")
        if self.jobs is not None and self.jobs < 1:
            raise ValueError(f"jobs {self.jobs}: one ngspice worker or more")

    def options(self) -> str:
        return ((f" --constraints {self.constraints}" if self.constraints != "full" else "")
                + ("" if self.liberty else " --no-liberty") + ("" if self.gating else " --no-gating"))


@dataclass
class Summary:
    library: Path | None
    kept: list[str]
    missed: list[str]
    driver_misses: list[dict]
    runner: Runner
    times: dict = field(default_factory=dict)


def run_name(corner: str, cells, jobs: int, check_slews: str, sampled=(), options: str = "") -> str:
    also = f" --sampled {','.join(sampled)}" if sampled else ""
    return (f"`netcorr char --corner {corner} --cells {','.join(cells)}{also} --check-slews {check_slews}{options}` "
            f"at {revision()}, {ngspice_version()}, {jobs} workers on {cores()} cores, {date.today().isoformat()}")


def _add(total: Runner, part: Runner):
    total.started += part.started
    total.hits += part.hits
    total.cpu_s += part.cpu_s


def check_inputs(request: Request) -> tuple[Kit, list, checks.HandLine]:
    """The kit, the corner and every cell in it, the corner's wires (extracted at that corner, in its
    style), the driver checks' lines, the hand check's own line and ngspice: each read and checked
    before the run writes anything."""
    kit = inputs.kit(request.kit, [request.corner], request.cells + request.sampled)
    wires = inputs.wires(request.wires, request.corner)
    inputs.driver_lines(wires)
    hand = checks.hand_line(wires)
    inputs.ngspice()
    if request.parasitics == "c":
        inputs.layouts(kit, request.cells + request.sampled)
        inputs.magic()
    return kit, wires, hand


def characterise(request: Request) -> Summary:
    """Tables, pin capacitance, Liberty, driver models and reports of one corner."""
    build = Path(request.build)
    kit, wires, hand = check_inputs(request)
    cond = conditions(kit, request.corner, build, request.parasitics)
    every = request.check_slews == "every"
    runner = Runner(build, jobs=request.jobs, lane=request.corner)
    run = run_name(request.corner, request.cells, runner.jobs, request.check_slews, request.sampled,
                   request.options())
    cells_dir = build / "char" / request.corner
    times = {}
    t = time.monotonic()

    # flops, the latch and the clock gate one after another on every worker: a constraint round
    # runs a process a case and clock transition side by side
    kinds = {c: kit.kind(request.corner, c) for c in request.cells}
    flops = [c for c in request.cells if kinds[c] != "combinational"]
    done: list[models.Done] = []
    for cell in flops:
        start, lane = time.monotonic(), Runner(build, jobs=runner.jobs, lane=f"{request.corner}_flops")
        gate = kinds[cell] == "clock_gate"
        lines = models.gate_lines if gate else models.flop_lines
        constraints = "none" if gate and not request.gating else request.constraints
        try:
            done.append(lines(lane, kit, cond, cell, build, wires, every, request.check_slews, constraints))
        finally:
            _add(runner, lane)
        seq_tables.save(done[-1].tables, cells_dir / f"{full_name(cell)}.seq.json")
        times[f"{full_name(cell)}_s"] = time.monotonic() - start
        times[f"{full_name(cell)}_cpu_s"] = lane.cpu_s

    # then the buffers on lanes of their own: a cell's refinement rounds leave cores idle that
    # others fill. Every run folder names the corner, so that two corners can run side by side.
    buffers = [c for c in request.cells if c not in flops]
    # On fewer than two lanes' worth of cores there are still two lanes: a cell's one-deck stages (the
    # settle probe, its unseen lines in one process) would otherwise leave the other core idle.
    lanes = max(1, min(len(buffers) + len(request.sampled), max(runner.jobs // LANE_JOBS, min(runner.jobs, 2))))
    lane_runners = [Runner(build, jobs=max(1, runner.jobs // lanes), lane=f"{request.corner}_lane{i}")
                    for i in range(lanes)]
    free = queue.Queue()
    for r in lane_runners:
        free.put(r)

    def on_lane(work, cell):
        lane = free.get()
        try:
            return work(lane, kit, cond, cell, build, wires, every, request.check_slews)
        finally:
            free.put(lane)

    with cf.ThreadPoolExecutor(max_workers=lanes) as pool:
        full = pool.map(lambda c: on_lane(models.buffer_lines, c), buffers)
        samples = list(pool.map(lambda c: on_lane(models.sampled_lines, c), request.sampled))
        done += list(full)
    for r in lane_runners:
        _add(runner, r)
    for d in done:
        if d.tables is None:
            nldm.save(d.arc, cells_dir / f"{d.arc.cell}.json")
    times["cells_s"] = time.monotonic() - t

    t = time.monotonic()
    library, kept, missed, pins, arcs = _write_library(request, kit, cond, done, run)
    flop_tables = [d.tables for d in done if d.tables is not None]
    (cells_dir / "misses.json").write_text(json.dumps(
        [{"cell": a.cell, "corner": request.corner, "worst_between": a.worst_between} for a in missed], indent=1))
    (cells_dir / "checked.json").write_text(json.dumps(
        {"cells": [full_name(c) for c in request.cells], "sampled": [full_name(c) for c in request.sampled]},
        indent=1))
    driver_misses = models.driver_models(runner, kit, cond, done, samples, pins, cells_dir, run, request.check_slews,
                                          build, hand)
    times["drivers_s"] = time.monotonic() - t
    times.update(ngspice_processes=runner.started, ngspice_cpu_s=runner.cpu_s, cache_hits=runner.hits)
    (cells_dir / "times.json").write_text(json.dumps(times, indent=1))

    reports = Path(request.reports or build / "reports")
    write_char_report(reports / f"char_{request.corner}.md", arcs, pins, missed, run)
    if flop_tables:
        write_flop_report(reports / f"flops_{request.corner}.md", flop_tables, cond, run)
    write_driver_report(reports / f"drivers_{request.corner}.md", checks.load(cells_dir / "drivers.json"), cond, run)
    return Summary(library=library, kept=kept, missed=[a.cell for a in missed], driver_misses=driver_misses,
                   runner=runner, times=times)


def _note(request: Request, kept_flops: list) -> str:
    notes = []
    if kept_flops and request.constraints == "checked":
        notes.append(CHECKED_NOTE)
    if not request.gating and any(f.kind == "clock_gate" for f in kept_flops):
        notes.append(NO_GATING_NOTE)
    return " ".join(notes)


@dataclass
class RefinedTable:
    """A constraint table's worst miss between its index points, as the arcs give theirs."""
    cell: str
    worst_between: dict


def _refined(tables: seq_tables.FlopTables) -> list[RefinedTable]:
    return [RefinedTable(tables.cell, dict(t["worst_between"], table=f"{t['kind']} {t['pin']} {t['edge']}"))
            for t in tables.constraints if t.get("worst_between")]


def _write_library(request: Request, kit: Kit, cond: Conditions, done: list[models.Done], run: str):
    """The corner's Liberty of the cells whose tables pass between points; a cell that misses is left out."""
    arcs, pins, kept, missed, kept_flops = [], {}, [], [], []
    for d in done:
        if d.tables is None:
            pins[(d.pin.cell, d.pin.pin)] = d.pin
            arcs.append(d.arc)
            (missed if d.arc.worst_between["bound_ratio"] > 1.0 else kept).append(d.arc)
            continue
        for a in d.tables.arcs:
            pins[(a.cell, a.inpin)] = pincap.PinCap(a.cell, a.inpin, request.corner,
                                                    d.tables.pins[a.inpin]["rise_f"], d.tables.pins[a.inpin]["fall_f"])
            arcs.append(a)
        worst = max([*d.tables.arcs, *_refined(d.tables)], key=lambda a: a.worst_between["bound_ratio"])
        if worst.worst_between["bound_ratio"] > 1.0:
            missed.append(worst)
        else:
            kept_flops.append(d.tables)
    lib = Path(request.lib_dir or Path(request.build) / "lib") / request.corner / f"netcorr_{request.corner}.lib"
    written = None
    if (kept or kept_flops) and request.liberty:
        cells = [a.cell for a in kept] + [f.cell for f in kept_flops]
        functions = {f.cell: (kit.clock_gate if f.kind == "clock_gate" else kit.sequential)(request.corner, f.cell)
                     for f in kept_flops}
        liberty.write_library(lib, request.corner, cond.header, kept, pins, {c: kit.area_um2(c) for c in cells},
                              run, kept_flops, functions,
                              _note(request, kept_flops))
        written = lib
    elif lib.exists():
        lib.unlink()
    names = [a.cell for a in kept] + [f.cell for f in kept_flops]
    return written, names, missed, pins, arcs
