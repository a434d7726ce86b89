from __future__ import annotations

import math
from pathlib import Path

from ..kit import Kit
from ..spice.run import Deck, Runner, SpiceError, fill, template
from ..wires.ladder import LineLoad
from .bench import Conditions, arc_instance, check_point, full_name, spice_num
from .nldm import SETTLE_TAUS, _timing
from .steps import first_lines, update_lines

QUANTITIES = ("d_rise", "d_fall", "s_rise", "s_fall")

# A stage's source ramp may start before the input's mid crossing (t0 < 0), which a deck's time 0
# stands for. Its second simulation then runs the whole source later by a shift, so that the ramp
# starts RAMP_LEAD after time 0, and the measured times less the shift are the stage's.
RAMP_LEAD = 10e-12


def ladder_text(sections: int) -> str:
    """A pi ladder from node out to node far on the parameters rs, ls, cs and cl."""
    lines = ["c0 out 0 {cs/2}"]
    prev = "out"
    for k in range(1, sections + 1):
        node = "far" if k == sections else f"n{k}"
        lines.append(f"r{k} {prev} m{k} {{rs}}")
        lines.append(f"l{k} m{k} {node} {{ls}}")
        cap = "{cs/2+cl}" if k == sections else "{cs}"
        lines.append(f"c{k} {node} 0 {cap}")
        prev = node
    return "\n".join(lines)


def line_timing(cond: Conditions, slew: float, load: LineLoad, settle_ohm: float) -> dict:
    # the line's own R x C joins the settle time through an equivalent lumped C
    r_total = load.section_values()[0] * load.sections
    return _timing(cond, slew, load.total_c * (1.0 + SETTLE_TAUS * r_total / settle_ohm), settle_ohm)


def point_block(cond: Conditions, pid: str, slew: float, load: LineLoad, settle_ohm: float) -> str:
    tm = line_timing(cond, slew, load, settle_ohm)
    rs, ls, cs = load.section_values()
    v = cond.vdd
    return fill(template("line_point.sp"), id=pid, tr=spice_num(cond.full_ramp(slew, "rise")),
                t2=spice_num(tm["t2"]), tlow=spice_num(tm["tlow"]), update=update_lines(),
                tstop=spice_num(tm["tstop"]), rs=spice_num(rs), ls=spice_num(ls), cs=spice_num(cs),
                cl=spice_num(load.cl),
                in_mid_r=spice_num(v * cond.in_mid("rise")), out_mid_r=spice_num(v * cond.out_mid("rise")),
                in_mid_f=spice_num(v * cond.in_mid("fall")), out_mid_f=spice_num(v * cond.out_mid("fall")),
                lo_r=spice_num(v * cond.slew_lo("rise")), hi_r=spice_num(v * cond.slew_hi("rise")),
                lo_f=spice_num(v * cond.slew_lo("fall")), hi_f=spice_num(v * cond.slew_hi("fall")))


def line_deck(kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str, netlist: Path,
              slew: float, loads: list[LineLoad], settle_ohm: float) -> Deck:
    """One input transition, the cell driving each line load in turn, from the least total C up."""
    tag = f"s{slew * 1e12:.4g}ps".replace(".", "p")
    return points_deck(kit, cond, cell, inpin, outpin, netlist, [(slew, x) for x in loads], settle_ohm,
                       f"lines_{cell}_{cond.corner}_{tag}")


def points_deck(kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str, netlist: Path,
                points: list[tuple[float, LineLoad]], settle_ohm: float, name: str) -> Deck:
    """The cell driving line loads at input transitions, every point in one ngspice process.

    Points run by input transition and, within one, from the least total C up. The step rule
    takes the previous load's far-end transitions as a bound on this one's; along the order of
    total C that holds within the few per cent that a line's own R moves it, so each new input
    transition starts again from the first point's step.
    """
    if not points:
        raise SpiceError("a line-load deck needs at least one point")
    if any(abs(cond.full_ramp(s, "rise") - cond.full_ramp(s, "fall")) > 1e-18 for s, _ in points):
        raise SpiceError("rise and fall slew thresholds differ: the bench drives one ramp time per point")
    sections = {x.sections for _, x in points}
    if len(sections) != 1:
        raise SpiceError("the line loads of one deck must share their number of sections")
    slews = [s for s, _ in points]
    if slews != sorted(slews):
        raise SpiceError("the points of a deck run by input transition (the step rule needs it)")
    for s in set(slews):
        totals = [x.total_c for t, x in points if t == s]
        if totals != sorted(totals):
            raise SpiceError("the line loads of a deck run from the least total C up (the step rule needs it)")
    blocks, expect = [], {}
    for k, (slew, load) in enumerate(points):
        if k > 0 and slew != points[k - 1][0]:
            blocks.append(first_lines())
        blocks.append(point_block(cond, f"p{k}", slew, load, settle_ohm))
        expect[f"p{k}"] = list(QUANTITIES) + ["near_rise", "near_fall", "v_high", "v_low", "tmax"]
    n = sections.pop()
    first_slew, first_load = points[0]
    text = fill(template("line_load.sp"), cell=full_name(cell), corner=cond.corner,
                vdd=spice_num(cond.vdd), temp=spice_num(cond.temp), inpin=inpin, outpin=outpin,
                sections=n, models=cond.models.name, netlist=netlist.name,
                t1=spice_num(line_timing(cond, first_slew, first_load, settle_ohm)["t1"]),
                instance=arc_instance(kit, cond.corner, cell, inpin, outpin), ladder=ladder_text(n), first=first_lines(),
                points="\n".join(blocks))
    return Deck(name=name, text=text, expect=expect,
                files={netlist.name: netlist, cond.models.name: cond.models},
                spiceinit=cond.spiceinit,
                stop_times=tuple(line_timing(cond, s, x, settle_ohm)["tstop"] for s, x in points))


