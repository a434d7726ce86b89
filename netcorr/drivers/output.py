from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..char.bench import Conditions, cell_netlist, instance_of, settled, spice_num
from ..kit import ClockGate, Kit, KitError, full_name
from ..seq.function import Expression
from ..seq.vectors import Flop, flop
from ..spice.run import Deck, Runner, SpiceError, fill, template

EDGES = ("rise", "fall")
STEPS = 50                 # the curve's points: v = k/100 Vdd, k = 1..50
STEP = 0.01                # of Vdd
SUPPLY_PINS = ("VPWR", "VPB", "VGND", "VNB")

# force switch
RON = 1e-3                 # ohm
ROFF = 1e12                # ohm

# The sweep is a ramp slow enough to be quasi-static: the output node's own capacitance takes
# 4e-4 of the current at the first point for a 1x pull-up at ss, and a ramp 10x faster moved the
# curve by under 4e-4. Its corners are breakpoints, so the long ramp costs few steps.
SWEEP = 50e-6              # s, deviation 0 to 0.5 Vdd
SWEEP_TMAX = SWEEP / (2 * STEPS)

EDGE_RAMP = 10e-12         # s, 0-100 % of a fast input or clock edge
CLOCK_HIGH = 1e-9          # s, a clock pulse's high time
T_SET = 0.1e-9             # the first input or clock edge starts
DATA_DELAY = 0.5e-9        # after the first clock pulse falls, the loaded copy's data move to the final vector
HOLD = 1e-9                # switch closed, force at the rail, before the ramp starts
FIRST_STEP = 1e-12

# The discharge check's load scales with the drive strength, as R does with its inverse. Its 20 %
# to 5 % tail must take 20x the cell's own delay, so that the output stage's gate has reached its
# rail and the tail sees the device of the static curve (buf_8 34x, dfrtp_4 31x at tt).
C_PER_DRIVE = {"buffer": 1e-12, "flop": 4e-12, "gate": 1e-12}
MIN_TAIL_RATIO = 20.0

# Twice the slowest settling measured to 1 % of Vdd at ss (buf_1 47 ns, dfrtp_4 and sdfxtp_1
# 146 ns); a level check before each edge and before the switches close refuses a short window.
SETTLE = {"buffer": 100e-9, "flop": 300e-9, "gate": 300e-9}

# the second transient's largest step, a share of the shorter tail
TAIL_STEPS = 50

# D3-1: the swept current comes from the edge's own supply; the other draws leakage alone
SUPPLY_TOL = 0.03

# The tail and the curve see the same device, so they differ by the node's own capacitance, the
# curve's interpolation and the time steps: measured ratios 1.0001 to 1.0012 on nine cells at tt
# and ss. 2 % is over 15x that, and a chord from the wrong device lies far outside.
DISCHARGE_TOL = 0.02


@dataclass(frozen=True)
class Curve:
    """One edge's DC output characteristic: (v, I), v the deviation from the rail (V), I > 0
    the current (A) the cell drives back toward its rail."""
    edge: str
    vdd: float
    points: tuple[tuple[float, float], ...]

    def __post_init__(self):
        check_curve(self, f"the {self.edge} curve")

    def chord(self, fraction: float) -> float:
        """The chord resistance from the rail, v / I(v), at a deviation ``fraction`` of Vdd."""
        v = fraction * self.vdd
        return v / current_at(self, v)


@dataclass(frozen=True)
class Supply:
    """Which side of the swept copy the current comes from (D3-1).

    ``edge_share``: the worst |i(edge supply)| / |i(force)| over the points, i.e. the one
    farthest from 1; ``other_share``: the largest |i(other supply)| / |i(force)|."""
    source: str                # vpwr (rise) or vgnd (fall)
    other: str
    edge_share: float
    other_share: float


