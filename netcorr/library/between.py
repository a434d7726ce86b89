from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import inputs
from ..char.bench import cell_netlist, conditions
from ..char.nldm import BOUND_PCT, BOUND_S, miss_ratio
from ..char.table import bilinear
from ..kit import full_name
from ..seq import gate, latch, tables
from ..seq.search import SearchError, point_values
from ..seq.vectors import flop
from ..spice.run import Runner

ROW_FILE = Path("tests/cases/constraints/between.toml")
KINDS = ("setup", "hold", "recovery", "removal")
EDGES = ("rise", "fall")
ROW_KEYS = {"cell", "kind", "pin", "edge", "at_ps"}
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
EDGE_S = 1e-18      # a row this close to an end index point is on it, s


class BetweenError(ValueError):
    """A row file, a Liberty or a table that the check cannot read."""


@dataclass(frozen=True)
class Row:
    cell: str
    kind: str
    pin: str
    edge: str
    related: float          # related pin's transition, s
    constrained: float      # constrained pin's transition, s
    source: str = "row"     # row: the file's; last interval: the centre of the table's last interval

    @property
    def table(self) -> tuple[str, str, str, str]:
        return self.cell, self.kind, self.pin, self.edge


def read_rows(path: Path, corner: str) -> list[Row]:
    """The rows of ``corner`` in a row file: [[row]] tables under [CORNER], each a cell, a kind,
    the constrained pin, its edge and at_ps = [related, constrained] transitions in ps."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BetweenError(f"no row file {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise BetweenError(f"{path}: {e}") from None
    unknown = sorted(set(data) - {"tt", "ss"})
    if unknown:
        raise BetweenError(f"{path}: unknown corner {unknown[0]!r}")
    rows = data.get(corner, {}).get("row", [])
    if not rows:
        raise BetweenError(f"{path}: no rows at corner {corner}")
    out = []
    for n, row in enumerate(rows, 1):
        where = f"{path} row {n} of {corner}"
        if set(row) != ROW_KEYS:
            missing, extra = sorted(ROW_KEYS - set(row)), sorted(set(row) - ROW_KEYS)
            raise BetweenError(f"{where}: " + (f"no {missing[0]}" if missing else f"unknown key {extra[0]!r}"))
        if row["kind"] not in KINDS:
            raise BetweenError(f"{where}: kind {row['kind']!r} is not one of {', '.join(KINDS)}")
        if row["edge"] not in EDGES:
            raise BetweenError(f"{where}: edge {row['edge']!r} is rise or fall")
        at = row["at_ps"]
        if (not isinstance(at, list) or len(at) != 2
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in at)):
            raise BetweenError(f"{where}: at_ps must be two transitions above 0 ps, got {at!r}")
        out.append(Row(row["cell"], row["kind"], row["pin"], row["edge"], at[0] * 1e-12, at[1] * 1e-12))
    return out


def _unit(lib) -> float:
    text = str(lib["time_unit"]).strip('"')
    if text not in TIME_UNITS:
        raise BetweenError(f"time_unit {text!r} is not one this check reads")
    return TIME_UNITS[text]


def liberty_table(lib, row: Row) -> tuple[list[float], list[float], list[list[float]]]:
    """The written table of a row, in seconds: its related and constrained index and its values."""
    unit = _unit(lib)
    name = full_name(row.cell)
    cells = [c for c in lib.get_groups("cell") if c.args and str(c.args[0]).strip('"') == name]
    if not cells:
        raise BetweenError(f"the Liberty has no cell {name}")
    pins = [p for p in cells[0].get_groups("pin") if p.args and str(p.args[0]).strip('"') == row.pin]
    if not pins:
        raise BetweenError(f"{name} has no pin {row.pin} in the Liberty")
    found = [t for t in pins[0].get_groups("timing")
             if str(t["timing_type"]).strip('"').startswith(f"{row.kind}_")]
    groups = [t.get_group(f"{row.edge}_constraint") for t in found
              if f"{row.edge}_constraint" in [g.group_name for g in t.groups]]
    if len(groups) != 1:
        raise BetweenError(f"{name} {row.pin}: {len(groups)} {row.kind} tables of the {row.edge} edge in the Liberty, "
                           "not one")
    table = groups[0]
    related = [float(x) * unit for x in table.get_array("index_1").ravel()]
    constrained = [float(x) * unit for x in table.get_array("index_2").ravel()]
    values = [[float(v) * unit for v in row_values] for row_values in table.get_array("values")]
    return related, constrained, values


def last_interval(row: Row, table) -> Row:
    """The centre of a table's last interval in both axes."""
    related, constrained, _ = table
    if len(related) < 2 or len(constrained) < 2:
        raise BetweenError(f"{full_name(row.cell)} {row.kind} {row.pin} {row.edge}: a table of one index point in an "
                           "axis has no interval")
    return Row(row.cell, row.kind, row.pin, row.edge, 0.5 * (related[-2] + related[-1]),
               0.5 * (constrained[-2] + constrained[-1]), "last interval")


def inside(row: Row, table) -> bool:
    """Whether a row lies within the table's index in both axes. A row on an end index point is
    inside: 10 ps from a file and 0.01 ns from a Liberty differ in the last bit."""
    related, constrained, _ = table
    return all(axis[0] - EDGE_S <= x <= axis[-1] + EDGE_S
               for axis, x in ((related, row.related), (constrained, row.constrained)))


