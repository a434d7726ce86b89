import dataclasses
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from netcorr.library.liberty import write_library
from netcorr.char.nldm import ArcTables, miss_ratio
from netcorr.char.pincap import PinCap, from_charges
from netcorr.char.table import bilinear
from netcorr.kit import Kit
from netcorr.spice.run import SpiceError

# bilinear

X = [0.0, 1.0, 3.0]
Y = [0.0, 2.0, 3.0, 7.0]


def z(i, j):
    x, y = X[i], Y[j]
    return 1 + 2 * x + 3 * y + 5 * x * y + 0.01 * (4 * i + j + 1) ** 2


Z = [[z(i, j) for j in range(4)] for i in range(3)]


def test_table_entries_differ():
    assert len({v for row in Z for v in row}) == 12


def test_bilinear_grid_points_exact():
    for i, x in enumerate(X):
        for j, y in enumerate(Y):
            assert bilinear(X, Y, Z, x, y) == Z[i][j]


def test_bilinear_inner_interval():
    # x = 0.4 in [0, 1]: u = 0.4; y = 2.5 in [2, 3]: v = 0.5
    hand = 0.6 * 0.5 * Z[0][1] + 0.6 * 0.5 * Z[0][2] + 0.4 * 0.5 * Z[1][1] + 0.4 * 0.5 * Z[1][2]
    assert bilinear(X, Y, Z, 0.4, 2.5) == pytest.approx(hand, rel=1e-12)


def test_bilinear_last_interval():
    # x = 2.5 in [1, 3]: u = 0.75; y = 6 in [3, 7]: v = 0.75
    hand = 0.25 * 0.25 * Z[1][2] + 0.25 * 0.75 * Z[1][3] + 0.75 * 0.25 * Z[2][2] + 0.75 * 0.75 * Z[2][3]
    assert bilinear(X, Y, Z, 2.5, 6.0) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("x, y", [(-0.1, 1.0), (3.01, 1.0), (1.0, -1e-9), (1.0, 7.5)])
def test_bilinear_outside(x, y):
    with pytest.raises(ValueError, match="outside"):
        bilinear(X, Y, Z, x, y)


@pytest.mark.parametrize("ix, iy", [([0.0, 1.0, 1.0], Y), ([0.0, 3.0, 1.0], Y), (X, [0.0, 2.0, 2.0, 7.0])])
def test_bilinear_non_increasing_index(ix, iy):
    with pytest.raises(ValueError, match="increasing"):
        bilinear(ix, iy, Z, 0.5, 1.0)


@pytest.mark.parametrize("values", [Z[:2], [row[:3] for row in Z], Z[:2] + [Z[2][:3]]])
def test_bilinear_shape_mismatch(values):
    with pytest.raises(ValueError, match="shape"):
        bilinear(X, Y, values, 0.5, 1.0)


# Liberty from made-up tables, read back

CELL = "sky130_fd_sc_hd__buf_1"
SLEWS = [0.01e-9, 0.1e-9, 0.5e-9]                  # s
LOADS = [0.001e-12, 0.01e-12, 0.05e-12, 0.2e-12]   # F
# each quantity is the same made-up surface times its own factor, so rise and fall differ
FACTOR = {"d_rise": 1.0, "d_fall": 0.7, "s_rise": 1.5, "s_fall": 1.2}
PIN = PinCap(cell=CELL, pin="A", corner="tt", rise_f=1.7e-15, fall_f=1.6e-15)


def model(q, s, c):
    """Made-up delay (s) at slew s (s) and load c (F); not bilinear (the s**2 term)."""
    return FACTOR[q] * (21.37e-12 + 0.3713 * s + 4.123e3 * c + 0.2311e9 * s * s + 1.7e13 * s * c)


def made_up_arc() -> ArcTables:
    tables = {q: [[model(q, s, c) for c in LOADS] for s in SLEWS] for q in FACTOR}
    return ArcTables(cell=CELL, inpin="A", outpin="X", corner="tt", slews=list(SLEWS),
                     loads=list(LOADS), tables=tables, settle_ohm=8e3)