@dataclass(frozen=True)
class Discharge:
    """The loaded copy's 20 % to 5 % tail against the curve: t_curve = R(0.05, 0.2) C ln 4."""
    c_load: float              # F
    t_measured: float          # s
    r_range: float             # ohm, range_resistance(curve, 0.05, 0.2)
    t_curve: float             # s
    ratio: float               # t_measured / t_curve
    intrinsic_delay: float     # s, the bare copy's delay, input to output mid swing


@dataclass(frozen=True)
class EdgeResult:
    level: float               # V, the swept copy's output before the switch closes
    curve: Curve
    supply: Supply
    discharge: Discharge


@dataclass(frozen=True)
class OutputCurves:
    cell: str
    corner: str
    vdd: float
    temp: float
    pins: dict[str, dict[str, EdgeResult]]     # output pin -> edge -> result


def check_curve(curve: Curve, what: str):
    """Positive, increasing current at increasing deviations; else SpiceError."""
    if curve.edge not in EDGES:
        raise SpiceError(f"{what}: edge {curve.edge!r} is neither rise nor fall")
    pts = curve.points
    if len(pts) < 2:
        raise SpiceError(f"{what}: a curve needs two points or more")
    for v, i in pts:
        if not (math.isfinite(v) and math.isfinite(i)):
            raise SpiceError(f"{what}: a point ({v!r}, {i!r}) is not finite")
        if not i > 0:
            raise SpiceError(f"{what}: the current at {v:.4g} V is {i:.4g} A, not positive")
    if not pts[0][0] > 0:
        raise SpiceError(f"{what}: the first deviation {pts[0][0]!r} V is not positive")
    for (v0, i0), (v1, i1) in zip(pts, pts[1:]):
        if not v1 > v0:
            raise SpiceError(f"{what}: deviations do not increase at {v1:.4g} V")
        if not i1 > i0:
            raise SpiceError(f"{what}: the current does not increase from {v0:.4g} V ({i0:.6g} A) "
                             f"to {v1:.4g} V ({i1:.6g} A)")


def level_ok(edge: str, v: float, vdd: float) -> bool:
    """Whether an output is within settled()'s fraction of Vdd of the edge's rail."""
    return settled(v, 0.0, vdd) if edge == "rise" else settled(vdd, v, vdd)


def check_level(cell: str, corner: str, edge: str, v: float, vdd: float, what: str = "the swept output"):
    if not level_ok(edge, v, vdd):
        rail = "Vdd" if edge == "rise" else "ground"
        raise SpiceError(f"{cell} at {corner}, edge {edge}: {what} is at {v:.6g} V before its "
                         f"switch closes, not within 1 % of Vdd of {rail}: the curve would start "
                         f"from the wrong state")


def current_at(curve: Curve, v: float) -> float:
    """I at a deviation v (V), linear between the curve's points; outside them an error."""
    vs = [p[0] for p in curve.points]
    lo, hi = vs[0], vs[-1]
    if not (lo * (1 - 1e-12) <= v <= hi * (1 + 1e-12)):
        raise SpiceError(f"the {curve.edge} curve is measured from {lo:.4g} to {hi:.4g} V, not at {v:.4g} V")
    v = min(max(v, lo), hi)
    for (v0, i0), (v1, i1) in zip(curve.points, curve.points[1:]):
        if v <= v1:
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0)
    return curve.points[-1][1]


def _inverse_integral(v0: float, i0: float, v1: float, i1: float) -> float:
    """The integral of dv / I from v0 to v1, I linear between (v0, i0) and (v1, i1)."""
    if v1 <= v0:
        return 0.0
    if abs(i1 - i0) <= 1e-12 * max(i0, i1):
        return (v1 - v0) / (0.5 * (i0 + i1))
    return (v1 - v0) * math.log(i1 / i0) / (i1 - i0)


