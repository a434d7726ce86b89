from __future__ import annotations

import concurrent.futures as cf
import json
import math
import multiprocessing as mp
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from ..spice.run import Deck, Runner, SpiceError, fill, template
from ..wires.ladder import LineLoad, line_delay_slew
from ..wires.line import CLASSES, Line, WireError, find
from ..char.bench import Conditions, spice_num
from .ceff import CeffError, DriverTable, PiModel, Stage, far_end
from .output import Curve, EdgeResult, edge_from_json, edge_json
from .resistance import CANDIDATES, CHOSEN, RULES, TABLE, Rule, fixed_r, lumped_refusals, settle
from ..char.lineload import ramp_start, shifted_note, source_shift, thevenin_line_deck
from ..char.nldm import LOAD_AXIS, SLEW_AXIS, ArcTables
from ..char.pincap import PinCap
from .thevenin import fit_thevenin, thevenin_delay_slew

EDGES = ("rise", "fall")

# line loads of the plain Thevenin's fits (architecture §5): the local and global classes at minimum width
FIT_LINES = (("met1", 0.14, 200e-6), ("met1", 0.14, 500e-6), ("met1", 0.14, 1000e-6),
             ("met5", 1.6, 1000e-6), ("met5", 1.6, 2500e-6), ("met5", 1.6, 5000e-6))

# the first six unseen lines: they chose the output characteristic's R, so they are seen now and
# the named run reports them beside the fresh lines without judging them
SEEN_LINES = (("met2", 0.14, 800e-6), ("met2", 0.14, 3000e-6), ("met2", 0.56, 2000e-6),
              ("met3", 0.30, 2000e-6), ("met3", 1.20, 5000e-6), ("met5", 1.60, 4000e-6))

# the fresh unseen lines, committed before the method ran on them
FRESH_FILE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "drivers" / "unseen_lines.toml"

# the hand check's own committed stage: a cell, an input slew and a line that is no fit, seen or
# fresh line (architecture §5)
HAND_FILE = FRESH_FILE.with_name("hand_line.toml")
HAND_KEYS = {"cell": str, "slew_ps": (int, float), "layer": str, "width_um": (int, float), "length_um": (int, float)}

# CI's sample (architecture §15): the other drive strengths' driver models on three slews and four
# loads of the grid, unrefined and with no unseen lines; the full library's run checks them. The
# two largest loads are the grid's, as Rd is read between them.
SAMPLE_SLEWS = (SLEW_AXIS[0], SLEW_AXIS[3], SLEW_AXIS[-1])
SAMPLE_LOADS = (LOAD_AXIS[0], LOAD_AXIS[3], LOAD_AXIS[-2], LOAD_AXIS[-1])

# the specification's bound on a far-end delay, and on the receiving cell's delay moved by the
# far-end transition's error
BOUND_PCT = 5.0
BOUND_S = 2.0e-12
TRANSITION_BOUND = 0.02
MIN_FRESH = 6


def _loads(lines: list[Line], table, cl: float = 0.0) -> list[LineLoad]:
    return [LineLoad(find(lines, layer, width), length, cl=cl) for layer, width, length in table]


def fit_loads(lines: list[Line]) -> list[LineLoad]:
    """The plain Thevenin's line loads, from the extracted wires."""
    return _loads(lines, FIT_LINES)


def line_name(layer: str, width_um: float, length_m: float) -> str:
    return f"{layer}_w{width_um:g}_{length_m * 1e6:g}um"


