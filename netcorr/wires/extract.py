from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from ..files import atomic_write, revision
from ..kit import KitError
from .draw import FOLDER, LENGTHS, name, wires
from .line import EPS_R, STYLES, Line, WireError, save_lines
from .tech import Tech

TIMEOUT_S = 600.0

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_INT = r"-?\d+"
_NAME = r"\"([^\"]+)\""
_EXT_LINES = {
    "timestamp": re.compile(rf"timestamp {_INT}"),
    "version": re.compile(r"version \S+"),
    "tech": re.compile(r"tech \S+"),
    "style": re.compile(r"style (\S+)"),
    "scale": re.compile(rf"scale ({_INT}) ({_INT}) ({_NUM})"),
    "resistclasses": re.compile(rf"resistclasses((?: {_INT})*)"),
    "port": re.compile(rf"port {_NAME} {_INT} {_INT} {_INT} {_INT} {_INT} \S+"),
    "node": re.compile(rf"node {_NAME} ({_INT}) ({_NUM}) {_INT} {_INT} \S+((?: {_INT})*)"),
    "equiv": re.compile(rf"equiv {_NAME} {_NAME}"),
    "substrate": re.compile(rf"substrate {_NAME} {_INT} {_NUM} {_INT} {_INT} \S+(?: {_INT})*"),
}


@dataclass(frozen=True)
class Extracted:
    """One wire's lumped values from its .ext: R in ohm, C to substrate in F, R as the node line rounds it."""
    name: str
    style: str
    r: float
    c: float
    r_node: float


def magic() -> str:
    path = shutil.which("magic")
    if path is None:
        raise WireError("magic is not on PATH: the wires cannot be extracted")
    return path


