from __future__ import annotations

import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..spice.run import Deck, Runner, SpiceError, fill, template
from .bench import Conditions, arc_instance, cell_netlist, check_point, full_name, spice_num
from .steps import first_lines, update_lines
from .table import bilinear

# the project's index grid, not the kit's: input_net_transition (s) and total_output_net_capacitance (F)
SLEW_AXIS = (0.01e-9, 0.03e-9, 0.08e-9, 0.18e-9, 0.40e-9, 0.80e-9, 1.50e-9)
LOAD_AXIS = (0.0005e-12, 0.004e-12, 0.015e-12, 0.05e-12, 0.15e-12, 0.40e-12, 1.0e-12)

# refinement target between points: half of the specification's arc bound (5 %, 2 ps)
TARGET_PCT = 2.5
TARGET_S = 1.0e-12
# the specification's arc bound, against which what is left after refinement is judged
BOUND_PCT = 5.0
BOUND_S = 2.0e-12
MAX_ROUNDS = 4          # refinement rounds
MAX_POINTS = 13         # index points an axis may reach
SETTLE_TAUS = 7         # a window gives the output this many of its time constants to settle
PROBE_OHM = 100e3       # the probe's own window resistance: over 5 time constants of any buffer here
PROBE_STEP = 20e-12
QUANTITIES = ("d_rise", "d_fall", "s_rise", "s_fall")
LIBERTY_NAME = {"d_rise": "cell_rise", "d_fall": "cell_fall",
                "s_rise": "rise_transition", "s_fall": "fall_transition"}


@dataclass
class ArcTables:
    cell: str
    inpin: str
    outpin: str
    corner: str
    slews: list[float]
    loads: list[float]
    tables: dict[str, list[list[float]]]            # quantity -> [slew][load], seconds
    settle_ohm: float                               # window resistance from the probe (probe_settle_ohm)
    midpoints: list[dict] = field(default_factory=list)   # last round's checks
    rounds: int = 0
    worst_between: dict = field(default_factory=dict)    # worst midpoint miss vs the bound

    def to_json(self) -> dict:
        return self.__dict__.copy()


def _timing(cond: Conditions, slew: float, load: float, settle_ohm: float) -> dict:
    """Times of one point's transient: both edges, each given time to settle.

    Edge starts and the stop time sit on a 1 ps grid, as the steps of netcorr.char.steps
    do, so that no source breakpoint falls a rounding error away from a step. tstep is
    the fixed step of the benchmark's old rule: at least 50 steps over the input ramp.
    """
    tr = max(cond.full_ramp(slew, "rise"), cond.full_ramp(slew, "fall"))
    settle = 1.0e-9 + settle_ohm * load + tr
    grid = 1e-12
    t1 = 50 * grid
    t2 = math.ceil((t1 + tr + settle) / grid) * grid
    tstop = math.ceil((t2 + tr + settle) / grid) * grid
    tlow = t2 + tr + 0.95 * settle             # the settle check, inside the window
    tstep = grid / math.ceil(50.0 * grid / tr)  # at least 50 steps over the input ramp
    return dict(t1=t1, t2=t2, tstop=tstop, tlow=tlow, tstep=tstep)


def point_block(cond: Conditions, pid: str, slew: float, load: float, settle_ohm: float,
                fixed_step: float | None = None) -> str:
    tm = _timing(cond, slew, load, settle_ohm)
    if abs(cond.full_ramp(slew, "rise") - cond.full_ramp(slew, "fall")) > 1e-18:
        raise SpiceError("rise and fall slew thresholds differ: the bench drives one ramp time per point")
    v = cond.vdd
    return fill(template("nldm_point.sp"), id=pid,
                tr=spice_num(cond.full_ramp(slew, "rise")), cl=spice_num(load),
                t2=spice_num(tm["t2"]), tlow=spice_num(tm["tlow"]), tstop=spice_num(tm["tstop"]),
                update="" if fixed_step else update_lines(),
                in_mid_r=spice_num(v * cond.in_mid("rise")), out_mid_r=spice_num(v * cond.out_mid("rise")),
                in_mid_f=spice_num(v * cond.in_mid("fall")), out_mid_f=spice_num(v * cond.out_mid("fall")),
                lo_r=spice_num(v * cond.slew_lo("rise")), hi_r=spice_num(v * cond.slew_hi("rise")),
                lo_f=spice_num(v * cond.slew_lo("fall")), hi_f=spice_num(v * cond.slew_hi("fall")))