def fresh_lines(path: Path = FRESH_FILE) -> tuple[tuple[str, float, float], ...]:
    """The fresh unseen lines as (layer, width in um, length in m); a line that repeats, is a fit or
    seen line, or names no layer is an error."""
    try:
        rows = tomllib.loads(Path(path).read_text())["line"]
        found = tuple((str(r["layer"]), float(r["width_um"]), float(r["length_um"]) * 1e-6) for r in rows)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SpiceError(f"{path}: not a list of unseen lines: {e}") from None
    names = [line_name(*x) for x in found]
    taken = {line_name(*x) for x in FIT_LINES + SEEN_LINES}
    for (layer, width, length), name in zip(found, names):
        if layer not in CLASSES or not (width > 0 and length > 0):
            raise SpiceError(f"{path}: {name} is no drawn layer of positive width and length")
        if name in taken or names.count(name) > 1:
            raise SpiceError(f"{path}: {name} is a fit line, a seen line or given twice")
    if len(found) < MIN_FRESH:
        raise SpiceError(f"{path}: {len(found)} lines, fewer than {MIN_FRESH}")
    return found


def seen_names() -> set[str]:
    return {line_name(*x) for x in SEEN_LINES}


def unseen_loads(lines: list[Line], cl: float, seen: bool) -> list[LineLoad]:
    """The fresh unseen lines, and the seen ones with ``seen``, each loaded at its far end by ``cl``
    (a copy of the driving cell's input)."""
    return _loads(lines, fresh_lines() + (SEEN_LINES if seen else ()), cl)


@dataclass(frozen=True)
class HandLine:
    """The hand check's stage: the cell it prefers, the input slew (s) and its own line, an
    extracted wire and a length (m)."""
    cell: str
    slew: float
    line: Line
    length_m: float

    @property
    def name(self) -> str:
        return line_name(self.line.layer, self.line.width_um, self.length_m)

    def load(self, cl: float) -> LineLoad:
        """The line ending in ``cl``, a copy of the driving cell's input as the unseen lines end."""
        return LineLoad(self.line, self.length_m, cl=cl)


def hand_line(lines: list[Line], path: Path | None = None,
              fresh: tuple[tuple[str, float, float], ...] | None = None) -> HandLine:
    """The hand check's committed stage (HAND_FILE where no path is given), its line taken from the
    corner's extracted wires. A missing or garbled file, a layer and width not among the wires, a
    length or slew that is not finite and > 0, or a fit, seen or fresh line (``fresh``, the fresh
    file's where None) is an error."""
    path = Path(HAND_FILE if path is None else path)
    if not path.is_file():
        raise SpiceError(f"{path}: no hand-check line (a committed TOML of cell, slew_ps, layer, width_um, "
                         f"length_um)")
    try:
        row = tomllib.loads(path.read_text())
        if set(row) != set(HAND_KEYS):
            raise ValueError(f"keys {', '.join(sorted(row))}, not {', '.join(sorted(HAND_KEYS))}")
        for key, kind in HAND_KEYS.items():
            if not isinstance(row[key], kind) or isinstance(row[key], bool):
                raise ValueError(f"{key} = {row[key]!r} is no {'text' if kind is str else 'number'}")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, ValueError) as e:
        raise SpiceError(f"{path}: not a hand-check line: {e}") from None
    layer, width, length, slew = row["layer"], float(row["width_um"]), float(row["length_um"]) * 1e-6, \
        float(row["slew_ps"]) * 1e-12
    name = line_name(layer, width, length)
    if not (math.isfinite(length) and length > 0):
        raise SpiceError(f"{path}: {name}: the length is not finite and > 0")
    if not (math.isfinite(slew) and slew > 0):
        raise SpiceError(f"{path}: the input slew {row['slew_ps']!r} ps is not finite and > 0")
    if not row["cell"].strip():
        raise SpiceError(f"{path}: no cell named")
    try:
        line = find(lines, layer, width)
    except WireError as e:
        raise SpiceError(f"{path}: {name}: {e}") from None
    taken = {line_name(*x) for x in FIT_LINES + SEEN_LINES + (fresh_lines() if fresh is None else fresh)}
    if name in taken:
        raise SpiceError(f"{path}: {name} is a fit, seen or fresh line; the hand check takes a line of its own")
    return HandLine(cell=row["cell"].strip(), slew=slew, line=line, length_m=length)


