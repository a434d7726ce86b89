from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from ..files import write_if_changed
from ..kit import Kit, KitError, full_name
from ..wires.extract import STYLES, TIMEOUT_S, magic, magic_version
from ..wires.line import WireError


class ExtractError(RuntimeError):
    """A cell whose layout could not be extracted into a netlist that matches the kit's."""


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def value(text: str) -> float:
    """A SPICE number: '650000u' -> 0.65, '0.37269f' -> 3.7269e-16."""
    m = _VALUE.fullmatch(text)
    if not m:
        raise ExtractError(f"cannot read the number {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def subcircuit(text: str, where: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of the one .subckt in ``text``, end-of-line comments dropped."""
    lines = [re.sub(r"\s\$.*$", "", ln).strip() for ln in text.splitlines() if not ln.startswith("*")]
    lines = [ln for ln in lines if ln]
    if not lines or not lines[0].lower().startswith(".subckt ") or lines[-1].lower() != ".ends":
        raise ExtractError(f"{where}: not one .subckt ... .ends")
    if any(ln.startswith("+") for ln in lines):
        raise ExtractError(f"{where}: continued lines, which this reader does not join")
    return lines[0].split()[2:], lines[1:-1]


def devices(body: list[str]) -> Counter:
    """The X lines as a multiset of (model, w, l), w and l in the kit's units (um, under scale 1e-6)."""
    out = Counter()
    for ln in body:
        if ln[0] not in "Xx":
            continue
        words = ln.split()
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = [w for w in words[1:] if "=" not in w][-1]
        if "w" not in params or "l" not in params:
            raise ExtractError(f"device line without w and l: {ln!r}")
        out[(model, round(value(params["w"]), 9), round(value(params["l"]), 9))] += 1
    return out


def capacitance(path: Path) -> dict[str, float]:
    """Total capacitance of each net of an extracted subcircuit in F, a capacitor counting on both its nets."""
    _, body = subcircuit(Path(path).read_text(), str(path))
    total: dict[str, float] = {}
    for ln in body:
        if ln[0] not in "Cc":
            continue
        words = ln.split()
        if len(words) != 4:
            raise ExtractError(f"{path}: capacitor line {ln!r} is not C name node node value")
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value(words[3])
    return total


def script(mag: Path, style: str, cell: str) -> str:
    return "\n".join([
        f"load {mag}",
        f"extract style {style}",
        "extract path [pwd]",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice cthresh 0",
        "ext2spice rthresh infinite",
        "ext2spice merge none",
        "ext2spice subcircuit top on",
        f"ext2spice -o {cell}.spice",
        "quit -noprompt",
    ]) + "\n"


def run_magic(kit: Kit, mag: Path, style: str, cell: str, folder: Path) -> tuple[str, str]:
    """Magic's netlist and .ext of one cell, extracted in ``folder``."""
    magicrc = kit.root / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not magicrc.is_file():
        raise ExtractError(f"kit {kit.name!r} lacks {magicrc}")
    try:
        program = magic()
    except WireError as e:
        raise ExtractError(str(e)) from None
    (folder / "extract.tcl").write_text(script(mag, style, cell))
    command = [program, "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"]
    # the kit's magicrc finds its tech file through PDK_ROOT
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent))
    try:
        out = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic did not finish in {TIMEOUT_S:g} s in {folder}") from None
    log = folder / "magic.log"
    log.write_text(out.stdout + out.stderr)
    spice, ext = folder / f"{cell}.spice", folder / f"{cell}.ext"
    if out.returncode != 0 or not spice.is_file() or not ext.is_file():
        tail = "\n".join((out.stdout + out.stderr).strip().splitlines()[-5:])
        raise ExtractError(f"magic exited with {out.returncode} in {folder} and wrote "
                           f"{'no' if not spice.is_file() else 'a'} netlist (log {log}):\n{tail}")
    if not re.search(rf"^style {re.escape(style)}$", ext.read_text(), re.MULTILINE):
        raise ExtractError(f"{ext}: not extracted in style {style}")
    return spice.read_text(), ext.read_text()


def extracted_netlist(kit: Kit, cell: str, corner: str, build: Path) -> Path:
    """The cell's layout from the kit, extracted with C only in the corner's style, as a subcircuit
    with the ports and devices of the kit's netlist."""
    if corner not in STYLES:
        raise ExtractError(f"unknown corner {corner!r}; the corners are {', '.join(STYLES)}")
    style = STYLES[corner]
    full = full_name(cell)
    mag = kit.ref / "mag" / f"{full}.mag"
    if not mag.is_file():
        raise ExtractError(f"kit {kit.name!r} has no layout {mag}")
    try:
        ports, kit_body = subcircuit(kit.subckt(full), f"{kit.cell_spice} {full}")
        version = magic_version()
    except (KitError, WireError) as e:
        raise ExtractError(str(e)) from None

    # a run folder of its own, left in place when the run fails
    base = Path(build) / "char" / "extracted" / corner
    runs = base / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{full}.", dir=runs))
    text, ext = run_magic(kit, mag, style, full, folder)

    # the kit's ports and devices
    got_ports, body = subcircuit(text, str(folder / f"{full}.spice"))
    if sorted(got_ports) != sorted(ports):
        raise ExtractError(f"{full}: magic gave ports {' '.join(got_ports)}, the kit's netlist {' '.join(ports)}")
    expected, found = devices(kit_body), devices(body)
    if found != expected:
        missing, extra = expected - found, found - expected
        raise ExtractError(f"{full}: magic gave {sum(found.values())} devices, the kit's netlist "
                           f"{sum(expected.values())}; not in the layout {dict(missing)}, "
                           f"not in the kit {dict(extra)}")
    if not any(ln[0] in "Cc" for ln in body):
        raise ExtractError(f"{full}: magic extracted no capacitance")

    # the subcircuit in the kit's port order. Magic's ad, as, pd and ps stay on the devices: the kit's
    # netlist has none, so its drains and sources have no junction capacitance
    out = [f"* {full}: extracted from the kit's {mag.name} by Magic {version}, style {style}, C only "
           "(netcorr.char.extracted)",
           f".subckt {full} {' '.join(ports)}", *body, ".ends"]
    path = write_if_changed(base / f"{full}.spice", "\n".join(out) + "\n")
    write_if_changed(base / f"{full}.ext", ext)
    shutil.rmtree(folder)
    return path