def nldm_deck(kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str,
              netlist: Path, points: list[tuple[float, float]], tag: str, settle_ohm: float,
              fixed_step: float | None = None) -> Deck:
    """One deck of points that share an input transition, from the smallest load up.

    Each point's largest step follows its edges (netcorr.char.steps); ``fixed_step``
    holds every point at one step instead, for reference runs and the benchmark.
    """
    if [c for _, c in points] != sorted(c for _, c in points):
        raise SpiceError("the points of an NLDM deck run from the smallest load up (the step rule needs it)")
    blocks, expect = [], {}
    for k, (s, c) in enumerate(points):
        pid = f"p{k}"
        blocks.append(point_block(cond, pid, s, c, settle_ohm, fixed_step))
        expect[pid] = list(QUANTITIES) + ["v_high", "v_low", "tmax"]
    text = fill(template("nldm.sp"), cell=full_name(cell), corner=cond.corner,
                t1=spice_num(_timing(cond, points[0][0], points[0][1], settle_ohm)["t1"]),
                vdd=spice_num(cond.vdd), temp=spice_num(cond.temp), inpin=inpin, outpin=outpin,
                models=cond.models.name, netlist=netlist.name,
                instance=arc_instance(kit, cond.corner, cell, inpin, outpin), first=f"set stepmax = {spice_num(fixed_step)}" if fixed_step else first_lines(),
                points="\n".join(blocks))
    return Deck(name=f"nldm_{cell}_{cond.corner}_{tag}", text=text, expect=expect,
                files={netlist.name: netlist, cond.models.name: cond.models},
                spiceinit=cond.spiceinit,
                stop_times=tuple(_timing(cond, s, c, settle_ohm)["tstop"] for s, c in points))


def probe_settle_ohm(runner: Runner, kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str,
                     netlist: Path) -> float:
    """The window resistance of a cell's benches: SETTLE_TAUS times its output resistance, from
    one probe point at the largest load with a window long enough for any buffer here."""
    point = (SLEW_AXIS[0], LOAD_AXIS[-1])
    deck = nldm_deck(kit, cond, cell, inpin, outpin, netlist, [point], "probe", PROBE_OHM, fixed_step=PROBE_STEP)
    (res,) = runner.run([deck], stage=f"settle probe {cell} {cond.corner}")
    r = res["p0"]
    check_point(deck.name, f"probe {point}", r, QUANTITIES, cond.vdd)
    poles = {e: math.log((1 - cond.slew_lo(e)) / (1 - cond.slew_hi(e))) for e in ("rise", "fall")}
    ohm = max(r["s_rise"] / poles["rise"], r["s_fall"] / poles["fall"]) / point[1]
    return SETTLE_TAUS * ohm


def simulate(runner: Runner, kit: Kit, cond: Conditions, cell: str, inpin: str, outpin: str,
             netlist: Path, points: list[tuple[float, float]], settle_ohm: float) -> dict[tuple[float, float], dict]:
    """Simulate points, one deck per input transition (rows run in parallel)."""
    rows: dict[float, list[float]] = {}
    for s, c in sorted(set(points)):
        rows.setdefault(s, []).append(c)
    decks, keys = [], []
    for s, loads in sorted(rows.items()):
        pts = [(s, c) for c in loads]
        tag = f"s{s * 1e12:.4g}ps_" + "_".join(f"{c * 1e15:.4g}" for c in loads)
        tag = tag.replace(".", "p")
        if len(tag) > 80:
            tag = tag[:40] + hashlib.sha256(tag.encode()).hexdigest()[:12]
        decks.append(nldm_deck(kit, cond, cell, inpin, outpin, netlist, pts, tag, settle_ohm))
        keys.append(pts)
    out = {}
    for deck, pts, res in zip(decks, keys, runner.run(decks, stage=f"nldm {cell} {cond.corner}")):
        for k, pt in enumerate(pts):
            r = res[f"p{k}"]
            check_point(deck.name, f"point {pt}", r, QUANTITIES, cond.vdd)
            out[pt] = {"d_rise": r["d_rise"], "d_fall": r["d_fall"],
                       "s_rise": cond.table_slew(r["s_rise"]), "s_fall": cond.table_slew(r["s_fall"])}
    return out


def miss_ratio(table_value: float, sim_value: float, pct: float, abs_s: float) -> float:
    """|table - ngspice| over max(pct of ngspice, abs_s): pass <= 1."""
    return abs(table_value - sim_value) / max(pct / 100.0 * abs(sim_value), abs_s)


def _mid(a: float, b: float) -> float:
    return 0.5 * (a + b)


