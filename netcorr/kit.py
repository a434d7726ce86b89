from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .files import write_if_changed

LIBRARY = "sky130_fd_sc_hd"


def full_name(cell: str) -> str:
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


class KitError(RuntimeError):
    """A kit file or fact that is missing or cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str          # the project's corner name
    section: str       # .lib section of the combined model file
    liberty: str       # kit Liberty corner, e.g. tt_025C_1v80


# corner names of the specification; voltage and temperature come from each kit header
CORNERS = {
    "tt": Corner("tt", "tt", "tt_025C_1v80"),
    "ss": Corner("ss", "ss", "ss_100C_1v60"),
}


@dataclass(frozen=True)
class Header:
    """What the kit Liberty header says, in the header's own units."""
    path: Path
    time_unit_s: float
    cap_unit_f: float
    res_unit_ohm: float
    voltage_unit_v: float
    nom_voltage: float
    nom_temperature: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    capacitive_load_unit: str
    pulling_resistance_unit: str
    voltage_unit: str


_UNIT_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SIMPLE = re.compile(r"^\s*([A-Za-z_]\w*)\s*:\s*(\"[^\"]*\"|" + _NUM + r")\s*;\s*$")
_CAP_UNIT = re.compile(r"^\s*capacitive_load_unit\s*\(\s*(" + _NUM + r")\s*,\s*\"?([A-Za-z]+)\"?\s*\)\s*;\s*$")

