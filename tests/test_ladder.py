import copy
import json
import math

import numpy as np
import pytest

from netcorr.char.bench import Conditions
from netcorr.drivers.ceff import DriverTable
from netcorr.drivers.checks import (SEEN_LINES, bound_ratio, fit_loads, judge, save, table_record,
                                  unseen_loads, worst)
from netcorr.drivers.checks import load as load_drivers
from netcorr.drivers.output import Curve, Discharge, EdgeResult, Supply, edge_json
from netcorr.char.lineload import ladder_text, thevenin_line_deck
from netcorr.drivers.thevenin import fit_thevenin, thevenin_delay_slew
from netcorr.kit import Kit
from netcorr.spice.run import SpiceError, run_deck
from netcorr.wires.ladder import SHORT_RAMP, LadderResponse, LineLoad, line_delay_slew
from netcorr.wires.line import C0, Line, WireError, load_lines, save_lines

# made-up wires of the size of sky130's, so that these tests need no extraction
MET1 = Line("met1", 0.14, r=0.9e6, c=85e-12)
MET3 = Line("met3", 0.3, r=0.16e6, c=86e-12)
MET5 = Line("met5", 1.6, r=0.018e6, c=88e-12)


def test_line_by_hand():
    l_hand = 3.9 / (C0 ** 2 * 85e-12)
    assert MET1.l == pytest.approx(l_hand, rel=1e-12)
    assert MET1.l * 1e6 == pytest.approx(0.5105, abs=1e-4)      # pH/um
    assert MET1.z0 == pytest.approx(math.sqrt(l_hand / 85e-12), rel=1e-12)
    assert MET1.tf(1e-3) == pytest.approx(1e-3 * math.sqrt(3.9) / C0, rel=1e-12)
    assert MET1.tf(1e-3) * 1e12 == pytest.approx(6.587, abs=1e-3)
    assert MET1.totals(2e-3) == pytest.approx((1800.0, 170e-15, 2e-3 * l_hand), rel=1e-12)


def test_elmore_of_the_ladder():
    # the first moment of a pi ladder's step response is Rtr C + R C / 2 + (Rtr + R) CL exactly
    load = LineLoad(MET1, 1e-3, cl=20e-15)
    rtr = 700.0
    resp = LadderResponse(load, rtr)
    r, c = 900.0, 85e-15
    elmore = rtr * c + r * c / 2 + (rtr + r) * 20e-15
    assert float(np.real(np.sum(resp.weight / resp.lam ** 2))) == pytest.approx(elmore, rel=1e-9)
    assert resp.final == pytest.approx(1.0, abs=1e-9)
    assert float(resp.step(1e-6)) == pytest.approx(1.0, abs=1e-9)


def test_short_line_is_a_lumped_load():
    load = LineLoad(MET1, 1e-6, cl=50e-15)
    d_line, s_line = line_delay_slew(30e-12, 20e-12, 1000.0, load)
    d_rc, s_rc = thevenin_delay_slew(30e-12, 20e-12, 1000.0, load.total_c)
    assert d_line == pytest.approx(d_rc, rel=2e-3)
    assert s_line == pytest.approx(s_rc, rel=2e-3)


def test_sections_converge():
    a = line_delay_slew(36e-12, 20e-12, 1100.0, LineLoad(MET1, 1e-3, sections=20))
    b = line_delay_slew(36e-12, 20e-12, 1100.0, LineLoad(MET1, 1e-3, sections=200))
    assert a == pytest.approx(b, rel=1e-3)


@pytest.mark.parametrize("share", [0.999, 1.001])
def test_short_ramp_is_a_step_at_its_middle(share):
    resp = LadderResponse(LineLoad(MET1, 1e-3, cl=20e-15), 700.0)
    trise = share * SHORT_RAMP * resp.fastest
    t = np.linspace(0.0, 10 * resp.slowest, 41)
    assert resp.ramp(t, trise) == pytest.approx(resp.step(t - trise / 2), abs=1e-7)
    tiny = resp.ramp(t, 1e-22)
    assert tiny == pytest.approx(resp.step(t), abs=1e-9)
    assert resp.crossings((0.5,), 1e-22) == pytest.approx(resp.crossings((0.5,), 0.0), rel=1e-9)


class Rounded(LadderResponse):
    """A response whose scalar values lie ``offset`` off its vector values."""
    offset = 0.0

    def ramp(self, t, trise):
        v = super().ramp(t, trise)
        return v + self.offset if np.ndim(t) == 0 else v


