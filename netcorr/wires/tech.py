from __future__ import annotations

import re
from functools import cached_property
from pathlib import Path

from ..kit import Kit, KitError

# magic names of the routing layers: class of types in the extract section, plane, drc width rule
LAYERS = {
    "li1": ("allli", "locali", "li.1"),
    "met1": ("allm1", "metal1", "met1.1"),
    "met2": ("allm2", "metal2", "met2.1"),
    "met3": ("allm3", "metal3", "met3.1"),
    "met4": ("allm4", "metal4", "met4.1"),
    "met5": ("allm5", "metal5", "met5.1"),
}

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def variant_of(style: str) -> str:
    """'ngspice()' -> '', 'ngspice(hrhc)' -> 'hrhc'."""
    m = re.fullmatch(r"\w+\((\w*)\)", style)
    if not m:
        raise KitError(f"extraction style {style!r} is not of the form name(variant)")
    return m.group(1)


class Tech:
    """Facts of the kit's Magic tech file that the wire hand checks need."""

    def __init__(self, kit: str | None = None):
        k = Kit(kit)
        self.kit = k.name
        self.path = k.root / "libs.tech" / "magic" / f"{k.name}.tech"
        self.magicrc = k.root / "libs.tech" / "magic" / f"{k.name}.magicrc"
        for p in (self.path, self.magicrc):
            if not p.is_file():
                raise KitError(f"kit {k.name!r} lacks {p}")

    @cached_property
    def _sections(self) -> dict[str, list[tuple[int, str]]]:
        """Numbered lines of each section, comments dropped, continued lines joined."""
        sections: dict[str, list[tuple[int, str]]] = {}
        current = None
        pending, start = "", 0
        for no, raw in enumerate(self.path.read_text().splitlines(), 1):
            line = "" if raw.lstrip().startswith("#") else raw.rstrip()
            if pending:
                line, no = pending + " " + line.strip(), start
                pending = ""
            if line.endswith("\\"):
                pending, start = line[:-1].rstrip(), no
                continue
            s = line.strip()
            if not s:
                continue
            if current is None:
                current = s
                sections.setdefault(current, [])
            elif s == "end":
                current = None
            else:
                sections[current].append((no, s))
        return sections

    def _section(self, name: str) -> list[tuple[int, str]]:
        if name not in self._sections:
            raise KitError(f"{self.path}: no {name!r} section")
        return self._sections[name]

    def _extract_lines(self, variant: str) -> list[tuple[int, str]]:
        """Lines of the extract section that apply to ``variant``."""
        out, applies = [], True
        for no, s in self._section("extract"):
            words = s.split()
            if words[0] == "variants":
                if len(words) != 2:
                    raise KitError(f"{self.path}:{no}: garbled variants line {s!r}")
                names = re.findall(r"\((\w*)\)", words[1])
                applies = words[1] == "*" or variant in names
                continue
            if applies:
                out.append((no, s))
        return out

    def _one(self, variant: str, keyword: str, types: str, plane: str | None) -> tuple[float, str]:
        hits = []
        for no, s in self._extract_lines(variant):
            w = s.split()
            if w[0] != keyword:
                continue
            if plane is None and len(w) in (3, 4) and w[1] == types:
                hits.append((no, w[2]))
            elif plane is not None and len(w) == 4 and w[1:3] == [types, plane]:
                hits.append((no, w[3]))
        what = f"{keyword} {types}" + (f" {plane}" if plane else "")
        if len(hits) != 1:
            raise KitError(f"{self.path}: {len(hits)} '{what}' lines for variant ({variant}), expected one")
        no, value = hits[0]
        if not re.fullmatch(_NUM, value):
            raise KitError(f"{self.path}:{no}: '{what}' value {value!r} is not a number")
        return float(value), f"{self.path.name}:{no}"

    def _layer(self, layer: str) -> tuple[str, str, str]:
        if layer not in LAYERS:
            raise KitError(f"layer {layer!r} is not one of {', '.join(LAYERS)}")
        return LAYERS[layer]

    def sheet_resistance(self, layer: str, variant: str = "") -> float:
        """Sheet resistance in ohm/sq (the tech file has milliohm/sq)."""
        types, plane, _ = self._layer(layer)
        return self._one(variant, "resist", f"({types})/{plane}", None)[0] / 1000.0

    def area_cap(self, layer: str, variant: str = "") -> float:
        """Area capacitance to substrate in aF/um^2."""
        types, plane, _ = self._layer(layer)
        return self._one(variant, "defaultareacap", types, plane)[0]

    def perimeter_cap(self, layer: str, variant: str = "") -> float:
        """Perimeter (fringe) capacitance to substrate in aF/um."""
        types, plane, _ = self._layer(layer)
        return self._one(variant, "defaultperimeter", types, plane)[0]

    def min_width(self, layer: str) -> float:
        """Minimum width in um from the layer's drc width rule (the tech file has nm)."""
        _, _, rule = self._layer(layer)
        values = set()
        for no, s in self._section("drc"):
            m = re.fullmatch(r"width\s+\S+\s+(\d+)\s+\"[^\"]*\(" + re.escape(rule) + r"\)\"", s)
            if m:
                values.add(int(m.group(1)))
        if len(values) != 1:
            raise KitError(f"{self.path}: drc width rule {rule} found with {len(values)} values, expected one")
        return values.pop() / 1000.0

    def type_names(self) -> dict[str, str]:
        """Every name and alias of a paint type -> the type's first name (li1 -> locali)."""
        names = {}
        for no, s in self._section("types"):
            w = s.split()
            if len(w) != 2:
                raise KitError(f"{self.path}:{no}: garbled types line {s!r}")
            aliases = w[1].split(",")
            for a in aliases:
                names[a] = aliases[0]
        return names
