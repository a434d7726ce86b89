from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..spice.run import Deck, SpiceError, fill, template
from ..wires.ladder import LineLoad
from ..char.bench import Conditions, full_name, instance_of, spice_num
from ..char.lineload import ladder_text
from ..char.steps import first_lines, update_lines

GAP = 1e-12             # least time between one edge's end and the next edge's start on a pin
GRID = 0.25e-12         # edges start on a 0.25 ps grid, finer than a constraint search's bracket
# the largest step is a hair off whole picoseconds: where a run of full steps lands a rounding
# error short of a source corner, ngspice 45 stops with a step too small. The step rule's
# steps are whole picoseconds too and take the same skew.
STEP_SKEW = 1.000707


@dataclass(frozen=True)
class Edge:
    time: float         # the edge's 50 % point of the swing, s
    level: int          # 0 or 1 after it
    ramp: float         # 0-100 % time, s

    @property
    def start(self) -> float:
        return self.time - self.ramp / 2

    @property
    def end(self) -> float:
        return self.time + self.ramp / 2


@dataclass
class Wave:
    start: int
    edges: list[Edge] = field(default_factory=list)

    def to(self, time: float, level: int, ramp: float) -> "Wave":
        """An edge to ``level`` centred on ``time``, its start moved to the grid; a level the pin
        already has adds none."""
        now = self.edges[-1].level if self.edges else self.start
        if level != now:
            start = round((time - ramp / 2) / GRID) * GRID
            self.edges.append(Edge(start + ramp / 2, level, ramp))
        return self

    @property
    def last(self) -> Edge:
        return self.edges[-1]

    def shape(self) -> tuple:
        return (self.start, tuple(e.level for e in self.edges))

    def crossing(self, k: int, fraction: float) -> float:
        """When edge ``k`` passes ``fraction`` of the swing."""
        e = self.edges[k]
        return e.start + (fraction if e.level else 1.0 - fraction) * e.ramp

    def check(self, pin: str):
        for e in self.edges:
            if not (math.isfinite(e.time) and e.ramp > 0 and e.start > 0):
                raise SpiceError(f"pin {pin}: an edge at {e.time!r} s of ramp {e.ramp!r} s")
        for a, b in zip(self.edges, self.edges[1:]):
            if b.start < a.end + GAP:
                raise SpiceError(f"pin {pin}: the edge at {b.time:.6g} s starts before the one at {a.time:.6g} s ends")


@dataclass(frozen=True)
class Measure:
    """``when``: the absolute time a node first passes a fraction of the swing in a direction
    after ``start``; ``find``: a node's voltage at ``start``; ``integ``: the charge through a
    pin's source from ``start`` to ``stop``; ``max`` and ``min``: a node's highest and lowest
    voltage from ``start`` to ``stop``."""
    name: str
    kind: str
    node: str
    start: float
    fraction: float = 0.5
    direction: str = "rise"
    stop: float = 0.0

    def line(self, vdd: float) -> str:
        if self.kind == "when":
            return (f"meas tran {self.name} when v({self.node})={spice_num(self.fraction * vdd)} "
                    f"{self.direction}=1 from={spice_num(self.start)}")
        if self.kind == "find":
            return f"meas tran {self.name} find v({self.node}) at={spice_num(self.start)}"
        if self.kind in ("max", "min"):
            return (f"meas tran {self.name} {self.kind} v({self.node}) from={spice_num(self.start)} "
                    f"to={spice_num(self.stop)}")
        if self.kind == "integ":
            return f"meas tran {self.name} integ i(v{self.node}) from={spice_num(self.start)} to={spice_num(self.stop)}"
        raise SpiceError(f"no measure of kind {self.kind!r}")


@dataclass
class Point:
    """One transient: every pin's wave, the output's load, what to measure, the stop time and the
    largest step. ``transitions`` are the output's edges as expressions of the measures, from
    which a deck on the step rule takes the next point's largest step."""
    pid: str
    waves: dict[str, Wave]
    measures: list[Measure]
    stop: float
    step: float
    load: float | LineLoad = 0.0
    transitions: tuple[str, ...] = ()

    def shape(self) -> tuple:
        return tuple((pin, self.waves[pin].shape()) for pin in sorted(self.waves))


def _param(pin: str, k: int, end: str) -> str:
    return f"{pin.lower()}_{k}{end}"