@pytest.mark.parametrize("offset, ok", [(-0.9e-9, True), (0.9e-9, True), (-1.1e-9, False), (1.1e-9, False)])
def test_crossing_at_a_grid_point_within_rounding(offset, ok):
    resp = Rounded(LineLoad(MET1, 1e-3), 700.0)
    grid = np.linspace(0.0, 40e-12, 81)
    frac = float(resp.ramp(grid, 20e-12)[40])
    exact = LadderResponse(LineLoad(MET1, 1e-3), 700.0)._refine(frac, 20e-12, grid[39], grid[40])
    resp.offset = offset
    lo, hi = (grid[39], grid[40]) if offset < 0 else (grid[40], grid[41])
    if ok:
        assert resp._refine(frac, 20e-12, lo, hi) == pytest.approx(exact, rel=1e-9)
    else:
        with pytest.raises(WireError, match="outside its grid interval"):
            resp._refine(frac, 20e-12, lo, hi)


@pytest.mark.parametrize("kwargs", [dict(length_m=0.0), dict(length_m=-1e-6), dict(length_m=1e-3, cl=-1e-15),
                                    dict(length_m=1e-3, sections=0)])
def test_bad_line_load(kwargs):
    with pytest.raises(WireError):
        LineLoad(MET1, **kwargs)


def test_bad_driver_and_threshold():
    with pytest.raises(WireError, match="resistance"):
        LadderResponse(LineLoad(MET1, 1e-3), 0.0)
    with pytest.raises(WireError, match="thresholds"):
        LadderResponse(LineLoad(MET1, 1e-3), 500.0).crossings((0.5, 1.0), 10e-12)


def test_bad_wire():
    with pytest.raises(WireError, match="met9"):
        Line("met9", 0.14, r=1e6, c=80e-12)
    with pytest.raises(WireError, match="c must be"):
        Line("met1", 0.14, r=1e6, c=0.0)


def test_wire_file(tmp_path):
    p = save_lines([MET1, MET5], tmp_path / "tt.json", corner="tt")
    assert load_lines(p) == [MET1, MET5]
    with pytest.raises(WireError, match="no wire data"):
        load_lines(tmp_path / "ss.json")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"lines": [{"layer": "met1", "width_um": 0.14}]}))
    with pytest.raises(WireError, match="cannot read"):
        load_lines(bad)
    bad.write_text("{\"lines\": [")
    with pytest.raises(WireError, match="cannot read"):
        load_lines(bad)


def test_fit_and_unseen_loads_take_their_widths():
    wide = Line("met1", 0.56, r=0.2e6, c=100e-12)
    met2 = {w: Line("met2", w, r=0.13e6 / w, c=(70 + 30 * w) * 1e-12) for w in (0.14, 0.56)}
    met3_wide = Line("met3", 1.2, r=0.05e6, c=110e-12)
    fresh = [Line("met1", 0.28, r=0.45e6, c=88e-12), Line("met3", 0.6, r=0.08e6, c=89e-12),
             Line("met4", 0.3, r=0.16e6, c=76e-12), Line("met5", 3.2, r=0.009e6, c=98e-12)]
    lines = [wide, MET1, MET3, MET5, met2[0.14], met2[0.56], met3_wide] + fresh
    wires = {("met2", 0.14): met2[0.14], ("met2", 0.56): met2[0.56], ("met3", 0.3): MET3,
             ("met3", 1.2): met3_wide, ("met5", 1.6): MET5}

    fit = fit_loads(lines)
    assert [(x.line, x.length_m, x.cl) for x in fit] == [(MET1, 200e-6, 0.0), (MET1, 500e-6, 0.0),
                                                          (MET1, 1000e-6, 0.0), (MET5, 1000e-6, 0.0),
                                                          (MET5, 2500e-6, 0.0), (MET5, 5000e-6, 0.0)]
    unseen = unseen_loads(lines, 2.5e-15, True)
    assert [(x.line, x.length_m, x.cl) for x in unseen[-len(SEEN_LINES):]] == [
        (wires[(layer, width)], length, 2.5e-15) for layer, width, length in SEEN_LINES]

    # a width that was not extracted
    with pytest.raises(WireError, match="met2 at 0.56"):
        unseen_loads([x for x in lines if x is not met2[0.56]], 2.5e-15, True)
    with pytest.raises(WireError, match="met5"):
        fit_loads([wide, MET1, MET3])


def test_ladder_text():
    text = ladder_text(3)
    assert text.splitlines()[0] == "c0 out 0 {cs/2}"
    assert "c3 far 0 {cs/2+cl}" in text
    assert len([x for x in text.splitlines() if x.startswith("r")]) == 3
    assert len([x for x in text.splitlines() if x.startswith("l")]) == 3


