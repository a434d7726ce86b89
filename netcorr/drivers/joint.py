from __future__ import annotations

import math
import statistics
from dataclasses import asdict, dataclass

from ..char.nldm import ArcTables
from ..char.pincap import PinCap

EDGES = ("rise", "fall")
# the minimum repeater's buffer families, each fitted apart
FAMILIES = ("sky130_fd_sc_hd__buf", "sky130_fd_sc_hd__clkbuf")


@dataclass
class CellFit:
    cell: str
    h: int
    r_ohm: float            # delay slope over ln 2
    cin_f: float            # input pin capacitance of the same edge
    r_residual: float       # R / (Ro/h) - 1
    cin_residual: float     # Cin / (h Co) - 1


@dataclass
class FamilyFit:
    corner: str
    family: str
    edge: str               # output edge
    ro_ohm: float
    co_f: float
    cells: list[CellFit]    # by drive strength
    worst_r_residual: float     # largest |R / (Ro/h) - 1| over the family
    worst_r_cell: str
    worst_cin_residual: float   # largest |Cin / (h Co) - 1|
    worst_cin_cell: str

    def to_json(self) -> dict:
        return asdict(self)

    @classmethod
    def from_json(cls, data: dict) -> "FamilyFit":
        return cls(**{**data, "cells": [CellFit(**c) for c in data["cells"]]})


def drive_strength(cell: str) -> tuple[str, int]:
    """Family and drive strength of a cell name: sky130_fd_sc_hd__buf_12 gives (sky130_fd_sc_hd__buf, 12)."""
    family, _, digits = cell.rpartition("_")
    if not (family and digits.isascii() and digits.isdigit() and int(digits) > 0):
        raise ValueError(f"{cell}: the name ends in no drive strength")
    return family, int(digits)


def delay_slope(loads, delays) -> float:
    """d delay / d C of one table row between its two largest loads (s/F)."""
    if len(loads) < 2 or len(delays) != len(loads):
        raise ValueError("a delay slope needs two or more loads and one delay a load")
    if not all(math.isfinite(x) for x in [*loads, *delays]):
        raise ValueError("a load or delay is not a finite number")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise ValueError("loads do not increase strictly")
    slope = (delays[-1] - delays[-2]) / (loads[-1] - loads[-2])
    if not slope > 0:
        raise ValueError(f"delay slope {slope:.4g} s/F between the two largest loads is not positive")
    return slope


def slope_resistance(arc: ArcTables, edge: str) -> float:
    """R of one output edge: the median over input transitions of the delay slope, over ln 2.

    (31) charges 0.693 Ro/h per unit of load, so this is the R that Ro/h stands for.
    """
    table = arc.tables.get(f"d_{edge}")
    if table is None:
        raise ValueError(f"{arc.cell}: no d_{edge} table")
    if not table or len(table) != len(arc.slews):
        raise ValueError(f"{arc.cell}: d_{edge} has {len(table)} rows for {len(arc.slews)} input transitions")
    try:
        slopes = [delay_slope(arc.loads, row) for row in table]
    except ValueError as e:
        raise ValueError(f"{arc.cell} d_{edge}: {e}") from None
    return statistics.median(slopes) / math.log(2)


def input_cap(arc: ArcTables, pins: dict[tuple[str, str], PinCap], edge: str) -> float:
    """Cin of the arc's input on the edge that makes the output's ``edge`` (a buffer: the same)."""
    pin = pins.get((arc.cell, arc.inpin))
    if pin is None:
        raise ValueError(f"{arc.cell}: no pin capacitance of {arc.inpin}")
    if pin.corner != arc.corner:
        raise ValueError(f"{arc.cell}: pin capacitance at {pin.corner}, tables at {arc.corner}")
    return pin.rise_f if edge == "rise" else pin.fall_f


