from __future__ import annotations

import json
import os
import statistics
import sys
from datetime import date
from pathlib import Path

from .library.characterise import DEFAULT_CELLS
from .drivers.models import RULE_CELLS
from .lines.survivors import SURVIVOR_FILE



# the rule of the reports (README): a run writes them under its build folder; the named run's make targets
# name reports/, the committed ones
REPORTS_HELP = "folder of the reports (default: BUILD/reports; the named run's make targets give reports)"


def cmd_char(args) -> int:
    from .library.characterise import Request, characterise

    request = Request(corner=args.corner, cells=_names(args.cells), sampled=_names(args.sampled),
                      check_slews=args.check_slews, constraints=args.constraints, liberty=not args.no_liberty,
                      lib_dir=Path(args.lib_dir) if args.lib_dir else None, build=Path(args.build),
                      wires=Path(args.wires), reports=_reports(args), kit=args.kit,
                      parasitics=args.parasitics, jobs=args.jobs, gating=not args.no_gating)
    done = characterise(request)
    kept = len(done.kept)
    print(f"netcorr char: no Liberty written (--no-liberty); {kept} cells kept" if done.library is None
          else f"netcorr char: {kept} cells written to {done.library}"
          + (f"; left out: {', '.join(done.missed)}" if done.missed else ""))
    for m in done.driver_misses:
        print(f"netcorr char: driver of {m['cell']} {m['edge']} listed: {'; '.join(m['reasons'])}")
    runner = done.runner
    print(f"netcorr char: {runner.started} ngspice runs ({runner.cpu_s:.0f} s of CPU), {runner.hits} cache hits, "
          f"{done.times['cells_s']:.1f} s tables, pin capacitance and line loads, "
          f"{done.times['drivers_s']:.1f} s drivers and checks")
    return 0


def cmd_constraint_between(args) -> int:
    from .files import atomic_write
    from .library.between import ROW_FILE, check, read_rows, report
    from .spice.run import Runner

    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        print("netcorr constraint-between: no corner: give --corner or set SIGNOFF_CORNER", file=sys.stderr)
        return 1
    rows = read_rows(Path(args.rows), corner)
    lib = Path(args.lib or Path(args.build) / "lib" / corner / f"netcorr_{corner}.lib")
    runner = Runner(Path(args.build), jobs=args.jobs, lane=f"between_{corner}")
    results = check(rows, lib, corner, Path(args.build), runner, args.kit)
    out = _reports(args) / f"between_{corner}.md"
    # a row file other than the committed one is named in the report
    rows_given = "" if Path(args.rows) == ROW_FILE else f" --rows {args.rows}"
    atomic_write(out, "\n".join(report(results, lib, _lines_run(f"netcorr constraint-between --corner {corner}"
                                                                   f"{rows_given}", runner.jobs))) + "\n")
    worst = max(results, key=lambda r: r["ratio"])
    print(f"netcorr constraint-between: {sum(r['ratio'] > 1 for r in results)} of {len(results)} points past the "
          f"bound, the worst {worst['cell']} {worst['kind']} {worst['pin']} {worst['edge']} at "
          f"{worst['related_s'] * 1e12:.4g} / {worst['constrained_s'] * 1e12:.4g} ps; report {out}")
    print(f"between_worst_ratio = {worst['ratio']:.4f}")
    return 0


def cmd_driver_rule(args) -> int:
    from . import inputs
    from .char.bench import conditions
    from .drivers.checks import choose, training_summary
    from .drivers.models import ESTIMATED_CELLS, estimates, training_study
    from .files import atomic_write
    from .drivers.resistance import CHOSEN
    from .files import revision
    from .library.report import write_rule_report
    from .spice.run import Runner, cores, ngspice_version

    # every input before the first simulation
    corners, cells = _listed(args.corners, "corners"), _listed(args.cells, "cells")
    kit = inputs.kit(args.kit, corners, cells + tuple(c for c in ESTIMATED_CELLS if c not in cells))
    lines = {corner: inputs.wires(Path(args.wires), corner) for corner in corners}
    for found in lines.values():
        inputs.driver_lines(found)
    inputs.ngspice()

    build = Path(args.build)
    points, judged = [], []
    for corner in corners:
        cond = conditions(kit, corner, build)
        runner = Runner(build, jobs=args.jobs, lane=corner)
        wires = lines[corner]
        found, done, curves = training_study(runner, kit, cond, list(cells), build, wires)
        points += [dict(p, corner=corner) for p in found]
        judged += estimates(done, cond, curves, wires, ESTIMATED_CELLS)
    pick = choose(training_summary(points))
    run = (f"`netcorr driver-rule --corners {args.corners} --cells {args.cells}` at {revision()}, "
           f"{ngspice_version()}, {runner.jobs} workers on {cores()} cores, {date.today().isoformat()}")
    write_rule_report(_reports(args) / "driver_rule.md", points, pick, CHOSEN.name, run)
    print(f"netcorr driver-rule: the training figures choose {pick}; the model uses {CHOSEN.name}")
    if pick != CHOSEN.name:
        return 1
    atomic_write(Path(args.estimates or build / "drivers" / "unseen_estimates.json"),
                 json.dumps({"generated": f"by netcorr driver-rule from the run {run}", "estimates": judged},
                            indent=1) + "\n")
    return 0