def line_record(load: LineLoad) -> dict:
    r, c, _ = load.line.totals(load.length_m)
    return dict(name=load.name, layer=load.line.layer, width_um=load.line.width_um,
                length_um=load.length_m * 1e6, r_line=r, c_line=c, cl=load.cl, style=load.line.style,
                eps_r=load.line.eps_r)


def check_slews(slews: list[float], every: bool) -> list[tuple[float, bool]]:
    """Input slews of the unseen-line checks, each with whether it lies on the grid.

    Off the grid: the geometric middle of an interval below the axis's middle and of its last
    interval, two different intervals. ``every`` takes every grid slew; otherwise the first, the
    two off the grid and the last.
    """
    if len(slews) < 3:
        raise ValueError("the unseen-line checks need a slew axis of at least 3 points")
    middle = (len(slews) - 2) // 2
    off = [math.sqrt(slews[middle] * slews[middle + 1]), math.sqrt(slews[-2] * slews[-1])]
    grid = list(slews) if every else [slews[0], slews[-1]]
    return sorted([(s, True) for s in grid] + [(s, False) for s in off])


def edge_table(arc: ArcTables, cond: Conditions, edge: str) -> DriverTable:
    return DriverTable.from_arc(arc, edge, cond.header.slew_derate_from_library, cond.slew_lo(edge),
                                cond.out_mid(edge), cond.slew_hi(edge))


def table_record(table: DriverTable) -> dict:
    return dict(slews=list(table.slews), loads=list(table.loads), delay=[list(r) for r in table.delay],
                transition=[list(r) for r in table.transition], lo=table.lo, mid=table.mid, hi=table.hi)


def table_of(record: dict) -> DriverTable:
    return DriverTable(slews=tuple(record["slews"]), loads=tuple(record["loads"]),
                       delay=tuple(tuple(r) for r in record["delay"]),
                       transition=tuple(tuple(r) for r in record["transition"]),
                       lo=record["lo"], mid=record["mid"], hi=record["hi"])


def _fit_row(job: tuple) -> dict:
    loads, delays, slews, thresholds, fit_lines, line_delays, line_slews, slew = job
    lo, mid, hi = thresholds
    f = fit_thevenin(loads, delays, slews, lo=lo, mid=mid, hi=hi, lines=fit_lines,
                     line_delays=line_delays, line_slews=line_slews, delays_only=True)
    return dict(slew=slew, slope_ratio=slope_ratio(loads, delays, slews), **asdict(f))


def pooled(function, items: list, jobs: int) -> list:
    """``function`` over each item, a forked process a core where there are two or more."""
    if jobs > 1:
        with cf.ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("fork")) as pool:
            return list(pool.map(function, items))
    return [function(item) for item in items]


def plain_fits(arc: ArcTables, cond: Conditions, line_data: dict, fit_lines: list[LineLoad],
               slews: list[float], jobs: int = 1) -> dict[str, list[dict]]:
    """The plain Thevenin, one (t0, Trise, Rtr) per edge and input-slew bin of ``slews``,
    fitted to delays alone over the table row's lumped loads and the fit lines."""
    derate = cond.header.slew_derate_from_library
    work = []
    for edge in EDGES:
        for slew in slews:
            i = arc.slews.index(slew)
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
    fits = pooled(_fit_row, [job for _, job in work], jobs)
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


def bound_ratio(model: float, truth: float) -> float:
    """|model - truth| over the specification's bound, max(5 % of truth, 2 ps); a pass is <= 1."""
    return abs(model - truth) / max(BOUND_PCT / 100.0 * abs(truth), BOUND_S)


def transition_effect(table: DriverTable, derate: float, model: float, truth: float,
                      ceff: float) -> float | None:
    """How far the receiving cell's delay moves when its input slew is ``model`` instead of
    ``truth`` (measured lo-to-hi times), over its delay at ``truth``.

    The receiving cell is a copy of the driver, loaded as the stage is (a repeated line of
    equal stages). None where either slew lies outside the table's slew axis: there the model
    refuses the next stage.
    """
    try:
        at_truth, _ = table.at(truth / derate, ceff)
        at_model, _ = table.at(model / derate, ceff)
    except CeffError:
        return None
    return (at_model - at_truth) / at_truth