def magic_version() -> str:
    try:
        out = subprocess.run([magic(), "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise WireError(f"magic --version failed: {e}") from None
    text = out.stdout.strip()
    if out.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", text):
        raise WireError(f"magic --version gave exit {out.returncode} and {text!r}")
    return text


def check_labels(mag: Path) -> None:
    """Both port labels, a and b, must be in the wire's .mag before Magic runs."""
    lines = Path(mag).read_text().splitlines()
    for port in ("a", "b"):
        at = [i for i, s in enumerate(lines) if re.fullmatch(rf"rlabel \S+ (?:-?\d+ ){{5}}{port}", s)]
        if len(at) != 1 or at[0] + 1 >= len(lines) or not lines[at[0] + 1].startswith("port "):
            raise WireError(f"{mag}: no port label {port!r} (a wire needs ports a and b)")


def run_magic(mags: list[Path], folder: Path, style: str, tech: Tech) -> float:
    """Extract every wire in one Magic process; return its wall time in seconds."""
    program = magic()
    for mag in mags:
        check_labels(mag)

    # fresh run folder
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for mag in mags:
        shutil.copy(mag, folder / mag.name)

    # extract all only: Magic 8.3.629's extresist crashes (SIGSEGV in ResExtractNet) on a net of two ports
    # and "extract do resistance" makes it crash at quit; the lumped node R is sheet x L / W on a straight wire
    script = []
    for mag in mags:
        script += [f"load {mag.stem}", f"extract style {style}", "extract all"]
    script.append("quit -noprompt")
    (folder / "extract.tcl").write_text("\n".join(script) + "\n")

    command = [program, "-dnull", "-noconsole", "-rcfile", str(tech.magicrc), "extract.tcl"]
    start = time.monotonic()
    try:
        out = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WireError(f"magic did not finish in {TIMEOUT_S:g} s in {folder}") from None
    seconds = time.monotonic() - start
    log = folder / "magic.log"
    log.write_text(out.stdout + out.stderr)
    if out.returncode != 0:
        tail = "\n".join((out.stdout + out.stderr).strip().splitlines()[-5:])
        raise WireError(f"magic exited with {out.returncode} in {folder} (log {log}):\n{tail}")
    return seconds


def read_ext(path: Path, style: str) -> Extracted:
    """R and C of the one node of a wire's .ext, extracted in ``style``."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no .ext (magic did not extract the wire)")
    found: dict[str, list[re.Match]] = {}
    for no, line in enumerate(path.read_text().splitlines(), 1):
        key = line.split(" ", 1)[0]
        m = _EXT_LINES[key].fullmatch(line) if key in _EXT_LINES else None
        if m is None:
            raise WireError(f"{path}:{no}: cannot read line {line!r}")
        found.setdefault(key, []).append(m)
    for key in ("style", "scale", "resistclasses", "node"):
        if len(found.get(key, [])) != 1:
            raise WireError(f"{path}: {len(found.get(key, []))} {key} lines, expected one")
    got = found["style"][0].group(1)
    if got != style:
        raise WireError(f"{path}: extraction style {got!r}, asked for {style!r}")
    ports = sorted(m.group(1) for m in found.get("port", []))
    if ports != ["a", "b"]:
        raise WireError(f"{path}: ports {ports}, expected a and b (are the wire's labels there?)")

    rscale, cscale = int(found["scale"][0].group(1)), int(found["scale"][0].group(2))
    sheets = [int(x) for x in found["resistclasses"][0].group(1).split()]
    node = found["node"][0]
    r_node, c_node = int(node.group(2)), float(node.group(3))
    fields = [int(x) for x in node.group(4).split()]
    if len(fields) != 2 * len(sheets):
        raise WireError(f"{path}: node line has {len(fields)} area and perimeter fields "
                        f"for {len(sheets)} resist classes")

    # R from the node's resist-class area and perimeter, as Magic computes it before rounding to whole ohms:
    # the rounded R is 0 on the 100 um met5 wire at 4x minimum width and off by 10 % on its r
    milliohm = 0.0
    for sheet, area, perim in zip(sheets, fields[0::2], fields[1::2]):
        if area > 0 and perim > 0:
            s = math.sqrt(max(perim * perim - 16 * area, 0))
            milliohm += (perim + s) / (perim - s) * sheet
    r = milliohm / 1000.0
    if r_node == 0 and r >= 0.5:
        raise WireError(f"{path}: node line has zero resistance where its area and perimeter give {r:.3f} ohm")
    if r <= 0.0:
        raise WireError(f"{path}: an extraction with no resistance (no resist class area on the node)")
    if abs(r - r_node * rscale / 1000.0) > 0.5 * rscale / 1000.0 + 1e-3:
        raise WireError(f"{path}: node resistance {r_node * rscale / 1000.0:g} ohm disagrees with "
                        f"the {r:.3f} ohm of its area and perimeter")
    c = c_node * cscale * 1e-18
    if not c > 0.0:
        raise WireError(f"{path}: node line has no capacitance ({c_node})")
    return Extracted(path.stem, style, r, c, r_node * rscale / 1000.0)


def extract(mags: list[Path], folder: Path, style: str, tech: Tech | None = None) -> tuple[dict[str, Extracted], float]:
    tech = tech or Tech()
    seconds = run_magic(mags, folder, style, tech)
    return {m.stem: read_ext(Path(folder) / f"{m.stem}.ext", style) for m in mags}, seconds


def per_length(found: dict[str, Extracted], layer: str, width_um: float, style: str, eps_r: float) -> Line:
    """r and c of one layer and width: the difference of the long and short wire over their length difference."""
    short, long = (found.get(name(layer, width_um, x)) for x in LENGTHS)
    if short is None or long is None:
        raise WireError(f"{layer} at {width_um} um: both lengths {LENGTHS} um are needed")
    span = (LENGTHS[1] - LENGTHS[0]) * 1e-6
    return Line(layer, width_um, (long.r - short.r) / span, (long.c - short.c) / span, eps_r, style)


def extract_corner(corner: str, build: Path, eps_r: float, run: str, source: Path = FOLDER) -> dict:
    if corner not in STYLES:
        raise WireError(f"unknown corner {corner!r}; the corners are {', '.join(STYLES)}")
    style = STYLES[corner]
    mags = [Path(source) / f"{name(*w)}.mag" for w in wires()]
    missing = [m.name for m in mags if not m.is_file()]
    if missing:
        raise WireError(f"{source}: {len(missing)} wires missing ({missing[0]}, ...); "
                        "run python -m netcorr.wires.draw")
    found, seconds = extract(mags, Path(build) / "wires" / corner, style)
    lines = [per_length(found, layer, w, style, eps_r) for layer, w in dict.fromkeys((x[0], x[1]) for x in wires())]
    path = save_lines(lines, Path(build) / "wires" / f"{corner}.json", corner=corner, style=style,
                      eps_r=eps_r, run=run, magic_s=seconds,
                      wires=[{"name": x.name, "r_ohm": x.r, "r_node_ohm": x.r_node, "c_fF": x.c * 1e15}
                             for x in found.values()])
    return {"corner": corner, "style": style, "lines": lines, "magic_s": seconds, "wires": len(found), "path": path}


def write_report(path: Path, corners: list[dict], run: str, eps_r: float) -> Path:
    out = [
        "# Wires",
        "",
        f"Generated by netcorr/wires/extract.py from the run {run}.",
        "",
        "Straight wires drawn by netcorr/wires/draw.py, each layer at its minimum width, 2x and 4x, "
        f"{LENGTHS[0]:g} um and {LENGTHS[1]:g} um long, extracted by Magic (extract all, lumped R and C "
        f"to substrate, no neighbours). r and c are the differences of the two lengths over "
        f"{LENGTHS[1] - LENGTHS[0]:g} um. l = eps_r / (c0^2 c), Z0 = sqrt(l / c), tf = sqrt(l c) per mm, "
        f"with eps_r = {eps_r:g}.",
    ]
    for x in corners:
        out += ["", f"## {x['corner']}", "",
                f"Extraction style {x['style']}: {x['wires']} wires in one Magic process, {x['magic_s']:.1f} s.", "",
                "| layer | class | width (um) | r (ohm/um) | c (fF/um) | l (pH/um) | Z0 (ohm) | tf (ps/mm) "
                "| extraction style | eps_r |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for ln in x["lines"]:
            out.append(f"| {ln.layer} | {ln.layer_class} | {ln.width_um:.2f} | {ln.r * 1e-6:.4g} | "
                       f"{ln.c * 1e9:.4g} | {ln.l * 1e6:.4g} | {ln.z0:.4g} | {ln.tf(1e-3) * 1e12:.4g} | "
                       f"{ln.style} | {ln.eps_r:g} |")
    return atomic_write(Path(path), "\n".join(out) + "\n")


def run_name(command: str) -> str:
    rev = revision()
    return f"`{command}` at {rev}, Magic {magic_version()}, {date.today().isoformat()}"


def main(argv: list[str] | None = None, prog: str = "netcorr wires") -> int:
    from ..inputs import Parser
    p = Parser(prog=prog, description="extract the drawn wires with Magic, per corner")
    p.add_argument("--corners", default="tt,ss")
    p.add_argument("--build", default="build")
    p.add_argument("--reports", default=None,
                   help="folder of wires.md (default: BUILD/reports; make char gives reports, the committed one)")
    p.add_argument("--eps-r", type=float, default=EPS_R)
    args = p.parse_args(argv)
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    if not corners:
        raise SystemExit(f"{prog}: no corners given")
    unknown = [c for c in corners if c not in STYLES]
    if unknown:         # before any corner is extracted again
        print(f"{prog}: unknown corner {unknown[0]!r}; the corners are {', '.join(STYLES)}", file=sys.stderr)
        return 1
    try:
        run = run_name(f"{prog} --corners {','.join(corners)} --eps-r {args.eps_r:g}")
        done = [extract_corner(c, Path(args.build), args.eps_r, run) for c in corners]
    except (WireError, KitError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    report = write_report(Path(args.reports or Path(args.build) / "reports") / "wires.md", done, run, args.eps_r)
    for x in done:
        print(f"{x['corner']}: {x['wires']} wires, style {x['style']}, magic {x['magic_s']:.1f} s -> {x['path']}")
    print(f"report {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main(prog="python -m netcorr.wires.extract"))