def fit_family(corner: str, family: str, edge: str, cells: list[tuple[str, float, float]]) -> FamilyFit:
    """Joint fit of R = Ro/h and Cin = h Co to (cell, R, Cin) of one family and output edge.

    Least squares in log space with both slopes held at -1 and +1 leaves one mean each.
    """
    where = f"{family} at {corner}, {edge}"
    strengths = []
    for cell, r, cin in cells:
        cell_family, h = drive_strength(cell)
        if cell_family != family:
            raise ValueError(f"{where}: {cell} is of another family")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (r, cin)):
            raise ValueError(f"{where}: {cell} has R {r!r} ohm and Cin {cin!r} F, not both finite and positive")
        strengths.append((h, cell, r, cin))
    strengths.sort()
    hs = [h for h, _, _, _ in strengths]
    if len(set(hs)) != len(hs):
        raise ValueError(f"{where}: two cells of the same drive strength")
    if len(hs) < 2:
        raise ValueError(f"{where}: fewer than two drive strengths")

    # geometric means
    ro = math.exp(statistics.fmean(math.log(r) + math.log(h) for h, _, r, _ in strengths))
    co = math.exp(statistics.fmean(math.log(cin) - math.log(h) for h, _, _, cin in strengths))

    # residuals and the worst
    fits = [CellFit(cell=cell, h=h, r_ohm=r, cin_f=cin, r_residual=r / (ro / h) - 1,
                    cin_residual=cin / (h * co) - 1) for h, cell, r, cin in strengths]
    worst_r = max(fits, key=lambda c: abs(c.r_residual))
    worst_cin = max(fits, key=lambda c: abs(c.cin_residual))
    return FamilyFit(corner=corner, family=family, edge=edge, ro_ohm=ro, co_f=co, cells=fits,
                     worst_r_residual=abs(worst_r.r_residual), worst_r_cell=worst_r.cell,
                     worst_cin_residual=abs(worst_cin.cin_residual), worst_cin_cell=worst_cin.cell)


def fit_families(arcs: list[ArcTables], pins: dict[tuple[str, str], PinCap],
                 families: tuple[str, ...] = FAMILIES) -> list[FamilyFit]:
    """One fit per family of ``families`` and output edge, from one corner's arcs; other cells are passed over.

    The pins are keyed by cell and pin, as the characterisation of a corner gives them,
    so arcs of two corners in one call are an error.
    """
    corners = {arc.corner for arc in arcs}
    if len(corners) != 1:
        raise ValueError(f"arcs of {len(corners)} corners: the fit takes one corner's")
    (corner,) = corners
    groups: dict[str, list[ArcTables]] = {family: [] for family in families}
    for arc in arcs:
        family, _ = drive_strength(arc.cell)
        if family in groups:
            groups[family].append(arc)
    fits = []
    for family, members in groups.items():
        for edge in EDGES:
            cells = [(arc.cell, slope_resistance(arc, edge), input_cap(arc, pins, edge)) for arc in members]
            fits.append(fit_family(corner, family, edge, cells))
    return fits


def _percent(x: float) -> str:
    return f"{x * 100:+.2f} %"


def report_lines(fits: list[FamilyFit]) -> list[str]:
    """A markdown section: a table per corner and family, and Ro, Co per edge below it."""
    lines = ["## Minimum repeater",
             "",
             "Ro and Co of the minimum repeater: per corner, family and output edge, a joint fit of "
             "R = Ro/h and Cin = h Co by least squares in log space, h the drive strength. R is the median "
             "over input transitions of the delay slope d delay / d C between the two largest loads, over "
             "ln 2; Cin is the input pin capacitance of the same edge. A residual is the cell's value over "
             "the fit's, less one.",
             ""]
    groups: dict[tuple[str, str], list[FamilyFit]] = {}
    for fit in fits:
        groups.setdefault((fit.corner, fit.family), []).append(fit)
    for (corner, family), group in groups.items():
        lines += [f"### {family} at {corner}",
                  "",
                  "| cell | h | edge | delay slope R (ohm) | Ro/h (ohm) | residual | Cin (fF) | h Co (fF) | residual |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for fit in group:
            for c in fit.cells:
                lines.append(f"| {c.cell} | {c.h} | {fit.edge} | {c.r_ohm:.1f} | {fit.ro_ohm / c.h:.1f} | "
                             f"{_percent(c.r_residual)} | {c.cin_f * 1e15:.4g} | {c.h * fit.co_f * 1e15:.4g} | "
                             f"{_percent(c.cin_residual)} |")
        lines.append("")
        for fit in group:
            lines.append(f"- {fit.edge}: Ro = {fit.ro_ohm:.1f} ohm, Co = {fit.co_f * 1e15:.4g} fF; worst residual "
                         f"{fit.worst_r_residual * 100:.2f} % in R ({fit.worst_r_cell}), "
                         f"{fit.worst_cin_residual * 100:.2f} % in Cin ({fit.worst_cin_cell})")
        lines.append("")
    return lines