def range_resistance(curve: Curve, a: float, b: float) -> float:
    """The R whose RC discharge takes as long from deviation b Vdd to a Vdd as the curve does:
    the integral from a Vdd to b Vdd of dv / I(v), over ln(b / a). I is linear between the
    measured points; a range outside them is an error."""
    if not (0 < a < b <= 0.5):
        raise SpiceError(f"a range resistance needs 0 < a < b <= 0.5 (fractions of Vdd), not {a!r}, {b!r}")
    va, vb = a * curve.vdd, b * curve.vdd
    lo, hi = curve.points[0][0], curve.points[-1][0]
    if va < lo * (1 - 1e-12) or vb > hi * (1 + 1e-12):
        raise SpiceError(f"range {a:g}-{b:g} Vdd ({va:.4g}-{vb:.4g} V) is outside the {curve.edge} curve's "
                         f"{lo:.4g}-{hi:.4g} V")
    va, vb = max(va, lo), min(vb, hi)
    total = 0.0
    for (v0, i0), (v1, i1) in zip(curve.points, curve.points[1:]):
        s, e = max(v0, va), min(v1, vb)
        if e <= s:
            continue
        total += _inverse_integral(s, current_at(curve, s), e, current_at(curve, e))
    return total / math.log(b / a)


def supply_figures(edge: str, force: list[float], pwr: list[float], gnd: list[float]) -> Supply:
    """D3-1 figures of a swept copy from the sampled branch currents (SPICE sign: current into a
    source's + node). For rise the force source sinks what vpwr delivers; for fall it delivers
    what vgnd sinks."""
    source, other = ("vpwr", "vgnd") if edge == "rise" else ("vgnd", "vpwr")
    own, rest = (pwr, gnd) if edge == "rise" else (gnd, pwr)
    worst, most = 1.0, 0.0
    for f, o, r in zip(force, own, rest):
        if f == 0:
            raise SpiceError(f"edge {edge}: the force source carries no current")
        if o * f >= 0:
            # vpwr delivering (i < 0) while the force source sinks (i > 0), or the reverse
            share = -abs(o / f)
        else:
            share = abs(o / f)
        if abs(share - 1) > abs(worst - 1):
            worst = share
        most = max(most, abs(r / f))
    return Supply(source=source, other=other, edge_share=worst, other_share=most)


def supply_ok(s: Supply) -> bool:
    return abs(s.edge_share - 1) <= SUPPLY_TOL and s.other_share <= SUPPLY_TOL


def discharge_ok(ratio: float) -> bool:
    """Whether the measured tail and the curve's R C ln 4 agree within DISCHARGE_TOL."""
    return math.isfinite(ratio) and abs(ratio - 1) <= DISCHARGE_TOL


@dataclass(frozen=True)
class Role:
    """What drives the output: a buffer's input A, a flop's or latch's clock, clear and data, or a
    clock gate's clock with its enable held high."""
    output: str
    inputs: tuple[str, ...]
    flop: Flop | None = None
    gate: ClockGate | None = None

    @property
    def kind(self) -> str:
        return "flop" if self.flop else "gate" if self.gate else "buffer"


def _pin_function(group: str, pin: str) -> str | None:
    m = re.search(r'\bpin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', group)
    if not m:
        return None
    nxt = re.search(r'\bpin\s*\(', group[m.end():])
    body = group[m.end(): m.end() + nxt.start()] if nxt else group[m.end():]
    f = re.search(r'\bfunction\s*:\s*"([^"]*)"\s*;', body)
    return f.group(1).strip() if f else None


