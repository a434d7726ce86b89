from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

C0 = 299792458.0          # speed of light in vacuum, m/s
EPS_R = 3.9               # relative permittivity of the dielectric, the specification's default

# the extraction style of each corner, recorded with the corner in its wires file (netcorr wires); ss
# takes the high-R, high-C variant (design review O6)
STYLES = {
    "tt": "ngspice()",
    "ss": "ngspice(hrhc)",
}

# layer classes of architecture §4
CLASSES = {
    "li1": "local", "met1": "local", "met2": "local",
    "met3": "intermediate", "met4": "intermediate",
    "met5": "global",
}


class WireError(RuntimeError):
    """A wire, its extraction or its per-unit-length data that cannot be used."""


def _positive(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise WireError(f"{name} must be finite and > 0, got {value!r}")
    return value


@dataclass(frozen=True)
class Line:
    """Per-unit-length data of one drawn wire, in SI units (ohm/m, F/m).

    l follows from c for a TEM line in a homogeneous dielectric of relative
    permittivity eps_r: l c = eps_r / c0^2.
    """

    layer: str
    width_um: float
    r: float
    c: float
    eps_r: float = EPS_R
    style: str = ""

    def __post_init__(self):
        if self.layer not in CLASSES:
            raise WireError(f"layer {self.layer!r} is not one of {', '.join(CLASSES)}")
        for name in ("width_um", "r", "c", "eps_r"):
            _positive(name, getattr(self, name))

    @property
    def layer_class(self) -> str:
        return CLASSES[self.layer]

    @property
    def l(self) -> float:
        return self.eps_r / (C0 * C0 * self.c)

    @property
    def z0(self) -> float:
        return math.sqrt(self.l / self.c)

    def tf(self, length_m: float) -> float:
        """Time of flight L sqrt(l c) over ``length_m`` metres."""
        return _positive("length", length_m) * math.sqrt(self.l * self.c)

    def totals(self, length_m: float) -> tuple[float, float, float]:
        """Total R (ohm), C (F) and L (H) of ``length_m`` metres."""
        length = _positive("length", length_m)
        return self.r * length, self.c * length, self.l * length


def save_lines(lines: list[Line], path: Path, **extra) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**extra, "lines": [asdict(x) for x in lines]}, indent=1, sort_keys=True))
    return path


def load_lines(path: Path, corner: str | None = None) -> list[Line]:
    """The lines of a wires file; with ``corner``, a file extracted at another corner or in another style
    than the corner's is an error."""
    path = Path(path)
    if corner is not None and corner not in STYLES:
        raise WireError(f"no wires at corner {corner!r}; the corners are {', '.join(STYLES)}")
    if not path.is_file():
        raise WireError(f"{path}: no wire data (run the wire extraction first)")
    try:
        data = json.loads(path.read_text())
        lines = [Line(**x) for x in data["lines"]]
    except (ValueError, KeyError, TypeError) as e:
        raise WireError(f"{path}: cannot read wire data: {e}") from e
    if corner is not None:
        style, again = STYLES[corner], f"run netcorr wires --corners {corner}"
        if (data.get("corner"), data.get("style")) != (corner, style):
            raise WireError(f"{path}: wires extracted at corner {data.get('corner')!r} in style "
                            f"{data.get('style')!r}, asked for corner {corner!r} in style {style!r}; {again}")
        other = next((x for x in lines if x.style != style), None)
        if other is not None:
            raise WireError(f"{path}: the {other.layer} wire at {other.width_um:g} um is in style {other.style!r}, "
                            f"corner {corner!r}'s is {style!r}; {again}")
    return lines


def find(lines: list[Line], layer: str, width_um: float | None = None) -> Line:
    """The line of ``layer`` at ``width_um`` (the narrowest where no width is given)."""
    same = [x for x in lines if x.layer == layer]
    if width_um is not None:
        same = [x for x in same if abs(x.width_um - width_um) < 1e-9]
    if not same:
        raise WireError(f"no extracted wire of {layer}" + (f" at {width_um} um" if width_um else ""))
    return min(same, key=lambda x: x.width_um)
