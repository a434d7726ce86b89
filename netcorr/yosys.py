from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

TIMEOUT = 300                                    # s; a small design maps in under a second
BUFFER = ("sky130_fd_sc_hd__buf_1", "A", "X")    # cell, input, output

SCRIPT = """\
read_liberty -lib "{liberty}"
read_verilog "{design}"
synth -flatten -top {top}
{gating}dfflibmap -liberty "{liberty}"
abc -liberty "{liberty}"
opt_clean
insbuf -buf {buffer}
hierarchy -check
check -assert
stat -liberty "{liberty}"
write_verilog -noattr mapped.v
write_json mapped.json
"""

# clockgate passes over, with no warning, an enabled flop whose clock edge no clock gate of the
# library takes; the select makes such a flop an error
GATING = """\
clockgate -liberty "{liberty}"
select -assert-none t:$_DFFE_* t:$_DFFSRE_* t:$_SDFFE_* t:$_SDFFCE_* t:$_ALDFFE_*
"""

# fine and coarse types alike
FLOP = re.compile(r"\$_?(ff|dff|adff|sdff|aldff|dlatch|adlatch|sr)", re.IGNORECASE)
LEGALIZE = re.compile(r"ERROR: FF \S+ \(type (\$\w+)\) cannot be legalized: .*")
UNGATED = re.compile(r"ERROR: Assertion failed: selection is not empty: .*")

HARMLESS = [
    # yosys hands abc the logic between the flops alone, so the default script's scorr finds no latch
    re.compile(r'ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.'),
    # abc turns away a library with fewer than three kinds of logic cell, such as the project's
    # buffers; yosys then gives abc the Liberty itself, and a run with logic to map ends in an ERROR
    re.compile(r"Warning: ABC: failed to rename .+\.tmp to .+\.scl, falling back to liberty format"),
    re.compile(r"Warning: ABC: Merged scl conversion failed, using liberty format"),
    # the count of the warnings above, each judged on its own line
    re.compile(r"Warnings: \d+ unique messages?, \d+ total"),
]

# yosys warns of each latch an always block infers, whatever the style; in a design whose latches
# are meant the warning is no error, and dfflibmap still fails on a latch the library lacks
LATCH_INFERRED = re.compile(r"Warning: Latch inferred for signal `.+' from process `.+': \S+")


class YosysError(RuntimeError):
    """A design that yosys could not map onto a Liberty, or a mapped netlist that cannot be read."""


def map_design(liberty: Path, design: Path, top: str, folder: Path, buffer: tuple[str, str, str] = BUFFER,
               gating: bool = False, latches: bool = False) -> dict:
    """Map ``design`` onto ``liberty`` with dfflibmap and abc, in ``folder``.

    Returns ``{"cells": {library cell: count}, "internal": {yosys cell: count}}``. ``buffer``
    goes on each output that is driven straight from an input or from another output's net.
    With ``gating`` each set of flops on one clock and enable gets a clock gate of the library
    and loses its enable; an enabled flop that no clock gate takes is an error. With ``latches``
    the design's latches are meant, and yosys's warning for each is not an error.
    """
    liberty, design, folder = Path(liberty).resolve(), Path(design).resolve(), Path(folder).resolve()
    for path in (liberty, design):
        if not path.is_file():
            raise YosysError(f"no file {path}")
    yosys = shutil.which("yosys")
    if not yosys:
        raise YosysError("yosys is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    script, log, netlist = folder / "map.ys", folder / "yosys.log", folder / "mapped.json"
    for path in (log, netlist, folder / "mapped.v"):
        path.unlink(missing_ok=True)
    script.write_text(SCRIPT.format(liberty=liberty, design=design, top=top, buffer=" ".join(buffer),
                                    gating=GATING.format(liberty=liberty) if gating else ""))
    what = f"{design.name} onto {liberty}"

    # abc's temporary files and yosys's cache of Liberty converted for abc stay in the run folder.
    # yosys-abc of Yosys 0.69 hangs after writing its netlist when TERM is unset or dumb, as in CI,
    # so the run names a plain terminal type.
    env = {**os.environ, "TMPDIR": str(folder), "TERM": "vt100"}
    try:
        run = subprocess.run([yosys, "-q", "-l", log.name, "-s", script.name], cwd=folder, env=env,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise YosysError(f"yosys timed out after {TIMEOUT} s mapping {what}; see {log}") from None

    # with -q yosys's warnings and errors, and abc's own errors, reach stderr
    lines = list(dict.fromkeys((log.read_text() if log.is_file() else "").splitlines() + run.stderr.splitlines()))
    if run.returncode != 0:
        unmapped = next((m for line in lines if (m := LEGALIZE.search(line))), None)
        if unmapped:
            raise YosysError(f"unmapped flop {unmapped[1]} mapping {what}: {unmapped[0]}")
        if any(UNGATED.search(line) for line in lines):
            raise YosysError(f"ungated flop mapping {what}: the library has no clock gate for an enabled flop's "
                             f"clock edge; see {log}")
        tail = "\n".join(run.stderr.strip().splitlines()[-20:])
        raise YosysError(f"yosys exited with {run.returncode} mapping {what}; see {log}:\n{tail}")
    harmless = HARMLESS + ([LATCH_INFERRED] if latches else [])
    bad = [line for line in lines if ("ERROR" in line or "Warning" in line)
           and not any(p.fullmatch(line.strip()) for p in harmless)]
    if bad:
        raise YosysError(f"yosys warned mapping {what}; see {log}:\n" + "\n".join(bad))
    return read_netlist(netlist, top)


def read_netlist(netlist: Path, top: str) -> dict:
    """Count the cells of ``top`` in a yosys JSON netlist, as ``map_design`` returns them.

    Library cells are the blackboxes that read_liberty made; a flip-flop or latch among the
    yosys internal cells is an error, and so is a cell of any other type.
    """
    try:
        modules = json.loads(Path(netlist).read_text())["modules"]
        library = {name for name, module in modules.items() if int(module["attributes"].get("blackbox", "0"), 2)}
        types = [cell["type"] for cell in modules[top]["cells"].values()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
        raise YosysError(f"cannot read the cells of {top} in {netlist}: {e!r}") from None
    unknown = sorted({t for t in types if t not in library and not t.startswith("$")})
    if unknown:
        raise YosysError(f"cells of unknown type in {top} ({netlist}): {', '.join(unknown)}")
    internal = Counter(t for t in types if t.startswith("$"))
    flops = sorted(t for t in internal if FLOP.match(t))
    if flops:
        raise YosysError(f"unmapped flop {', '.join(flops)} in {top} ({netlist})")
    cells = Counter(t for t in types if t in library)
    return {"cells": dict(sorted(cells.items())), "internal": dict(sorted(internal.items()))}
