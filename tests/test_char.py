from types import SimpleNamespace

import pytest

from netcorr.char import nldm
from netcorr.drivers import checks as drivers
from netcorr.char.bench import conditions
from netcorr.kit import Kit
from netcorr.char.startup import measure_startup
from netcorr.spice.run import Runner
from netcorr.drivers.thevenin import thevenin_delay_slew

SLEWS = [10e-12, 100e-12, 300e-12]
LOADS = [1e-15, 10e-15, 100e-15]


def plane(s, c):
    """A bilinear surface: interpolation of it is exact everywhere."""
    return 20e-12 + 0.3 * s + 2000.0 * c + 1e12 * s * c


def key(checks, s, c):
    """The check point nearest (s, c): midpoints carry the rounding of (a + b) / 2."""
    return min(((k["slew"], k["load"]) for k in checks), key=lambda p: abs(p[0] - s) / s + abs(p[1] - c) / c)


def values_of(fn, points):
    return {p: {q: fn(*p) for q in nldm.QUANTITIES} for p in points}


def tables_of(fn):
    return {q: [[fn(s, c) for c in LOADS] for s in SLEWS] for q in nldm.QUANTITIES}


def test_bilinear_surface_needs_no_split():
    checks = nldm.midpoints(SLEWS, LOADS)
    assert len(checks) == 2 * 3 + 3 * 2 + 2 * 2
    res, ss, sc = nldm.judge(SLEWS, LOADS, tables_of(plane), checks,
                             values_of(plane, [(k["slew"], k["load"]) for k in checks]))
    assert not ss and not sc
    assert max(r["bound_ratio"] for r in res) < 1e-9


@pytest.mark.parametrize("bump,split_s,split_c", [
    ((55e-12, 10e-15), {0}, set()),      # a slew midpoint of the first slew interval
    ((300e-12, 55e-15), set(), {1}),     # a load midpoint of the last load interval
    ((200e-12, 5.5e-15), {1}, {0}),      # a centre splits both
])
def test_a_miss_splits_only_its_interval(bump, split_s, split_c):
    checks = nldm.midpoints(SLEWS, LOADS)
    vals = values_of(plane, [(k["slew"], k["load"]) for k in checks])
    # just past the target (2.5 %) at that point only, in one table
    bump = key(checks, *bump)
    vals[bump]["d_fall"] = plane(*bump) * 1.026
    res, ss, sc = nldm.judge(SLEWS, LOADS, tables_of(plane), checks, vals)
    assert (set(ss), set(sc)) == (split_s, split_c)
    worst = nldm.worst_of(res)
    assert (worst["slew"], worst["load"], worst["quantity"]) == (bump[0], bump[1], "d_fall")
    # by hand: |x - 1.026 x| / (5 % of 1.026 x) = 0.026 / 0.0513 (the values here exceed 40 ps)
    assert worst["bound_ratio"] == pytest.approx(0.026 / (0.05 * 1.026), rel=1e-9)
    assert worst["target_ratio"] == pytest.approx(0.026 / (0.025 * 1.026), rel=1e-9)


def test_just_inside_the_target_needs_no_split():
    checks = nldm.midpoints(SLEWS, LOADS)
    vals = values_of(plane, [(k["slew"], k["load"]) for k in checks])
    k = key(checks, 55e-12, 10e-15)
    vals[k]["s_rise"] = plane(*k) * 1.024
    _, ss, sc = nldm.judge(SLEWS, LOADS, tables_of(plane), checks, vals)
    assert not ss and not sc


def curved(s, c):
    """A surface whose midpoints miss a bilinear table on the sample grid."""
    return 20e-12 + 2e8 * s * s + 2000.0 * c + 1e12 * s * c


@pytest.mark.parametrize("rounds", [0, 1])
def test_sample_grid_is_refined_only_when_asked(tmp_path, rounds):
    bench = (1e4, lambda points: values_of(curved, points))
    arc = nldm.characterise(None, None, SimpleNamespace(corner="tt"), "buf_1", build=tmp_path,
                            slews=drivers.SAMPLE_SLEWS, loads=drivers.SAMPLE_LOADS, bench=bench, max_rounds=rounds)
    assert arc.rounds == rounds
    assert (arc.slews == list(drivers.SAMPLE_SLEWS)) == (rounds == 0)
    assert (arc.loads == list(drivers.SAMPLE_LOADS)) == (rounds == 0)
    if rounds == 0:
        assert arc.worst_between["bound_ratio"] > 1