def test_fit_recovers_a_thevenin_over_lumped_and_line_loads():
    t0, trise, rtr = 40e-12, 25e-12, 900.0
    loads = np.array([0.5, 4, 15, 50, 150, 400, 1000]) * 1e-15
    lines = [LineLoad(MET1, 500e-6), LineLoad(MET1, 1e-3), LineLoad(MET5, 5e-3)]
    lumped = [thevenin_delay_slew(t0, trise, rtr, c) for c in loads]
    far = [line_delay_slew(t0, trise, rtr, x) for x in lines]
    fit = fit_thevenin(loads, [d for d, _ in lumped], [s for _, s in lumped], lines=lines,
                       line_delays=[d for d, _ in far], line_slews=[s for _, s in far])
    assert (fit.t0, fit.trise, fit.rtr) == pytest.approx((t0, trise, rtr), rel=1e-5)
    assert fit.n_lines == 3
    assert fit.max_line_delay_rel_error < 1e-6


def test_fit_line_errors_stand_apart():
    t0, trise, rtr = 40e-12, 25e-12, 900.0
    loads = np.array([0.5, 4, 15, 50, 150, 400, 1000]) * 1e-15
    lines = [LineLoad(MET1, 500e-6), LineLoad(MET5, 5e-3)]
    lumped = [thevenin_delay_slew(t0, trise, rtr, c) for c in loads]
    far = [line_delay_slew(t0, trise, rtr, x) for x in lines]
    fit = fit_thevenin(loads, [d for d, _ in lumped], [s for _, s in lumped], lines=lines,
                       line_delays=[1.2 * d for d, _ in far], line_slews=[s for _, s in far])
    assert fit.max_line_delay_rel_error > 0.02
    assert math.isnan(fit_thevenin(loads, [d for d, _ in lumped], [s for _, s in lumped]).max_line_delay_rel_error)


@pytest.mark.parametrize("delays, slews, match", [
    ([1e-10], [1e-10, 1e-10], "equal length"),
    ([1e-10, -1e-10], [1e-10, 1e-10], "finite and > 0"),
    ([1e-10, math.nan], [1e-10, 1e-10], "finite and > 0"),
])
def test_fit_bad_line_data(delays, slews, match):
    loads = np.array([1, 10, 100]) * 1e-15
    lines = [LineLoad(MET1, 500e-6), LineLoad(MET5, 5e-3)]
    with pytest.raises(ValueError, match=match):
        fit_thevenin(loads, [5e-11, 6e-11, 2e-10], [3e-11, 4e-11, 2e-10], lines=lines,
                     line_delays=delays, line_slews=slews)


def check(rel, slew):
    return dict(rel=rel, slew=slew)


def test_worst_both_orders():
    a, b = check(-0.04, 10e-12), check(0.03, 80e-12)
    assert worst([a, b], "rel") is a
    assert worst([b, a], "rel") is a
    c = check(0.04, 80e-12)
    assert worst([c, a], "rel") is a          # equal size: the smaller input slew
    assert worst([a, c], "rel") is a
    assert worst([], "rel") is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_closed_form_against_ngspice(tmp_path, edge):
    # second simulation of the fits' line model: the same Thevenin and ladder in ngspice
    header = Kit().header("tt")
    cond = Conditions(corner="tt", vdd=1.8, temp=25.0, header=header, models=tmp_path, spiceinit=())
    load = LineLoad(MET3, 2e-3, cl=5e-15)
    t0, trise, rtr = 45e-12, 30e-12, 800.0
    deck = thevenin_line_deck(cond, edge, t0, trise, rtr, load, f"line_{edge}")
    res = run_deck(deck, folder=tmp_path / edge)["line"]
    delay, slew = line_delay_slew(t0, trise, rtr, load)
    assert delay == pytest.approx(res["t_mid"], rel=1e-3)
    assert slew == pytest.approx(abs(res["t_hi"] - res["t_lo"]), rel=2e-3)


def test_thevenin_line_deck_needs_t0():
    """A deck cannot start its ramp before time 0: a stage with t0 < 0 is shifted later."""
    header = Kit().header("tt")
    cond = Conditions(corner="tt", vdd=1.8, temp=25.0, header=header, models=None, spiceinit=())
    with pytest.raises(Exception, match="before time 0"):
        thevenin_line_deck(cond, "rise", -1e-12, 30e-12, 800.0, LineLoad(MET3, 2e-3), "x")
    with pytest.raises(Exception, match="before time 0"):
        thevenin_line_deck(cond, "rise", -1e-12, 30e-12, 800.0, LineLoad(MET3, 2e-3), "x", shift=0.5e-12)
    deck = thevenin_line_deck(cond, "rise", -1e-12, 30e-12, 800.0, LineLoad(MET3, 2e-3), "x", shift=11e-12)
    assert "pwl(0 0 1e-11 0 4e-11 1.8)" in deck.text