def model_figures(rule: Rule, table: DriverTable, derate: float, slew: float, load: LineLoad, cell_delay: float,
                  cell_transition: float, curve: Curve | None) -> dict:
    """One driver model on one line against the cell's far end: delay and transition, their
    errors and the transition's effect on the next delay; a stage the model refuses keeps its reason."""
    try:
        st = settle(rule, table, slew, load, curve)
        delay, transition = far_end(table, st, load)
    except CeffError as e:
        return dict(error=str(e))
    return dict(error=None, ceff=st.ceff, r=st.source.r, t0=st.source.t0, trise=st.source.trise, rounds=st.rounds,
                model_pin=st.pin_time, model_delay=delay, model_transition=transition,
                rel=(delay - cell_delay) / cell_delay, ratio=bound_ratio(delay, cell_delay),
                transition_rel=(transition - cell_transition) / cell_transition,
                effect=transition_effect(table, derate, transition, cell_transition, st.ceff))


def check_point(cell: str, edge: str, table: DriverTable, derate: float, slew: float, on_grid: bool,
                load: LineLoad, measured: dict, plain: dict | None, curve: Curve | None, seen: bool = False,
                rule: Rule = CHOSEN) -> dict:
    """One unseen-line point: the driver model under ``rule`` against the cell's ngspice run, with
    the table-only Ceff Thevenin (Rd) and the plain Thevenin beside it as findings."""
    cell_delay = measured[f"d_{edge}"]
    cell_transition = measured[f"s_{edge}"] * derate
    row = dict(cell=cell, edge=edge, slew=slew, on_grid=on_grid, line=load.name, seen=seen, c_total=load.total_c,
               cell_delay=cell_delay, cell_transition=cell_transition, cell_pin=measured[f"near_{edge}"],
               rule=rule.name, plain_delay=None, plain_rel=None, plain_ratio=None)
    if plain is not None:
        pd, _ = line_delay_slew(plain["t0"], plain["trise"], plain["rtr"], load, lo=table.lo, mid=table.mid,
                                hi=table.hi)
        row.update(plain_delay=pd, plain_rel=(pd - cell_delay) / cell_delay,
                   plain_ratio=bound_ratio(pd, cell_delay))
    rd = model_figures(TABLE, table, derate, slew, load, cell_delay, cell_transition, None)
    row.update({f"rd_{k}": rd.get(k) for k in ("error", "r", "model_delay", "rel", "ratio", "transition_rel",
                                               "effect")})
    row.update(model_figures(rule, table, derate, slew, load, cell_delay, cell_transition, curve))
    return row


def training_points(cell: str, edge: str, table: DriverTable, derate: float, fitted: dict, fit_lines: list[LineLoad],
                    slews: list[float], curve: Curve | None) -> list[dict]:
    """Every rule of resistance.CANDIDATES and Rd on the training lines (the plain Thevenin's fit
    lines) at the grid's check slews: the figures that choose the rule."""
    out = []
    for slew in slews:
        for load in fit_lines:
            try:
                m = fitted[(slew, load.name)]
            except KeyError:
                raise SpiceError(f"{cell}: no fit-line result of {load.name} at {slew:.4g} s") from None
            cell_delay, cell_transition = m[f"d_{edge}"], m[f"s_{edge}"] * derate
            for rule in (TABLE,) + CANDIDATES:
                figures = model_figures(rule, table, derate, slew, load, cell_delay, cell_transition, curve)
                out.append(dict(cell=cell, edge=edge, slew=slew, line=load.name, rule=rule.name,
                                **{k: figures.get(k) for k in ("error", "r", "ceff", "rel", "ratio", "effect")}))
    return out