def role_of(kit: Kit, corner: str, cell: str) -> Role:
    """A flop or latch (any cell Kit.sequential reads), a clock gate, or a non-inverting buffer with
    input A, output X."""
    kind = kit.kind(corner, cell)
    if kind in ("ff", "latch"):
        f = flop(kit.sequential(corner, cell))
        return Role(output=f.output, inputs=(f.clock,) + ((f.clear,) if f.clear else ()) + f.data, flop=f)
    if kind == "clock_gate":
        g = kit.clock_gate(corner, cell)
        return Role(output=g.output, inputs=(g.clock, g.enable), gate=g)
    signals = [p for p in kit.ports(cell) if p not in SUPPLY_PINS]
    function = _pin_function(kit.cell_group(corner, cell), "X") if sorted(signals) == ["A", "X"] else None
    if function is None or any(Expression(function)({"A": a}) != a for a in (0, 1)):
        raise KitError(f"{cell}: the output bench takes a flop or a non-inverting buffer (A to X), "
                       f"not pins {signals}")
    return Role(output="X", inputs=("A",))


def discharge_c(cell: str, role: Role) -> float:
    """The loaded copy's capacitance: C_PER_DRIVE of the cell's kind times its drive strength."""
    family, _, digits = full_name(cell).rpartition("_")
    if not (family and digits.isdigit() and int(digits) > 0):
        raise KitError(f"{cell}: the name ends in no drive strength")
    return C_PER_DRIVE[role.kind] * int(digits)


@dataclass(frozen=True)
class Timing:
    edge_at: float             # the loaded copy's measured input (or clock) edge starts
    close: float               # the force switch closes; the swept output's level is read here
    ramp: float                # the force ramp starts
    samples: tuple[float, ...] # the sample times, v = k/100 Vdd
    stop: float                # the first transient's stop
    tail_stop: float           # the second's


def timing(role: Role) -> Timing:
    settle = SETTLE[role.kind]
    edge_at = T_SET + settle if role.kind != "buffer" else T_SET
    close = edge_at + settle
    ramp = close + HOLD
    samples = tuple(ramp + k / STEPS * SWEEP for k in range(1, STEPS + 1))
    return Timing(edge_at=edge_at, close=close, ramp=ramp, samples=samples, stop=ramp + SWEEP + HOLD,
                  tail_stop=close + HOLD)


def _pwl(node: str, start: int, edges: list[tuple[float, int]]) -> str:
    """A source on ``node``: level ``start``, then an EDGE_RAMP edge to each (start time, level)."""
    if not edges:
        return f"v{node} {node} 0 {'{vdd}' if start else '0'}"
    lv = ["0", "{vdd}"]
    corners, now = ["0", lv[start]], start
    for t, level in edges:
        corners += [spice_num(t), lv[now], spice_num(t + EDGE_RAMP), lv[level]]
        now = level
    return f"v{node} {node} 0 pwl({' '.join(corners)})"


def _stimulus(role: Role, state: int, tag: str, t: Timing, measured: bool) -> tuple[list[str], dict[str, str]]:
    """Input sources on nodes <pin>_<tag>. The swept copy (``measured`` False): the state set once
    (a buffer's input held at its final rail; a flop's clear inactive, data at Flop.setting(state),
    one clock pulse, the clock then idle low; a clock gate's enable high and, for a 1, one rising
    clock edge). The loaded and bare copies: the other state first (a buffer's DC solution; a
    flop's clock pulse with the other setting; a clock gate's clock low, or risen), then the
    measured edge at t.edge_at (a fast input edge; the clock edge that stores ``state``; the clock
    edge itself)."""
    nodes = {p: f"{p.lower()}_{tag}" for p in role.inputs}
    lines = []
    if role.gate is not None:
        # the clock starts low, so the open latch takes the enable's high level whatever the DC
        # solution
        g = role.gate
        lines.append(_pwl(nodes[g.enable], 1, []))
        if measured:
            clock = [(t.edge_at, 1)] if state else [(T_SET, 1), (t.edge_at, 0)]
        else:
            clock = [(T_SET, 1)] if state else []
        lines.append(_pwl(nodes[g.clock], 0, clock))
        return lines, nodes
    if role.flop is None:
        (pin,) = role.inputs
        if measured:
            lines.append(_pwl(nodes[pin], 1 - state, [(t.edge_at, state)]))
        else:
            lines.append(_pwl(nodes[pin], state, []))
        return lines, nodes
    f = role.flop
    final = f.setting(state)
    first = f.setting(1 - state) if measured else final
    for pin, level in f.inactive().items():
        lines.append(_pwl(nodes[pin], level, []))
    for pin in f.data:
        edges = [(T_SET + CLOCK_HIGH + DATA_DELAY, final[pin])] if first[pin] != final[pin] else []
        lines.append(_pwl(nodes[pin], first[pin], edges))
    clock = [(T_SET, 1), (T_SET + CLOCK_HIGH, 0)]
    if measured:
        clock += [(t.edge_at, 1), (t.edge_at + CLOCK_HIGH, 0)]
    lines.append(_pwl(nodes[f.clock], 0, clock))
    return lines, nodes