# a made-up driver table, every value its own
DRIVER = DriverTable(slews=(15e-12, 90e-12, 420e-12), loads=(2e-15, 11e-15, 48e-15, 150e-15),
                     delay=((28.1e-12, 35.7e-12, 66.4e-12, 158.2e-12), (47.3e-12, 55.0e-12, 86.9e-12, 180.6e-12),
                            (109.5e-12, 118.2e-12, 151.7e-12, 247.9e-12)),
                     transition=((8.6e-12, 21.9e-12, 79.3e-12, 246.7e-12), (12.4e-12, 25.8e-12, 83.1e-12, 253.5e-12),
                                 (23.7e-12, 36.2e-12, 95.8e-12, 272.4e-12)))


def output_record(edge):
    curve = Curve(edge=edge, vdd=1.8, points=tuple((0.018 * k, 1e-4 * k * (1 + 0.01 * k)) for k in range(1, 51)))
    return edge_json(EdgeResult(level=1.8 if edge == "rise" else 0.0, curve=curve,
                                supply=Supply("vpwr" if edge == "rise" else "vgnd", "x", 1.0, 0.0),
                                discharge=Discharge(8e-12, 2e-9, 180.0, 2e-9, 1.0, 5e-11)))


def cell_record():
    edges = {edge: dict(table=table_record(DRIVER), rd=DRIVER.rd_bins(), r=1200.0, rule="range 0.05-0.3",
                        output=output_record(edge), verdict=dict(kept=True, reasons=[]),
                        plain=[dict(slew=90e-12, t0=t0, trise=24e-12, rtr=1650.0)])
             for edge, t0 in (("rise", 41e-12), ("fall", 37e-12))}
    return {"outputs": {"X": {"related_pin": "A", "edges": edges}},
            "inputs": {"A": {"Co_rise": 2.3e-15, "Co_fall": 2.2e-15}}}


def driver_data(*cells):
    return {"corner": "tt", "vdd": 1.8, "rule": "range 0.05-0.3", "fit_lines": [], "unseen": {"points": [], "lines": {}},
            "training": {"rules": [], "points": []}, "hand_check": [], "cells": {c: cell_record() for c in cells},
            "sampled": {}}


def unseen_point(cell, edge, model, truth=100e-12, seen=False):
    return dict(cell=cell, edge=edge, slew=90e-12, line="met3_w0.3_2000um", error=None, seen=seen,
                rel=(model - truth) / truth, ratio=bound_ratio(model, truth), effect=0.004)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("model, missed", [(105.01e-12, True), (94.99e-12, True), (104.99e-12, False),
                                           (95.01e-12, False)])
def test_judge_just_past_the_bound_keeps_every_edge(edge, other, model, missed):
    data = driver_data("buf_8")
    misses = judge(data, [unseen_point("buf_8", edge, model), unseen_point("buf_8", other, 101e-12)])
    edges = data["cells"]["buf_8"]["outputs"]["X"]["edges"]
    assert set(edges) == {"rise", "fall"}
    assert edges[other]["verdict"] == dict(kept=True, reasons=[])
    assert edges[edge]["verdict"]["kept"] is not missed
    if not missed:
        assert misses == []
        return
    assert [(m["cell"], m["edge"], m["corner"]) for m in misses] == [("buf_8", edge, "tt")]
    assert misses[0]["worst"]["rel"] == pytest.approx((model - 100e-12) / 100e-12, rel=1e-12)


def test_a_seen_line_is_not_judged():
    data = driver_data("buf_8")
    points = [unseen_point("buf_8", e, 101e-12) for e in ("rise", "fall")]
    misses = judge(data, points + [unseen_point("buf_8", "rise", 130e-12, seen=True)])
    assert misses == []
    with pytest.raises(ValueError, match="no unseen-line points"):
        judge(driver_data("buf_8"), [unseen_point("buf_8", e, 101e-12, seen=True) for e in ("rise", "fall")])


def test_judge_needs_a_check():
    points = [unseen_point("buf_8", edge, 101e-12) for edge in ("rise", "fall")]
    with pytest.raises(ValueError, match="clkbuf_8 rise: no unseen-line check"):
        judge(driver_data("buf_8", "clkbuf_8"), points)
    with pytest.raises(ValueError, match="buf_8 fall: no unseen-line check"):
        judge(driver_data("buf_8"), points[:1])


