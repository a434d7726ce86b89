from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..spice.run import Deck, Runner, SpiceError, fill, template
from .bench import Conditions, arc_instance, cell_netlist, full_name, settled, spice_num

PIN_SLEW = 0.08e-9      # input transition of the bench (s), a grid point of the project's index
PIN_LOAD = 0.015e-12    # output load of the bench (F), a grid point of the project's index
SETTLE = 2.0e-9         # time after each input ramp before the next edge


@dataclass(frozen=True)
class PinCap:
    cell: str
    pin: str
    corner: str
    rise_f: float       # F, charge over swing on the rising input edge
    fall_f: float       # F, on the falling edge

    @property
    def mean_f(self) -> float:
        return 0.5 * (self.rise_f + self.fall_f)


def pincap_deck(kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str, netlist: Path) -> Deck:
    """Each edge's charge is integrated from its start until the next edge, when the output has settled."""
    tr = cond.full_ramp(PIN_SLEW, "rise")
    grid = 1e-12
    t1 = 50 * grid
    t2 = math.ceil((t1 + tr + SETTLE) / grid) * grid
    tstop = math.ceil((t2 + tr + SETTLE) / grid) * grid
    text = fill(template("pincap.sp"), cell=full_name(cell), inpin=inpin, corner=cond.corner,
                vdd=spice_num(cond.vdd), temp=spice_num(cond.temp), models=cond.models.name,
                netlist=netlist.name, instance=arc_instance(kit, cond.corner, cell, inpin, outpin),
                t1=spice_num(t1), t1e=spice_num(t1 + tr), t2=spice_num(t2),
                t2e=spice_num(t2 + cond.full_ramp(PIN_SLEW, "fall")), cl=spice_num(PIN_LOAD),
                tstep=spice_num(grid / math.ceil(50 * grid / tr)), tstop=spice_num(tstop),
                tlow=spice_num(tstop - 0.05 * SETTLE))
    return Deck(name=f"pincap_{cell}_{inpin}_{cond.corner}", text=text,
                expect={"pin": ["q_rise", "q_fall", "v_high", "v_low"]},
                files={netlist.name: netlist, cond.models.name: cond.models},
                spiceinit=cond.spiceinit)


def from_charges(cell: str, pin: str, corner: str, vdd: float, q_rise: float, q_fall: float) -> PinCap:
    """Pin capacitance from the source's charge integrals (SPICE sign: current into the + node).

    On a rising edge the source drives charge into the pin, so its branch current is
    negative; on a falling edge it takes the charge back. Either sign the wrong way
    round is a bench fault, not a value.
    """
    c_rise = -q_rise / vdd
    c_fall = q_fall / vdd
    if not (c_rise > 0 and c_fall > 0):
        raise SpiceError(f"{cell}/{pin}: pin charge has the wrong sign (rise {q_rise}, fall {q_fall})")
    return PinCap(cell=full_name(cell), pin=pin, corner=corner, rise_f=c_rise, fall_f=c_fall)


def characterise(runner: Runner, kit: Kit, cond: Conditions, cell: str, inpin: str = "A",
                 outpin: str = "X", build: Path = Path("build")) -> PinCap:
    netlist = cell_netlist(kit, cond, cell, build)
    deck = pincap_deck(kit, cond, cell, inpin, outpin, netlist)
    (res,) = runner.run([deck], stage=f"pin capacitance {cell} {cond.corner}")
    r = res["pin"]
    if not settled(r["v_high"], r["v_low"], cond.vdd):
        raise SpiceError(f"deck {deck.name}: the output did not settle between edges")
    return from_charges(cell, inpin, cond.corner, cond.vdd, r["q_rise"], r["q_fall"])