def unseen_checks(cell: str, arc: ArcTables, cond: Conditions, measured: dict, loads: list[LineLoad],
                  slews: list[tuple[float, bool]], plain: dict[str, list[dict]], curves: dict[str, Curve],
                  seen: set[str] = frozenset()) -> list[dict]:
    """Every edge, check slew and unseen line of one cell; the lines named in ``seen`` are reported
    and not judged."""
    derate = cond.header.slew_derate_from_library
    out = []
    for edge in EDGES:
        table = edge_table(arc, cond, edge)
        fits = {f["slew"]: f for f in plain[edge]}
        for slew, on_grid in slews:
            for load in loads:
                try:
                    m = measured[(slew, load.name)]
                except KeyError:
                    raise SpiceError(f"{cell}: no unseen-line result of {load.name} at {slew:.4g} s") from None
                out.append(check_point(cell, edge, table, derate, slew, on_grid, load, m, fits.get(slew),
                                       curves.get(edge), load.name in seen))
    return out


def worst(points: list[dict], key: str) -> dict | None:
    """The point with the largest |key| (ties: the smaller input slew); None where no point has a value."""
    valued = [p for p in points if p.get(key) is not None]
    if not valued:
        return None
    return max(valued, key=lambda p: (abs(p[key]), -p["slew"]))


def verdict(points: list[dict]) -> dict:
    """One cell and edge judged on its unseen-line points: kept only where every stage settled on
    the table's axes, every far-end delay is within its bound and every judged transition effect
    within TRANSITION_BOUND."""
    points = [p for p in points if not p["seen"]]
    if not points:
        raise ValueError("no unseen-line points to judge")
    failed = [p for p in points if p["error"]]
    delay = worst(points, "ratio")
    effect = worst(points, "effect")
    reasons = []
    if failed:
        reasons.append(f"{len(failed)} stage(s) refused: {failed[0]['line']} at "
                       f"{failed[0]['slew'] * 1e12:.4g} ps, {failed[0]['error']}")
    if delay is not None and delay["ratio"] > 1.0:
        reasons.append(f"far-end delay {100 * delay['rel']:+.1f} % on {delay['line']} at "
                       f"{delay['slew'] * 1e12:.4g} ps input ({delay['ratio']:.2f} of the bound)")
    if effect is not None and abs(effect["effect"]) > TRANSITION_BOUND:
        reasons.append(f"the far-end transition moves the receiving cell's delay by "
                       f"{100 * effect['effect']:+.2f} % on {effect['line']} at {effect['slew'] * 1e12:.4g} ps input")
    return dict(delay=delay, effect=effect, refused=len(failed),
                past_axes=sum(1 for p in points if not p["error"] and p["effect"] is None),
                reasons=reasons, kept=not reasons)


def training_summary(points: list[dict]) -> list[dict]:
    """Per rule: its points, refusals, worst far-end delay and worst transition effect on the
    training lines, and the cell edges whose every training point lies within both bounds."""
    out = []
    for rule in (TABLE,) + CANDIDATES:
        mine = [p for p in points if p["rule"] == rule.name]
        if not mine:
            continue
        judged = [dict(p, seen=False) for p in mine]
        edges = sorted({(p.get("corner", ""), p["cell"], p["edge"]) for p in mine})
        within = sum(1 for k in edges
                     if verdict([p for p in judged if (p.get("corner", ""), p["cell"], p["edge"]) == k])["kept"])
        out.append(dict(rule=rule.name, points=len(mine), refused=sum(1 for p in mine if p["error"]),
                        delay=worst(mine, "ratio"), effect=worst(mine, "effect"), within=within, edges=len(edges)))
    return out


def choose(summaries: list[dict]) -> str:
    """The candidate with the most cell edges within both bounds on the training lines, both
    corners together; a tie goes to the lower worst far-end delay ratio. Rd is no candidate."""
    names = [r.name for r in CANDIDATES]
    scored = [s for s in summaries if s["rule"] in names]
    if {s["rule"] for s in scored} != set(names):
        raise ValueError("the training figures lack a candidate")
    best = max(scored, key=lambda s: (s["within"], -(s["delay"]["ratio"] if s["delay"] else float("inf"))))
    return best["rule"]