def test_line_deck_text(tmp_path):
    from netcorr.char.bench import conditions
    from netcorr.char.lineload import line_deck
    kit = Kit()
    cond = conditions(kit, "tt", tmp_path)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    loads = [LineLoad(MET1, 500e-6), LineLoad(MET5, 5e-3, cl=2e-15)]
    deck = line_deck(kit, cond, "buf_8", "A", "X", netlist, 80e-12, loads, 8e3)
    assert deck.text.startswith("* netcorr line-load bench")
    assert deck.text.count("alterparam rs =") == 2
    assert "alterparam rs = 22.5\n" in deck.text                        # 900 ohm/mm x 0.5 mm / 20
    assert "alterparam cl = 2e-15\n" in deck.text
    assert "v(far)" in deck.text and "xdut " in deck.text
    assert set(deck.expect) == {"p0", "p1"}
    with pytest.raises(Exception, match="share their number of sections"):
        line_deck(kit, cond, "buf_8", "A", "X", netlist, 80e-12,
                  [LineLoad(MET1, 5e-4), LineLoad(MET1, 1e-3, sections=10)],
                  8e3)


def driver_file(tmp_path, group="cells", path=(), value=None):
    data = driver_data("buf_8")
    data[group]["clkbuf_8"] = cell_record()
    record = data[group]["clkbuf_8"]
    for key in path[:-1]:
        record = record[key]
    if path:
        record[path[-1]] = value
    file = tmp_path / "drivers.json"
    save(data, file)
    return file, data


def test_driver_file_round_trip(tmp_path):
    file, data = driver_file(tmp_path)
    assert load_drivers(file) == data
    file, data = driver_file(tmp_path, group="sampled")
    assert load_drivers(file) == data


RISE = ("outputs", "X", "edges", "rise")


@pytest.mark.parametrize("group", ["cells", "sampled"])
@pytest.mark.parametrize("path, value, match", [
    (RISE + ("rd", 1), -1500.0, "Rd is not one finite value"),
    (RISE + ("rd",), DRIVER.rd_bins()[:2], "Rd is not one finite value"),
    (RISE + ("rd", 0), math.nan, "Rd is not one finite value"),
    (RISE + ("r",), -5.0, "R -5.0 is not finite"),
    (RISE + ("output", "curve", 3, 1), -1e-4, "not positive"),
    (RISE + ("table", "delay", 1, 2), math.nan, "delay table has a value"),
    (RISE + ("table", "slews", 1), math.nan, "not a driver file"),
    (RISE + ("table", "loads"), [2e-15, 48e-15, 11e-15, 150e-15], "load axis"),
    (RISE + ("plain", 0, "rtr"), -5.0, "out of range"),
    (RISE + ("plain", 0, "t0"), None, "finite"),
    (RISE + ("plain", 0, "trise"), -1e-12, "out of range"),
    (("inputs", "A", "Co_fall"), 0.0, "input capacitance"),
], ids=["negative rd", "rd count", "nan rd", "negative r", "negative current", "nan delay", "nan slew",
        "loads out of order", "negative rtr", "no t0", "negative trise", "zero input capacitance"])
def test_garbled_driver_file_fails(tmp_path, group, path, value, match):
    file, _ = driver_file(tmp_path, group, path, value)
    with pytest.raises(SpiceError, match=match):
        load_drivers(file)


def test_a_cell_edge_without_a_verdict_fails(tmp_path):
    file, _ = driver_file(tmp_path, "cells", RISE + ("verdict",), {})
    with pytest.raises(SpiceError, match="not a driver file"):
        load_drivers(file)
    file, _ = driver_file(tmp_path, "cells", RISE + ("verdict", "kept"), "yes")
    with pytest.raises(SpiceError, match="no verdict"):
        load_drivers(file)


def test_missing_or_broken_driver_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no driver file"):
        load_drivers(tmp_path / "none.json")
    file, data = driver_file(tmp_path)
    for key in ("hand_check", "unseen", "training", "rule", "sampled"):
        file.write_text(json.dumps({k: v for k, v in data.items() if k != key}))
        with pytest.raises(SpiceError, match=f"lacks {key}"):
            load_drivers(file)
    file.write_text(json.dumps(dict(data, rule="chord")))
    with pytest.raises(SpiceError, match="no rule 'chord'"):
        load_drivers(file)
    file.write_text("{\"corner\": ")
    with pytest.raises(SpiceError, match="not a driver file"):
        load_drivers(file)