def _copy(kit: Kit, cell: str, role: Role, tag: str, nodes: dict[str, str]) -> tuple[list[str], str]:
    """The copy's own supply sources and its instance; returns its output node."""
    out = f"out_{tag}"
    named = {**nodes, role.output: out, "VPWR": f"pwr_{tag}", "VPB": f"pwr_{tag}",
             "VGND": f"gnd_{tag}", "VNB": f"gnd_{tag}"}
    line = instance_of(kit, cell, named)
    return [f"vpwr_{tag} pwr_{tag} 0 {{vdd}}", f"vgnd_{tag} gnd_{tag} 0 0", "x" + tag + line[len("xdut"):]], out


def _force(edge: str, vdd: float, t: Timing) -> str:
    """The force source: at the rail until the ramp, then the deviation k/100 Vdd at sample k."""
    def level(k):
        return vdd - k * STEP * vdd if edge == "rise" else k * STEP * vdd
    corners = ["0", spice_num(level(0)), spice_num(t.ramp), spice_num(level(0))]
    for k, tk in enumerate(t.samples, 1):
        corners += [spice_num(tk), spice_num(level(k))]
    return f"vforce_{edge} force_{edge} 0 pwl({' '.join(corners)})"


TAIL_NAMES = ("tail", "v_start", "v_end", "delay")


def expected(edge: str) -> dict[str, list[str]]:
    """The deck's points of one edge and their measures."""
    k = [f"{i:02d}" for i in range(1, STEPS + 1)]
    return {f"{edge}_level": ["v"],
            f"{edge}_force": [f"f{x}" for x in k],
            f"{edge}_pwr": [f"p{x}" for x in k],
            f"{edge}_gnd": [f"g{x}" for x in k],
            f"{edge}_tail": list(TAIL_NAMES)}


def _tail(name: str, edge: str, vdd: float, t: Timing, out: str) -> str:
    """The loaded output's time from 20 % of the swing off its final rail to 5 % (80 % to 95 %)."""
    far, near = (0.8, 0.95) if edge == "rise" else (0.2, 0.05)
    start = spice_num(t.edge_at)
    return (f"meas tran {name} trig v({out}) val={spice_num(far * vdd)} {edge}=1 td={start} "
            f"targ v({out}) val={spice_num(near * vdd)} {edge}=1 td={start}")