def write_made_up(path):
    return write_library(path, "tt", Kit().header("tt"), [made_up_arc()], {(CELL, "A"): PIN},
                         {CELL: 3.75}, "made-up tables of tests/test_liberty.py")


def hand_ns(q, s, c):
    """Bilinear value of the made-up grid at (s, c), by hand from the four model corners, in ns."""
    i = max(k for k in range(len(SLEWS) - 1) if SLEWS[k] <= s)
    j = max(k for k in range(len(LOADS) - 1) if LOADS[k] <= c)
    u = (s - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (c - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    m = lambda a, b: model(q, SLEWS[a], LOADS[b])  # noqa: E731
    value = ((1 - u) * (1 - v) * m(i, j) + (1 - u) * v * m(i, j + 1)
             + u * (1 - v) * m(i + 1, j) + u * v * m(i + 1, j + 1))
    return value / 1e-9


@pytest.fixture
def library(tmp_path):
    path = write_made_up(tmp_path / "netcorr_tt.lib")
    return path, parse_liberty(path.read_text())


def read_table(lib, group):
    cell = lib.get_group("cell", CELL)
    timing = cell.get_group("pin", "X").get_groups("timing")
    assert len(timing) == 1
    table = timing[0].get_group(group)
    return (table.get_array("index_1").ravel(), table.get_array("index_2").ravel(),
            table.get_array("values"))


def test_made_up_tables_differ():
    arc = made_up_arc()
    for q in FACTOR:
        assert len({v for row in arc.tables[q] for v in row}) == 12
    assert all(arc.tables["d_rise"][i][j] != arc.tables["d_fall"][i][j] for i in range(3) for j in range(4))


@pytest.mark.parametrize("s, c", [
    (0.04e-9, 0.02e-12),       # off the grid in both axes, inner intervals
    (0.3e-9, 0.12e-12),        # last interval of both axes
])
def test_read_table_interpolates_to_hand_value(library, s, c):
    _, lib = library
    i1, i2, values = read_table(lib, "cell_rise")
    assert values.shape == (3, 4)
    np.testing.assert_allclose(i1, [v / 1e-9 for v in SLEWS], rtol=1e-12)    # ns
    np.testing.assert_allclose(i2, [v / 1e-12 for v in LOADS], rtol=1e-12)   # pF
    got = bilinear(list(i1), list(i2), values.tolist(), s / 1e-9, c / 1e-12)
    assert got == pytest.approx(hand_ns("d_rise", s, c), rel=1e-6)


def test_rise_and_fall_not_swapped(library):
    """Each read table lies nearest its own quantity; the others are 14 % or more away."""
    _, lib = library
    for group, q in (("cell_rise", "d_rise"), ("cell_fall", "d_fall"),
                     ("rise_transition", "s_rise"), ("fall_transition", "s_fall")):
        _, _, values = read_table(lib, group)
        miss = {}
        for other in FACTOR:
            want = np.array([[model(other, s, c) / 1e-9 for c in LOADS] for s in SLEWS])
            miss[other] = float(np.max(np.abs(values / want - 1.0)))
        assert min(miss, key=miss.get) == q, (group, miss)
        assert all(m > 0.14 for other, m in miss.items() if other != q), (group, miss)


def test_written_values_keep_1e_6(library):
    """Every entry read back in ns equals the made-up value to 1e-6 relative."""
    _, lib = library
    for group, q in (("cell_rise", "d_rise"), ("cell_fall", "d_fall"),
                     ("rise_transition", "s_rise"), ("fall_transition", "s_fall")):
        _, _, values = read_table(lib, group)
        want = [[model(q, s, c) / 1e-9 for c in LOADS] for s in SLEWS]
        np.testing.assert_allclose(values, want, rtol=1e-6, err_msg=group)


def test_header_carries_kit_units_and_thresholds(library):
    _, lib = library
    h = Kit().header("tt")
    assert str(lib["time_unit"]).strip('"') == h.time_unit == "1ns"
    assert str(lib["pulling_resistance_unit"]).strip('"') == h.pulling_resistance_unit == "1kohm"
    assert str(lib["voltage_unit"]).strip('"') == h.voltage_unit == "1V"
    (cap,) = lib.get_attributes("capacitive_load_unit")
    assert float(cap[0]) == 1.0 and str(cap[1]).strip('"') == "pf"
    assert float(lib["nom_voltage"]) == h.nom_voltage == 1.8
    assert float(lib["nom_temperature"]) == h.nom_temperature == 25.0
    assert float(lib["slew_derate_from_library"]) == h.slew_derate_from_library == 1.0
    for edge in ("rise", "fall"):
        for k, v in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                     ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0)):
            name = f"{k}_{edge}"
            assert float(lib[name]) == getattr(h, name) == v, name


