import copy
import json
import math
import re

import numpy as np
import pytest
from scipy.integrate import quad

from netcorr.char.bench import conditions
from netcorr.drivers import output
from netcorr.drivers.output import Curve, range_resistance
from netcorr.kit import Kit
from netcorr.spice.measure import MeasureError, parse_output
from netcorr.spice.run import Runner, SpiceError

CELLS = ("buf_8", "dfrtp_4", "dlclkp_2")


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """Both cells' decks at tt, run side by side: (kit, cond, runner, {cell: (bench, results)})."""
    build = tmp_path_factory.mktemp("build")
    kit = Kit()
    cond = conditions(kit, "tt", build)
    runner = Runner(build, jobs=3)
    benches = [output.bench(kit, cond, cell, build) for cell in CELLS]
    results = runner.run([b.deck for b in benches], stage="output test")
    return kit, cond, runner, {cell: (b, r) for cell, b, r in zip(CELLS, benches, results)}


@pytest.mark.parametrize("cell,pin", [("buf_8", "X"), ("dfrtp_4", "Q"), ("dlclkp_2", "GCLK")])
def test_each_edge_from_its_own_device(tt, cell, pin):
    _, cond, _, runs = tt
    b, res = runs[cell]
    curves = output.read(b, res)
    assert list(curves.pins) == [pin]
    rise, fall = curves.pins[pin]["rise"], curves.pins[pin]["fall"]
    assert (rise.supply.source, fall.supply.source) == ("vpwr", "vgnd")
    for r in (rise, fall):
        # D3-1: the swept current is the edge's supply current, the other supply's is leakage
        assert abs(r.supply.edge_share - 1) < 1e-3 and r.supply.other_share < 1e-3
        assert output.level_ok(r.curve.edge, r.level, cond.vdd)
        assert all(r.curve.chord(f) > 0 for f in (0.01, 0.05, 0.1, 0.3, 0.5))
        assert output.discharge_ok(r.discharge.ratio)
        assert r.discharge.t_measured > output.MIN_TAIL_RATIO * r.discharge.intrinsic_delay
    assert rise.level > 0.99 * cond.vdd and fall.level < 0.01 * cond.vdd
    # the pull-up of these cells is the weaker device
    assert rise.curve.chord(0.05) > fall.curve.chord(0.05)


def test_characterise_and_record(tt):
    kit, cond, runner, runs = tt
    got = output.characterise(runner, kit, cond, "buf_8", runner.build)   # from the cache
    assert output.to_json(got) == output.to_json(output.read(*runs["buf_8"]))
    record = json.loads(json.dumps(output.to_json(got)))
    assert record["pins"]["X"]["rise"]["curve"][0] == [pytest.approx(0.018), pytest.approx(
        got.pins["X"]["rise"].curve.points[0][1])]
    assert output.to_json(output.from_json(record)) == record


def _stdout(deck, res) -> str:
    return "".join(f"NETCORR id={p} " + " ".join(f"{k}={v!r}" for k, v in res[p].items()) + "\n"
                   for p in deck.expect)


def test_garbled_or_missing_measure_fails(tt):
    _, _, _, runs = tt
    b, res = runs["dfrtp_4"]
    text = _stdout(b.deck, res)
    assert parse_output(b.deck.name, text, "", b.deck.expect) == res
    with pytest.raises(MeasureError, match="x"):
        parse_output(b.deck.name, text.replace("f07=", "f07=x", 1), "", b.deck.expect)
    with pytest.raises(MeasureError, match="rise_tail lacks v_start"):
        parse_output(b.deck.name, re.sub(r" v_start=\S+", "", text, count=1), "", b.deck.expect)
    broken = copy.deepcopy(res)
    del broken["fall_pwr"]["p33"]
    with pytest.raises(SpiceError, match="fall_pwr lacks p33"):
        output.read(b, broken)


def test_state_from_the_wrong_rail_fails(tt):
    _, _, _, runs = tt
    b, res = runs["buf_8"]
    broken = copy.deepcopy(res)
    broken["fall_level"]["v"] = 0.0181
    with pytest.raises(SpiceError, match=r"sky130_fd_sc_hd__buf_8 at tt, edge fall.*0\.0181"):
        output.read(b, broken)


def test_current_from_the_wrong_side_fails(tt):
    _, _, _, runs = tt
    b, res = runs["dfrtp_4"]
    broken = copy.deepcopy(res)
    broken["rise_pwr"], broken["rise_gnd"] = ({f"p{k[1:]}": v for k, v in res["rise_gnd"].items()},
                                              {f"g{k[1:]}": v for k, v in res["rise_pwr"].items()})
    with pytest.raises(SpiceError, match="edge rise: the swept current does not come from vpwr"):
        output.read(b, broken)