def judge(data: dict, points: list[dict]) -> list[dict]:
    """Give each cell edge of data["cells"] its verdict on the unseen lines, keeping every edge:
    the path model and the SDF use listed edges too, and mark them. Returns the misses with
    their measured errors."""
    misses = []
    for cell in sorted(data["cells"]):
        for pin, od in data["cells"][cell]["outputs"].items():
            for edge in EDGES:
                mine = [p for p in points if p["cell"] == cell and p["edge"] == edge]
                if not mine:
                    raise ValueError(f"{cell} {edge}: no unseen-line check")
                v = verdict(mine)
                od["edges"][edge]["verdict"] = dict(kept=v["kept"], reasons=v["reasons"])
                if not v["kept"]:
                    misses.append(dict(cell=cell, corner=data["corner"], edge=edge, reasons=v["reasons"],
                                       worst=v["delay"]))
    return misses


def pi_check_deck(cond: Conditions, edge: str, st, pi: PiModel, name: str, shift: float = 0.0) -> Deck:
    """The stage's Thevenin driving its pi model: the near end's mid time and the charge through Rd by
    then; the source runs ``shift`` later than t0, so the mid time less ``shift`` is the stage's."""
    src = st.source
    start = ramp_start("a pi check deck", src.t0, shift)
    tau = (src.r + pi.r) * pi.total
    v0, v1 = (0.0, cond.vdd) if edge == "rise" else (cond.vdd, 0.0)
    text = fill(template("ceff_pi.sp"), edge=edge, v0=spice_num(v0), v1=spice_num(v1), t0=spice_num(start),
                t0e=spice_num(start + src.trise), rd=spice_num(src.r), c_near=spice_num(pi.c_near),
                r=spice_num(pi.r), c_far=spice_num(pi.c_far), tstep=spice_num(min(src.trise, tau) / 1000.0),
                tstop=spice_num(start + src.trise + 6.0 * tau),
                mid=spice_num(v0 + cond.out_mid(edge) * (v1 - v0)), shifted=shifted_note(src.t0, shift))
    return Deck(name=name, text=text, expect={"pi": ["t_mid", "charge"]})


def pi_check(runner: Runner, cond: Conditions, edge: str, st: Stage, load: LineLoad, tag: str) -> dict:
    """A second simulation of one stage: ngspice's near-end mid time and charge over voltage
    against the stage's pin time and Ceff. A source ramp that starts before time 0 runs shifted
    later, and the mid time is shifted back."""
    pi = PiModel.of_line(load)
    shift = source_shift(st.source.t0, st.source.trise)
    (res,) = runner.run([pi_check_deck(cond, edge, st, pi, f"ceff_pi_{tag}_{edge}", shift)],
                        stage=f"Ceff check {tag}")
    r = res["pi"]
    # nothing moves before the ramp starts, so the charge from time 0 is the stage's
    ceff = abs(r["charge"]) / (cond.vdd * cond.out_mid(edge))
    t_mid = r["t_mid"] - shift
    return dict(edge=edge, line=load.name, c_total=pi.total, ceff=st.ceff, ngspice_ceff=ceff,
                ceff_rel=(st.ceff - ceff) / ceff, pin_time=st.pin_time, ngspice_pin_time=t_mid,
                pin_rel=(st.pin_time - t_mid) / t_mid, rounds=st.rounds, t0=st.source.t0,
                trise=st.source.trise, rd=st.source.r, shift=shift)


