from __future__ import annotations

import time
from pathlib import Path

from ..kit import Kit, corner_of
from ..spice.run import Deck, run_deck
from .bench import Conditions, instance, netlist_copy

BODY = """.include {net}
.temp {temp}
vp vpwr 0 {vdd}
vg vgnd 0 0
vin in 0 pwl(0 0 50p 0 150p {vdd})
{inst}
cl out 0 20f
.control
set num_threads=1
tran 0.5p 600p
meas tran d trig v(in) val={half} rise=1 targ v(out) val={half} rise=1
echo NETCORR id=p d=$&d
quit
.endc
.end
"""


def measure_startup(kit: Kit, cond: Conditions, build: Path, repeats: int = 3, cell: str = "buf_8") -> dict:
    """Design review B4: best wall time of one ngspice process with the corner's .include against .lib."""
    folder = Path(build) / "runs" / "startup"
    net = netlist_copy(kit, cell, build)
    body = BODY.format(net=net.name, temp=cond.temp, vdd=cond.vdd, half=cond.vdd / 2,
                       inst=instance(kit, cell, "A", "X"))
    decks = {"include": f"* B4 include\n.include {cond.models}\n" + body,
             "lib": f"* B4 lib\n.lib {kit.combined_lib} {corner_of(cond.corner).section}\n" + body}
    out = {}
    for how, text in decks.items():
        deck = Deck(f"b4_{how}", text, {"p": ["d"]}, files={net.name: net}, spiceinit=cond.spiceinit)
        best = None
        for _ in range(repeats):             # the cache is bypassed: each run is a process start
            t = time.monotonic()
            res = run_deck(deck, folder=folder)
            dt = time.monotonic() - t
            best = dt if best is None else min(best, dt)
        out[how] = {"seconds": best, "delay_s": res["p"]["d"]}
    out["same_delay"] = out["include"]["delay_s"] == out["lib"]["delay_s"]
    return out
