import json
import math

import pytest

from netcorr.drivers.joint import (
    delay_slope,
    drive_strength,
    fit_families,
    fit_family,
    report_lines,
    slope_resistance,
)
from netcorr.char.nldm import ArcTables
from netcorr.char.pincap import PinCap

PS = 1e-12
FF = 1e-15
LN2 = math.log(2)
BUF = "sky130_fd_sc_hd__buf"
CLKBUF = "sky130_fd_sc_hd__clkbuf"
SLEWS = [20 * PS, 200 * PS, 800 * PS]
LOADS = [1 * FF, 15 * FF, 150 * FF, 400 * FF]


def arc(cell, r_rise, r_fall, corner="tt"):
    """Delay tables whose slope between the two largest loads is ln 2 times R; R a number or one a row."""
    def rows(r):
        per_row = r if isinstance(r, list) else [r] * len(SLEWS)
        # an intercept that grows with the input transition, and a bend at small loads
        return [[30 * PS + 0.2 * s + LN2 * rr * c + 5 * PS * math.exp(-c / (5 * FF)) for c in LOADS]
                for s, rr in zip(SLEWS, per_row)]
    return ArcTables(cell=cell, inpin="A", outpin="X", corner=corner, slews=list(SLEWS), loads=list(LOADS),
                     tables={"d_rise": rows(r_rise), "d_fall": rows(r_fall)}, settle_ohm=8e3)


def pin(cell, rise_f, fall_f, corner="tt"):
    return PinCap(cell=cell, pin="A", corner=corner, rise_f=rise_f, fall_f=fall_f)


def family_data(family, ro, co, r_off=None, cin_off=None, hs=(1, 2, 4, 8, 16), corner="tt"):
    """Arcs and pins of made-up cells with R = Ro/h and Cin = h Co per edge, each off by its factor."""
    r_off, cin_off = r_off or {}, cin_off or {}
    arcs, pins = [], {}
    for h in hs:
        cell = f"{family}_{h}"
        r = {e: ro[e] / h * r_off.get(h, 1.0) for e in ro}
        cin = {e: h * co[e] * cin_off.get(h, 1.0) for e in co}
        arcs.append(arc(cell, r["rise"], r["fall"], corner))
        pins[(cell, "A")] = pin(cell, cin["rise"], cin["fall"], corner)
    return arcs, pins


def by_key(fits):
    return {(f.corner, f.family, f.edge): f for f in fits}


# drive strength and delay slope


@pytest.mark.parametrize("cell, family, h", [
    ("sky130_fd_sc_hd__buf_12", BUF, 12),
    ("sky130_fd_sc_hd__clkbuf_4", CLKBUF, 4),
    ("clkbuf_1", "clkbuf", 1),
])
def test_drive_strength_of_a_name(cell, family, h):
    assert drive_strength(cell) == (family, h)


@pytest.mark.parametrize("cell", [BUF, f"{BUF}_", f"{BUF}_x2", f"{BUF}_0", "16"])
def test_a_name_without_drive_strength_fails(cell):
    with pytest.raises(ValueError, match="no drive strength"):
        drive_strength(cell)


def test_delay_slope_by_hand():
    # (52 - 40) ps / (30 - 10) fF = 12e-12 / 20e-15 = 600 s/F; the first point does not count
    assert delay_slope([1 * FF, 10 * FF, 30 * FF], [90 * PS, 40 * PS, 52 * PS]) == pytest.approx(600.0, rel=1e-12)


@pytest.mark.parametrize("last, message", [
    (40 * PS, "not positive"),
    (39 * PS, "not positive"),
    (math.nan, "not a finite number"),
])
def test_a_flat_falling_or_nan_slope_fails(last, message):
    with pytest.raises(ValueError, match=message):
        delay_slope([1 * FF, 10 * FF, 30 * FF], [20 * PS, 40 * PS, last])


def test_a_slope_just_above_zero_passes():
    assert delay_slope([10 * FF, 30 * FF], [40 * PS, 40.001 * PS]) > 0


@pytest.mark.parametrize("loads", [[1 * FF, 30 * FF, 30 * FF], [1 * FF, 30 * FF, 10 * FF], [30 * FF]])
def test_loads_not_strictly_increasing_fail(loads):
    with pytest.raises(ValueError):
        delay_slope(loads, [20 * PS, 40 * PS, 52 * PS][:len(loads)])