def far_check(runner: Runner, cond: Conditions, edge: str, table: DriverTable, st: Stage, load: LineLoad,
              tag: str) -> dict:
    """A second simulation of one stage's far end: ngspice of the Thevenin driving the ladder
    against the closed form's far-end delay and transition. A source ramp that starts before time 0
    runs shifted later, and the far end's times are shifted back."""
    src = st.source
    delay, transition = far_end(table, st, load)
    shift = source_shift(src.t0, src.trise)
    (res,) = runner.run([thevenin_line_deck(cond, edge, src.t0, src.trise, src.r, load, f"ceff_far_{tag}_{edge}",
                                            shift)],
                        stage=f"far-end check {tag}")
    r = res["line"]
    t_mid = r["t_mid"] - shift
    sim_transition = abs(r["t_hi"] - r["t_lo"])
    return dict(edge=edge, line=load.name, closed_delay=delay, ngspice_delay=t_mid,
                delay_rel=(delay - t_mid) / t_mid, closed_transition=transition,
                ngspice_transition=sim_transition, transition_rel=(transition - sim_transition) / sim_transition,
                shift=shift)


def hand_check_deck(cond: Conditions, edge: str, t0: float, trise: float, rtr: float, c: float,
                    name: str, shift: float = 0.0) -> Deck:
    """A Thevenin source driving a lumped C, as a second simulation; the source runs ``shift``
    later than t0, so the measured times less ``shift`` are the source's."""
    start = ramp_start("a hand check deck", t0, shift)
    tau = rtr * c
    tstop = start + trise + 12.0 * tau
    tstep = min(trise, tau) / 2000.0 if trise > 0 else tau / 2000.0
    v0, v1 = (0.0, cond.vdd) if edge == "rise" else (cond.vdd, 0.0)

    def lvl(f):  # the voltage the output crosses at fraction f of its swing
        return v0 + f * (v1 - v0)

    text = fill(template("thevenin_c.sp"), edge=edge, trise=spice_num(trise), t0=spice_num(start),
                rtr=spice_num(rtr), cl=spice_num(c), v0=spice_num(v0), v1=spice_num(v1),
                t0e=spice_num(start + trise), tstep=spice_num(tstep), tstop=spice_num(tstop),
                mid=spice_num(lvl(cond.out_mid(edge))), lo=spice_num(lvl(cond.slew_lo(edge))),
                hi=spice_num(lvl(cond.slew_hi(edge))), shifted=shifted_note(t0, shift))
    return Deck(name=name, text=text, expect={"hand": ["t_mid", "t_lo", "t_hi"]})


def hand_check(runner: Runner, cond: Conditions, edge: str, fit: dict, c: float, tag: str) -> dict:
    """Closed-form delay and slew of a Thevenin source into C against ngspice's. A ramp that starts
    before the input's mid crossing (t0 < 0) runs shifted later (``shift`` of the result), and the
    delay is shifted back."""
    shift = source_shift(fit["t0"], fit["trise"])
    delay, slew = thevenin_delay_slew(fit["t0"], fit["trise"], fit["rtr"], c, lo=cond.slew_lo(edge),
                                      mid=cond.out_mid(edge), hi=cond.slew_hi(edge))
    deck = hand_check_deck(cond, edge, fit["t0"], fit["trise"], fit["rtr"], c, f"thevenin_hand_{tag}_{edge}", shift)
    (res,) = runner.run([deck], stage=f"driver hand check {tag} {edge}")
    r = res["hand"]
    sim_delay = r["t_mid"] - shift
    sim_slew = abs(r["t_hi"] - r["t_lo"])
    return dict(edge=edge, load=c, t0=fit["t0"], trise=fit["trise"], rtr=fit["rtr"], shift=shift,
                closed_delay=delay, ngspice_delay=sim_delay,
                closed_slew=slew, ngspice_slew=sim_slew,
                delay_rel=(delay - sim_delay) / sim_delay, slew_rel=(slew - sim_slew) / sim_slew)


