import json
import math

import numpy as np
import pytest

from netcorr.char.bench import Conditions
from netcorr.char.drivers import leave_out_misses, line_loads, save, worst_check
from netcorr.char.drivers import load as load_drivers
from netcorr.char.lineload import ladder_text, thevenin_line_deck
from netcorr.char.thevenin import fit_thevenin, thevenin_delay_slew
from netcorr.kit import Kit
from netcorr.spice.run import SpiceError, run_deck
from netcorr.wires.ladder import LadderResponse, LineLoad, line_delay_slew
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


def test_line_loads_pick_the_narrowest():
    wide = Line("met1", 0.56, r=0.2e6, c=100e-12)
    fit, check = line_loads([wide, MET1, MET3, MET5])
    assert {x.line for x in fit} == {MET1, MET5}
    assert check.line == MET3
    with pytest.raises(WireError, match="met3"):
        line_loads([MET1, MET5])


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


def test_worst_check_both_orders():
    a, b = check(-0.04, 10e-12), check(0.03, 80e-12)
    assert worst_check([a, b]) is a
    assert worst_check([b, a]) is a
    c = check(0.04, 80e-12)
    assert worst_check([c, a]) is a          # equal size: the smaller input slew
    assert worst_check([a, c]) is a
    with pytest.raises(ValueError):
        worst_check([])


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
    header = Kit().header("tt")
    cond = Conditions(corner="tt", vdd=1.8, temp=25.0, header=header, models=None, spiceinit=())
    with pytest.raises(Exception, match="t0 >= 0"):
        thevenin_line_deck(cond, "rise", -1e-12, 30e-12, 800.0, LineLoad(MET3, 2e-3), "x")


def driver_data(*cells):
    return {"corner": "tt", "cells": {c: {"outputs": {}, "inputs": {}} for c in cells}}


@pytest.mark.parametrize("rel, left_out", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_leave_out_just_past_the_bound(rel, left_out):
    data = driver_data("buf_8")
    misses = leave_out_misses(data, [dict(cell="buf_8", rel=rel, slew=10e-12, edge="rise")])
    assert ("buf_8" in data["left_out"]) == left_out
    assert ("buf_8" in data["cells"]) != left_out
    assert [m["cell"] for m in misses] == (["buf_8"] if left_out else [])
    if left_out:
        assert misses[0]["worst"]["rel"] == rel


def test_leave_out_needs_a_check():
    with pytest.raises(ValueError, match="no unseen-line check"):
        leave_out_misses(driver_data("buf_8", "clkbuf_8"), [dict(cell="buf_8", rel=0.01, slew=1e-11)])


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


def driver_file(tmp_path, **change):
    fit = dict(slew=10e-12, t0=40e-12, trise=20e-12, rtr=1000.0)
    fit.update(change)
    data = {"corner": "tt", "fit_lines": [], "line_check": {"points": []}, "hand_check": [],
            "cells": {"buf_8": {"outputs": {"X": {"edges": {"rise": [fit], "fall": [dict(fit)]}}}}},
            "left_out": {}}
    path = tmp_path / "drivers.json"
    save(data, path)
    return path, data


def test_driver_file_round_trip(tmp_path):
    path, data = driver_file(tmp_path)
    assert load_drivers(path) == data


@pytest.mark.parametrize("change, match", [(dict(rtr=-5.0), "out of range"), (dict(t0=None), "finite"),
                                           (dict(trise=-1e-12), "out of range")])
def test_garbled_driver_file_fails(tmp_path, change, match):
    path, _ = driver_file(tmp_path, **change)
    with pytest.raises(SpiceError, match=match):
        load_drivers(path)


def test_missing_or_broken_driver_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no driver file"):
        load_drivers(tmp_path / "none.json")
    path, data = driver_file(tmp_path)
    path.write_text(json.dumps({k: v for k, v in data.items() if k != "hand_check"}))
    with pytest.raises(SpiceError, match="lacks hand_check"):
        load_drivers(path)
    path.write_text("{\"corner\": ")
    with pytest.raises(SpiceError, match="not a driver file"):
        load_drivers(path)
