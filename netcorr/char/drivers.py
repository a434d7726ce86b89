from __future__ import annotations

import concurrent.futures as cf
import json
import math
import multiprocessing as mp
from dataclasses import asdict
from pathlib import Path

from ..spice.run import Deck, Runner, SpiceError, fill, template
from ..wires.ladder import LineLoad, line_delay_slew
from ..wires.line import Line, find
from .bench import Conditions, spice_num
from .lineload import thevenin_line_deck
from .nldm import ArcTables
from .pincap import PinCap
from .thevenin import fit_thevenin, thevenin_delay_slew

EDGES = ("rise", "fall")

# line loads of the fits (architecture §5): the local and global classes at minimum width
FIT_LINES = (("met1", 200e-6), ("met1", 500e-6), ("met1", 1000e-6),
             ("met5", 1000e-6), ("met5", 2500e-6), ("met5", 5000e-6))
# the line no fit sees, an intermediate-class wire, and the bound on its far-end delay
CHECK_LINE = ("met3", 2000e-6)
CHECK_BOUND = 0.05


def line_loads(lines: list[Line]) -> tuple[list[LineLoad], LineLoad]:
    """The fits' line loads and the unseen check line, from the extracted wires."""
    fit = [LineLoad(find(lines, layer), length) for layer, length in FIT_LINES]
    layer, length = CHECK_LINE
    return fit, LineLoad(find(lines, layer), length)


def _fit_row(job: tuple) -> dict:
    loads, delays, slews, thresholds, fit_lines, line_delays, line_slews, slew = job
    lo, mid, hi = thresholds
    f = fit_thevenin(loads, delays, slews, lo=lo, mid=mid, hi=hi, lines=fit_lines,
                     line_delays=line_delays, line_slews=line_slews)
    return dict(slew=slew, slope_ratio=slope_ratio(loads, delays, slews), **asdict(f))


def fit_arc(arc: ArcTables, cond: Conditions, line_data: dict, fit_lines: list[LineLoad],
            jobs: int = 1) -> dict[str, list[dict]]:
    """{edge: [{slew, t0, trise, rtr, errors...}, ...]} for one arc.

    Each fit takes one table row (one input transition over every load of the grid)
    and the cell's far-end delays and transitions into the line loads at that transition.
    """
    derate = cond.header.slew_derate_from_library
    work = []
    for edge in EDGES:
        for i, slew in enumerate(arc.slews):
            try:
                far = [line_data[(slew, x.name)] for x in fit_lines]
            except KeyError as e:
                raise SpiceError(f"{arc.cell}: no line-load result for {e.args[0]}") from None
            work.append((edge, (arc.loads, arc.tables[f"d_{edge}"][i],
                                [s * derate for s in arc.tables[f"s_{edge}"][i]],
                                (cond.slew_lo(edge), cond.out_mid(edge), cond.slew_hi(edge)),
                                fit_lines, [r[f"d_{edge}"] for r in far],
                                [r[f"s_{edge}"] * derate for r in far], slew)))

    # the fits are independent and each takes seconds: one process a core
    if jobs > 1:
        with cf.ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("fork")) as pool:
            fits = list(pool.map(_fit_row, [job for _, job in work]))
    else:
        fits = [_fit_row(job) for _, job in work]
    out: dict[str, list[dict]] = {edge: [] for edge in EDGES}
    for (edge, _), f in zip(work, fits):
        out[edge].append(f)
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


def drivers(arcs: list[ArcTables], pins: dict[tuple[str, str], PinCap], cond: Conditions,
            line_data: dict[str, dict], fit_lines: list[LineLoad], jobs: int = 1) -> dict:
    """Driver models of architecture §5: Thevenin fits per output pin, and Co per input pin and edge.

    ``line_data`` holds, per cell, the line-load results keyed by (input transition, line name).
    """
    data = {"corner": cond.corner, "vdd": cond.vdd, "temp": cond.temp, "cells": {},
            "fit_lines": [dict(layer=x.line.layer, width_um=x.line.width_um, length_um=x.length_m * 1e6,
                               style=x.line.style, eps_r=x.line.eps_r) for x in fit_lines]}
    for arc in arcs:
        cell = data["cells"].setdefault(arc.cell, {"outputs": {}, "inputs": {}})
        edges = fit_arc(arc, cond, line_data[arc.cell], fit_lines, jobs)
        cell["outputs"][arc.outpin] = {"related_pin": arc.inpin, "edges": edges}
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