def _names(text: str) -> tuple[str, ...]:
    return tuple(c.strip() for c in text.split(",") if c.strip())


def _listed(text: str, what: str) -> tuple[str, ...]:
    """A comma-separated list that must name one at least."""
    found = _names(text)
    if not found:
        raise ValueError(f"no {what} given")
    return found


def _reports(args) -> Path:
    """Where a run writes its reports: --reports, or BUILD/reports. The committed reports/ is the named
    run's (make char, make fit, make driver-rule), which names it."""
    return Path(args.reports) if args.reports else Path(args.build) / "reports"


def _lines_run(command: str, jobs: int) -> str:
    from .files import revision
    from .spice.run import cores, ngspice_version
    return (f"`{command}` at {revision()}, {ngspice_version()}, {jobs} workers on {cores()} cores, "
            f"{date.today().isoformat()}")


def cmd_lines(args) -> int:
    from . import inputs
    from .lines.domains import committed, paper_stamp
    from .lines.report import figures, write_report
    from .lines.study import study
    from .spice.run import Runner

    # the committed sets that will judge the held-out points, and ngspice, before the study
    if not (args.training or args.study_only):
        committed("paper", Path(args.fits), paper_stamp())
    inputs.ngspice()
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
        write_report(_reports(args) / "lines_paper.md", result, _lines_run("netcorr lines", runner.jobs))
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
    from . import inputs
    from .drivers.checks import load
    from .lines import kit, survivors
    from .lines.domains import (BINS, committed, differences, domain_name, fit_domain, gate, kit_judged, kit_samples,
                                kit_stamp)
    from .model.fit import Sample, judged, worst
    from .model.unified import PAPER
    from .spice.run import Runner
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        print("netcorr lines-kit: no corner: give --corner or set SIGNOFF_CORNER", file=sys.stderr)
        return 1
    if corner not in kit.CORNERS:
        print(f"netcorr lines-kit: no kit domain at corner {corner!r}; the corners are {', '.join(kit.CORNERS)}",
              file=sys.stderr)
        return 1
    build = Path(args.build)

    # every input before the first simulation
    drivers = load(build / "char" / corner / "drivers.json")
    lines = inputs.wires(Path(args.wires), corner)
    mine = survivors.at(survivors.read(Path(args.survivors)), corner)
    survivor_points = [(s.layer_class, s.point(lines)) for s in mine]
    fitted = {} if args.study_only else {
        c: committed(domain_name(c, corner), Path(args.fits), kit_stamp(c, corner)) for c in kit.LAYER_CLASSES}
    inputs.ngspice()

    runner = Runner(build, jobs=args.jobs)
    sets = kit.WHOLE_STUDY if args.training else kit.HELDOUT_STUDY
    result = kit.study(runner, Path(args.wires), drivers, corner, sets, survivor_points)
    options = (" --training" if args.training else "") + (" --study-only" if args.study_only else "")
    result["run"] = _lines_run(f"netcorr lines-kit --corner {corner}{options}", runner.jobs)
    result["ngspice_cpu_s"] = runner.cpu_s
    print(f"netcorr lines-kit: {runner.started} ngspice runs ({runner.cpu_s:.0f} s of CPU), {runner.hits} cache hits",
          file=sys.stderr)
    out = build / "lines" / kit.study_file(corner, args.training)
    out.parent.mkdir(parents=True, exist_ok=True)
    differs, refits = [], {}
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
        verdict, w, _, _ = gate(fitted[c], heldout)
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
        refits[c] = refit
        differs += differences(fitted[c], refit)
        if gate(refit, heldout)[0] != verdict:
            differs.append(f"{name}: the refit's verdict is not the committed sets' {verdict!r}")
    if args.training and not args.study_only:
        print(f"refit_differs = {len(differs)}")
    for d in differs:
        print(f"netcorr lines-kit: refit: {d}", file=sys.stderr)

    # the survivors, judged as unseen points by the committed sets and by a refit beside them
    print(f"survivors = {len(mine)}")
    for row in result["survivors"]:
        p = kit.point_of(row)
        sample = Sample(row["name"], p.ratios(), p.tf, row["delay"])
        if args.study_only:
            continue
        j = fitted[row["layer_class"]].judged(sample)
        row.update(sets=domain_name(row["layer_class"], corner), model=j["model"], rel=j["rel"], ratio=j["ratio"])
        print(f"survivor_{row['name']}_ratio = {j['ratio']:.6g}")
        print(f"netcorr lines-kit: survivor {row['name']} ({survivor_text(p)}): ngspice {1e12 * row['delay']:.3f} "
              f"ps, committed sets {1e12 * j['model']:.3f} ps, {100 * j['rel']:+.2f} %, {j['ratio']:.3f} of the "
              f"bound", file=sys.stderr)
        if row["layer_class"] in refits:
            print(f"survivor_{row['name']}_refit_ratio = {refits[row['layer_class']].judged(sample)['ratio']:.6g}")
    out.write_text(json.dumps(result, indent=1))
    if args.training:
        print(f"train_listed = {len(result['listed'])}")
    print(f"heldout_undecided = {len(result['undecided_heldout'])}")
    for row in result["undecided_heldout"]:
        print(f"netcorr lines-kit: held-out point {row['name']}: {row['problem']}", file=sys.stderr)
    return 1 if result["undecided_heldout"] else 0