def test_sample_grid_lies_on_the_axes():
    assert set(drivers.SAMPLE_SLEWS) < set(nldm.SLEW_AXIS) and set(drivers.SAMPLE_LOADS) < set(nldm.LOAD_AXIS)
    assert drivers.SAMPLE_SLEWS[-1] == nldm.SLEW_AXIS[-1] and drivers.SAMPLE_LOADS[-2:] == nldm.LOAD_AXIS[-2:]


def test_cells_both_in_full_and_sampled_fail(capsys):
    from netcorr import cli
    assert cli.main(["char", "--cells", "buf_8,dfrtp_4", "--sampled", "buf_1,buf_8"]) == 1
    assert capsys.readouterr().err == "netcorr char: buf_8 both in full and sampled\n"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_pick_in_both_orders(order):
    a = dict(slew=1e-11, load=1e-15, bound_ratio=0.4)
    b = dict(slew=2e-11, load=2e-15, bound_ratio=0.9)
    rows = [a, b] if order == 0 else [b, a]
    assert nldm.worst_of(rows) is b
    with pytest.raises(ValueError):
        nldm.worst_of([])


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return conditions(Kit(), "tt", build), Runner(build, jobs=2)


@pytest.mark.parametrize("edge,fit", [
    ("rise", dict(t0=60e-12, trise=25e-12, rtr=1100.0)),
    ("fall", dict(t0=95e-12, trise=40e-12, rtr=450.0)),
])
def test_thevenin_hand_check_second_simulation(tt, edge, fit):
    """Closed form of the Thevenin into C against ngspice running that Thevenin (both edges)."""
    cond, runner = tt
    h = drivers.hand_check(runner, cond, edge, fit, 50e-15, "test")
    assert abs(h["delay_rel"]) < 1e-3 and abs(h["slew_rel"]) < 1e-3
    # a factor of 2 in Rtr would show: the closed form with 2 Rtr is over 10 % away
    other = thevenin_delay_slew(fit["t0"], fit["trise"], 2 * fit["rtr"], 50e-15)
    assert abs(other[0] - h["ngspice_delay"]) / h["ngspice_delay"] > 0.1


def test_thevenin_hand_check_takes_negative_t0(tt):
    """A ramp that starts before the input's 50 % point runs shifted later; a t0 that is no number fails."""
    cond, runner = tt
    h = drivers.hand_check(runner, cond, "rise", dict(t0=-1e-12, trise=1e-11, rtr=100.0), 1e-15, "neg")
    assert h["shift"] > 1e-12 and abs(h["delay_rel"]) < 1e-3 and abs(h["slew_rel"]) < 1e-3
    with pytest.raises(Exception, match="t0"):
        drivers.hand_check(runner, cond, "rise", dict(t0=float("nan"), trise=1e-11, rtr=100.0), 1e-15, "nan")


def test_settle_check_fails_a_window_too_short(tt, monkeypatch):
    """A window too short for the output to settle is an error, not a value."""
    cond, runner = tt
    monkeypatch.setattr(nldm, "_timing", lambda c, s, l, r: dict(t1=50e-12, t2=150e-12, tstop=300e-12,
                                                              tlow=290e-12, tstep=1e-12))
    kit = Kit()
    from netcorr.char.bench import netlist_copy
    net = netlist_copy(kit, "buf_8", runner.build)
    with pytest.raises(Exception, match="settle|failed"):
        nldm.simulate(runner, kit, cond, "buf_8", "A", "X", net, [(10e-12, 1e-12)], 8e3)


def test_model_include_equals_the_lib_section(tt):
    """Design review B4: the corner's .include file gives the same delay as .lib of the section."""
    cond, runner = tt
    r = measure_startup(Kit(), cond, runner.build, repeats=1)
    assert r["same_delay"] and r["include"]["delay_s"] > 0


@pytest.mark.parametrize("v_high,v_low,ok", [
    (1.782, 0.018, True),          # exactly 1 % from each rail at 1.8 V
    (1.7819, 0.0, False),          # just past on the high side
    (1.8, 0.0181, False),          # just past on the low side
    (1.8, 0.0, True),
])
def test_settle_limit(v_high, v_low, ok):
    from netcorr.char.bench import settled
    assert settled(v_high, v_low, 1.8) == ok


