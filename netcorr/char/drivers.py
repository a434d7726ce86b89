from __future__ import annotations

import json
import math
from dataclasses import asdict
from pathlib import Path

from ..spice.run import Deck, Runner, SpiceError, fill, template
from .bench import Conditions, spice_num
from .nldm import ArcTables
from .pincap import PinCap
from .thevenin import fit_thevenin, thevenin_delay_slew

EDGES = ("rise", "fall")


def fit_arc(arc: ArcTables, cond: Conditions) -> dict[str, list[dict]]:
    """{edge: [{slew, t0, trise, rtr, rms_rel_error, max_rel_error, n}, ...]} for one arc.

    Each fit takes one table row, one input transition over every load of the grid.
    """
    out: dict[str, list[dict]] = {}
    for edge in EDGES:
        fits = []
        for i, slew in enumerate(arc.slews):
            delays = arc.tables[f"d_{edge}"][i]
            slews = [s * cond.header.slew_derate_from_library for s in arc.tables[f"s_{edge}"][i]]
            lo, mid, hi = cond.slew_lo(edge), cond.out_mid(edge), cond.slew_hi(edge)
            f = fit_thevenin(arc.loads, delays, slews, lo=lo, mid=mid, hi=hi)
            fits.append(dict(slew=slew, slope_ratio=slope_ratio(arc.loads, delays, slews), **asdict(f)))
        out[edge] = fits
    return out


def slope_ratio(loads, delays, slews) -> float:
    """Transition slope over delay slope against C, between the two largest loads.

    A single pole (a step behind Rtr into C) gives ln((1-lo)/(1-hi)) / ln(2), 2.0 for 20-80 %.
    """
    if len(loads) < 2 or not loads[-1] > loads[-2]:
        raise ValueError("slope ratio needs two increasing loads")
    dd = delays[-1] - delays[-2]
    if not dd > 0:
        raise ValueError("delay does not grow with load between the two largest loads")
    return (slews[-1] - slews[-2]) / dd


def drivers(arcs: list[ArcTables], pins: dict[tuple[str, str], PinCap], cond: Conditions) -> dict:
    """Driver models of architecture §5: Thevenin fits per output pin, and Co per input pin and edge."""
    data = {"corner": cond.corner, "vdd": cond.vdd, "temp": cond.temp, "cells": {}}
    for arc in arcs:
        cell = data["cells"].setdefault(arc.cell, {"outputs": {}, "inputs": {}})
        cell["outputs"][arc.outpin] = {"related_pin": arc.inpin, "edges": fit_arc(arc, cond)}
        pin = pins[(arc.cell, arc.inpin)]
        cell["inputs"][arc.inpin] = {"Co_rise": pin.rise_f, "Co_fall": pin.fall_f}
    return data


def hand_check_deck(cond: Conditions, edge: str, t0: float, trise: float, rtr: float, c: float,
                    name: str) -> Deck:
    """The fitted Thevenin source driving a lumped C, as a second simulation."""
    tau = rtr * c
    tstop = t0 + trise + 12.0 * tau
    tstep = min(trise, tau) / 2000.0 if trise > 0 else tau / 2000.0
    v0, v1 = (0.0, cond.vdd) if edge == "rise" else (cond.vdd, 0.0)

    def lvl(f):  # the voltage the output crosses at fraction f of its swing
        return v0 + f * (v1 - v0)

    text = fill(template("thevenin_c.sp"), edge=edge, trise=spice_num(trise), t0=spice_num(t0),
                rtr=spice_num(rtr), cl=spice_num(c), v0=spice_num(v0), v1=spice_num(v1),
                t0e=spice_num(t0 + trise), tstep=spice_num(tstep), tstop=spice_num(tstop),
                mid=spice_num(lvl(cond.out_mid(edge))), lo=spice_num(lvl(cond.slew_lo(edge))),
                hi=spice_num(lvl(cond.slew_hi(edge))))
    return Deck(name=name, text=text, expect={"hand": ["t_mid", "t_lo", "t_hi"]})


def hand_check(runner: Runner, cond: Conditions, edge: str, fit: dict, c: float, tag: str) -> dict:
    """Closed-form delay and slew of a fitted source into C against ngspice's."""
    if fit["t0"] < 0:
        raise SpiceError("hand check needs t0 >= 0: the source ramp cannot start before time 0")
    delay, slew = thevenin_delay_slew(fit["t0"], fit["trise"], fit["rtr"], c, lo=cond.slew_lo(edge),
                                      mid=cond.out_mid(edge), hi=cond.slew_hi(edge))
    deck = hand_check_deck(cond, edge, fit["t0"], fit["trise"], fit["rtr"], c, f"thevenin_hand_{tag}_{edge}")
    (res,) = runner.run([deck], stage=f"driver hand check {tag} {edge}")
    r = res["hand"]
    sim_delay = r["t_mid"]
    sim_slew = abs(r["t_hi"] - r["t_lo"])
    return dict(edge=edge, load=c, t0=fit["t0"], trise=fit["trise"], rtr=fit["rtr"],
                closed_delay=delay, ngspice_delay=sim_delay,
                closed_slew=slew, ngspice_slew=sim_slew,
                delay_rel=(delay - sim_delay) / sim_delay, slew_rel=(slew - sim_slew) / sim_slew)


def pick_bin(fits: list[dict], slew: float) -> dict:
    """The fit whose input-slew bin is nearest ``slew`` (log distance; ties to the smaller)."""
    return min(fits, key=lambda f: (abs(math.log(f["slew"] / slew)), f["slew"]))


def save(data: dict, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
