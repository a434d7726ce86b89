from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..files import write_if_changed
from ..kit import Header, Kit, KitError, LIBRARY, corner_of, full_name
from ..spice.run import SpiceError
from .extracted import extracted_netlist


@dataclass(frozen=True)
class Conditions:
    corner: str
    vdd: float                 # V, from the kit header's nom_voltage
    temp: float                # C, from nom_temperature
    header: Header
    models: Path               # the corner's one .include file in build/
    spiceinit: tuple[str, ...]
    parasitics: str = "none"   # "c": the kit's layout extracted with C, in place of its netlist

    # thresholds as fractions of the swing, per edge, from the kit header
    def in_mid(self, edge: str) -> float:
        return getattr(self.header, f"input_threshold_pct_{edge}") / 100.0

    def out_mid(self, edge: str) -> float:
        return getattr(self.header, f"output_threshold_pct_{edge}") / 100.0

    def slew_lo(self, edge: str) -> float:
        return getattr(self.header, f"slew_lower_threshold_pct_{edge}") / 100.0

    def slew_hi(self, edge: str) -> float:
        return getattr(self.header, f"slew_upper_threshold_pct_{edge}") / 100.0

    def full_ramp(self, slew_s: float, edge: str) -> float:
        """0-100 % time of a straight ramp whose table transition is ``slew_s``.

        The table value times slew_derate_from_library is the time between the slew
        thresholds; a straight ramp covers the whole swing in that over (hi - lo).
        """
        return slew_s * self.header.slew_derate_from_library / (self.slew_hi(edge) - self.slew_lo(edge))

    def table_slew(self, measured_s: float) -> float:
        """Table transition for a measured threshold-to-threshold time."""
        return measured_s / self.header.slew_derate_from_library


def _name_conditions(liberty_corner: str) -> tuple[float, float]:
    """'tt_025C_1v80' -> (1.80, 25.0); 'ss_n40C_1v60' -> (1.60, -40.0)."""
    m = re.fullmatch(r"[a-z]+_(n?)(\d+)C_(\d+)v(\d+)", liberty_corner)
    if not m:
        raise KitError(f"cannot read conditions from corner name {liberty_corner!r}")
    temp = float(m.group(2)) * (-1 if m.group(1) else 1)
    vdd = float(f"{m.group(3)}.{m.group(4)}")
    return vdd, temp


def conditions(kit: Kit, corner: str, build: Path, parasitics: str = "none") -> Conditions:
    header = kit.header(corner)
    vdd, temp = header.nom_voltage, header.nom_temperature
    nvdd, ntemp = _name_conditions(corner_of(corner).liberty)
    if abs(nvdd - vdd) > 1e-9 or abs(ntemp - temp) > 1e-9:
        raise KitError(f"kit header {header.path} says {vdd} V, {temp} C; its name says {nvdd} V, {ntemp} C")
    if parasitics not in ("none", "c"):
        raise KitError(f"parasitics {parasitics!r}: none or c")
    return Conditions(corner=corner, vdd=vdd, temp=temp, header=header,
                      models=kit.write_model_include(corner, build).resolve(),
                      spiceinit=tuple(kit.spinit_lines()), parasitics=parasitics)


def netlist_copy(kit: Kit, cell: str, build: Path) -> Path:
    """The cell's subcircuit, copied from the kit's SPICE file; characterisation simulates this copy."""
    full = full_name(cell)
    path = Path(build) / "char" / "netlists" / f"{full}.spice"
    text = f"* {full}: copied from the kit's {LIBRARY}.spice by netcorr.char.bench\n" + kit.subckt(full)
    return write_if_changed(path, text)


def cell_netlist(kit: Kit, cond: Conditions, cell: str, build: Path) -> Path:
    """The netlist that characterisation simulates: the kit's, or its layout extracted with C."""
    if cond.parasitics == "c":
        return extracted_netlist(kit, cell, cond.corner, build)
    return netlist_copy(kit, cell, build)


def instance(kit: Kit, cell: str, inpin: str, outpin: str) -> str:
    """An instance line of a one-input, one-output cell: inpin on node in, outpin on node out."""
    return instance_of(kit, cell, {inpin: "in", outpin: "out"})


def arc_instance(kit: Kit, corner: str, cell: str, inpin: str, outpin: str) -> str:
    """An arc's instance line: inpin on node in, outpin on out, and a port that must hold still
    for the arc on the rail that lets it through (a latch's enable for its data, a clock gate's
    enable for its clock, both high)."""
    named = {inpin: "in", outpin: "out"}
    if any(p not in named and p not in ("VPWR", "VPB", "VGND", "VNB") for p in kit.ports(cell)):
        kind = kit.kind(corner, cell)
        if kind == "latch":
            enable = kit.sequential(corner, cell).clocked_on
            if inpin != enable:
                named[enable] = "vpwr"
        elif kind == "clock_gate":
            gate = kit.clock_gate(corner, cell)
            if inpin == gate.clock:
                named[gate.enable] = "vpwr"
    return instance_of(kit, cell, named)


def instance_of(kit: Kit, cell: str, named: dict[str, str], others=None) -> str:
    """An instance line: the named ports on their nodes, the supplies on vpwr and vgnd, and any
    other port on the node ``others`` gives it (none: an error)."""
    nodes = []
    for p in kit.ports(cell):
        if p in named:
            nodes.append(named[p])
        elif p in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif p in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif others is not None:
            nodes.append(others(p))
        else:
            raise KitError(f"{cell}: port {p} has no place on a one-input, one-output bench")
    return f"xdut {' '.join(nodes)} {full_name(cell)}"


SETTLE_FRACTION = 0.01  # a bench's output must be within 1 % of a rail before its next edge


def settled(v_high: float, v_low: float, vdd: float) -> bool:
    """Whether an output reached both rails (within SETTLE_FRACTION of Vdd) before each next edge."""
    return v_high >= (1.0 - SETTLE_FRACTION) * vdd and v_low <= SETTLE_FRACTION * vdd


def check_point(deck: str, what: str, result: dict, quantities, vdd: float):
    """A point's measures must have settled at both rails and be positive; else SpiceError."""
    if not settled(result["v_high"], result["v_low"], vdd):
        raise SpiceError(f"deck {deck}: {what} did not settle within its window "
                         f"(v_high {result['v_high']:.4g} V, v_low {result['v_low']:.4g} V)")
    for q in quantities:
        if not result[q] > 0:
            raise SpiceError(f"deck {deck}: {what} has {q} = {result[q]} (not positive)")


def spice_num(x: float) -> str:
    """A number as ngspice reads it, exact to 12 digits."""
    return f"{x:.12g}"
