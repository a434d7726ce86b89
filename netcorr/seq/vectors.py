from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..kit import Sequential
from .function import Expression


class VectorError(ValueError):
    """A flip-flop whose function gives no input vector for a bench."""


@dataclass(frozen=True)
class Flop:
    """A flip-flop's roles, read from its function: clock, asynchronous clear, the synchronous
    data pins and the output."""
    seq: Sequential
    clock: str
    clear: str | None
    data: tuple[str, ...]
    output: str

    def state_after(self, values: dict[str, int], state: int) -> int:
        """The state after a clock edge with these input values, the clear first."""
        if self.clear and Expression(self.seq.clear)(values):
            return 0
        return Expression(self.seq.next_state)({**values, self.seq.state: state})

    def inactive(self) -> dict[str, int]:
        """The asynchronous pins at their inactive level."""
        if not self.clear:
            return {}
        level = next(v for v in (0, 1) if not Expression(self.seq.clear)({self.clear: v}))
        return {self.clear: level}

    def vectors(self, fixed: dict[str, int] | None = None):
        """Every assignment of the data pins that agrees with ``fixed``, in a fixed order."""
        fixed = fixed or {}
        free = [p for p in self.data if p not in fixed]
        for bits in itertools.product((0, 1), repeat=len(free)):
            yield {**self.inactive(), **dict(zip(free, bits)), **fixed}

    def setting(self, state: int, fixed: dict[str, int] | None = None) -> dict[str, int]:
        """A vector whose clock edge stores ``state`` whatever was stored before."""
        for v in self.vectors(fixed):
            if self.state_after(v, 0) == state and self.state_after(v, 1) == state:
                return v
        raise VectorError(f"{self.seq.cell}: no vector stores {state} from either state"
                          + (f" with {fixed}" if fixed else ""))

    def following(self, pin: str) -> dict[str, int]:
        """Side values under which the stored state follows ``pin`` (the data path of D)."""
        for v in self.vectors():
            if all(self.state_after({**v, pin: b}, q) == b for b in (0, 1) for q in (0, 1)):
                return {k: x for k, x in v.items() if k != pin}
        raise VectorError(f"{self.seq.cell}: the state follows {pin} under no side values")


@dataclass(frozen=True)
class PulseCase:
    """A clock pulse's data: the state before it and a vector whose edge stores the other state."""
    state: int
    vector: dict[str, int]


def pulse_cases(f: Flop) -> list[PulseCase]:
    """Every vector of the data pins that moves the state, from either state: a short pulse can
    fail on one data path and not another (sdfxtp_1's SCD through SCE)."""
    found = [PulseCase(q, v) for q in (0, 1) for v in f.vectors() if f.state_after(v, q) != q]
    if not any(c.state == 0 for c in found) or not any(c.state == 1 for c in found):
        raise VectorError(f"{f.seq.cell}: no vector moves the state both ways")
    return found


def flop(seq: Sequential) -> Flop:
    if seq.preset:
        raise VectorError(f"{seq.cell}: a preset is not built")
    outputs = [p for p, f in seq.outputs.items() if f == seq.state]
    if len(outputs) != 1:
        raise VectorError(f"{seq.cell}: {len(outputs)} outputs carry {seq.state}, not one")
    clock = seq.clocked_on
    if clock not in seq.inputs:
        raise VectorError(f"{seq.cell}: clocked_on {clock!r} is not one of its pins")
    clear = None
    if seq.clear:
        names = Expression(seq.clear).names()
        if len(names) != 1:
            raise VectorError(f"{seq.cell}: a clear of {len(names)} pins is not built")
        clear = names.pop()
    data = tuple(p for p in seq.inputs if p not in (clock, clear))
    unknown = Expression(seq.next_state).names() - set(data) - {seq.state}
    if unknown:
        raise VectorError(f"{seq.cell}: next_state names {sorted(unknown)}, which are no data pins")
    return Flop(seq=seq, clock=clock, clear=clear, data=data, output=outputs[0])


@dataclass(frozen=True)
class Case:
    """One way to sensitise a constraint: the vector that sets the state before the measured clock
    edge, the values on the data pins before the constrained pin moves, the constrained pin's
    move, the state the measured edge must store, and the vector of a later edge that moves the
    output the same way whatever happened. A quiet case is one where the measured edge must leave
    the state as it was, and only a violation moves the output."""
    pin: str
    edge: str                       # the constrained pin's edge: rise or fall
    setting: dict[str, int]
    before: dict[str, int]          # every data pin, the constrained pin at its first level
    state: int                      # the state before the measured edge
    stores: int                     # the state the measured edge must store
    after: dict[str, int]           # the later edge's vector
    quiet: bool = False
    # a clock edge sets the state; else none does: the clear alone with the clock idle, or a latch
    # open since the operating point
    clocked: bool = True

    @property
    def levels(self) -> tuple[int, int]:
        return (0, 1) if self.edge == "rise" else (1, 0)

    @property
    def moves_to(self) -> int:
        """The level the output moves to, on the measured edge or, where that is quiet, the later one."""
        return 1 - self.state

    def record(self) -> dict:
        """The case as a table's detail keeps it."""
        return dict(setting=self.setting, before=self.before, state=self.state, stores=self.stores,
                    after=self.after, quiet=self.quiet, clocked=self.clocked)


def cases(f: Flop, pin: str, edge: str, kind: str) -> list[Case]:
    """The cases of a setup or hold constraint of a data pin: one for each level the flop can
    store through that pin's move (a select pin has two), or, where no move of the output shows
    the constraint, the quiet cases, one for each level the flop must hold.

    Setup: the pin moves to its second level before the edge, which must store what that level
    gives. Hold: the pin moves to its second level after the edge, which must still store what
    the first level gave.
    """
    if pin not in f.data:
        raise VectorError(f"{f.seq.cell}: {pin} is not a data pin")
    if kind not in ("setup", "hold"):
        raise VectorError(f"a constraint is setup or hold, not {kind!r}")
    a, b = (0, 1) if edge == "rise" else (1, 0)
    moving: dict[int, Case] = {}
    quiet: dict[int, Case] = {}
    for v in f.vectors({pin: a}):
        for q in (0, 1):
            first, second = f.state_after(v, q), f.state_after({**v, pin: b}, q)
            if first == second:
                continue
            met, violated = (second, first) if kind == "setup" else (first, second)
            found = moving if met != q else quiet
            if met in found:
                continue
            try:
                setting = f.setting(q)
                after = f.setting(met if met != q else violated)
            except VectorError:
                continue
            found[met] = Case(pin=pin, edge=edge, setting=setting, before=v, state=q, stores=met, after=after,
                              quiet=found is quiet)
    chosen = moving or quiet
    if not chosen:
        raise VectorError(f"{f.seq.cell}: no vector makes a {kind} of {pin} {edge} visible on {f.output}")
    return [chosen[k] for k in sorted(chosen)]
