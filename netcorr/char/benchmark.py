from __future__ import annotations

import argparse
import multiprocessing as mp
import resource
import sys
import time
from pathlib import Path

from ..kit import Kit
from ..spice.run import run_deck
from .bench import conditions, netlist_copy
from .nldm import LOAD_AXIS, QUANTITIES, _timing, nldm_deck

# the fixed sample: one buf_8 row at a 10 ps input over the load axis and its midpoints
CELL = "buf_8"
SLEW = 10e-12
SETTLE_OHM = 8e3          # the window of e86aa0b, kept for both rules


def sample_loads() -> list[float]:
    mids = [(a + b) / 2 for a, b in zip(LOAD_AXIS, LOAD_AXIS[1:])]
    return sorted(list(LOAD_AXIS) + mids)


def _measure(deck, folder: str, queue):
    start = time.monotonic()
    result = run_deck(deck, folder=Path(folder))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    queue.put((result, usage.ru_utime + usage.ru_stime, usage.ru_maxrss, time.monotonic() - start))


def measure(deck, folder: Path) -> dict:
    """One deck in a child process of its own, so that its ngspice's CPU time and peak memory stand apart."""
    ctx = mp.get_context("fork")
    queue = ctx.Queue()
    proc = ctx.Process(target=_measure, args=(deck, str(folder), queue))
    proc.start()
    result, cpu, rss_kb, wall = queue.get()
    proc.join()
    if proc.exitcode != 0:
        raise RuntimeError(f"benchmark run of {deck.name} exited with {proc.exitcode}")
    return dict(result=result, cpu_s=cpu, rss_mb=rss_kb / 1024, wall_s=wall)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="netcorr bench-char",
                                 description="old and new step rules on one buf_8 row, side by side")
    ap.add_argument("--build", default="build/bench_char")
    args = ap.parse_args(argv)
    build = Path(args.build)
    kit = Kit()
    cond = conditions(kit, "tt", build)
    netlist = netlist_copy(kit, CELL, build)
    points = [(SLEW, c) for c in sample_loads()]
    old_step = _timing(cond, SLEW, points[0][1], SETTLE_OHM)["tstep"]
    runs = {
        "fixed step (e86aa0b)": measure(nldm_deck(kit, cond, CELL, "A", "X", netlist, points, "bench_old",
                                                  SETTLE_OHM, fixed_step=old_step), build / "old"),
        "step follows the edges": measure(nldm_deck(kit, cond, CELL, "A", "X", netlist, points, "bench_new", SETTLE_OHM),
                                          build / "new"),
    }
    old, new = runs["fixed step (e86aa0b)"], runs["step follows the edges"]
    worst_rel, worst_abs, at = 0.0, 0.0, None
    for k in range(len(points)):
        for q in QUANTITIES:
            a, b = old["result"][f"p{k}"][q], new["result"][f"p{k}"][q]
            if abs(b - a) / abs(a) > worst_rel:
                worst_rel, at = abs(b - a) / abs(a), (points[k][1], q)
            worst_abs = max(worst_abs, abs(b - a))
    print(f"sample: {CELL} at tt, input {SLEW * 1e12:g} ps, {len(points)} loads, {4 * len(points)} figures")
    print("| rule | CPU (s) | CPU a point (s) | wall (s) | peak memory (MB) |")
    print("|---|---|---|---|---|")
    for name, r in runs.items():
        print(f"| {name} | {r['cpu_s']:.1f} | {r['cpu_s'] / len(points):.2f} | {r['wall_s']:.1f} | {r['rss_mb']:.0f} |")
    print(f"CPU ratio, old over new: {old['cpu_s'] / new['cpu_s']:.2f}")
    print(f"worst change: {100 * worst_rel:.3f} % ({at[1]} at {at[0] * 1e15:.4g} fF), "
          f"largest absolute {worst_abs * 1e12:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