def test_pin_capacitance_in_pf(library):
    _, lib = library
    pin = lib.get_group("cell", CELL).get_group("pin", "A")
    assert float(pin["rise_capacitance"]) == pytest.approx(1.7e-3, rel=1e-9)
    assert float(pin["fall_capacitance"]) == pytest.approx(1.6e-3, rel=1e-9)
    assert float(pin["capacitance"]) == pytest.approx(1.65e-3, rel=1e-9)


# table bound

@pytest.mark.parametrize("sign", [1, -1])
def test_miss_ratio_percent_at_large_value(sign):
    sim = 1.0e-9                                   # 5 % = 50 ps, above 2 ps
    assert miss_ratio(sim * (1 + sign * 0.0499), sim, 5.0, 2e-12) <= 1.0
    assert miss_ratio(sim * (1 + sign * 0.0501), sim, 5.0, 2e-12) > 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_miss_ratio_absolute_at_small_value(sign):
    sim = 10.0e-12                                 # 5 % = 0.5 ps, below 2 ps
    assert miss_ratio(sim + sign * 1.99e-12, sim, 5.0, 2e-12) <= 1.0
    assert miss_ratio(sim + sign * 2.01e-12, sim, 5.0, 2e-12) > 1.0


# pin capacitance from charges

def test_from_charges_spice_signs():
    vdd = 1.8
    p = from_charges("buf_1", "A", "tt", vdd, q_rise=-1.7e-15 * vdd, q_fall=1.6e-15 * vdd)
    assert p.cell == CELL and p.pin == "A" and p.corner == "tt"
    assert p.rise_f == pytest.approx(1.7e-15, rel=1e-12)
    assert p.fall_f == pytest.approx(1.6e-15, rel=1e-12)
    assert p.mean_f == pytest.approx(1.65e-15, rel=1e-12)


@pytest.mark.parametrize("q_rise, q_fall", [(3.06e-15, 2.88e-15), (-3.06e-15, -2.88e-15),
                                            (3.06e-15, -2.88e-15), (0.0, 2.88e-15)])
def test_from_charges_wrong_sign(q_rise, q_fall):
    with pytest.raises(SpiceError, match="sign"):
        from_charges("buf_1", "A", "tt", 1.8, q_rise, q_fall)


# OpenSTA and Yosys reading

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def sta_read(tmp_path, lib_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{lib_path}}}\nreport_lib_cell netcorr_tt/{CELL}\n")
    return subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, cwd=tmp_path, timeout=120)


def test_opensta_reads_library(tmp_path):
    path = write_made_up(tmp_path / "netcorr_tt.lib")
    out = sta_read(tmp_path, path)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert not [ln for ln in text.splitlines() if "Warning" in ln or "Error" in ln], text
    assert f"Cell {CELL}" in text and "A -> X" in text


