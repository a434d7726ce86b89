import pytest

from netcorr.char import drivers, nldm
from netcorr.char.bench import conditions
from netcorr.kit import Kit
from netcorr.char.startup import measure_startup
from netcorr.spice.run import Runner
from netcorr.char.thevenin import thevenin_delay_slew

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
    assert ss == set() and sc == set()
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
    assert (ss, sc) == (split_s, split_c)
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
    assert ss == set() and sc == set()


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


def test_thevenin_hand_check_refuses_negative_t0(tt):
    cond, runner = tt
    with pytest.raises(Exception, match="t0"):
        drivers.hand_check(runner, cond, "rise", dict(t0=-1e-12, trise=1e-11, rtr=100.0), 1e-15, "neg")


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