def survivor_text(p) -> str:
    return (f"{p.layer} w{p.width_um:g} um, {p.length_um:.7g} um, Rtr {p.rtr:.6g} ohm, Trise {1e12 * p.trise:.6g} ps, "
            f"CL {1e15 * p.cl:.6g} fF")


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
        write_fit_report(_reports(args) / "fit.md", Path(args.build), summary, _lines_run("netcorr fit", 1),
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
    out = Path(args.out or Path(args.build) / "reports" / "signoff_full.md")
    write(out, report, run, cell_medians(folder / "models", report))
    print(f"netcorr signoff-report: SIGNOFF {report['verdict']}, written to {out}")
    return 0


def cmd_gap(args) -> int:
    from . import inputs
    from .char import gap, nldm
    from .seq import tables as seqchar
    from .char.bench import conditions
    from .spice.run import Runner

    # every input before the first simulation: the kit's cells and their layouts, ngspice and Magic
    corners, cells = _listed(args.corners, "corners"), _listed(args.cells, "cells")
    kit = inputs.kit(args.kit, corners, cells)
    inputs.layouts(kit, cells)
    inputs.ngspice()
    inputs.magic()

    build = Path(args.build)
    runner = Runner(build, jobs=args.jobs)
    rows = []
    for corner in corners:
        for cell in cells:
            measured = {}
            for parasitics in ("none", "c"):
                cond = conditions(kit, corner, build, parasitics)
                kind = kit.kind(corner, cell)
                if kind in ("ff", "latch"):
                    measured[parasitics] = seqchar.flop_arcs(runner, kit, cond, cell, build)[1]
                elif kind == "clock_gate":
                    g = kit.clock_gate(corner, cell)
                    measured[parasitics] = [nldm.characterise(runner, kit, cond, cell, g.clock, g.output, build)]
                else:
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
    gap.write_gap_report(_reports(args) / "gap.md", rows, _lines_run(f"netcorr gap --corners {args.corners} "
                                                                         f"--cells {args.cells}", runner.jobs))
    return 0


def cmd_pending(args) -> int:
    from .pending import check_pending, driver_rows, survivor_rows
    if args.driver_rows or args.survivor_rows:
        rows = driver_rows(Path(args.build)) if args.driver_rows else survivor_rows(Path(args.build))
        print("\n".join(rows))
        return 0
    if not Path(args.file).is_file():
        print(f"netcorr pending: {args.file} is missing", file=sys.stderr)
        return 1
    try:
        text = Path(args.file).read_text(encoding="utf-8")
    except UnicodeDecodeError as e:
        print(f"netcorr pending: {args.file} is not UTF-8 text: byte {e.object[e.start]:#04x} at offset {e.start}",
              file=sys.stderr)
        return 1
    print(f"---- {args.file} ----")
    print(text, end="" if text.endswith("\n") else "\n")
    print("----")
    problems = check_pending(text, Path(args.build), args.name)
    for p in problems:
        print(f"netcorr pending: {p}", file=sys.stderr)
    return 1 if problems else 0


def cmd_startup(args) -> int:
    from . import inputs
    from .char.bench import conditions
    from .char.startup import measure_startup
    kit = inputs.kit(args.kit, [args.corner], ["buf_8"])
    inputs.ngspice()
    cond = conditions(kit, args.corner, Path(args.build))
    r = measure_startup(kit, cond, Path(args.build), repeats=args.repeats)
    print(f"netcorr startup ({args.corner}, best of {args.repeats}): .include {r['include']['seconds']:.2f} s, "
          f".lib {r['lib']['seconds']:.2f} s; delay {r['include']['delay_s']:.6e} s against "
          f"{r['lib']['delay_s']:.6e} s ({'equal' if r['same_delay'] else 'NOT equal'})")
    return 0 if r["same_delay"] else 1


def _project_errors() -> tuple[type[BaseException], ...]:
    """The project's own errors, ValueError (the project's Ceff, report, model and vector errors among
    them) and OSError: a bad input raises one of them. Anything else is a bug and traces back."""
    from .char.extracted import ExtractError
    from .char.gap import GapError
    from .kit import KitError
    from .lines.exact import ExactError
    from .lines.study import StudyError
    from .model.fit import FitError
    from .seq.search import SearchError
    from .spice.measure import MeasureError
    from .spice.run import SpiceError
    from .wires.line import WireError
    from .yosys import YosysError
    return (KitError, WireError, SpiceError, MeasureError, FitError, StudyError, ExactError, GapError, ExtractError,
            SearchError, YosysError, ValueError, OSError)


def _message(e: BaseException) -> str:
    if isinstance(e, OSError) and e.filename is not None:
        return f"{e.filename}: {e.strerror or e}"
    return str(e) or type(e).__name__


def main(argv=None) -> int:
    """One subcommand. A bad input ends it with one line, ``netcorr SUBCOMMAND: message``, on stderr and
    exit 1 (exit 2 for a bad option), no traceback; NETCORR_TRACEBACK=1 lets the error through."""
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        return _main(argv)
    except _project_errors() as e:     # evaluated only when an error reaches here
        if (isinstance(e, OSError) and e.filename is None) or os.environ.get("NETCORR_TRACEBACK"):
            raise
        print(f"netcorr {argv[0]}: {_message(e)}", file=sys.stderr)
        return 1


def _main(argv: list[str]) -> int:
    from .inputs import Parser, count

    # the wire extraction and the derivations keep their own options
    if argv[:1] == ["wires"]:
        from .wires.extract import main as wires_main
        return wires_main(argv[1:])
    if argv[:1] == ["derive"]:
        from .model.derive import main as derive_main
        return derive_main(argv[1:])

    ap = Parser(prog="netcorr")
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
    c.add_argument("--no-gating", action="store_true",
                   help="leave the clock gate's gating checks and pulse width to the named run (CI's sample)")
    c.add_argument("--jobs", type=count, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
    c.add_argument("--build", default="build")
    c.add_argument("--reports", default=None, help=REPORTS_HELP)
    c.add_argument("--wires", default="build/wires", help="folder of the extracted wires (netcorr wires)")
    c.add_argument("--kit", default=None, help="kit name under $PDK_ROOT (default: $PDK or sky130A)")
    c.add_argument("--check-slews", choices=("every", "ci"), default="every",
                   help="unseen-line checks at every grid slew and two off it, or CI's four")
    c.add_argument("--parasitics", choices=("none", "c"), default="none",
                   help="the kit's netlist, or its layout extracted with C (the corner gap study)")
    c.set_defaults(func=cmd_char)
    dr = sub.add_parser("driver-rule", help="the candidate rules for the driver's R on the training loads, both "
                                            "corners (driver_rule.md); fails if the model uses another")
    dr.add_argument("--corners", default="tt,ss")
    dr.add_argument("--cells", default=",".join(RULE_CELLS))
    dr.add_argument("--jobs", type=count, default=None)
    dr.add_argument("--build", default="build")
    dr.add_argument("--reports", default=None, help=REPORTS_HELP)
    dr.add_argument("--wires", default="build/wires")
    dr.add_argument("--kit", default=None)
    dr.add_argument("--estimates", default=None,
                    help="where the fresh lines' far-end transition estimates go (design review D3-5; default: "
                         "BUILD/drivers/unseen_estimates.json; make driver-rule gives the committed "
                         "tests/cases/drivers/unseen_estimates.json)")
    dr.set_defaults(func=cmd_driver_rule)
    cb = sub.add_parser("constraint-between", help="the constraint tables between their index points: the row "
                        "file's points and each named table's last interval, searched and judged against the Liberty")
    cb.add_argument("--corner", default=None, help="default: $SIGNOFF_CORNER")
    cb.add_argument("--rows", default="tests/cases/constraints/between.toml")
    cb.add_argument("--lib", default=None, help="default: BUILD/lib/CORNER/netcorr_CORNER.lib")
    cb.add_argument("--jobs", type=count, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
    cb.add_argument("--build", default="build")
    cb.add_argument("--reports", default=None, help=REPORTS_HELP)
    cb.add_argument("--kit", default=None, help="kit name under $PDK_ROOT (default: $PDK or sky130A)")
    cb.set_defaults(func=cmd_constraint_between)
    sub.add_parser("wires", help="extract the drawn wires with Magic at each corner")
    sub.add_parser("derive", help="re-derive the unified model's constants in sympy (derivation.md)")
    ln = sub.add_parser("lines", help="the paper-domain line study: ladder and LTRA over Latin hypercubes")
    ln.add_argument("--build", default="build")
    ln.add_argument("--reports", default=None, help=REPORTS_HELP)
    ln.add_argument("--jobs", type=count, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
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
    lk.add_argument("--jobs", type=count, default=None, help="ngspice workers (default: one a core of the CPU affinity)")
    lk.add_argument("--fits", default="fits", help="folder of the committed fitted sets")
    lk.add_argument("--survivors", default=str(SURVIVOR_FILE),
                    help="points of a review's fresh draw past the bound, rerun and judged at their corner")
    lk.add_argument("--training", action="store_true",
                    help="every set, training and seen too, and a refit compared with the committed sets (make fit, "
                         "the named run); written to build/lines/kit_CORNER.json, which netcorr fit reads")
    lk.add_argument("--study-only", action="store_true",
                    help="the study alone, without the committed sets' gate or the refit")
    lk.set_defaults(func=cmd_lines_kit)
    ft = sub.add_parser("fit", help="fit (25) on every domain's training points (fits/, fit.md)")
    ft.add_argument("--build", default="build")
    ft.add_argument("--reports", default=None, help=REPORTS_HELP)
    ft.add_argument("--fits", default="fits", help="where the fitted sets are written")
    ft.add_argument("--no-report", action="store_true")
    ft.add_argument("--cross-validate", action="store_true",
                    help="each bin's worst ratio on held folds of its training points, and nothing else")
    ft.set_defaults(func=cmd_fit)
    g = sub.add_parser("gap", help="the corners' gap to the kit's tables: the plain netlist and the extracted layout")
    g.add_argument("--corners", default="tt,ss")
    g.add_argument("--cells", default="buf_8,dfrtp_4")
    g.add_argument("--build", default="build")
    g.add_argument("--reports", default=None, help=REPORTS_HELP)
    g.add_argument("--jobs", type=count, default=None)
    g.add_argument("--kit", default=None)
    g.set_defaults(func=cmd_gap)
    r = sub.add_parser("signoff-report", help="a signoff run's short report, from its report.json")
    r.add_argument("--config", default="signoff/netcorr_full.toml")
    r.add_argument("--build", default="build")
    r.add_argument("--out", default=None,
                   help="default: BUILD/reports/signoff_full.md; after make signoff-full, reports/signoff_full.md "
                        "is the committed one")
    r.set_defaults(func=cmd_signoff_report)
    p = sub.add_parser("pending", help="print signoff/pending and check it")
    p.add_argument("--file", default="signoff/pending")
    p.add_argument("--build", default="build")
    p.add_argument("--name", default="netcorr", help="the signoff configuration's name")
    p.add_argument("--driver-rows", action="store_true",
                   help="print the rows of the driver misses under BUILD, for signoff/pending, and check nothing")
    p.add_argument("--survivor-rows", action="store_true",
                   help="print the rows of the survivors that the committed sets miss under BUILD, for "
                        "signoff/pending, and check nothing")
    p.set_defaults(func=cmd_pending)
    s = sub.add_parser("startup", help="design review B4: ngspice start-up with .include against .lib")
    s.add_argument("--corner", default="tt")
    s.add_argument("--build", default="build")
    s.add_argument("--repeats", type=count, default=3)
    s.add_argument("--kit", default=None)
    s.set_defaults(func=cmd_startup)
    args = ap.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