def characterise(runner: Runner, kit: Kit, cond: Conditions, cell: str, inpin: str = "A",
                 outpin: str = "X", build: Path = Path("build"),
                 slews=SLEW_AXIS, loads=LOAD_AXIS, bench=None, quantities=QUANTITIES,
                 max_rounds: int = MAX_ROUNDS) -> ArcTables:
    """A cell's tables on the grid, refined where a midpoint misses; ``bench`` is the settle
    resistance and a simulate(points) of a bench other than the buffers' own."""
    if bench is None:
        netlist = cell_netlist(kit, cond, cell, build)
        settle_ohm = probe_settle_ohm(runner, kit, cond, cell, inpin, outpin, netlist)

        def simulate_points(points):
            return simulate(runner, kit, cond, cell, inpin, outpin, netlist, points, settle_ohm)
    else:
        settle_ohm, simulate_points = bench
    slews, loads = list(slews), list(loads)
    memo: dict[tuple[float, float], dict] = {}

    def need(points):
        new = [p for p in points if p not in memo]
        if new:
            memo.update(simulate_points(new))

    rounds = 0
    while True:
        grid = [(s, c) for s in slews for c in loads]
        checks = midpoints(slews, loads)
        need(grid + [(ck["slew"], ck["load"]) for ck in checks])
        tables = {q: [[memo[(s, c)][q] for c in loads] for s in slews] for q in quantities}
        results, split_s, split_c = judge(slews, loads, tables, checks, memo, quantities)
        grown = grow(slews, loads, split_s, split_c)
        if grown is None or rounds >= max_rounds:
            break
        slews, loads = grown
        rounds += 1
    return ArcTables(cell=full_name(cell), inpin=inpin, outpin=outpin, corner=cond.corner,
                     slews=slews, loads=loads, tables=tables, settle_ohm=settle_ohm, midpoints=results, rounds=rounds,
                     worst_between=worst_of(results))


def _worst_first(split: dict[int, float]) -> list[int]:
    return sorted(split, key=lambda i: (-split[i], i))


def grow(slews: list[float], loads: list[float], split_s: dict[int, float], split_c: dict[int, float]):
    """Both axes with the midpoints of their split intervals added, up to MAX_POINTS an axis, or
    None where nothing is added. ``split_s`` and ``split_c`` map an interval to its worst miss
    against the target; where an axis has room for fewer than asked, the worst go first."""
    grow_s = [_mid(slews[i], slews[i + 1]) for i in _worst_first(split_s)][: MAX_POINTS - len(slews)]
    grow_c = [_mid(loads[j], loads[j + 1]) for j in _worst_first(split_c)][: MAX_POINTS - len(loads)]
    if not (grow_s or grow_c):
        return None
    return sorted(slews + grow_s), sorted(loads + grow_c)


def midpoints(slews: list[float], loads: list[float]) -> list[dict]:
    """The between-point checks of a grid: midpoints of each interval of either axis, and centres."""
    smid = [_mid(a, b) for a, b in zip(slews, slews[1:])]
    cmid = [_mid(a, b) for a, b in zip(loads, loads[1:])]
    return ([dict(slew=s, load=c, kind="slew", i=i, j=None) for i, s in enumerate(smid) for c in loads]
            + [dict(slew=s, load=c, kind="load", i=None, j=j) for s in slews for j, c in enumerate(cmid)]
            + [dict(slew=s, load=c, kind="centre", i=i, j=j)
               for i, s in enumerate(smid) for j, c in enumerate(cmid)])


def judge(slews, loads, tables, checks, values, quantities=QUANTITIES) -> tuple[list[dict], dict[int, float], dict[int, float]]:
    """Each check's worst miss over the tables, against the target and the bound, and the
    intervals to split with their worst miss against the target: a slew midpoint that misses the
    target splits its slew interval, a load midpoint its load interval, a centre both."""
    results, split_s, split_c = [], {}, {}
    for ck in checks:
        s, c = ck["slew"], ck["load"]
        target, bound = [], []
        for q in quantities:
            table_v = bilinear(slews, loads, tables[q], s, c)
            sim_v = values[(s, c)][q]
            target.append((miss_ratio(table_v, sim_v, TARGET_PCT, TARGET_S), q))
            bound.append((miss_ratio(table_v, sim_v, BOUND_PCT, BOUND_S), q))
        rt, qt = max(target)
        rb, qb = max(bound)
        results.append(dict(slew=s, load=c, kind=ck["kind"], quantity=qb, bound_ratio=rb,
                            target_quantity=qt, target_ratio=rt))
        if rt > 1.0:
            if ck["kind"] in ("slew", "centre"):
                split_s[ck["i"]] = max(split_s.get(ck["i"], 0.0), rt)
            if ck["kind"] in ("load", "centre"):
                split_c[ck["j"]] = max(split_c.get(ck["j"], 0.0), rt)
    return results, split_s, split_c


def worst_of(results: list[dict]) -> dict:
    """The check with the largest miss against the bound (ties: the smaller slew, then load)."""
    if not results:
        raise ValueError("no between-point checks to judge")
    return max(results, key=lambda r: (r["bound_ratio"], -r["slew"], -r["load"]))


def save(arc: ArcTables, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(arc.to_json(), indent=1, sort_keys=True))


def load(path: Path) -> ArcTables:
    data = json.loads(Path(path).read_text())
    return ArcTables(**data)
