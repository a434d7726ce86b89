"""Design review B4: ngspice start-up with the corner's one .include file against .lib.

Times one small transient deck of a kit cell both ways (wall time of the whole
ngspice process, best of N runs), and reports whether both give the same delay.
"""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

from ..char.bench import Conditions, instance, netlist_copy
from ..kit import Kit, corner_of
from .measure import parse_output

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
    folder = Path(build) / "runs" / "startup"
    folder.mkdir(parents=True, exist_ok=True)
    net = netlist_copy(kit, cell, build)
    body = BODY.format(net=net.resolve(), temp=cond.temp, vdd=cond.vdd, half=cond.vdd / 2,
                       inst=instance(kit, cell, "A", "X"))
    (folder / ".spiceinit").write_text("\n".join(cond.spiceinit) + "\n")
    decks = {"include": f"* B4 include\n.include {cond.models}\n" + body,
             "lib": f"* B4 lib\n.lib {kit.combined_lib} {corner_of(cond.corner).section}\n" + body}
    out = {}
    for how, text in decks.items():
        sp = folder / f"b4_{how}.sp"
        sp.write_text(text)
        best = None
        for _ in range(repeats):
            t = time.monotonic()
            p = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL, env={"HOME": str(folder), "PATH": _path()})
            dt = time.monotonic() - t
            res = parse_output(str(sp), p.stdout, p.stderr, {"p": ["d"]}, p.returncode)
            best = dt if best is None else min(best, dt)
        out[how] = {"seconds": best, "delay_s": res["p"]["d"]}
    out["same_delay"] = out["include"]["delay_s"] == out["lib"]["delay_s"]
    return out


def _path() -> str:
    import os
    return os.environ.get("PATH", "")
