from __future__ import annotations

import argparse
import multiprocessing as mp
import resource
import sys
import time
from pathlib import Path

from ..char.bench import conditions, netlist_copy
from ..char.nldm import LOAD_AXIS, QUANTITIES, _timing, nldm_deck
from ..kit import Kit
from ..spice.run import Runner, run_deck
from ..seq.tables import CLOCK_QUANTITIES, _nldm_values, probe_settle_ohm, row_deck
from ..seq.vectors import flop

# the fixed samples: one buf_8 row and dfrtp_4's clock-to-output row at a 10 ps input over the
# load axis and its midpoints
CELL = "buf_8"
FLOP = "dfrtp_4"
SLEW = 10e-12
SETTLE_OHM = 8e3          # the window of e86aa0b, kept for both rules


def sample_loads() -> list[float]:
    mids = [(a + b) / 2 for a, b in zip(LOAD_AXIS, LOAD_AXIS[1:])]
    return sorted(list(LOAD_AXIS) + mids)


def _measure(deck, folder: str, queue):
    start = time.monotonic()
    # a failed run is sent back as its message, as the parent otherwise waits for a result forever
    try:
        result = run_deck(deck, folder=Path(folder))
    except Exception as e:
        queue.put(f"{type(e).__name__}: {e}")
        raise
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    queue.put((result, usage.ru_utime + usage.ru_stime, usage.ru_maxrss, time.monotonic() - start))


def measure(deck, folder: Path) -> dict:
    """One deck in a child process of its own, so that its ngspice's CPU time and peak memory stand apart."""
    ctx = mp.get_context("fork")
    queue = ctx.Queue()
    proc = ctx.Process(target=_measure, args=(deck, str(folder), queue))
    proc.start()
    got = queue.get()
    proc.join()
    if isinstance(got, str):
        raise RuntimeError(f"benchmark run of {deck.name} failed: {got}")
    result, cpu, rss_kb, wall = got
    if proc.exitcode != 0:
        raise RuntimeError(f"benchmark run of {deck.name} exited with {proc.exitcode}")
    return dict(result=result, cpu_s=cpu, rss_mb=rss_kb / 1024, wall_s=wall)


def worst_change(loads: list[float], old: list[dict], new: list[dict]) -> tuple[float, float, tuple]:
    """The largest relative change of any figure between the rules, where it is, and the largest
    absolute change; a figure that one rule lacks or that is not positive fails."""
    if not (len(loads) == len(old) == len(new)) or not loads:
        raise ValueError("both rules must give figures at every load of the sample")
    worst_rel, worst_abs, at = -1.0, 0.0, None
    for c, a_point, b_point in zip(loads, old, new):
        if not a_point or set(a_point) != set(b_point):
            raise ValueError(f"the rules give no figures or other figures at {c * 1e15:.4g} fF")
        for q in sorted(a_point):
            a, b = a_point[q], b_point[q]
            if not (a > 0 and b > 0):
                raise ValueError(f"{q} at {c * 1e15:.4g} fF is not positive: {a!r}, {b!r}")
            if abs(b - a) / a > worst_rel:
                worst_rel, at = abs(b - a) / a, (c, q)
            worst_abs = max(worst_abs, abs(b - a))
    return worst_rel, worst_abs, at


def report(sample: str, loads: list[float], runs: dict[str, dict], figures: dict[str, list[dict]]):
    (old_name, old), (new_name, new) = runs.items()
    worst_rel, worst_abs, at = worst_change(loads, figures[old_name], figures[new_name])
    count = sum(len(f) for f in figures[old_name])
    print(f"sample: {sample}, input {SLEW * 1e12:g} ps, {len(loads)} loads, {count} figures")
    print("| rule | CPU (s) | CPU a point (s) | wall (s) | peak memory (MB) |")
    print("|---|---|---|---|---|")
    for name, r in runs.items():
        print(f"| {name} | {r['cpu_s']:.1f} | {r['cpu_s'] / len(loads):.2f} | {r['wall_s']:.1f} | {r['rss_mb']:.0f} |")
    print(f"CPU ratio, old over new: {old['cpu_s'] / new['cpu_s']:.2f}")
    print(f"worst change: {100 * worst_rel:.3f} % ({at[1]} at {at[0] * 1e15:.4g} fF), "
          f"largest absolute {worst_abs * 1e12:.3f} ps")


def buffer_row(kit: Kit, build: Path):
    cond = conditions(kit, "tt", build)
    netlist = netlist_copy(kit, CELL, build)
    loads = sample_loads()
    points = [(SLEW, c) for c in loads]
    old_step = _timing(cond, SLEW, points[0][1], SETTLE_OHM)["tstep"]
    runs = {
        "fixed step (e86aa0b)": measure(nldm_deck(kit, cond, CELL, "A", "X", netlist, points, "bench_old",
                                                  SETTLE_OHM, fixed_step=old_step), build / "old"),
        "step follows the edges": measure(nldm_deck(kit, cond, CELL, "A", "X", netlist, points, "bench_new", SETTLE_OHM),
                                          build / "new"),
    }
    figures = {name: [{q: r["result"][f"p{k}"][q] for q in QUANTITIES} for k in range(len(loads))]
               for name, r in runs.items()}
    report(f"{CELL} at tt", loads, runs, figures)


def flop_row(kit: Kit, build: Path):
    cond = conditions(kit, "tt", build)
    f = flop(kit.sequential("tt", FLOP))
    netlist = netlist_copy(kit, FLOP, build)
    settle_ohm = probe_settle_ohm(Runner(build, jobs=1), kit, cond, f, netlist)
    loads = sample_loads()
    runs, figures = {}, {}
    rules = (("fixed step (1715a6f)", False, "flop_old"), ("step follows the edges", True, "flop_new"))
    for name, follow, folder in rules:
        deck, meta = row_deck(kit, cond, f, netlist, settle_ohm, "clock", SLEW, loads, follow)
        runs[name] = measure(deck, build / folder)
        figures[name] = [_nldm_values(cond, runs[name]["result"][f"p{k}"], m, CLOCK_QUANTITIES)
                         for k, (_, _, m) in enumerate(meta)]
    report(f"{FLOP} clock to output at tt, window {settle_ohm / 1e3:.4g} kOhm from its probe", loads, runs, figures)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="netcorr bench-char",
                                 description="old and new step rules on a buf_8 row and a dfrtp_4 row, side by side")
    ap.add_argument("--build", default="build/bench_char")
    args = ap.parse_args(argv)
    build = Path(args.build)
    kit = Kit()
    buffer_row(kit, build)
    print()
    flop_row(kit, build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