def output_deck(kit: Kit, cond: Conditions, cell: str, netlist: Path, role: Role | None = None,
                c_load: float | None = None) -> Deck:
    """The one deck of a cell's output pin at a corner: both edges, swept, loaded and bare copies.

    Its first transient sets the states, closes the switches and sweeps; the second runs the
    same circuit up to the switches again with steps fine enough for the loaded copies' tails."""
    role = role or role_of(kit, cond.corner, cell)
    c_load = discharge_c(cell, role) if c_load is None else c_load
    vdd, t = cond.vdd, timing(role)
    copies, sweep, tails, expect = [], [], [], {}
    rough = []
    for edge in EDGES:
        state = 1 if edge == "rise" else 0
        src, nodes = _stimulus(role, state, edge, t, measured=False)
        inst, out = _copy(kit, cell, role, edge, nodes)
        copies += [f"* {edge}: the swept copy"] + src + inst + [
            f"sforce_{edge} {out} force_{edge} ctl 0 swforce", _force(edge, vdd, t)]
        src, nodes = _stimulus(role, state, f"step_{edge}", t, measured=True)
        load_inst, load_out = _copy(kit, cell, role, f"load_{edge}", nodes)
        bare_inst, bare_out = _copy(kit, cell, role, f"bare_{edge}", nodes)
        copies += [f"* {edge}: the loaded and the bare copy, on one stimulus"] + src + load_inst + [
            f"cload_{edge} {load_out} 0 {spice_num(c_load)}"] + bare_inst
        expect.update(expected(edge))

        trigger = nodes[role.flop.clock] if role.flop else nodes[role.inputs[0]]
        trig_sense = "rise" if role.flop else edge
        sweep.append(f"meas tran lv_{edge} find v({out}) at={spice_num(t.close)}")
        for k, tk in enumerate(t.samples, 1):
            at = spice_num(tk)
            sweep += [f"meas tran f_{edge}_{k:02d} find i(vforce_{edge}) at={at}",
                      f"meas tran p_{edge}_{k:02d} find i(vpwr_{edge}) at={at}",
                      f"meas tran g_{edge}_{k:02d} find i(vgnd_{edge}) at={at}"]
        sweep.append(_tail(f"rough_{edge}", edge, vdd, t, load_out))
        rough.append(f"rough_{edge}")
        sweep.append(f"echo NETCORR id={edge}_level v=$&lv_{edge}")
        for kind, letter in (("force", "f"), ("pwr", "p"), ("gnd", "g")):
            sweep.append(f"echo NETCORR id={edge}_{kind} " + " ".join(
                f"{letter}{k:02d}=$&{letter}_{edge}_{k:02d}" for k in range(1, STEPS + 1)))
        half = spice_num(vdd / 2)
        tails += [_tail(f"tail_{edge}", edge, vdd, t, load_out),
                  f"meas tran vs_{edge} find v({load_out}) at={spice_num(t.edge_at)}",
                  f"meas tran ve_{edge} find v({load_out}) at={spice_num(t.close)}",
                  f"meas tran dl_{edge} trig v({trigger}) val={half} {trig_sense}=1 td={spice_num(t.edge_at)} "
                  f"targ v({bare_out}) val={half} {edge}=1 td={spice_num(t.edge_at)}",
                  f"echo NETCORR id={edge}_tail tail=$&tail_{edge} v_start=$&vs_{edge} v_end=$&ve_{edge} "
                  f"delay=$&dl_{edge}"]
    rule = [f"let tail = {rough[0]}", f"if {rough[1]} < tail", f"  let tail = {rough[1]}", "end",
            f"let tailmax = tail / {TAIL_STEPS}", 'set tailstep = "$&tailmax"']
    text = fill(template("output.sp"), cell=full_name(cell), outpin=role.output, corner=cond.corner,
                vdd=spice_num(vdd), temp=spice_num(cond.temp), cl=spice_num(c_load),
                models=cond.models.name, netlist=netlist.name, ron=spice_num(RON), roff=spice_num(ROFF),
                tclose=spice_num(t.close), tclosed=spice_num(t.close + EDGE_RAMP),
                copies="\n".join(copies), tstep=spice_num(FIRST_STEP), tstop=spice_num(t.stop),
                tmax=spice_num(SWEEP_TMAX), sweep="\n".join(sweep), rule="\n".join(rule),
                tailstop=spice_num(t.tail_stop), tails="\n".join(tails))
    return Deck(name=f"output_{full_name(cell)}_{role.output}_{cond.corner}", text=text, expect=expect,
                files={netlist.name: netlist, cond.models.name: cond.models}, spiceinit=cond.spiceinit,
                stop_times=(t.stop, t.tail_stop))