def test_slope_ratio_by_hand():
    # one pole, step, 20-80 %: delay grows by ln2 R dC, transition by ln4 R dC: ratio 2
    import math
    r = 1000.0
    loads = [1e-15, 100e-15, 200e-15]
    delays = [10e-12 + math.log(2) * r * c for c in loads]
    slews = [5e-12 + math.log(4) * r * c for c in loads]
    assert drivers.slope_ratio(loads, delays, slews) == pytest.approx(2.0, rel=1e-12)
    # transition and delay swapped: the ratio is inverted, 0.5
    assert drivers.slope_ratio(loads, slews, delays) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(ValueError):
        drivers.slope_ratio([1e-15], [1e-12], [1e-12])
    with pytest.raises(ValueError):
        drivers.slope_ratio(loads, [3e-12, 2e-12, 2e-12], slews)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stage_second_simulations(tt, edge):
    """Ceff, pin time and far end of one stage against ngspice running the stage's own source."""
    from netcorr.drivers.ceff import DriverTable, PiModel, stage
    from netcorr.wires.ladder import LineLoad
    from netcorr.wires.line import Line
    cond, runner = tt
    ps, ff = 1e-12, 1e-15
    table = DriverTable(slews=(20 * ps, 200 * ps, 900 * ps), loads=(2 * ff, 20 * ff, 80 * ff, 300 * ff),
                        delay=((62.1 * ps, 79.4 * ps, 121.8 * ps, 268.3 * ps),
                               (118.6 * ps, 137.2 * ps, 180.5 * ps, 329.9 * ps),
                               (301.4 * ps, 322.8 * ps, 369.1 * ps, 521.7 * ps)),
                        transition=((24.3 * ps, 47.9 * ps, 121.6 * ps, 392.4 * ps),
                                    (31.8 * ps, 55.2 * ps, 129.7 * ps, 401.3 * ps),
                                    (58.5 * ps, 83.1 * ps, 158.2 * ps, 430.8 * ps)))
    load = LineLoad(Line("met2", 0.14, r=0.893e6, c=0.078e-9), 2000e-6, cl=3 * ff)
    st = stage(table, 200 * ps, PiModel.of_line(load))
    assert st.source.t0 > 0 and st.ceff < 0.8 * st.c_total

    pi = drivers.pi_check(runner, cond, edge, st, load, "test")
    assert abs(pi["ceff_rel"]) < 1e-3 and abs(pi["pin_rel"]) < 1e-3
    far = drivers.far_check(runner, cond, edge, table, st, load, "test")
    assert abs(far["delay_rel"]) < 2e-3 and abs(far["transition_rel"]) < 2e-3

    # the total C in place of Ceff would show: it is over 20 % away from ngspice's charge
    assert st.c_total / pi["ngspice_ceff"] > 1.2


def test_char_with_no_constraints_must_write_no_liberty(capsys):
    from netcorr import cli
    assert cli.main(["char", "--cells", "dfrtp_4", "--constraints", "none"]) == 1
    assert "give --no-liberty" in capsys.readouterr().err


@pytest.mark.parametrize("constraints, gating, kinds, notes", [
    ("checked", False, ("ff", "clock_gate"), ("CHECKED", "NO_GATING")),
    ("checked", True, ("ff", "clock_gate"), ("CHECKED",)),
    ("full", False, ("clock_gate",), ("NO_GATING",)),
    ("full", False, ("ff",), ()),
])
def test_the_sample_liberty_says_what_its_sequential_tables_leave_out(constraints, gating, kinds, notes):
    from netcorr.library import characterise as char
    request = char.Request(corner="tt", cells=("dfrtp_4",), constraints=constraints, gating=gating)
    assert ("--no-gating" in request.options()) == (not gating)
    note = char._note(request, [SimpleNamespace(kind=k) for k in kinds])
    assert note == " ".join(getattr(char, f"{n}_NOTE") for n in notes)


@pytest.mark.parametrize("order", [(0.6, 3.0), (3.0, 0.6)])
def test_a_capped_axis_takes_its_worst_splits_first(order):
    slews = [float(k) for k in range(nldm.MAX_POINTS - 1)]
    first, last = order
    grown_s, grown_c = nldm.grow(slews, [0.0, 1.0], {0: first, len(slews) - 2: last}, {})
    # room for one point: the interval that misses more gets it, whichever end it is at
    assert len(grown_s) == nldm.MAX_POINTS and grown_c == [0.0, 1.0]
    added = (set(grown_s) - set(slews)).pop()
    assert added == (0.5 if first > last else len(slews) - 1.5)