@pytest.mark.parametrize("rows, median", [
    ([600.0, 700.0, 900.0], 700.0),
    ([900.0, 700.0, 600.0], 700.0),
    ([700.0, 900.0, 600.0], 700.0),
])
def test_r_is_the_median_over_slew_rows(rows, median):
    assert slope_resistance(arc(f"{BUF}_1", rows, 500.0), "rise") == pytest.approx(median, rel=1e-9)
    assert slope_resistance(arc(f"{BUF}_1", rows, 500.0), "fall") == pytest.approx(500.0, rel=1e-9)


def test_a_missing_edge_table_fails():
    a = arc(f"{BUF}_1", 1000.0, 900.0)
    del a.tables["d_fall"]
    assert slope_resistance(a, "rise") == pytest.approx(1000.0, rel=1e-9)
    with pytest.raises(ValueError, match="no d_fall table"):
        slope_resistance(a, "fall")


def test_a_nan_in_a_table_fails_with_the_cell_named():
    a = arc(f"{BUF}_2", 500.0, 450.0)
    a.tables["d_rise"][1][2] = math.nan
    with pytest.raises(ValueError, match="buf_2 d_rise: .*not a finite number"):
        slope_resistance(a, "rise")


def test_a_zero_slope_in_one_row_fails():
    a = arc(f"{BUF}_2", 500.0, 450.0)
    a.tables["d_fall"][0][-1] = a.tables["d_fall"][0][-2]
    with pytest.raises(ValueError, match="not positive"):
        slope_resistance(a, "fall")


# the fit


def test_fit_recovers_known_ro_and_co_per_family_and_edge():
    ro = {"rise": 3200.0, "fall": 2500.0}
    co = {"rise": 1.7 * FF, "fall": 1.9 * FF}
    clk_ro = {"rise": 2800.0, "fall": 2700.0}
    clk_co = {"rise": 2.2 * FF, "fall": 2.1 * FF}
    arcs, pins = family_data(BUF, ro, co, hs=(1, 2, 4, 6, 8, 12, 16))
    more, more_pins = family_data(CLKBUF, clk_ro, clk_co, hs=(1, 2, 4, 8, 16))
    other = arc("sky130_fd_sc_hd__inv_2", 700.0, 600.0)
    fits = by_key(fit_families(more + [other] + arcs, {**pins, **more_pins}))
    assert list(fits) == [("tt", BUF, "rise"), ("tt", BUF, "fall"), ("tt", CLKBUF, "rise"), ("tt", CLKBUF, "fall")]
    for family, r, c in ((BUF, ro, co), (CLKBUF, clk_ro, clk_co)):
        for edge in ("rise", "fall"):
            f = fits[("tt", family, edge)]
            assert f.ro_ohm == pytest.approx(r[edge], rel=1e-9)
            assert f.co_f == pytest.approx(c[edge], rel=1e-9)
            assert f.worst_r_residual < 1e-9 and f.worst_cin_residual < 1e-9
    assert [c.h for c in fits[("tt", BUF, "rise")].cells] == [1, 2, 4, 6, 8, 12, 16]


def test_a_second_corner_is_a_second_call():
    co = {"rise": 1.7 * FF, "fall": 1.9 * FF}
    arcs, pins = family_data(BUF, {"rise": 4000.0, "fall": 3600.0}, co, hs=(1, 4), corner="ss")
    fits = by_key(fit_families(arcs, pins, families=(BUF,)))
    assert fits[("ss", BUF, "fall")].ro_ohm == pytest.approx(3600.0, rel=1e-9)
    more, _ = family_data(BUF, {"rise": 3000.0, "fall": 2400.0}, co, hs=(2,), corner="tt")
    with pytest.raises(ValueError, match="arcs of 2 corners"):
        fit_families(arcs + more, pins, families=(BUF,))
    with pytest.raises(ValueError, match="arcs of 0 corners"):
        fit_families([], pins, families=(BUF,))