def _get(results: dict, deck: str, point: str, name: str) -> float:
    try:
        v = results[point][name]
    except (KeyError, TypeError):
        raise SpiceError(f"deck {deck}: point {point} lacks {name}") from None
    if not (isinstance(v, (int, float)) and math.isfinite(v)):
        raise SpiceError(f"deck {deck}: {point} {name} = {v!r} is not a finite number")
    return float(v)


def edge_result(cell: str, corner: str, vdd: float, edge: str, results: dict, deck: str,
                c_load: float) -> EdgeResult:
    """One edge from a deck's measures, every check of the bench applied (SpiceError)."""
    where = f"{cell} at {corner}, edge {edge}"
    level = _get(results, deck, f"{edge}_level", "v")
    check_level(cell, corner, edge, level, vdd)
    ks = range(1, STEPS + 1)
    force = [_get(results, deck, f"{edge}_force", f"f{k:02d}") for k in ks]
    pwr = [_get(results, deck, f"{edge}_pwr", f"p{k:02d}") for k in ks]
    gnd = [_get(results, deck, f"{edge}_gnd", f"g{k:02d}") for k in ks]
    # rise: the output drives current into the force source (into its + node: i > 0);
    # fall: the force source drives current into the output (i < 0)
    sign = 1.0 if edge == "rise" else -1.0
    try:
        curve = Curve(edge=edge, vdd=vdd, points=tuple((k * STEP * vdd, sign * f) for k, f in zip(ks, force)))
    except SpiceError as e:
        raise SpiceError(f"{where}: {e}") from None
    supply = supply_figures(edge, force, pwr, gnd)
    if not supply_ok(supply):
        raise SpiceError(f"{where}: the swept current does not come from {supply.source} alone "
                         f"(|i({supply.source})|/|i(force)| {supply.edge_share:.4g}, "
                         f"|i({supply.other})|/|i(force)| up to {supply.other_share:.4g})")
    tail = {n: _get(results, deck, f"{edge}_tail", n) for n in TAIL_NAMES}
    other = "fall" if edge == "rise" else "rise"
    if not level_ok(other, tail["v_start"], vdd):
        raise SpiceError(f"{where}: the loaded copy is at {tail['v_start']:.6g} V before its measured "
                         f"edge, not within 1 % of Vdd of the other rail")
    if not level_ok(edge, tail["v_end"], vdd):
        raise SpiceError(f"{where}: the loaded copy is at {tail['v_end']:.6g} V when the switches close, "
                         f"not within 1 % of Vdd of its rail")
    t_measured, delay = tail["tail"], tail["delay"]
    if not (t_measured > 0 and delay > 0):
        raise SpiceError(f"{where}: tail {t_measured:.4g} s, delay {delay:.4g} s (not positive)")
    if t_measured < MIN_TAIL_RATIO * delay:
        raise SpiceError(f"{where}: the 20 % to 5 % tail into {c_load:.4g} F takes {t_measured:.4g} s, "
                         f"less than {MIN_TAIL_RATIO:g}x the cell's delay {delay:.4g} s")
    r = range_resistance(curve, 0.05, 0.2)
    t_curve = r * c_load * math.log(4.0)
    discharge = Discharge(c_load=c_load, t_measured=t_measured, r_range=r, t_curve=t_curve,
                          ratio=t_measured / t_curve, intrinsic_delay=delay)
    if not discharge_ok(discharge.ratio):
        raise SpiceError(f"{where}: the tail into {c_load:.4g} F takes {t_measured:.4g} s, the curve's "
                         f"R C ln 4 {t_curve:.4g} s (ratio {discharge.ratio:.4g}, tolerance {DISCHARGE_TOL:g})")
    return EdgeResult(level=level, curve=curve, supply=supply, discharge=discharge)


@dataclass(frozen=True)
class Bench:
    """A cell's deck at a corner and what reading it needs."""
    cell: str
    cond: Conditions
    role: Role
    c_load: float
    deck: Deck