def stage_hand_checks(runner: Runner, cond: Conditions, cell: str, arc: ArcTables, slew: float,
                      load: LineLoad, output: dict[str, EdgeResult]) -> list[dict]:
    """One stage of ``cell`` per edge, three second simulations: its Thevenin into the lumped
    Ceff against the table there, into the pi model (Ceff and pin time), and into the line (far end)."""
    out = []
    tag = f"{cell}_{cond.corner}"
    for edge in EDGES:
        table = edge_table(arc, cond, edge)
        st = settle(CHOSEN, table, slew, load, output[edge].curve)
        src = st.source
        lumped = hand_check(runner, cond, edge, dict(t0=src.t0, trise=src.trise, rtr=src.r), st.ceff, tag)
        delay, transition = table.at(slew, st.ceff)
        lumped.update(table_delay=delay, table_transition=transition)
        out.append(dict(cell=cell, edge=edge, slew=slew, line=load.name, lumped=lumped,
                        pi=pi_check(runner, cond, edge, st, load, tag),
                        far=far_check(runner, cond, edge, table, st, load, tag)))
    return out


def driver_record(arc: ArcTables, cond: Conditions, pin: PinCap, plain: dict[str, list[dict]],
                  output: dict[str, EdgeResult]) -> dict:
    """A cell's driver model: per edge its table, its output characteristic and the rule's R, with
    Rd per input-slew bin and the plain fits beside."""
    edges = {}
    for edge in EDGES:
        table = edge_table(arc, cond, edge)
        curve = output[edge].curve
        edges[edge] = dict(table=table_record(table), rule=CHOSEN.name, output=edge_json(output[edge]),
                           r=fixed_r(CHOSEN, curve) if CHOSEN.kind == "range" else None,
                           lumped_refusals={r.name: lumped_refusals(r, table, curve) for r in (TABLE,) + CANDIDATES},
                           rd=table.rd_bins(), plain=plain[edge])
    return {"outputs": {arc.outpin: {"related_pin": arc.inpin, "edges": edges}},
            "inputs": {arc.inpin: {"Co_rise": pin.rise_f, "Co_fall": pin.fall_f}}}


def save(data: dict, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))


def _finite(values) -> bool:
    return all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)


def load(path: Path) -> dict:
    """A driver file as save wrote it; a missing file, or an edge whose table or Rd cannot be used,
    is an error."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no driver file (run netcorr char)")
    try:
        data = json.loads(path.read_text())
        missing = [k for k in ("corner", "rule", "fit_lines", "unseen", "training", "hand_check", "cells", "sampled")
                   if k not in data]
        if missing:
            raise ValueError(f"lacks {', '.join(missing)}")
        if data["rule"] not in RULES:
            raise ValueError(f"no rule {data['rule']!r}")
        for group in ("cells", "sampled"):
            for cell, cd in data[group].items():
                for out, od in cd["outputs"].items():
                    for edge, ed in od["edges"].items():
                        if edge not in EDGES:
                            raise ValueError(f"{cell} {out}: no edge {edge!r}")
                        if group == "cells" and not isinstance(ed["verdict"]["kept"], bool):
                            raise ValueError(f"{cell} {out} {edge}: no verdict")
                        edge_from_json(edge, data["vdd"], ed["output"])
                        if ed["r"] is not None and not (_finite([ed["r"]]) and ed["r"] > 0):
                            raise ValueError(f"{cell} {out} {edge}: R {ed['r']!r} is not finite and > 0")
                        table = table_of(ed["table"])
                        if len(ed["rd"]) != len(table.slews) or not _finite(ed["rd"]) or min(ed["rd"]) <= 0:
                            raise ValueError(f"{cell} {out} {edge}: Rd is not one finite value > 0 a slew bin")
                        for f in ed["plain"]:
                            if not _finite([f["slew"], f["t0"], f["trise"], f["rtr"]]):
                                raise ValueError(f"{cell} {out} {edge}: a plain fit value is not a finite number")
                            if not (f["rtr"] > 0 and f["trise"] >= 0):
                                raise ValueError(f"{cell} {out} {edge}: Rtr {f['rtr']!r} or Trise "
                                                 f"{f['trise']!r} out of range")
                for pin, caps in cd["inputs"].items():
                    if not _finite(caps.values()) or min(caps.values()) <= 0:
                        raise ValueError(f"{cell} {pin}: an input capacitance is not finite and > 0")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError, SpiceError) as e:
        raise SpiceError(f"{path}: not a driver file: {e}") from None
    return data