def test_hand_check_of_one_ro_and_one_co():
    # Ro = exp(mean(ln 1000 + ln 1, ln 600 + ln 2)) = sqrt(1000 * 1200) = 1095.445115 ohm
    # Co = exp(mean(ln 2 - ln 1, ln 5 - ln 2)) fF = sqrt(2 * 2.5) = 2.236068 fF
    # residuals of buf_2: 1200 / 1095.445115 - 1 = +0.0954451, 5 / 4.472136 - 1 = +0.1180340
    # and of buf_1: 1000 / 1095.445115 - 1 = -0.0871291, 2 / 2.236068 - 1 = -0.1055728
    f = fit_family("tt", BUF, "rise", [(f"{BUF}_2", 600.0, 5 * FF), (f"{BUF}_1", 1000.0, 2 * FF)])
    assert f.ro_ohm == pytest.approx(1095.445115, rel=1e-9)
    assert f.co_f == pytest.approx(2.236068 * FF, rel=1e-6)
    assert [c.r_residual for c in f.cells] == pytest.approx([-0.0871291, 0.0954451], abs=1e-7)
    assert [c.cin_residual for c in f.cells] == pytest.approx([-0.1055728, 0.1180340], abs=1e-7)
    assert (f.worst_r_residual, f.worst_r_cell) == (pytest.approx(0.0954451, abs=1e-7), f"{BUF}_2")
    assert (f.worst_cin_residual, f.worst_cin_cell) == (pytest.approx(0.1180340, abs=1e-7), f"{BUF}_2")


@pytest.mark.parametrize("worst_first", [True, False])
def test_delay_slope_within_the_residual_of_each_buffer(worst_first):
    ro = {"rise": 3000.0, "fall": 2400.0}
    co = {"rise": 1.8 * FF, "fall": 1.6 * FF}
    # buf_16's R and buf_1's Cin are the outliers; the rest scatter by a few per cent
    r_off = {1: 1.02, 2: 0.97, 4: 1.01, 8: 0.99, 16: 1.30}
    cin_off = {1: 0.75, 2: 1.03, 4: 0.98, 8: 1.01, 16: 1.02}
    arcs, pins = family_data(BUF, ro, co, r_off, cin_off)
    arcs = sorted(arcs, key=lambda a: (a.cell == f"{BUF}_16") != worst_first)
    assert (arcs[0].cell == f"{BUF}_16") == worst_first
    fits = by_key(fit_families(arcs, pins, families=(BUF,)))
    for edge in ("rise", "fall"):
        f = fits[("tt", BUF, edge)]
        slopes = []
        for a in arcs:
            h = drive_strength(a.cell)[1]
            # the median row slope over 0.693 Ro/h
            row_slopes = sorted((row[-1] - row[-2]) / (LOADS[-1] - LOADS[-2]) for row in a.tables[f"d_{edge}"])
            slopes.append(abs(row_slopes[1] / (LN2 * f.ro_ohm / h) - 1))
            cin = getattr(pins[(a.cell, "A")], f"{edge}_f")
            assert abs(cin / (h * f.co_f) - 1) <= f.worst_cin_residual * (1 + 1e-12)
        assert max(slopes) == pytest.approx(f.worst_r_residual, rel=1e-9)
        assert all(s <= f.worst_r_residual * (1 + 1e-12) for s in slopes)
        assert f.worst_r_cell == f"{BUF}_16" and f.worst_cin_cell == f"{BUF}_1"
        assert f.worst_r_residual == max(abs(c.r_residual) for c in f.cells)
        assert f.worst_cin_residual == max(abs(c.cin_residual) for c in f.cells)
        assert 0.05 < f.worst_r_residual < 0.30


def test_fits_save_as_json():
    arcs, pins = family_data(BUF, {"rise": 3000.0, "fall": 2400.0}, {"rise": 1.8 * FF, "fall": 1.6 * FF})
    fits = fit_families(arcs, pins, families=(BUF,))
    data = json.loads(json.dumps([f.to_json() for f in fits]))
    assert [(d["family"], d["edge"]) for d in data] == [(BUF, "rise"), (BUF, "fall")]
    assert data[0]["cells"][0].keys() == {"cell", "h", "r_ohm", "cin_f", "r_residual", "cin_residual"}
    assert data[1]["ro_ohm"] == pytest.approx(2400.0, rel=1e-9)