def bench(kit: Kit, cond: Conditions, cell: str, build: Path = Path("build")) -> Bench:
    role = role_of(kit, cond.corner, cell)
    c_load = discharge_c(cell, role)
    deck = output_deck(kit, cond, cell, cell_netlist(kit, cond, cell, build), role, c_load)
    return Bench(cell=full_name(cell), cond=cond, role=role, c_load=c_load, deck=deck)


def read(b: Bench, results: dict) -> OutputCurves:
    """The bench's curves and checks from its deck's measures."""
    c = b.cond
    edges = {e: edge_result(b.cell, c.corner, c.vdd, e, results, b.deck.name, b.c_load) for e in EDGES}
    return OutputCurves(cell=b.cell, corner=c.corner, vdd=c.vdd, temp=c.temp, pins={b.role.output: edges})


def characterise_many(runner: Runner, kit: Kit, cond: Conditions, cells: list[str],
                      build: Path = Path("build")) -> dict[str, OutputCurves]:
    """Each cell's output curves at the corner, one deck a cell, the decks run side by side."""
    benches = [bench(kit, cond, cell, build) for cell in cells]
    results = runner.run([b.deck for b in benches], stage=f"output characteristic {cond.corner}")
    return {cell: read(b, r) for cell, b, r in zip(cells, benches, results)}


def characterise(runner: Runner, kit: Kit, cond: Conditions, cell: str,
                 build: Path = Path("build")) -> OutputCurves:
    """Both edges of the cell's output pin at the corner, from one ngspice process."""
    b = bench(kit, cond, cell, build)
    (res,) = runner.run([b.deck], stage=f"output characteristic {cell} {cond.corner}")
    return read(b, res)


def edge_json(r: EdgeResult) -> dict:
    """One edge's record: the curve as [v, I] pairs in volts and amperes."""
    return {"level_v": r.level, "curve": [[v, i] for v, i in r.curve.points],
            "supply": {"source": r.supply.source, "other": r.supply.other,
                       "edge_share": r.supply.edge_share, "other_share": r.supply.other_share},
            "discharge": {"c_load_f": r.discharge.c_load, "t_measured_s": r.discharge.t_measured,
                          "r_range_ohm": r.discharge.r_range, "t_curve_s": r.discharge.t_curve,
                          "ratio": r.discharge.ratio, "intrinsic_delay_s": r.discharge.intrinsic_delay}}


def edge_from_json(edge: str, vdd: float, r: dict) -> EdgeResult:
    s, d = r["supply"], r["discharge"]
    return EdgeResult(
        level=float(r["level_v"]),
        curve=Curve(edge=edge, vdd=vdd, points=tuple((float(v), float(i)) for v, i in r["curve"])),
        supply=Supply(source=s["source"], other=s["other"], edge_share=float(s["edge_share"]),
                      other_share=float(s["other_share"])),
        discharge=Discharge(c_load=float(d["c_load_f"]), t_measured=float(d["t_measured_s"]),
                            r_range=float(d["r_range_ohm"]), t_curve=float(d["t_curve_s"]),
                            ratio=float(d["ratio"]), intrinsic_delay=float(d["intrinsic_delay_s"])))


def to_json(o: OutputCurves) -> dict:
    """A plain record of every pin and edge."""
    return {"cell": o.cell, "corner": o.corner, "vdd": o.vdd, "temp": o.temp,
            "pins": {pin: {edge: edge_json(r) for edge, r in edges.items()} for pin, edges in o.pins.items()}}


def from_json(data: dict) -> OutputCurves:
    vdd = float(data["vdd"])
    pins = {pin: {edge: edge_from_json(edge, vdd, r) for edge, r in edges.items()} for pin, edges in data["pins"].items()}
    return OutputCurves(cell=data["cell"], corner=data["corner"], vdd=vdd, temp=float(data["temp"]), pins=pins)