_NUMERIC_KEYS = (
    "nom_voltage", "nom_temperature",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
_STRING_KEYS = ("time_unit", "pulling_resistance_unit", "voltage_unit")
_WANTED = set(_NUMERIC_KEYS) | set(_STRING_KEYS) | {"capacitive_load_unit"}


def _unit_value(text: str, base: str, where: str) -> float:
    """'1ns' -> 1e-9 (base 's'), '1kohm' -> 1e3 (base 'ohm'), '1V' -> 1."""
    t = text.strip().strip('"')
    m = re.fullmatch(r"(" + _NUM + r")\s*([a-zA-Z]*)", t)
    if not m:
        raise KitError(f"{where}: cannot read unit {text!r}")
    value, unit = float(m.group(1)), m.group(2)
    if not unit.lower().endswith(base.lower()):
        raise KitError(f"{where}: unit {text!r} is not in {base}")
    prefix = unit[: len(unit) - len(base)]
    key = prefix if prefix in ("meg",) else prefix.lower()
    if key not in _UNIT_SCALE:
        raise KitError(f"{where}: unknown prefix {prefix!r} in {text!r}")
    return value * _UNIT_SCALE[key]


class Kit:
    """A process kit found under $PDK_ROOT by name (e.g. ``sky130A``)."""

    def __init__(self, name: str | None = None, pdk_root: str | os.PathLike | None = None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: the kit's location is unknown")
        self.name = name or os.environ.get("PDK") or "sky130A"
        self.root = Path(root) / self.name
        if not self.root.is_dir():
            raise KitError(f"kit {self.name!r} not found under PDK_ROOT ({root})")
        for p in (self.cell_spice, self.combined_lib, self.spinit):
            if not p.is_file():
                raise KitError(f"kit {self.name!r} lacks {p}")
        # the kit's SPICE file and Liberty are read once a process: every deck of a cell asks for
        # its ports, and a clock gate's or latch's for its Liberty group
        self._subckts: dict[str, str] = {}
        self._groups: dict[tuple[str, str], str] = {}

    # paths
    @property
    def ref(self) -> Path:
        return self.root / "libs.ref" / LIBRARY

    @property
    def cell_spice(self) -> Path:
        return self.ref / "spice" / f"{LIBRARY}.spice"

    @property
    def combined_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def spinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "spinit"

    def liberty(self, corner: str) -> Path:
        c = corner_of(corner)
        p = self.ref / "lib" / f"{LIBRARY}__{c.liberty}.lib"
        if not p.is_file():
            raise KitError(f"kit {self.name!r} has no Liberty for corner {corner!r} ({p})")
        return p

    @property
    def lef(self) -> Path:
        p = self.ref / "lef" / f"{LIBRARY}.lef"
        if not p.is_file():
            raise KitError(f"kit {self.name!r} lacks {p}")
        return p

    # facts
    def header(self, corner: str) -> Header:
        return read_header(self.liberty(corner))

    def subckt(self, cell: str) -> str:
        """The cell's .subckt text, as the kit's SPICE file has it."""
        full = cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"
        if full not in self._subckts:
            text = self.cell_spice.read_text()
            m = re.search(r"^\.subckt\s+" + re.escape(full) + r"\s.*?^\.ends\b[^\n]*\n", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not m:
                raise KitError(f"cell {full!r} not found in {self.cell_spice}")
            self._subckts[full] = m.group(0)
        return self._subckts[full]

    def ports(self, cell: str) -> list[str]:
        first = self.subckt(cell).splitlines()[0].split()
        return first[2:]

    def area_um2(self, cell: str) -> float:
        """Cell area from the kit LEF's SIZE statement."""
        full = cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"
        text = self.lef.read_text()
        m = re.search(r"^MACRO\s+" + re.escape(full) + r"\s*$(.*?)^END\s+" + re.escape(full),
                      text, re.MULTILINE | re.DOTALL)
        if not m:
            raise KitError(f"cell {full!r} not found in the kit LEF")
        s = re.search(r"^\s*SIZE\s+(" + _NUM + r")\s+BY\s+(" + _NUM + r")\s*;", m.group(1), re.MULTILINE)
        if not s:
            raise KitError(f"cell {full!r} has no SIZE in the kit LEF")
        return float(s.group(1)) * float(s.group(2))

    def cell_group(self, corner: str, cell: str) -> str:
        """The cell's group in the corner's kit Liberty, braces included."""
        key = (corner, cell)
        if key not in self._groups:
            self._groups[key] = cell_group(self.liberty(corner).read_text(), cell)
        return self._groups[key]

    def sequential(self, corner: str, cell: str) -> "Sequential":
        return read_sequential(self.cell_group(corner, cell), cell)

    def clock_gate(self, corner: str, cell: str) -> "ClockGate":
        return read_clock_gate(self.cell_group(corner, cell), cell)

    def kind(self, corner: str, cell: str) -> str:
        """What characterises a cell: ff, latch, clock_gate or combinational."""
        group = self.cell_group(corner, cell)
        if _attribute(group, "clock_gating_integrated_cell"):
            return "clock_gate"
        if not re.search(r'\b(ff|latch)\s*\(', group):
            return "combinational"
        return read_sequential(group, cell).kind

    def spinit_lines(self) -> list[str]:
        """The kit's ngspice start-up settings (``set ...`` lines)."""
        return [ln.strip() for ln in self.spinit.read_text().splitlines()
                if ln.strip().startswith("set ")]

    def model_lines(self, corner: str) -> list[str]:
        """The .param and .include lines of the corner's .lib section, includes made absolute."""
        c = corner_of(corner)
        lines = self.combined_lib.read_text().splitlines()
        start = None
        for i, ln in enumerate(lines):
            if re.fullmatch(r"\s*\.lib\s+" + re.escape(c.section) + r"\s*", ln, re.IGNORECASE):
                start = i
                break
        if start is None:
            raise KitError(f"no .lib section {c.section!r} in {self.combined_lib}")
        out = []
        base = self.combined_lib.parent
        for ln in lines[start + 1:]:
            s = ln.strip()
            if re.match(r"\.endl\b", s, re.IGNORECASE):
                break
            if not s or s.startswith("*"):
                continue
            m = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", s, re.IGNORECASE)
            if m:
                p = (base / m.group(1)).resolve()
                if not p.is_file():
                    raise KitError(f"model file {p} of section {c.section!r} is missing")
                out.append(f".include {p}")
            elif re.match(r"\.param\b", s, re.IGNORECASE):
                out.append(s)
            else:
                raise KitError(f"unexpected line in section {c.section!r} of {self.combined_lib}: {s!r}")
        else:
            raise KitError(f"section {c.section!r} of {self.combined_lib} has no .endl")
        if not any(x.startswith(".include") for x in out):
            raise KitError(f"section {c.section!r} includes no model file")
        return out

    def write_model_include(self, corner: str, build: Path) -> Path:
        """One .include file for the corner: the same files as the .lib section (design review B4)."""
        path = Path(build) / "models" / f"{corner}.spice"
        text = "\n".join([f"* {corner}: model files of section {corner_of(corner).section!r} of the kit's "
                          "combined sky130.lib.spice, listed by netcorr.kit (generated)"]
                         + self.model_lines(corner)) + "\n"
        return write_if_changed(path, text)


def corner_of(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}") from None


def read_header(path: Path) -> Header:
    """Read units, thresholds and nominal conditions from a Liberty header.

    The header is the text before the first ``cell (`` group. Every line that sets
    one of the wanted attributes must parse exactly; a garbled one is an error that
    names the file and line. A wanted attribute that is missing is an error too.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise KitError(f"cannot read Liberty {path}: {e}") from None
    found: dict[str, str] = {}
    for no, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*cell\s*\(", line):
            break
        key_m = re.match(r"\s*([A-Za-z_]\w*)\s*[:(]", line)
        if not key_m or key_m.group(1) not in _WANTED:
            continue
        key = key_m.group(1)
        where = f"{path}:{no}"
        if key == "capacitive_load_unit":
            m = _CAP_UNIT.match(line)
            if not m:
                raise KitError(f"{where}: garbled header line {line.strip()!r}")
            found[key] = m.group(1) + m.group(2)
            continue
        m = _SIMPLE.match(line)
        if not m:
            raise KitError(f"{where}: garbled header line {line.strip()!r}")
        value = m.group(2)
        if key in _NUMERIC_KEYS:
            if value.startswith('"'):
                raise KitError(f"{where}: {key} must be a number, not {value}")
        if key in found:
            raise KitError(f"{where}: {key} is set twice")
        found[key] = value.strip('"')
    missing = sorted(_WANTED - set(found))
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(missing)}")
    num = {k: float(found[k]) for k in _NUMERIC_KEYS}
    for k in _NUMERIC_KEYS:
        if "threshold_pct" in k and not 0.0 < num[k] < 100.0:
            raise KitError(f"{path}: {k} = {num[k]} is not a percentage inside (0, 100)")
    if num["slew_derate_from_library"] <= 0.0:
        raise KitError(f"{path}: slew_derate_from_library must be positive")
    for edge in ("rise", "fall"):
        if num[f"slew_lower_threshold_pct_{edge}"] >= num[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{path}: slew thresholds of {edge} are not lower < upper")
    return Header(
        path=path,
        time_unit_s=_unit_value(found["time_unit"], "s", str(path)),
        cap_unit_f=_unit_value(found["capacitive_load_unit"], "f", str(path)),
        res_unit_ohm=_unit_value(found["pulling_resistance_unit"], "ohm", str(path)),
        voltage_unit_v=_unit_value(found["voltage_unit"], "V", str(path)),
        time_unit=found["time_unit"],
        capacitive_load_unit=found["capacitive_load_unit"],
        pulling_resistance_unit=found["pulling_resistance_unit"],
        voltage_unit=found["voltage_unit"],
        **num,
    )


@dataclass(frozen=True)
class Sequential:
    """A flip-flop or a latch as the kit's Liberty states it: its ff or latch group and its pins.
    A latch's enable stands in ``clocked_on`` and its data_in in ``next_state``: the state follows
    the data while the enable is high and holds from its fall."""
    cell: str
    state: str                  # the group's first name, e.g. IQ
    clocked_on: str
    next_state: str
    clear: str | None
    preset: str | None
    inputs: tuple[str, ...]
    outputs: dict[str, str]     # output pin -> function
    kind: str = "ff"            # ff or latch


@dataclass(frozen=True)
class ClockGate:
    """An integrated clock gate as the kit's Liberty states it: its clock_gating_integrated_cell
    and the pins it names, the gated output's state_function and the statetable behind it."""
    cell: str
    style: str                  # clock_gating_integrated_cell, e.g. latch_posedge
    clock: str
    enable: str
    output: str
    state_function: str
    internal: tuple[str, ...]
    statetable: tuple[str, str, str]    # input names, internal names, table


def cell_group(text: str, cell: str) -> str:
    full = cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(full) + r'"?\s*\)\s*\{', text)
    if not m:
        raise KitError(f"cell {full!r} is not in the kit's Liberty")
    return _group(text, m.end() - 1, full)


def _group(text: str, start: int, what: str) -> str:
    depth = 0
    for i in range(start, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[start:i + 1]
    raise KitError(f"{what}: its group is not closed")


def _children(group: str, kind: str) -> list[tuple[str, str]]:
    """The groups of a kind directly inside a group (a scan cell's test_cell holds pins too)."""
    out, depth, i = [], 0, 0
    pattern = re.compile(r'\b' + kind + r'\s*\(\s*"?(\w+)"?\s*\)\s*\{')
    while i < len(group):
        if group[i] == "{":
            depth += 1
        elif group[i] == "}":
            depth -= 1
        elif depth == 1:
            m = pattern.match(group, i)
            if m:
                body = _group(group, m.end() - 1, f"{kind} {m.group(1)}")
                out.append((m.group(1), body))
                i = m.end() - 1 + len(body)
                continue
        i += 1
    return out


def _attribute(group: str, name: str) -> str | None:
    m = re.search(r"(?<![\w.])" + name + r'\s*:\s*"([^"]*)"\s*;', group)
    return m.group(1) if m else None


def _direction(body: str) -> str | None:
    found = _attribute(body, "direction")
    if found:
        return found
    m = re.search(r"^\s*direction\s*:\s*(\w+)", body, re.MULTILINE)
    return m.group(1) if m else None


def read_sequential(group: str, cell: str) -> Sequential:
    """The ff or latch group and the pins of a cell's Liberty group; a cell with neither, or with
    both, is an error."""
    found = {kind: re.search(r'\b' + kind + r'\s*\(\s*"(\w+)"\s*,\s*"(\w+)"\s*\)\s*\{', group)
             for kind in ("ff", "latch")}
    kinds = [k for k, m in found.items() if m]
    if len(kinds) != 1:
        raise KitError(f"{cell}: {'no' if not kinds else 'both an'} ff {'or' if not kinds else 'and a'} latch "
                       f"group in the kit's Liberty")
    kind = kinds[0]
    m = found[kind]
    body = _group(group, m.end() - 1, f"{cell} {kind}")
    names = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    clocked_on, next_state = (_attribute(body, n) for n in names)
    if not clocked_on or not next_state:
        raise KitError(f"{cell}: the {kind} group lacks {names[0]} or {names[1]}")
    inputs, outputs = [], {}
    for name, pin in _children(group, "pin"):
        direction = _direction(pin)
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            function = _attribute(pin, "function")
            if not function:
                raise KitError(f"{cell}: output {name} has no function")
            outputs[name] = function
    return Sequential(cell=cell, state=m.group(1), clocked_on=clocked_on, next_state=next_state,
                      clear=_attribute(body, "clear"), preset=_attribute(body, "preset"), inputs=tuple(inputs),
                      outputs=outputs, kind=kind)


def _flag(body: str, name: str) -> bool:
    return bool(re.search(r"(?<![\w.])" + name + r'\s*:\s*"?true"?\s*;', body))


def read_clock_gate(group: str, cell: str) -> ClockGate:
    """The clock gate's style, the pins its flags name, the gated output's state_function and the
    statetable; a cell that is no integrated clock gate, or lacks one of them, is an error."""
    style = _attribute(group, "clock_gating_integrated_cell")
    if not style:
        raise KitError(f"{cell}: no clock_gating_integrated_cell in the kit's Liberty")
    roles, internal = {}, []
    for name, pin in _children(group, "pin"):
        for role in ("clock", "enable", "out"):
            if _flag(pin, f"clock_gate_{role}_pin"):
                if role in roles:
                    raise KitError(f"{cell}: two pins are clock_gate_{role}_pin")
                roles[role] = (name, pin)
        if _direction(pin) == "internal":
            internal.append(name)
    missing = [r for r in ("clock", "enable", "out") if r not in roles]
    if missing:
        raise KitError(f"{cell}: no clock_gate_{missing[0]}_pin")
    function = _attribute(roles["out"][1], "state_function")
    if not function:
        raise KitError(f"{cell}: the gated output {roles['out'][0]} has no state_function")
    m = re.search(r'\bstatetable\s*\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)\s*\{', group)
    if not m:
        raise KitError(f"{cell}: no statetable")
    table = _attribute(_group(group, m.end() - 1, f"{cell} statetable"), "table")
    if not table:
        raise KitError(f"{cell}: the statetable has no table")
    return ClockGate(cell=cell, style=style, clock=roles["clock"][0], enable=roles["enable"][0],
                     output=roles["out"][0], state_function=function, internal=tuple(internal),
                     statetable=(m.group(1), m.group(2), table))