def _results(deck: Deck, points: list[tuple[float, LineLoad]], res: dict, cond: Conditions) -> dict:
    out = {}
    for k, (slew, load) in enumerate(points):
        r = res[f"p{k}"]
        check_point(deck.name, load.name, r, QUANTITIES, cond.vdd)
        out[(slew, load.name)] = {"d_rise": r["d_rise"], "d_fall": r["d_fall"],
                                  "s_rise": cond.table_slew(r["s_rise"]),
                                  "s_fall": cond.table_slew(r["s_fall"]),
                                  "near_rise": r["near_rise"], "near_fall": r["near_fall"]}
    return out


def simulate(runner: Runner, kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str,
             netlist: Path, slews: list[float], loads: list[LineLoad],
             settle_ohm: float) -> dict[tuple[float, str], dict]:
    """Far-end delays and transitions of the cell into each line load, one deck per input transition."""
    names = [x.name for x in loads]
    if len(set(names)) != len(names):
        raise SpiceError("two line loads share a name")
    loads = sorted(loads, key=lambda x: x.total_c)
    decks = [line_deck(kit, cond, cell, inpin, outpin, netlist, s, loads, settle_ohm) for s in slews]
    out = {}
    for deck, slew, res in zip(decks, slews, runner.run(decks, stage=f"line loads {cell} {cond.corner}")):
        out.update(_results(deck, [(slew, x) for x in loads], res, cond))
    return out


def simulate_points(runner: Runner, kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str,
                    netlist: Path, slews: list[float], loads: list[LineLoad], settle_ohm: float,
                    tag: str) -> dict[tuple[float, str], dict]:
    """Far-end delays and transitions of the cell into every line load at every input transition,
    in one ngspice process."""
    names = [x.name for x in loads]
    if len(set(names)) != len(names):
        raise SpiceError("two line loads share a name")
    loads = sorted(loads, key=lambda x: x.total_c)
    points = [(s, x) for s in sorted(slews) for x in loads]
    deck = points_deck(kit, cond, cell, inpin, outpin, netlist, points, settle_ohm,
                       f"{tag}_{cell}_{cond.corner}")
    (res,) = runner.run([deck], stage=f"{tag} {cell} {cond.corner}")
    return _results(deck, points, res, cond)


def source_shift(t0: float, trise: float) -> float:
    """How much later than its stage a second simulation runs the source: nothing where the ramp
    starts at or after time 0, else so that it starts RAMP_LEAD after it. A t0 or Trise that is not
    finite, or a Trise below 0, is an error."""
    if not (math.isfinite(t0) and math.isfinite(trise) and trise >= 0):
        raise SpiceError(f"a stage's source needs a finite t0 and a finite Trise >= 0, got t0 {t0!r} s, "
                         f"Trise {trise!r} s")
    return 0.0 if t0 >= 0 else RAMP_LEAD - t0


def shifted_note(t0: float, shift: float) -> str:
    """The deck's note of a shifted source (nothing where it is not shifted, so that the deck's text
    and its cache key stay those of an unshifted stage)."""
    if shift == 0:
        return ""
    return (f" The stage's source (t0 {spice_num(t0)} s) runs {spice_num(shift)} s later here; "
            f"the measured times less that shift are the stage's.")


def ramp_start(what: str, t0: float, shift: float) -> float:
    """The source ramp's start in the deck, t0 + shift, which must not lie before time 0."""
    if not (math.isfinite(t0) and math.isfinite(shift)):
        raise SpiceError(f"{what} needs a finite t0 and shift, got {t0!r} and {shift!r}")
    start = t0 + shift
    if start < 0:
        raise SpiceError(f"{what}: the source ramp would start at t0 + shift = {start:.4g} s, before time 0; "
                         f"shift the source later (source_shift)")
    return start


def thevenin_line_deck(cond: Conditions, edge: str, t0: float, trise: float, rtr: float,
                       load: LineLoad, name: str, shift: float = 0.0) -> Deck:
    """The fitted Thevenin source driving a line load, as a second simulation; the source runs
    ``shift`` later than t0, so the measured times less ``shift`` are the stage's."""
    start = ramp_start("a Thevenin line deck", t0, shift)
    rs, ls, cs = load.section_values()
    # tau bounds the far end's slowest time constant; its 80 % comes within 1.7 tau of the ramp's end
    tau = (rtr + rs * load.sections) * load.total_c
    tstop = start + trise + 4.0 * tau
    tstep = min(trise, tau) / 400.0 if trise > 0 else tau / 400.0
    v0, v1 = (0.0, cond.vdd) if edge == "rise" else (cond.vdd, 0.0)

    def level(f):
        return v0 + f * (v1 - v0)

    text = fill(template("thevenin_line.sp"), edge=edge, trise=spice_num(trise), t0=spice_num(start),
                shifted=shifted_note(t0, shift),
                rtr=spice_num(rtr), v0=spice_num(v0), v1=spice_num(v1), t0e=spice_num(start + trise),
                sections=load.sections, line=load.name, rs=spice_num(rs), ls=spice_num(ls),
                cs=spice_num(cs), cl=spice_num(load.cl), ladder=ladder_text(load.sections),
                tstep=spice_num(tstep), tstop=spice_num(tstop),
                mid=spice_num(level(cond.out_mid(edge))), lo=spice_num(level(cond.slew_lo(edge))),
                hi=spice_num(level(cond.slew_hi(edge))))
    return Deck(name=name, text=text, expect={"line": ["t_mid", "t_lo", "t_hi"]})