def test_tail_off_by_a_factor_fails(tt):
    _, _, _, runs = tt
    b, res = runs["buf_8"]
    broken = copy.deepcopy(res)
    broken["rise_tail"]["tail"] *= 2
    with pytest.raises(SpiceError, match="edge rise: the tail"):
        output.read(b, broken)


@pytest.mark.parametrize("edge,v,ok", [
    ("rise", 1.782, True),         # exactly 1 % of Vdd below Vdd at 1.8 V
    ("rise", 1.7819, False),       # just past
    ("fall", 0.018, True),
    ("fall", 0.0181, False),
    ("rise", 0.0, False),          # the other state
    ("fall", 1.8, False),
])
def test_level_check(edge, v, ok):
    assert output.level_ok(edge, v, 1.8) is ok
    if ok:
        output.check_level("sky130_fd_sc_hd__buf_8", "tt", edge, v, 1.8)
    else:
        with pytest.raises(SpiceError, match=f"sky130_fd_sc_hd__buf_8 at tt, edge {edge}"):
            output.check_level("sky130_fd_sc_hd__buf_8", "tt", edge, v, 1.8)


def test_supply_side_judge():
    force = [1e-4, 2e-4]
    right = output.supply_figures("rise", force, [-1e-4, -2e-4], [1e-9, 1e-9])
    assert output.supply_ok(right)
    assert not output.supply_ok(output.supply_figures("rise", force, [1e-9, 1e-9], [-1e-4, -2e-4]))
    fall = [-f for f in force]
    assert output.supply_ok(output.supply_figures("fall", fall, [1e-9, 1e-9], [1e-4, 2e-4]))
    assert not output.supply_ok(output.supply_figures("fall", fall, [1e-4, 2e-4], [1e-9, 1e-9]))


def test_discharge_judge(tt):
    _, _, _, runs = tt
    for b, res in runs.values():
        for r in output.read(b, res).pins[b.role.output].values():
            assert output.discharge_ok(r.discharge.ratio)
    tol = output.DISCHARGE_TOL
    for ratio in (2.0, 0.5, 1.5, 1 + tol + 1e-4, 1 - tol - 1e-4, math.nan):
        assert not output.discharge_ok(ratio)
    assert output.discharge_ok(1 + tol - 1e-4) and output.discharge_ok(1 - tol + 1e-4)


def linear(vdd=1.8, r=250.0):
    return Curve("rise", vdd, tuple((k / 100 * vdd, k / 100 * vdd / r) for k in range(1, 51)))


def test_range_resistance_of_a_linear_curve():
    for a, b in ((0.05, 0.2), (0.01, 0.5), (0.055, 0.495)):
        assert range_resistance(linear(), a, b) == pytest.approx(250.0, rel=1e-12)
    assert linear().chord(0.3) == pytest.approx(250.0, rel=1e-12)


def test_range_resistance_by_hand():
    # three points at Vdd = 1 V; 0.2 is off the grid, 0.45 in the last interval
    c = Curve("fall", 1.0, ((0.1, 1e-3), (0.3, 2e-3), (0.5, 4e-3)))
    # I(0.2) = 1.5 mA, I(0.45) = 3.5 mA; on each piece dv/I integrates to dv ln(I1/I0) / dI
    hand = (0.1 * math.log(2 / 1.5) / 0.5e-3 + 0.15 * math.log(3.5 / 2) / 1.5e-3) / math.log(0.45 / 0.2)
    assert range_resistance(c, 0.2, 0.45) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(139.96, abs=0.01)


def test_range_resistance_on_a_table_whose_points_all_differ():
    vdd = 1.8
    vs = np.arange(1, 51) / 100 * vdd
    currents = 1e-3 * vs * (1 + 2 * vs) ** -0.5 + 1e-6 * np.arange(1, 51) ** 1.5
    c = Curve("rise", vdd, tuple(zip(vs.tolist(), currents.tolist())))
    for a, b in ((0.055, 0.2), (0.05, 0.495), (0.137, 0.3)):
        hand, _ = quad(lambda v: 1 / np.interp(v, vs, currents), a * vdd, b * vdd, points=vs.tolist(),
                       limit=200, epsabs=0, epsrel=1e-12)
        assert range_resistance(c, a, b) == pytest.approx(hand / math.log(b / a), rel=1e-9)


@pytest.mark.parametrize("a,b", [(0.005, 0.2), (0.05, 0.6), (0.2, 0.1), (0.0, 0.2)])
def test_range_resistance_outside_the_curve_fails(a, b):
    with pytest.raises(SpiceError):
        range_resistance(linear(), a, b)


@pytest.mark.parametrize("points", [
    ((0.1, 1e-3), (0.2, 1e-3)),           # not increasing
    ((0.1, 1e-3), (0.2, 0.9e-3)),
    ((0.1, -1e-3), (0.2, 1e-3)),          # not positive
])
def test_a_curve_not_positive_and_increasing_fails(points):
    with pytest.raises(SpiceError):
        Curve("rise", 1.0, points)