def test_opensta_warning_is_seen(tmp_path):
    """The check above can see a warning: a copy with a non-increasing index raises one."""
    path = write_made_up(tmp_path / "netcorr_tt.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text(path.read_text().replace('index_1 ("0.01, 0.1, 0.5")', 'index_1 ("0.01, 0.5, 0.1")'))
    out = sta_read(tmp_path, bad)
    assert any("Warning" in ln for ln in (out.stdout + out.stderr).splitlines())


def yosys_reads_cleanly(path):
    out = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, cwd=path.parent, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert "warning" not in text.lower() and "error" not in text.lower(), text


def test_yosys_reads_library(tmp_path):
    yosys_reads_cleanly(write_made_up(tmp_path / "netcorr_tt.lib"))


# a flip-flop from made-up tables, read back

FLOP = "sky130_fd_sc_hd__dfrtp_4"
RELATED = [0.01e-9, 0.4e-9, 1.5e-9]
CONSTRAINED = [0.02e-9, 0.3e-9, 1.2e-9]


def constraint(kind, edge, base, pin=None, related="CLK", related_edge=None):
    # rows the clock's transition, columns the pin's; every entry and table differs
    values = [[base + 10e-12 * i + 1e-12 * j for j in range(3)] for i in range(3)]
    table = dict(pin=pin or ("RESET_B" if kind in ("recovery", "removal") else "D"), related=related, kind=kind,
                 edge=edge, related_slews=list(RELATED), constrained_slews=list(CONSTRAINED), values=values, cases=[])
    if related_edge:
        table["related_edge"] = related_edge
    return table


def made_up_flop():
    from netcorr.seq.tables import FlopTables
    clock = made_up_arc()
    clock.cell, clock.inpin, clock.outpin = FLOP, "CLK", "Q"
    clear = made_up_arc()
    clear.cell, clear.inpin, clear.outpin = FLOP, "RESET_B", "Q"
    clear.tables = {q: clear.tables[q] for q in ("d_fall", "s_fall")}
    tables = [constraint("setup", "rise", 100e-12), constraint("setup", "fall", 200e-12),
              constraint("hold", "rise", -300e-12), constraint("hold", "fall", -400e-12),
              constraint("recovery", "rise", 500e-12), constraint("removal", "rise", 600e-12)]
    pulses = [dict(pin="CLK", level=1, slews=list(RELATED), values=[0.11e-9, 0.67e-9, 2.5e-9]),
              dict(pin="CLK", level=0, slews=list(RELATED), values=[0.09e-9, 0.68e-9, 2.6e-9]),
              dict(pin="RESET_B", level=0, slews=list(RELATED), values=[0.24e-9, 0.69e-9, 2.7e-9])]
    pins = {p: dict(rise_f=r, fall_f=f) for p, r, f in (("CLK", 1.3e-15, 1.2e-15), ("D", 1.1e-15, 1.0e-15),
                                                       ("RESET_B", 1.9e-15, 1.8e-15))}
    return FlopTables(cell=FLOP, corner="tt", clock="CLK", clear="RESET_B", output="Q", settle_ohm=2e4,
                      arcs=[clock, clear], constraints=tables, pulses=pulses, pins=pins)


def test_flop_reads_back_with_its_kinds_and_axes(tmp_path):
    kit = Kit()
    path = write_library(tmp_path / "flop.lib", "tt", kit.header("tt"), [], {}, {FLOP: 28.78},
                         "made-up tables of tests/test_liberty.py", [made_up_flop()],
                         {FLOP: kit.sequential("tt", "dfrtp_4")})
    cell = parse_liberty(path.read_text()).get_group("cell", FLOP)
    ff = cell.get_groups("ff")[0]
    assert (str(ff["clocked_on"]).strip('"'), str(ff["next_state"]).strip('"'), str(ff["clear"]).strip('"')) == \
        ("CLK", "D", "!RESET_B")

    def timing(pin, kind):
        found = [t for t in cell.get_group("pin", pin).get_groups("timing") if str(t["timing_type"]) == kind]
        assert len(found) == 1, (pin, kind)
        return found[0]

    for kind, edge, base in (("setup_rising", "rise", 0.1), ("setup_rising", "fall", 0.2),
                             ("hold_rising", "rise", -0.3), ("hold_rising", "fall", -0.4)):
        table = timing("D", kind).get_group(f"{edge}_constraint")
        values = table.get_array("values")
        np.testing.assert_allclose(table.get_array("index_1").ravel(), [v / 1e-9 for v in RELATED])
        np.testing.assert_allclose(table.get_array("index_2").ravel(), [v / 1e-9 for v in CONSTRAINED])
        # the clock's transition moves a row by 10 ps, the pin's a column by 1 ps
        assert values[0][0] == pytest.approx(base) and values[1][0] == pytest.approx(base + 0.01)
        assert values[0][1] == pytest.approx(base + 0.001)
    assert timing("RESET_B", "recovery_rising").get_group("rise_constraint").get_array("values")[0][0] == \
        pytest.approx(0.5)
    pulse = timing("CLK", "min_pulse_width")
    assert pulse.get_group("rise_constraint").get_array("values").ravel()[0] == pytest.approx(0.11)
    assert pulse.get_group("fall_constraint").get_array("values").ravel()[0] == pytest.approx(0.09)
    clear = timing("Q", "clear")
    assert str(clear["timing_sense"]) == "positive_unate" and str(clear["related_pin"]).strip('"') == "RESET_B"
    assert [g.group_name for g in clear.groups if g.group_name.endswith(("fall", "rise", "transition"))] == \
        ["cell_fall", "fall_transition"]
    assert str(timing("Q", "rising_edge")["timing_sense"]) == "non_unate"


def test_opensta_reads_the_flop_without_a_warning(tmp_path):
    kit = Kit()
    path = write_library(tmp_path / "flop.lib", "tt", kit.header("tt"), [], {}, {FLOP: 28.78}, "made-up",
                         [made_up_flop()], {FLOP: kit.sequential("tt", "dfrtp_4")})
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert out.returncode == 0 and "Warning" not in out.stdout + out.stderr and "Error" not in out.stdout + out.stderr


def checked_flop():
    # each constraint and pulse table at its checked grid point alone, as CI's sample writes it
    f = made_up_flop()
    for t in f.constraints:
        t["related_slews"], t["constrained_slews"] = [0.01e-9], [0.4e-9]
        t["values"] = [[t["values"][0][1]]]
    for t in f.pulses:
        t["slews"], t["values"] = [0.01e-9], [t["values"][0]]
    return f


def test_checked_point_tables_read_back_with_their_one_point_and_the_header_note(tmp_path):
    kit = Kit()
    path = write_library(tmp_path / "flop.lib", "tt", kit.header("tt"), [], {}, {FLOP: 28.78}, "made-up",
                         [checked_flop()], {FLOP: kit.sequential("tt", "dfrtp_4")}, "one point a table")
    text = path.read_text()
    assert "   one point a table\n" in text.split("*/")[0]
    cell = parse_liberty(text).get_group("cell", FLOP)
    setup = [t for t in cell.get_group("pin", "D").get_groups("timing") if str(t["timing_type"]) == "setup_rising"]
    table = setup[0].get_group("fall_constraint")
    np.testing.assert_allclose(table.get_array("index_1").ravel(), [0.01])
    np.testing.assert_allclose(table.get_array("index_2").ravel(), [0.4])
    assert table.get_array("values").ravel() == pytest.approx([0.201])
    pulse = [t for t in cell.get_group("pin", "CLK").get_groups("timing") if str(t["timing_type"]) == "min_pulse_width"]
    assert pulse[0].get_group("rise_constraint").get_array("values").ravel() == pytest.approx([0.11])


def test_opensta_reads_the_checked_point_tables_without_a_warning(tmp_path):
    kit = Kit()
    path = write_library(tmp_path / "flop.lib", "tt", kit.header("tt"), [], {}, {FLOP: 28.78}, "made-up",
                         [checked_flop()], {FLOP: kit.sequential("tt", "dfrtp_4")}, "one point a table")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert out.returncode == 0 and "Warning" not in out.stdout + out.stderr and "Error" not in out.stdout + out.stderr


# a latch and a clock gate from made-up tables, read back

LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_2"
# setup and hold bases of the latch's D against GATE's fall and of the gate's GATE against CLK's rise
LATCH_BASES = {("setup", "rise"): 150e-12, ("setup", "fall"): 250e-12,
               ("hold", "rise"): -50e-12, ("hold", "fall"): -120e-12}
GATE_BASES = {("setup", "rise"): 70e-12, ("setup", "fall"): 130e-12,
              ("hold", "rise"): -30e-12, ("hold", "fall"): 40e-12}


def arc_of(cell, inpin, outpin, factor=1.0):
    arc = made_up_arc()
    arc.cell, arc.inpin, arc.outpin = cell, inpin, outpin
    arc.tables = {q: [[factor * v for v in row] for row in t] for q, t in arc.tables.items()}
    return arc


def made_up_latch():
    from netcorr.seq.tables import FlopTables
    # the data's arc at half the enable's, so the two arcs' tables differ
    arcs = [arc_of(LATCH, "GATE", "Q"), arc_of(LATCH, "D", "Q", 0.5)]
    tables = [constraint(kind, edge, base, "D", "GATE", "fall") for (kind, edge), base in LATCH_BASES.items()]
    pulses = [dict(pin="GATE", level=1, slews=list(RELATED), values=[0.21e-9, 0.57e-9, 2.3e-9])]
    pins = {p: dict(rise_f=r, fall_f=f) for p, r, f in (("D", 1.7e-15, 1.6e-15), ("GATE", 1.8e-15, 1.9e-15))}
    return FlopTables(cell=LATCH, corner="tt", clock="GATE", clear=None, output="Q", settle_ohm=2e4, arcs=arcs,
                      constraints=tables, pulses=pulses, pins=pins, kind="latch")


def made_up_gate():
    from netcorr.seq.tables import FlopTables
    tables = [constraint(kind, edge, base, "GATE", "CLK", "rise") for (kind, edge), base in GATE_BASES.items()]
    pulses = [dict(pin="CLK", level=0, slews=list(RELATED), values=[0.19e-9, 0.61e-9, 2.4e-9])]
    pins = {p: dict(rise_f=r, fall_f=f) for p, r, f in (("CLK", 4.3e-15, 4.0e-15), ("GATE", 1.76e-15, 1.87e-15))}
    return FlopTables(cell=GATE, corner="tt", clock="CLK", clear=None, output="GCLK", settle_ohm=2e4,
                      arcs=[arc_of(GATE, "CLK", "GCLK")], constraints=tables, pulses=pulses, pins=pins,
                      kind="clock_gate")


def functions(kit):
    return {FLOP: kit.sequential("tt", "dfrtp_4"), LATCH: kit.sequential("tt", "dlxtp_1"),
            GATE: kit.clock_gate("tt", "dlclkp_2")}


def write_sequential(path, flops, functions_of=None):
    kit = Kit()
    return write_library(path, "tt", kit.header("tt"), [], {}, {f.cell: kit.area_um2(f.cell) for f in flops},
                         "made-up tables of tests/test_liberty.py", flops, functions_of or functions(kit))


def text_of(group, name):
    return str(group[name]).strip('"')


def timing_of(cell, pin, kind):
    found = [t for t in cell.get_group("pin", pin).get_groups("timing") if str(t["timing_type"]) == kind]
    assert len(found) == 1, (pin, kind, len(found))
    return found[0]


def assert_constraint(timing, related, bases, kind):
    """Both edges' tables of a kind in their own groups, each the made-up table entry by entry:
    a swapped rise and fall, or a swapped row and column, fails."""
    assert text_of(timing, "related_pin") == related
    for edge in ("rise", "fall"):
        table = timing.get_group(f"{edge}_constraint")
        np.testing.assert_allclose(table.get_array("index_1").ravel(), [v / 1e-9 for v in RELATED])
        np.testing.assert_allclose(table.get_array("index_2").ravel(), [v / 1e-9 for v in CONSTRAINED])
        # the related pin's transition moves a row by 10 ps, the pin's a column by 1 ps
        want = [[(bases[(kind, edge)] + 10e-12 * i + 1e-12 * j) / 1e-9 for j in range(3)] for i in range(3)]
        np.testing.assert_allclose(table.get_array("values"), want, rtol=1e-9, atol=1e-12, err_msg=(kind, edge))


def test_made_up_latch_and_gate_tables_differ():
    for bases in (LATCH_BASES, GATE_BASES):
        assert len(set(bases.values())) == 4
    for f in (made_up_latch(), made_up_gate()):
        for t in f.constraints:
            assert len({v for row in t["values"] for v in row}) == 9
    enable, data = made_up_latch().arcs
    assert enable.tables["d_rise"][0][0] != data.tables["d_rise"][0][0]


def test_latch_reads_back_with_its_group_checks_and_arcs(tmp_path):
    path = write_sequential(tmp_path / "latch.lib", [made_up_latch()])
    cell = parse_liberty(path.read_text()).get_group("cell", LATCH)
    (latch,) = cell.get_groups("latch")
    assert [str(a).strip('"') for a in latch.args] == ["IQ", "IQ_N"]
    assert (text_of(latch, "data_in"), text_of(latch, "enable")) == ("D", "GATE")
    assert not cell.get_groups("ff")
    for kind in ("setup", "hold"):
        assert_constraint(timing_of(cell, "D", f"{kind}_falling"), "GATE", LATCH_BASES, kind)
    assert not [t for t in cell.get_group("pin", "D").get_groups("timing") if "rising" in str(t["timing_type"])]
    q = cell.get_group("pin", "Q")
    assert text_of(q, "function") == "IQ"
    arcs = {text_of(t, "related_pin"): t for t in q.get_groups("timing")}
    assert sorted(arcs) == ["D", "GATE"]
    assert (str(arcs["GATE"]["timing_type"]), str(arcs["GATE"]["timing_sense"])) == ("rising_edge", "non_unate")
    assert (str(arcs["D"]["timing_type"]), str(arcs["D"]["timing_sense"])) == ("combinational", "positive_unate")
    # each arc its own tables: the data's are half the enable's
    first = model("d_rise", SLEWS[0], LOADS[0]) / 1e-9
    assert arcs["GATE"].get_group("cell_rise").get_array("values")[0][0] == pytest.approx(first, rel=1e-6)
    assert arcs["D"].get_group("cell_rise").get_array("values")[0][0] == pytest.approx(0.5 * first, rel=1e-6)
    pulse = timing_of(cell, "GATE", "min_pulse_width")
    np.testing.assert_allclose(pulse.get_group("rise_constraint").get_array("values").ravel(), [0.21, 0.57, 2.3])
    assert not pulse.get_groups("fall_constraint")
    assert text_of(cell.get_group("pin", "GATE"), "clock") == "true"


def test_clock_gate_reads_back_with_its_statetable_flags_and_checks(tmp_path):
    kit = Kit()
    gate = kit.clock_gate("tt", "dlclkp_2")
    path = write_sequential(tmp_path / "gate.lib", [made_up_gate()])
    cell = parse_liberty(path.read_text()).get_group("cell", GATE)
    assert text_of(cell, "clock_gating_integrated_cell") == "latch_posedge"
    (statetable,) = cell.get_groups("statetable")
    assert tuple(str(a).strip('"') for a in statetable.args) + (text_of(statetable, "table"),) == gate.statetable
    assert gate.statetable[2]
    m0 = cell.get_group("pin", "M0")
    assert (text_of(m0, "direction"), text_of(m0, "internal_node")) == ("internal", "M0")
    flags = {str(p.args[0]).strip('"'): sorted(a.name for a in p.attributes if a.name.startswith("clock_gate_"))
             for p in cell.get_groups("pin")}
    assert flags == {"M0": [], "CLK": ["clock_gate_clock_pin"], "GATE": ["clock_gate_enable_pin"],
                     "GCLK": ["clock_gate_out_pin"]}
    for pin, flag in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"),
                      ("GCLK", "clock_gate_out_pin")):
        assert text_of(cell.get_group("pin", pin), flag) == "true"
    gclk = cell.get_group("pin", "GCLK")
    assert text_of(gclk, "state_function") == "(CLK*M0)"
    (arc,) = gclk.get_groups("timing")
    assert (text_of(arc, "related_pin"), str(arc["timing_type"]), str(arc["timing_sense"])) == \
        ("CLK", "combinational", "positive_unate")
    for kind in ("setup", "hold"):
        assert_constraint(timing_of(cell, "GATE", f"{kind}_rising"), "CLK", GATE_BASES, kind)
    assert not [t for t in cell.get_group("pin", "GATE").get_groups("timing") if "falling" in str(t["timing_type"])]
    pulse = timing_of(cell, "CLK", "min_pulse_width")
    np.testing.assert_allclose(pulse.get_group("fall_constraint").get_array("values").ravel(), [0.19, 0.61, 2.4])
    assert not pulse.get_groups("rise_constraint")


