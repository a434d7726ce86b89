from __future__ import annotations

import math
import sys
from pathlib import Path

from ..files import write_if_changed
from ..kit import KitError
from .line import WireError
from .tech import Tech

FOLDER = Path(__file__).resolve().parents[2] / "tests" / "cases" / "wires"

# the specification's widths in um: minimum, 2x and 4x minimum
WIDTHS = {
    "li1": (0.17, 0.34, 0.68),
    "met1": (0.14, 0.28, 0.56),
    "met2": (0.14, 0.28, 0.56),
    "met3": (0.30, 0.60, 1.20),
    "met4": (0.30, 0.60, 1.20),
    "met5": (1.60, 3.20, 6.40),
}
LENGTHS = (100.0, 1100.0)   # um

UNIT_UM = 0.01              # a .mag file without magscale counts in 0.01 um


def name(layer: str, width_um: float, length_um: float) -> str:
    return f"{layer}_w{width_um:.2f}".replace(".", "p") + f"_l{length_um:g}"


def _units(what: str, value_um: float) -> int:
    n = round(value_um / UNIT_UM)
    if not math.isfinite(value_um) or value_um <= 0.0 or abs(n * UNIT_UM - value_um) > 1e-9:
        raise WireError(f"{what} {value_um!r} um must be > 0 and a multiple of {UNIT_UM} um")
    return n


def mag_text(tech: Tech, layer: str, width_um: float, length_um: float) -> str:
    """A straight wire of ``layer`` from x = 0 to x = length, port a at the west end, b at the east."""
    paint = tech.type_names().get(layer)
    if paint is None:
        raise WireError(f"layer {layer!r} is not a paint type of the kit's Magic tech {tech.path}")
    try:
        least = tech.min_width(layer)
    except KitError as e:
        raise WireError(f"layer {layer!r}: no minimum width: {e}") from None
    if width_um < least - 1e-9:
        raise WireError(f"{layer} width {width_um} um is below the drc minimum {least} um")
    w = _units("width", width_um)
    x = _units("length", length_um)
    return "\n".join([
        "magic",
        f"tech {tech.kit}",
        "timestamp 0",
        f"<< {paint} >>",
        f"rect 0 0 {x} {w}",
        "<< labels >>",
        f"rlabel {paint} 0 0 0 {w} 7 a",
        "port 1 w",
        f"rlabel {paint} {x} 0 {x} {w} 3 b",
        "port 2 e",
        "<< properties >>",
        "string generator netcorr.wires.draw",
        "<< end >>",
    ]) + "\n"


def wires() -> list[tuple[str, float, float]]:
    return [(layer, w, x) for layer, widths in WIDTHS.items() for w in widths for x in LENGTHS]


def draw(folder: Path = FOLDER, tech: Tech | None = None) -> list[Path]:
    tech = tech or Tech()
    folder = Path(folder)
    return [write_if_changed(folder / f"{name(*wire)}.mag", mag_text(tech, *wire)) for wire in wires()]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m netcorr.wires.draw [folder]", file=sys.stderr)
        return 2
    paths = draw(Path(argv[0]) if argv else FOLDER)
    print(f"{len(paths)} wires in {paths[0].parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