def test_report_has_a_row_per_cell_and_edge_and_ro_co_per_edge():
    arcs, pins = family_data(BUF, {"rise": 3000.0, "fall": 2400.0}, {"rise": 1.8 * FF, "fall": 1.6 * FF},
                             r_off={2: 1.1}, cin_off={1: 1.21}, hs=(1, 2))
    lines = report_lines(fit_families(arcs, pins, families=(BUF,)))
    rows = [x for x in lines if x.startswith(f"| {BUF}_")]
    assert len(rows) == 4
    # rise: Ro = sqrt(3000 * 3300) = 3146.4 ohm, buf_2's R 1650 ohm against Ro/2 = 1573.2 ohm, +4.88 %;
    # Co = sqrt(1.8 * 1.21 * 1.8) = 1.98 fF, buf_2's Cin 3.6 fF against 2 Co = 3.96 fF, -9.09 %
    # fall: Ro = 2400 * sqrt(1.1) = 2517.1 ohm, Co = 1.6 * 1.1 = 1.76 fF
    assert f"| {BUF}_2 | 2 | rise | 1650.0 | 1573.2 | +4.88 % | 3.6 | 3.96 | -9.09 % |" in rows
    assert "- rise: Ro = 3146.4 ohm, Co = 1.98 fF; worst residual 4.88 % in R (sky130_fd_sc_hd__buf_2), " \
           "10.00 % in Cin (sky130_fd_sc_hd__buf_1)" in lines
    assert any(x.startswith("- fall: Ro = 2517.1 ohm, Co = 1.76 fF") for x in lines)


# faults


def test_one_drive_strength_fails():
    with pytest.raises(ValueError, match="fewer than two drive strengths"):
        fit_family("tt", BUF, "rise", [(f"{BUF}_4", 700.0, 7 * FF)])


def test_a_family_with_one_cell_at_a_corner_fails():
    arcs, pins = family_data(BUF, {"rise": 3000.0, "fall": 2400.0}, {"rise": 1.8 * FF, "fall": 1.6 * FF})
    clk, clk_pins = family_data(CLKBUF, {"rise": 3000.0, "fall": 2400.0}, {"rise": 1.8 * FF, "fall": 1.6 * FF},
                                hs=(4,))
    with pytest.raises(ValueError, match="clkbuf at tt, rise: fewer than two drive strengths"):
        fit_families(arcs + clk, {**pins, **clk_pins})


def test_duplicate_drive_strength_fails():
    with pytest.raises(ValueError, match="same drive strength"):
        fit_family("tt", BUF, "rise", [(f"{BUF}_2", 700.0, 3 * FF), (f"{BUF}_1", 1400.0, 1.5 * FF),
                                       (f"{BUF}_2", 710.0, 3 * FF)])


def test_a_cell_of_another_family_fails():
    with pytest.raises(ValueError, match="another family"):
        fit_family("tt", BUF, "rise", [(f"{BUF}_1", 1400.0, 1.5 * FF), (f"{CLKBUF}_2", 700.0, 3 * FF)])


@pytest.mark.parametrize("r, cin", [
    (math.nan, 3 * FF),
    (700.0, math.nan),
    (math.inf, 3 * FF),
    (0.0, 3 * FF),
    (700.0, -3 * FF),
])
def test_a_non_finite_or_non_positive_value_fails(r, cin):
    with pytest.raises(ValueError, match="not both finite and positive"):
        fit_family("tt", BUF, "fall", [(f"{BUF}_1", 1400.0, 1.5 * FF), (f"{BUF}_2", r, cin)])


def test_a_missing_pin_or_one_of_another_corner_fails():
    arcs, pins = family_data(BUF, {"rise": 3000.0, "fall": 2400.0}, {"rise": 1.8 * FF, "fall": 1.6 * FF})
    missing = dict(pins)
    del missing[(f"{BUF}_4", "A")]
    with pytest.raises(ValueError, match="buf_4: no pin capacitance"):
        fit_families(arcs, missing, families=(BUF,))
    pins[(f"{BUF}_8", "A")] = pin(f"{BUF}_8", 8 * FF, 8 * FF, corner="ss")
    with pytest.raises(ValueError, match="buf_8: pin capacitance at ss, tables at tt"):
        fit_families(arcs, pins, families=(BUF,))