def write_everything(path):
    kit = Kit()
    flops = [made_up_flop(), made_up_latch(), made_up_gate()]
    areas = {CELL: 3.75, **{f.cell: kit.area_um2(f.cell) for f in flops}}
    return write_library(path, "tt", kit.header("tt"), [made_up_arc()], {(CELL, "A"): PIN}, areas,
                         "made-up tables of tests/test_liberty.py", flops, functions(kit))


def test_opensta_reads_the_latch_and_the_clock_gate_without_a_warning(tmp_path):
    path = write_everything(tmp_path / "netcorr_tt.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n"
                      + "".join(f"report_lib_cell netcorr_tt/{c}\n" for c in (CELL, FLOP, LATCH, GATE)))
    out = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, cwd=tmp_path, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert "Warning" not in text and "Error" not in text, text
    for c in (CELL, FLOP, LATCH, GATE):
        assert f"Cell {c}" in text, text


def test_yosys_reads_the_latch_and_the_clock_gate(tmp_path):
    yosys_reads_cleanly(write_everything(tmp_path / "netcorr_tt.lib"))


@pytest.mark.parametrize("function, message", [
    (lambda kit: dataclasses.replace(kit.clock_gate("tt", "dlclkp_2"), statetable=()), "statetable .* is not whole"),
    (lambda kit: dataclasses.replace(kit.clock_gate("tt", "dlclkp_2"), statetable=("CLK GATE", "M0", "")),
     "statetable .* is not whole"),
    (lambda kit: dataclasses.replace(kit.clock_gate("tt", "dlclkp_2"), internal=()), "not its internal pins"),
    (lambda kit: dataclasses.replace(kit.clock_gate("tt", "dlclkp_2"), output="Q"), "its function of CLK to Q"),
    (lambda kit: kit.sequential("tt", "dlxtp_1"), "not a ClockGate"),
], ids=["no statetable", "empty table", "no internal pin", "other output", "sequential"])
def test_a_clock_gate_with_a_broken_function_raises_before_writing(tmp_path, function, message):
    path = tmp_path / "gate.lib"
    with pytest.raises(ValueError, match=message):
        write_sequential(path, [made_up_gate()], {GATE: function(Kit())})
    assert not path.exists()