def judged(row: Row, table, searched: float) -> dict:
    """A row's Liberty value (bilinear, as STA reads it), the search's value, their miss as a ratio
    to the specification's bound and its sense: a Liberty value below the search's lets a late
    edge pass, and is optimistic."""
    related, constrained, values = table
    # a row inside by EDGE_S is read on the end index point
    at = [min(max(x, axis[0]), axis[-1]) for axis, x in ((related, row.related), (constrained, row.constrained))]
    written = bilinear(related, constrained, values, *at)
    return dict(cell=row.cell, kind=row.kind, pin=row.pin, edge=row.edge, source=row.source,
                related_s=row.related, constrained_s=row.constrained, liberty_s=written, searched_s=searched,
                ratio=miss_ratio(written, searched, BOUND_PCT, BOUND_S),
                sense="optimistic" if written < searched else "pessimistic")


def _jobs(kit, cond, cell: str, build: Path):
    """A cell's deck builder and its constraint tables' fields and jobs, as the characterisation has them."""
    netlist = cell_netlist(kit, cond, cell, build)
    kind = kit.kind(cond.corner, cell)
    if kind == "clock_gate":
        return gate.constraint_jobs(kit, cond, kit.clock_gate(cond.corner, cell), netlist)
    f = flop(kit.sequential(cond.corner, cell))
    builder = latch.constraint_jobs if f.seq.kind == "latch" else tables.constraint_jobs
    return builder(kit, cond, f, netlist)


def check(rows: list[Row], lib_path: Path, corner: str, build: Path, runner: Runner,
          kit_name: str | None = None) -> list[dict]:
    """Every row and the centre of each named table's last interval, searched as the characterisation
    searches its index points and judged against the Liberty's bilinear value."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise BetweenError(f"no Liberty {lib_path}")
    lib = parse_liberty(lib_path.read_text())
    written = {}
    for row in rows:
        if row.table not in written:
            written[row.table] = liberty_table(lib, row)
    points = rows + [last_interval(Row(*key, 0.0, 0.0), table) for key, table in written.items()]
    for p in points:
        if not inside(p, written[p.table]):
            raise BetweenError(f"{full_name(p.cell)} {p.kind} {p.pin} {p.edge}: ({p.related * 1e12:g} ps, "
                               f"{p.constrained * 1e12:g} ps) lies outside the written table")
    kit = inputs.kit(kit_name, [corner], sorted({p.cell for p in points}))
    inputs.ngspice()

    cond = conditions(kit, corner, build, "none")
    selected, wanted, owners, deck_of_cell = [], [], [], {}
    for cell in sorted({p.cell for p in points}):
        deck_of, cell_jobs = _jobs(kit, cond, cell, build)
        deck_of_cell[cell] = deck_of
        for fields, (found, name, point) in cell_jobs:
            mine = [p for p in points if (p.cell, p.kind, p.pin, p.edge) == (cell, fields["kind"], fields["pin"],
                                                                                 fields["edge"])]
            if mine:
                selected.append((found, lambda n, row, name=name: f"between_{name(n, row)}", point))
                wanted.append([(p.related, p.constrained) for p in mine])
                owners.append((cell, fields))
    named = {(c, f["kind"], f["pin"], f["edge"]) for c, f in owners}
    unknown = [p for p in points if p.table not in named]
    if unknown:
        p = unknown[0]
        raise BetweenError(f"{full_name(p.cell)} has no {p.kind} table of {p.pin} {p.edge} in the characterisation")
    values: dict = {}
    for cell in sorted(deck_of_cell):
        mine = [k for k, (c, _) in enumerate(owners) if c == cell]
        found = point_values(runner, cond, deck_of_cell[cell], [selected[k] for k in mine],
                             [wanted[k] for k in mine], f"constraints between points {cell} {corner}")
        for k, result in zip(mine, found):
            cell_name, fields = owners[k]
            for at, entry in result.items():
                values[(cell_name, fields["kind"], fields["pin"], fields["edge"], *at)] = entry["value"]
    out = []
    for p in points:
        key = (*p.table, p.related, p.constrained)
        if key not in values:
            raise SearchError(f"{full_name(p.cell)} {p.kind} {p.pin} {p.edge}: no search result")
        out.append(judged(p, written[p.table], values[key]))
    return out


def report(results: list[dict], lib_path: Path, run: str) -> list[str]:
    """The check's short report: a row a point, the worst first."""
    L = ["# Constraints between index points", "",
         f"Generated by netcorr/library/between.py from the run {run}, against {lib_path}.", "",
         "Each point is searched as the characterisation searches its index points and compared with the "
         "Liberty's bilinear value; the miss is a ratio to the specification's bound, max("
         f"{BOUND_PCT:g} %, {BOUND_S * 1e12:g} ps) (pass <= 1). Transitions are the related pin's and the "
         "constrained pin's.", "",
         "| cell | constraint | pin | edge | point | at (ps) | Liberty (ps) | search (ps) | of the bound | sense |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: -r["ratio"]):
        L.append(f"| {r['cell']} | {r['kind']} | {r['pin']} | {r['edge']} | {r['source']} | "
                 f"{r['related_s'] * 1e12:.4g} / {r['constrained_s'] * 1e12:.4g} | {r['liberty_s'] * 1e12:.2f} | "
                 f"{r['searched_s'] * 1e12:.2f} | {r['ratio']:.2f} | {r['sense']} |")
    return L

