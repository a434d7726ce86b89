from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..model.fit import FitError
from ..wires.line import CLASSES, Line, WireError, find
from .kit import CORNERS, LAYER_CLASSES, KitPoint

SURVIVOR_FILE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "lines" / "survivors.toml"

KEYS = ("name", "layer_class", "corner", "layer", "width_um", "length_um", "rtr_ohm", "trise_ps", "cl_ff")


@dataclass(frozen=True)
class Survivor:
    """A point of a review's fresh draw that lay past the bound (architecture §13)."""
    name: str
    layer_class: str
    corner: str
    layer: str
    width_um: float
    length_um: float
    rtr_ohm: float
    trise_ps: float
    cl_ff: float

    def point(self, lines: list[Line]) -> KitPoint:
        """The survivor on the corner's extracted wire of its layer and width."""
        try:
            w = find(lines, self.layer, self.width_um)
        except WireError:
            raise ValueError(f"survivor {self.name}: no extracted {self.layer} wire of {self.width_um:g} um at "
                             f"{self.corner}") from None
        return KitPoint(self.name, w.layer, w.width_um, self.length_um, w.r, w.l, w.c, self.rtr_ohm,
                        self.trise_ps * 1e-12, self.cl_ff * 1e-15)


def read(path: Path = SURVIVOR_FILE) -> list[Survivor]:
    """The committed survivors; a missing or garbled file, or a survivor outside the kit domain's
    classes and corners, is an error."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text(encoding="utf-8")).get("survivor", [])
        if not isinstance(rows, list):
            raise ValueError("survivor is not a list of tables")
        out = []
        for row in rows:
            missing = [k for k in KEYS if k not in row]
            unknown = sorted(set(row) - set(KEYS))
            if missing or unknown:
                raise ValueError(f"a survivor lacks {', '.join(missing)}" if missing
                                 else f"a survivor has unknown keys {', '.join(unknown)}")
            s = Survivor(**{k: row[k] for k in KEYS})
            _check(s)
            out.append(s)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, TypeError, ValueError) as e:
        raise FitError(f"{path}: not a survivor file: {e}") from None
    names = [s.name for s in out]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise FitError(f"{path}: survivors named twice: {', '.join(twice)}")
    return out


def _check(s: Survivor):
    if not isinstance(s.name, str) or not s.name:
        raise ValueError("a survivor needs a name")
    if s.layer_class not in LAYER_CLASSES:
        raise ValueError(f"survivor {s.name}: no layer class {s.layer_class!r}")
    if s.corner not in CORNERS:
        raise ValueError(f"survivor {s.name}: no kit domain at corner {s.corner!r}")
    if CLASSES.get(s.layer) != s.layer_class:
        raise ValueError(f"survivor {s.name}: layer {s.layer!r} is not of the {s.layer_class} class")
    for k in ("width_um", "length_um", "rtr_ohm", "trise_ps", "cl_ff"):
        v = getattr(s, k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ValueError(f"survivor {s.name}: {k} must be a finite number > 0, got {v!r}")


def at(survivors: list[Survivor], corner: str) -> list[Survivor]:
    return [s for s in survivors if s.corner == corner]