def _source(pin: str, wave: Wave) -> str:
    level = ["0", "{vdd}"]
    if not wave.edges:
        return f"v{pin.lower()} {pin.lower()} 0 {level[wave.start]}"
    corners = [f"0 {level[wave.start]}"]
    now = wave.start
    for k, e in enumerate(wave.edges):
        corners.append(f"{{{_param(pin, k, 'a')}}} {level[now]}")
        corners.append(f"{{{_param(pin, k, 'b')}}} {level[e.level]}")
        now = e.level
    return f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(corners)})"


def _values(point: Point) -> dict[str, float]:
    out = {}
    for pin, wave in point.waves.items():
        for k, e in enumerate(wave.edges):
            start = round(e.start / GRID) * GRID
            out[_param(pin, k, "a")] = start
            out[_param(pin, k, "b")] = start + e.ramp
    if isinstance(point.load, LineLoad):
        rs, ls, cs = point.load.section_values()
        out.update(rs=rs, ls=ls, cs=cs, cl=point.load.cl)
    else:
        out["cl"] = point.load
    return out


def instance(kit: Kit, cell: str, output: str) -> str:
    """The cell with each input on the node of its own name (lower case), the output on out."""
    return instance_of(kit, cell, {output: "out"}, str.lower)


def seq_deck(kit: Kit, cond: Conditions, cell: str, output: str, netlist: Path, points: list[Point],
             name: str, about: str, follow: bool = False) -> Deck:
    """Points of one shape (the same pins, edges and load kind) in one ngspice process.

    Each point runs at its own largest step; with ``follow`` the points run from the least
    load up (a line load by its total C, as the buffers' line-load decks) and each one's step
    follows the previous point's transitions instead (netcorr.char.steps), the first point's
    FIRST_TMAX.
    """
    if not points:
        raise SpiceError(f"deck {name}: no points")
    if follow:
        if any(not p.transitions for p in points):
            raise SpiceError(f"deck {name}: the step rule needs each point's transitions")
        sizes = [p.load.total_c if isinstance(p.load, LineLoad) else p.load for p in points]
        if sizes != sorted(sizes):
            raise SpiceError(f"deck {name}: the points of a deck on the step rule run from the least load up")
    shape = points[0].shape()
    ladder = isinstance(points[0].load, LineLoad)
    for p in points:
        if p.shape() != shape:
            raise SpiceError(f"deck {name}: point {p.pid} has other edges than point {points[0].pid}")
        if isinstance(p.load, LineLoad) != ladder:
            raise SpiceError(f"deck {name}: a lumped load and a line load in one deck")
        for pin, wave in p.waves.items():
            wave.check(pin)
        if p.stop <= max((e.end for w in p.waves.values() for e in w.edges), default=0.0):
            raise SpiceError(f"deck {name}: point {p.pid} stops before its last edge ends")
    if ladder:
        sections = {p.load.sections for p in points}
        if len(sections) != 1:
            raise SpiceError(f"deck {name}: the line loads must share their number of sections")
        load = ladder_text(sections.pop())
    else:
        load = "cload out 0 {cl}"
    first = _values(points[0])
    blocks, expect = [], {}
    for p in points:
        values = _values(p)
        alters = "\n".join(f"alterparam {k} = {spice_num(v)}" for k, v in values.items())
        printed = " ".join(f"{m.name}=$&{m.name}" for m in p.measures)
        if follow:
            tstep, printed, update = "$stepmax", printed + " tmax=$stepmax", update_lines(p.transitions, STEP_SKEW)
        else:
            tstep, update = spice_num(p.step * STEP_SKEW), ""
        blocks.append(fill(template("seq_point.sp"), id=p.pid, alters=alters, tstep=tstep, tstop=spice_num(p.stop),
                           measures="\n".join(m.line(cond.vdd) for m in p.measures), values=printed, update=update))
        expect[p.pid] = [m.name for m in p.measures] + (["tmax"] if follow else [])
    text = fill(template("seq.sp"), cell=full_name(cell), corner=cond.corner, vdd=spice_num(cond.vdd),
                temp=spice_num(cond.temp), about=about, models=cond.models.name, netlist=netlist.name,
                params=" ".join(f"{k}={spice_num(v)}" for k, v in first.items()),
                sources="\n".join(_source(pin, points[0].waves[pin]) for pin in sorted(points[0].waves)),
                instance=instance(kit, cell, output), load=load,
                first=first_lines(STEP_SKEW) if follow else "", points="\n".join(blocks))
    return Deck(name=name, text=text, expect=expect, files={netlist.name: netlist, cond.models.name: cond.models},
                spiceinit=cond.spiceinit, stop_times=tuple(p.stop for p in points))