def line_check(runner: Runner, cond: Conditions, cell: str, fits: dict[str, list[dict]],
               cell_data: dict, load: LineLoad, tag: str) -> list[dict]:
    """Second simulation on a line no fit saw: per edge and input-slew bin, ngspice of the
    fitted Thevenin driving the line against ngspice of the cell driving it (far-end 50 %
    delays), and the ladder's closed form against the same Thevenin run."""
    decks, keys = [], []
    for edge in EDGES:
        for f in fits[edge]:
            name = f"thevenin_line_{tag}_{edge}_s{f['slew'] * 1e12:.4g}ps".replace(".", "p")
            decks.append(thevenin_line_deck(cond, edge, f["t0"], f["trise"], f["rtr"], load, name))
            keys.append((edge, f))
    out = []
    for (edge, f), res in zip(keys, runner.run(decks, stage=f"unseen line {tag}")):
        r = res["line"]
        try:
            cell_delay = cell_data[(f["slew"], load.name)][f"d_{edge}"]
        except KeyError:
            raise SpiceError(f"{cell}: no line-load result of {load.name} at {f['slew']:.4g} s") from None
        model_delay, _ = line_delay_slew(f["t0"], f["trise"], f["rtr"], load, lo=cond.slew_lo(edge),
                                         mid=cond.out_mid(edge), hi=cond.slew_hi(edge))
        out.append(dict(cell=cell, edge=edge, slew=f["slew"], line=load.name, cell_delay=cell_delay,
                        thevenin_delay=r["t_mid"], closed_delay=model_delay,
                        rel=(r["t_mid"] - cell_delay) / cell_delay,
                        closed_rel=(model_delay - r["t_mid"]) / r["t_mid"]))
    return out


def worst_check(checks: list[dict]) -> dict:
    """The check with the largest |error| against the cell (ties: the smaller input slew)."""
    if not checks:
        raise ValueError("no line checks to judge")
    return max(checks, key=lambda c: (abs(c["rel"]), -c["slew"]))


def leave_out_misses(data: dict, checks: list[dict], bound: float = CHECK_BOUND) -> list[dict]:
    """Move each cell whose worst unseen-line difference exceeds ``bound`` from data["cells"]
    to data["left_out"], and return those misses with their measured error."""
    misses = []
    data.setdefault("left_out", {})
    for cell in sorted(data["cells"]):
        mine = [c for c in checks if c["cell"] == cell]
        if not mine:
            raise ValueError(f"{cell}: no unseen-line check")
        worst = worst_check(mine)
        if abs(worst["rel"]) > bound:
            data["left_out"][cell] = data["cells"].pop(cell)
            misses.append(dict(cell=cell, corner=data["corner"], worst=worst, bound=bound))
    return misses


def pick_bin(fits: list[dict], slew: float) -> dict:
    """The fit whose input-slew bin is nearest ``slew`` (log distance; ties to the smaller)."""
    return min(fits, key=lambda f: (abs(math.log(f["slew"] / slew)), f["slew"]))


def save(data: dict, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))


def load(path: Path) -> dict:
    """A driver file as save wrote it; a missing file, or a fit without its three values, is an error."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no driver file (run netcorr char)")
    try:
        data = json.loads(path.read_text())
        for group in ("cells", "left_out"):
            for cell, cd in data[group].items():
                for out, od in cd["outputs"].items():
                    for edge in EDGES:
                        for f in od["edges"][edge]:
                            values = [f["slew"], f["t0"], f["trise"], f["rtr"]]
                            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                                raise ValueError(f"{cell} {out} {edge}: a fit value is not a finite number")
                            if not (f["rtr"] > 0 and f["trise"] >= 0):
                                raise ValueError(f"{cell} {out} {edge}: Rtr {f['rtr']!r} or Trise {f['trise']!r} out of range")
        missing = [k for k in ("corner", "fit_lines", "line_check", "hand_check") if k not in data]
        if missing:
            raise ValueError(f"lacks {', '.join(missing)}")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as e:
        raise SpiceError(f"{path}: not a driver file: {e}") from None
    return data
