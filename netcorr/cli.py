from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import queue
import statistics
import sys
import time
from datetime import date
from pathlib import Path

# every drive strength of the repeaters (architecture §5), buf_8 and clkbuf_8 the paths', and the flops
DEFAULT_CELLS = ("buf_1", "buf_2", "buf_4", "buf_6", "buf_8", "buf_12", "buf_16",
                 "clkbuf_1", "clkbuf_2", "clkbuf_4", "clkbuf_8", "clkbuf_16", "dfrtp_4", "sdfxtp_1", "edfxtp_1")


def _run_name(corner: str, cells, jobs: int, check_slews: str, sampled=(), options: str = "") -> str:
    from .files import revision
    from .spice.run import cores, ngspice_version
    also = f" --sampled {','.join(sampled)}" if sampled else ""
    return (f"`netcorr char --corner {corner} --cells {','.join(cells)}{also} --check-slews {check_slews}{options}` "
            f"at {revision()}, "
            f"{ngspice_version()}, {jobs} workers on {cores()} cores, {date.today().isoformat()}")


def cmd_char(args) -> int:
    from .char import drivers as drv
    from .char import joint, liberty, lineload, nldm, pincap, seqchar
    from .char.bench import cell_netlist, conditions, full_name
    from .char.report import write_char_report, write_driver_report, write_flop_report
    from .char.vectors import flop
    from .kit import Kit, KitError
    from .spice.run import Runner
    from .wires.line import load_lines

    build = Path(args.build)
    cells = [c.strip() for c in args.cells.split(",") if c.strip()]
    if not cells:
        raise SystemExit("netcorr char: no cells given")
    sampled = [c.strip() for c in args.sampled.split(",") if c.strip()]
    both = sorted(set(cells) & set(sampled))
    if both:
        raise SystemExit(f"netcorr char: {', '.join(both)} both in full and sampled")
    if args.constraints == "none" and not args.no_liberty:
        raise SystemExit("netcorr char: --constraints none leaves the flops without constraints; give --no-liberty")
    kit = Kit(args.kit)
    cond = conditions(kit, args.corner, build, args.parasitics)
    wires = load_lines(Path(args.wires) / f"{args.corner}.json")
    fit_lines = drv.fit_loads(wires)
    every = args.check_slews == "every"
    runner = Runner(build, jobs=args.jobs, lane=args.corner)
    options = (f" --constraints {args.constraints}" if args.constraints != "full" else "") + \
        (" --no-liberty" if args.no_liberty else "")
    run = _run_name(args.corner, cells, runner.jobs, args.check_slews, sampled, options)
    times = {}
    t = time.monotonic()

    # cells on lanes of their own: a cell's refinement rounds leave cores idle that others fill.
    # Every run folder names the corner, so that two corners can run side by side.
    lanes = max(1, min(len(cells), runner.jobs // LANE_JOBS))
    lane_runners = [Runner(build, jobs=max(1, runner.jobs // lanes), lane=f"{args.corner}_lane{i}")
                    for i in range(lanes)]
    free = queue.Queue()
    for r in lane_runners:
        free.put(r)

    def sequential(cell: str) -> bool:
        try:
            kit.sequential(args.corner, cell)
        except KitError:
            return False
        return True

    def one_flop(cell: str, lane):
        try:
            tables = seqchar.characterise_flop(lane, kit, cond, cell, build=build, constraints=args.constraints)
            seqchar.save(tables, build / "char" / args.corner / f"{full_name(cell)}.seq.json")
            f = flop(kit.sequential(args.corner, cell))
            netlist = cell_netlist(kit, cond, cell, build)
            arc = tables.arcs[0]
            pin = pincap.PinCap(tables.cell, f.clock, args.corner, tables.pins[f.clock]["rise_f"],
                                tables.pins[f.clock]["fall_f"])
            data_pin = tables.pins["D"]
            slews = drv.check_slews(arc.slews, every)
            grid = [s for s, on in slews if on]
            fitted = seqchar.line_loads(lane, kit, cond, f, netlist, grid, fit_lines, tables.settle_ohm, "lines")

            # the unseen lines end in a copy of the flop's own data pin, as a buffer's in its own input
            unseen = drv.unseen_loads(wires, 0.5 * (data_pin["rise_f"] + data_pin["fall_f"]))
            measured = seqchar.line_loads(lane, kit, cond, f, netlist, [s for s, _ in slews], unseen,
                                          tables.settle_ohm, f"unseen_{args.check_slews}")
        finally:
            runner.started += lane.started
            runner.hits += lane.hits
            runner.cpu_s += lane.cpu_s
        return arc, pin, slews, fitted, unseen, measured, tables

    def one_cell(cell: str):
        lane = free.get()
        try:
            arc = nldm.characterise(lane, kit, cond, cell, build=build)
            nldm.save(arc, build / "char" / args.corner / f"{full_name(cell)}.json")
            pin = pincap.characterise(lane, kit, cond, cell, build=build)
            netlist = cell_netlist(kit, cond, cell, build)
            slews = drv.check_slews(arc.slews, every)
            grid = [s for s, on in slews if on]
            fitted = lineload.simulate(lane, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist, grid,
                                       fit_lines, arc.settle_ohm)
            unseen = drv.unseen_loads(wires, pin.mean_f)
            measured = lineload.simulate_points(lane, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist,
                                                [s for s, _ in slews], unseen, arc.settle_ohm,
                                                f"unseen_{args.check_slews}")
        finally:
            free.put(lane)
        return arc, pin, slews, fitted, unseen, measured, None

    def one_sampled(cell: str):
        lane = free.get()
        try:
            arc = nldm.characterise(lane, kit, cond, cell, build=build, slews=drv.SAMPLE_SLEWS,
                                    loads=drv.SAMPLE_LOADS, max_rounds=0)
            pin = pincap.characterise(lane, kit, cond, cell, build=build)
            netlist = cell_netlist(kit, cond, cell, build)
            fitted = lineload.simulate(lane, kit, cond, arc.cell, arc.inpin, arc.outpin, netlist, list(arc.slews),
                                       fit_lines, arc.settle_ohm)
        finally:
            free.put(lane)
        return arc, pin, fitted

    # flops one after another on every worker: a constraint round runs a process a case and
    # clock transition side by side; then the buffers on lanes
    flops_first = [c for c in cells if sequential(c)]
    done = []
    for cell in flops_first:
        start, lane = time.monotonic(), Runner(build, jobs=runner.jobs, lane=f"{args.corner}_flops")
        done.append(one_flop(cell, lane))
        times[f"{full_name(cell)}_s"] = time.monotonic() - start
        times[f"{full_name(cell)}_cpu_s"] = lane.cpu_s
    with cf.ThreadPoolExecutor(max_workers=lanes) as pool:
        buffers = pool.map(one_cell, [c for c in cells if c not in flops_first])
        samples = list(pool.map(one_sampled, sampled))
        done += list(buffers)
    runner.started += sum(r.started for r in lane_runners)
    runner.hits += sum(r.hits for r in lane_runners)
    runner.cpu_s += sum(r.cpu_s for r in lane_runners)
    arcs, pins, kept, missed, flops, kept_flops = [], {}, [], [], [], []
    for arc, pin, *_, tables in done:
        if tables is None:
            pins[(pin.cell, pin.pin)] = pin
            arcs.append(arc)
            (missed if arc.worst_between["bound_ratio"] > 1.0 else kept).append(arc)
            continue
        flops.append(tables)
        for a in tables.arcs:
            pins[(a.cell, a.inpin)] = pincap.PinCap(a.cell, a.inpin, args.corner, tables.pins[a.inpin]["rise_f"],
                                                    tables.pins[a.inpin]["fall_f"])
            arcs.append(a)
        worst = max(tables.arcs, key=lambda a: a.worst_between["bound_ratio"])
        if worst.worst_between["bound_ratio"] > 1.0:
            missed.append(worst)
        else:
            kept_flops.append(tables)
    times["cells_s"] = time.monotonic() - t
    t = time.monotonic()
    lib = Path(args.lib_dir or build / "lib") / args.corner / f"netcorr_{args.corner}.lib"
    if (kept or kept_flops) and not args.no_liberty:
        liberty.write_library(lib, args.corner, cond.header, kept, pins,
                              {c: kit.area_um2(c) for c in [a.cell for a in kept] + [f.cell for f in kept_flops]},
                              run, kept_flops, {f.cell: kit.sequential(args.corner, f.cell) for f in kept_flops},
                              CHECKED_NOTE if kept_flops and args.constraints == "checked" else "")
    elif lib.exists():
        lib.unlink()
    misses = [{"cell": a.cell, "corner": args.corner, "worst_between": a.worst_between} for a in missed]
    (build / "char" / args.corner / "misses.json").write_text(json.dumps(misses, indent=1))
    (build / "char" / args.corner / "checked.json").write_text(json.dumps(
        {"cells": [full_name(c) for c in cells], "sampled": [full_name(c) for c in sampled]}, indent=1))

    # driver models, their unseen lines and the plain Thevenin beside them
    data = {"corner": cond.corner, "vdd": cond.vdd, "temp": cond.temp, "run": run, "cells": {}, "left_out": {},
            "fit_lines": [drv.line_record(x) for x in fit_lines]}
    checks, unseen_lines = [], {}
    for arc, pin, slews, fitted, unseen, measured, tables in done:
        plain = drv.plain_fits(arc, cond, fitted, fit_lines, [s for s, on in slews if on], runner.jobs)
        data["cells"][arc.cell] = drv.driver_record(arc, cond, pin, plain)
        if tables is not None:
            data["cells"][arc.cell]["inputs"].update({p: {"Co_rise": c["rise_f"], "Co_fall": c["fall_f"]}
                                                      for p, c in tables.pins.items()})
        checks += drv.unseen_checks(arc.cell, arc, cond, measured, unseen, slews, plain)
        unseen_lines[arc.cell] = [drv.line_record(x) for x in unseen]
    data["unseen"] = {"lines": unseen_lines, "slews": args.check_slews, "bound_pct": drv.BOUND_PCT,
                      "bound_s": drv.BOUND_S, "transition_bound": drv.TRANSITION_BOUND, "points": checks}
    data["sampled"] = {}
    for arc, pin, fitted in samples:
        plain = drv.plain_fits(arc, cond, fitted, fit_lines, list(arc.slews), runner.jobs)
        data["sampled"][arc.cell] = drv.driver_record(arc, cond, pin, plain)
        pins[(pin.cell, pin.pin)] = pin
    buffers = [a for a, *_, tables in done if tables is None] + [arc for arc, *_ in samples]
    families = _families(buffers)
    data["joint"] = [f.to_json() for f in joint.fit_families(buffers, pins, families)] if families else []
    hand_arc = next((a for a in buffers if a.cell == full_name(HAND_CELL)), arcs[0])
    hand_line = next(x for x in next(d for d in done if d[0] is hand_arc)[4] if x.name.startswith(HAND_LINE))
    data["hand_check"] = drv.stage_hand_checks(runner, cond, hand_arc.cell, hand_arc, HAND_SLEW, hand_line)
    driver_misses = drv.leave_out_misses(data, checks)
    (build / "char" / args.corner / "driver_misses.json").write_text(json.dumps(driver_misses, indent=1))
    drivers_file = build / "char" / args.corner / "drivers.json"
    drv.save(data, drivers_file)
    times["drivers_s"] = time.monotonic() - t
    times["ngspice_processes"] = runner.started
    times["ngspice_cpu_s"] = runner.cpu_s
    times["cache_hits"] = runner.hits
    (build / "char" / args.corner / "times.json").write_text(json.dumps(times, indent=1))
    reports = Path(args.reports)
    write_char_report(reports / f"char_{args.corner}.md", arcs, pins, missed, run)
    if flops:
        write_flop_report(reports / f"flops_{args.corner}.md", flops, cond, run)
    write_driver_report(reports / f"drivers_{args.corner}.md", drv.load(drivers_file), cond, run)
    print(f"netcorr char: no Liberty written (--no-liberty); {len(kept) + len(kept_flops)} cells kept" if args.no_liberty
          else f"netcorr char: {len(kept) + len(kept_flops)} cells written to {lib}"
          + (f"; left out: {', '.join(a.cell for a in missed)}" if missed else ""))
    for m in driver_misses:
        print(f"netcorr char: driver of {m['cell']} {m['edge']} left out: {'; '.join(m['reasons'])}")
    print(f"netcorr char: {runner.started} ngspice runs ({runner.cpu_s:.0f} s of CPU), {runner.hits} cache hits, "
          f"{times['cells_s']:.1f} s tables, pin capacitance and line loads, {times['drivers_s']:.1f} s drivers and checks")
    return 0


def _families(arcs) -> tuple[str, ...]:
    """The buffer families with two drive strengths or more among the characterised cells."""
    from .char.joint import FAMILIES, drive_strength
    count = {}
    for a in arcs:
        family, _ = drive_strength(a.cell)
        count[family] = count.get(family, 0) + 1
    skipped = [f for f in FAMILIES if 0 < count.get(f, 0) < 2]
    for f in skipped:
        print(f"netcorr char: no joint Ro, Co for {f}: one drive strength characterised", file=sys.stderr)
    return tuple(f for f in FAMILIES if count.get(f, 0) >= 2)


# what the Liberty header says of the flops' constraint tables in CI's sample
CHECKED_NOTE = ("Constraint and pulse-width tables hold their checked grid point alone (related pin 10 ps, "
                "constrained pin 400 ps; a pulse at 10 ps), CI's sample; the full tables are the named run's "
                "(make char).")

LANE_JOBS = 3         # ngspice workers a cell lane keeps busy through its refinement rounds

# the hand check's stage: the path repeater on the most shielded unseen line at one grid slew
HAND_CELL = "buf_8"
HAND_LINE = "met2_w0.14_3000um"
HAND_SLEW = 0.18e-9


def _lines_run(command: str, jobs: int) -> str:
    from .files import revision
    from .spice.run import cores, ngspice_version
    return (f"`{command}` at {revision()}, {ngspice_version()}, {jobs} workers on {cores()} cores, "
            f"{date.today().isoformat()}")


def cmd_lines(args) -> int:
    from .lines.report import figures, write_report
    from .lines.study import study
    from .spice.run import Runner
    runner = Runner(Path(args.build), jobs=args.jobs)
    result = study(runner, training=args.training)
    result["ngspice_cpu_s"] = runner.cpu_s
    out = Path(args.build) / "lines" / ("paper_training.json" if args.training else "paper.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1))
    print(f"netcorr lines: {runner.started} ngspice runs ({runner.cpu_s:.0f} s of CPU), {runner.hits} cache hits",
          file=sys.stderr)
    if args.training:
        for name, value in figures(result).items():
            print(f"{name} = {value:.6g}")
        return 0
    if not args.figures_only:
        write_report(Path(args.reports) / "lines_paper.md", result, _lines_run("netcorr lines", runner.jobs))
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    for row in result["undecided_heldout"]:
        print(f"netcorr lines: held-out point {row['name']}: {row['problem']}", file=sys.stderr)
    if result["undecided_heldout"]:
        return 1
    return 0 if args.study_only else _paper_gate(result, Path(args.fits))


def _paper_gate(result: dict, fits: Path) -> int:
    from .lines.domains import committed, gate, paper_judged, paper_stamp
    from .model.fit import FitError
    try:
        fitted = committed("paper", fits, paper_stamp())
        verdict, w, binned, _ = gate(fitted, paper_judged(result))
    except FitError as e:
        print(f"netcorr lines: {e}", file=sys.stderr)
        return 1
    named = next(r for r in binned if r["name"] == result["named"]["point"]["name"])
    print(f"fit_heldout_worst_ratio = {w['ratio']:.6g}")
    print(f"fit_named_line_ratio = {named['ratio']:.6g}")
    print(f"netcorr lines: fitted sets {verdict} the gate, worst at {w['name']} ({100 * w['rel']:+.2f} %, "
          f"{w['ratio']:.3f} of the bound)", file=sys.stderr)
    return 0


def cmd_lines_kit(args) -> int:
    from .char.drivers import load
    from .lines import kit
    from .lines.domains import (BINS, committed, differences, domain_name, fit_domain, gate, kit_judged, kit_samples,
                                kit_stamp)
    from .model.fit import FitError, judged, worst
    from .model.unified import PAPER
    from .spice.run import Runner
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in kit.CORNERS:
        print(f"netcorr lines-kit: no kit domain at corner {corner!r}; the corners are {', '.join(kit.CORNERS)}",
              file=sys.stderr)
        return 1
    build = Path(args.build)
    runner = Runner(build, jobs=args.jobs)
    sets = kit.WHOLE_STUDY if args.training else kit.HELDOUT_STUDY
    result = kit.study(runner, Path(args.wires), load(build / "char" / corner / "drivers.json"), corner, sets)
    options = (" --training" if args.training else "") + (" --study-only" if args.study_only else "")
    result["run"] = _lines_run(f"netcorr lines-kit --corner {corner}{options}", runner.jobs)
    result["ngspice_cpu_s"] = runner.cpu_s
    print(f"netcorr lines-kit: {runner.started} ngspice runs ({runner.cpu_s:.0f} s of CPU), {runner.hits} cache hits",
          file=sys.stderr)
    out = build / "lines" / kit.study_file(corner, args.training)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1))
    differs = []
    for c in kit.LAYER_CLASSES:
        for name, s in result["classes"][c].items():
            print(f"{c}_{name}_points = {s['points']}")
            print(f"{c}_{name}_decided = {len(s['rows'])}")

        # the paper's set on the class, every decided point
        training, heldout = kit_samples(result, c) if args.training else ([], kit_judged(result, c))
        rows = [judged(s, PAPER) for s in training + heldout]
        print(f"paper_{c}_worst_pct = {100 * worst(rows, key='abs_rel')['abs_rel']:.6g}")
        print(f"paper_{c}_median_pct = {100 * statistics.median(r['abs_rel'] for r in rows):.6g}")

        # the committed sets on the held-out points
        if args.study_only:
            continue
        name = domain_name(c, corner)
        try:
            fitted = committed(name, Path(args.fits), kit_stamp(c, corner))
            verdict, w, _, _ = gate(fitted, heldout)
        except FitError as e:
            print(f"netcorr lines-kit: {e}", file=sys.stderr)
            return 1
        print(f"{c}_fit_heldout_worst_ratio = {w['ratio']:.6g}")
        print(f"netcorr lines-kit: {name}: fitted sets {verdict} the gate, worst at {w['name']} "
              f"({100 * w['rel']:+.2f} %, {w['ratio']:.3f} of the bound)", file=sys.stderr)

        # a refit beside them
        if not args.training:
            continue
        refit = fit_domain(name, training, BINS[c], kit_stamp(c, corner))["fitted"]
        if refit is None:
            differs.append(f"{name}: the refit has no set")
            continue
        differs += differences(fitted, refit)
        if gate(refit, heldout)[0] != verdict:
            differs.append(f"{name}: the refit's verdict is not the committed sets' {verdict!r}")
    if args.training and not args.study_only:
        print(f"refit_differs = {len(differs)}")
    for d in differs:
        print(f"netcorr lines-kit: refit: {d}", file=sys.stderr)
    if args.training:
        print(f"train_listed = {len(result['listed'])}")
    print(f"heldout_undecided = {len(result['undecided_heldout'])}")
    for row in result["undecided_heldout"]:
        print(f"netcorr lines-kit: held-out point {row['name']}: {row['problem']}", file=sys.stderr)
    return 1 if result["undecided_heldout"] else 0


def cmd_fit(args) -> int:
    from .lines.domains import BINS, candidates, cross_validate, fit_all, gate, training_studies
    from .lines.fitreport import write_fit_report
    if args.cross_validate:
        for name, key, training in training_studies(Path(args.build)):
            for k, cv in enumerate(cross_validate(training, BINS[key], name)):
                w = cv["worst"]
                print(f"{name}_bin{k}_cross_validated_ratio = {w['ratio']:.6g}" if w else
                      f"netcorr fit: {name} bin {k}: {cv['error']}")
                print(f"netcorr fit: {name} bin {k} ({cv['bin'].label}): {cv['training']} training points"
                      + (f", worst at {w['name']}" if w else ""), file=sys.stderr)
        return 0
    summary = fit_all(Path(args.build), Path(args.fits))
    missed = 0
    for name, d in summary.items():
        fitted = d["parts"]["fitted"]
        if fitted is None:
            print(f"netcorr fit: {name}: no set: " + "; ".join(p["error"] for p in d["parts"]["bins"] if p["error"]),
                  file=sys.stderr)
            missed += 1
            continue
        verdict, w, _, _ = gate(fitted, d["judged"])
        print(f"{name}_heldout_worst_ratio = {w['ratio']:.6g}")
        if verdict != "met":
            print(f"netcorr fit: {name}: {verdict} at {w['name']}", file=sys.stderr)
            missed += 1
    if not args.no_report:
        write_fit_report(Path(args.reports) / "fit.md", Path(args.build), summary, _lines_run("netcorr fit", 1),
                         candidates(Path(args.build)))
    return 1 if missed else 0


def cmd_signoff_report(args) -> int:
    from .files import revision
    from .signoff_report import cell_medians, load, write
    config = Path(args.config)
    folder = Path(args.build) / "signoff" / config.stem
    report = load(folder / "report.json")
    run = (f"`signoff run {config}` (signoff {report.get('version', '?')}) on the build of {revision()}, "
           f"{date.today().isoformat()}")
    write(Path(args.out), report, run, cell_medians(folder / "models", report))
    print(f"netcorr signoff-report: SIGNOFF {report['verdict']}, written to {args.out}")
    return 0


def cmd_gap(args) -> int:
    from .char import gap, nldm, seqchar
    from .char.bench import conditions
    from .kit import Kit, KitError
    from .spice.run import Runner
    kit = Kit(args.kit)
    build = Path(args.build)
    runner = Runner(build, jobs=args.jobs)
    rows = []
    for corner in [c.strip() for c in args.corners.split(",") if c.strip()]:
        for cell in [c.strip() for c in args.cells.split(",") if c.strip()]:
            measured = {}
            for parasitics in ("none", "c"):
                cond = conditions(kit, corner, build, parasitics)
                try:
                    kit.sequential(corner, cell)
                    measured[parasitics] = seqchar.flop_arcs(runner, kit, cond, cell, build)[1]
                except KitError:
                    measured[parasitics] = [nldm.characterise(runner, kit, cond, cell, build=build)]
            for plain, extracted in zip(measured["none"], measured["c"]):
                reference = gap.kit_tables(kit, corner, cell, plain.inpin, plain.outpin)
                rows.append(dict(corner=corner, cell=plain.cell, arc=f"{plain.inpin} to {plain.outpin}",
                                 plain=gap.summary(gap.errors(plain, reference)),
                                 extracted=gap.summary(gap.errors(extracted, reference))))
    for r in rows:
        print(f"{r['cell']}_{r['corner']}_{r['arc'].replace(' ', '_')}_plain_median_pct = {100 * r['plain']['median']:.4g}")
        print(f"{r['cell']}_{r['corner']}_{r['arc'].replace(' ', '_')}_extracted_median_pct = "
              f"{100 * r['extracted']['median']:.4g}")
    gap.write_gap_report(Path(args.reports) / "gap.md", rows, _lines_run(f"netcorr gap --corners {args.corners} "
                                                                         f"--cells {args.cells}", runner.jobs))
    return 0


def cmd_pending(args) -> int:
    from .pending import check_pending
    text = Path(args.file).read_text() if Path(args.file).is_file() else None
    if text is None:
        print(f"netcorr pending: {args.file} is missing", file=sys.stderr)
        return 1
    print(f"---- {args.file} ----")
    print(text, end="" if text.endswith("\n") else "\n")
    print("----")
    problems = check_pending(text, Path(args.build), args.name)
    for p in problems:
        print(f"netcorr pending: {p}", file=sys.stderr)
    return 1 if problems else 0


def cmd_startup(args) -> int:
    from .char.bench import conditions
    from .kit import Kit
    from .char.startup import measure_startup
    kit = Kit(args.kit)
    cond = conditions(kit, args.corner, Path(args.build))
    r = measure_startup(kit, cond, Path(args.build), repeats=args.repeats)
    print(f"netcorr startup ({args.corner}, best of {args.repeats}): .include {r['include']['seconds']:.2f} s, "
          f".lib {r['lib']['seconds']:.2f} s; delay {r['include']['delay_s']:.6e} s against "
          f"{r['lib']['delay_s']:.6e} s ({'equal' if r['same_delay'] else 'NOT equal'})")
    return 0 if r["same_delay"] else 1


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)

    # the wire extraction and the derivations keep their own options
    if argv[:1] == ["wires"]:
        from .wires.extract import main as wires_main
        return wires_main(argv[1:])
    if argv[:1] == ["derive"]:
        from .model.derive import main as derive_main
        return derive_main(argv[1:])

    ap = argparse.ArgumentParser(prog="netcorr")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("char", help="characterise cells at a corner and write Liberty and drivers")
    c.add_argument("--corner", default="tt")
    c.add_argument("--cells", default=",".join(DEFAULT_CELLS))
    c.add_argument("--sampled", default="",
                   help="cells whose driver models alone are built, at a few loads and slews (CI's sample)")
    c.add_argument("--lib-dir", default=None, help="where the corner's Liberty goes (default: BUILD/lib)")
    c.add_argument("--no-liberty", action="store_true", help="write no Liberty at this corner (CI's ss sample)")
    c.add_argument("--constraints", choices=("full", "checked", "none"), default="full",
                   help="the flops' constraint and pulse-width tables: every grid point, each table's checked "
                        "grid point alone (CI's sample), or none")
    c.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
    c.add_argument("--build", default="build")
    c.add_argument("--reports", default="reports")
    c.add_argument("--wires", default="build/wires", help="folder of the extracted wires (netcorr wires)")
    c.add_argument("--kit", default=None, help="kit name under $PDK_ROOT (default: $PDK or sky130A)")
    c.add_argument("--check-slews", choices=("every", "ci"), default="every",
                   help="unseen-line checks at every grid slew and two off it, or CI's four")
    c.add_argument("--parasitics", choices=("none", "c"), default="none",
                   help="the kit's netlist, or its layout extracted with C (the corner gap study)")
    c.set_defaults(func=cmd_char)
    sub.add_parser("wires", help="extract the drawn wires with Magic at each corner")
    sub.add_parser("derive", help="re-derive the unified model's constants in sympy (reports/derivation.md)")
    ln = sub.add_parser("lines", help="the paper-domain line study: ladder and LTRA over Latin hypercubes")
    ln.add_argument("--build", default="build")
    ln.add_argument("--reports", default="reports")
    ln.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
    ln.add_argument("--figures-only", action="store_true", help="print the figures, write no report")
    ln.add_argument("--training", action="store_true",
                    help="the training sets (make fit), in place of the held-out sets and the named line")
    ln.add_argument("--fits", default="fits", help="folder of the committed fitted sets")
    ln.add_argument("--study-only", action="store_true", help="the study alone, without the fitted sets' gate")
    ln.set_defaults(func=cmd_lines)
    lk = sub.add_parser("lines-kit", help="the kit-domain line study at a corner, every layer class: the held-out "
                        "points judged with the committed sets (build/lines/kit_heldout_CORNER.json)")
    lk.add_argument("--corner", default=None, help="default: $SIGNOFF_CORNER")
    lk.add_argument("--build", default="build")
    lk.add_argument("--wires", default="build/wires", help="folder of the extracted wires (netcorr wires)")
    lk.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
    lk.add_argument("--fits", default="fits", help="folder of the committed fitted sets")
    lk.add_argument("--training", action="store_true",
                    help="every set, training and seen too, and a refit compared with the committed sets (make fit, "
                         "the named run); written to build/lines/kit_CORNER.json, which netcorr fit reads")
    lk.add_argument("--study-only", action="store_true",
                    help="the study alone, without the committed sets' gate or the refit")
    lk.set_defaults(func=cmd_lines_kit)
    ft = sub.add_parser("fit", help="fit (25) on every domain's training points (build/fits, reports/fit.md)")
    ft.add_argument("--build", default="build")
    ft.add_argument("--reports", default="reports")
    ft.add_argument("--fits", default="fits", help="where the fitted sets are written")
    ft.add_argument("--no-report", action="store_true")
    ft.add_argument("--cross-validate", action="store_true",
                    help="each bin's worst ratio on held folds of its training points, and nothing else")
    ft.set_defaults(func=cmd_fit)
    g = sub.add_parser("gap", help="the corners' gap to the kit's tables: the plain netlist and the extracted layout")
    g.add_argument("--corners", default="tt,ss")
    g.add_argument("--cells", default="buf_8,dfrtp_4")
    g.add_argument("--build", default="build")
    g.add_argument("--reports", default="reports")
    g.add_argument("--jobs", type=int, default=None)
    g.add_argument("--kit", default=None)
    g.set_defaults(func=cmd_gap)
    r = sub.add_parser("signoff-report", help="a signoff run's short report, from its report.json")
    r.add_argument("--config", default="signoff/netcorr_full.toml")
    r.add_argument("--build", default="build")
    r.add_argument("--out", default="reports/signoff_full.md")
    r.set_defaults(func=cmd_signoff_report)
    p = sub.add_parser("pending", help="print signoff/pending and check it")
    p.add_argument("--file", default="signoff/pending")
    p.add_argument("--build", default="build")
    p.add_argument("--name", default="netcorr", help="the signoff configuration's name")
    p.set_defaults(func=cmd_pending)
    s = sub.add_parser("startup", help="design review B4: ngspice start-up with .include against .lib")
    s.add_argument("--corner", default="tt")
    s.add_argument("--build", default="build")
    s.add_argument("--repeats", type=int, default=3)
    s.add_argument("--kit", default=None)
    s.set_defaults(func=cmd_startup)
    args = ap.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
