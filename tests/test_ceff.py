import math

import pytest
from scipy.integrate import solve_ivp

from netcorr.drivers.ceff import CeffError, DriverTable, PiModel, PiResponse, stage, thevenin_at
from netcorr.drivers.checks import TRANSITION_BOUND, bound_ratio, check_slews, transition_effect, verdict, worst
from netcorr.drivers.thevenin import thevenin_delay_slew
from netcorr.kit import Kit

PS = 1e-12
FF = 1e-15


def ps(*rows):
    return tuple(tuple(v * PS for v in row) for row in rows)


# made-up tables of a small buffer's size, every value its own
SLEWS = (12 * PS, 70 * PS, 340 * PS)
LOADS = (1.5 * FF, 9 * FF, 42 * FF, 130 * FF)
DELAY = ps((31.4, 38.2, 68.9, 152.7),
           (52.6, 59.9, 90.3, 175.1),
           (118.3, 126.4, 157.2, 243.8))
TRANSITION = ps((9.7, 22.4, 84.6, 255.3),
                (13.2, 26.1, 88.9, 262.4),
                (24.8, 37.5, 101.3, 281.6))

# delay linear in slew, 0.31 ps a ps, so that a transition effect can be placed by hand
LINEAR_DELAY = ps((34.22, 41.52, 71.82, 155.62),
                  (52.2, 59.5, 89.8, 173.6),
                  (135.9, 143.2, 173.5, 257.3))
SLOPE_IN_SLEW = 0.31

NEAR_END = PiModel(12 * FF, 1200.0, 60 * FF)
SHIELDED = PiModel(6 * FF, 5000.0, 110 * FF)


def table(**change):
    values = dict(slews=SLEWS, loads=LOADS, delay=DELAY, transition=TRANSITION)
    values.update(change)
    return DriverTable(**values)


def kit_thresholds(edge):
    header = Kit().header("tt")
    return tuple(getattr(header, f"{name}_{edge}") / 100.0
                 for name in ("slew_lower_threshold_pct", "output_threshold_pct", "slew_upper_threshold_pct"))


def assert_reproduces(driver):
    for slew in SLEWS + (150 * PS,):
        rd = driver.rd(slew)
        for c in LOADS + (25.5 * FF,):
            source = thevenin_at(driver, slew, c, rd)
            delay, transition = driver.at(slew, c)
            closed = thevenin_delay_slew(source.t0, source.trise, source.r, c, lo=driver.lo, mid=driver.mid,
                                         hi=driver.hi)
            assert closed == pytest.approx((delay, transition), rel=1e-9), (slew, c)
            assert source.trise > 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_thevenin_reproduces_the_table_at_a_lumped_load(edge):
    lo, mid, hi = kit_thresholds(edge)
    assert_reproduces(table(lo=lo, mid=mid, hi=hi))


@pytest.mark.parametrize("lo, mid, hi", [(0.1, 0.5, 0.9), (0.3, 0.4, 0.7)])
def test_thevenin_reproduces_the_table_at_other_thresholds(lo, mid, hi):
    assert_reproduces(table(lo=lo, mid=mid, hi=hi))


def test_ceff_of_a_line_without_resistance():
    pi = PiModel(14 * FF, 0.0, 58 * FF)
    st = stage(table(), 70 * PS, pi)
    assert st.ceff == pytest.approx(pi.total, rel=1e-12)
    assert st.rounds == 1

    # into its lumped total the pin is the table's output
    assert st.pin_time == pytest.approx(table().at(70 * PS, pi.total)[0], rel=1e-9)


@pytest.mark.parametrize("r_first, r_second", [(150.0, 1200.0), (1200.0, 150.0)])
def test_ceff_falls_as_the_line_resistance_grows(r_first, r_second):
    first = stage(table(), 150 * PS, PiModel(12 * FF, r_first, 60 * FF)).ceff
    second = stage(table(), 150 * PS, PiModel(12 * FF, r_second, 60 * FF)).ceff
    assert (first > second) == (r_first < r_second)
    assert max(first, second) < 72 * FF


@pytest.mark.parametrize("total, inside", [
    (LOADS[0] * 1.000001, True), (LOADS[0] * 0.999999, False),
    (LOADS[-1] * 0.999999, True), (LOADS[-1] * 1.000001, False),
])
def test_ceff_just_past_the_load_axis(total, inside):
    pi = PiModel(total / 6.0, 0.0, 5.0 * total / 6.0)
    if inside:
        assert stage(table(), 70 * PS, pi).ceff == pytest.approx(total, rel=1e-12)
    else:
        with pytest.raises(CeffError, match="outside the load axis"):
            stage(table(), 70 * PS, pi)


@pytest.mark.parametrize("slew, inside", [
    (SLEWS[0] * 1.000001, True), (SLEWS[0] * 0.999999, False),
    (SLEWS[-1] * 0.999999, True), (SLEWS[-1] * 1.000001, False),
])
def test_slew_just_past_the_slew_axis(slew, inside):
    if inside:
        assert stage(table(), slew, NEAR_END).ceff > 0
    else:
        with pytest.raises(CeffError, match="outside the slew axis"):
            stage(table(), slew, NEAR_END)


def test_table_with_two_loads_fails():
    with pytest.raises(CeffError, match="at least 3 loads"):
        table(loads=LOADS[:2], delay=tuple(r[:2] for r in DELAY), transition=tuple(r[:2] for r in TRANSITION))


@pytest.mark.parametrize("row", [(13.2, 26.1, 25.9, 262.4), (13.2, 26.1, 26.1, 262.4)])
def test_transition_not_growing_with_load_fails(row):
    with pytest.raises(CeffError, match="does not grow with load"):
        table(transition=(TRANSITION[0], ps(row)[0], TRANSITION[2]))


@pytest.mark.parametrize("change", [
    dict(delay=DELAY[:2]),
    dict(transition=(TRANSITION[0], TRANSITION[1][:3], TRANSITION[2])),
    dict(delay=(DELAY[0], (math.nan,) + DELAY[1][1:], DELAY[2])),
    dict(transition=(TRANSITION[0], TRANSITION[1], TRANSITION[2][:3] + (math.nan,))),
    dict(delay=(DELAY[0], (-DELAY[1][0],) + DELAY[1][1:], DELAY[2])),
    dict(slews=(SLEWS[1], SLEWS[0], SLEWS[2])),
    dict(loads=(LOADS[0], LOADS[1], LOADS[1], LOADS[3])),
    dict(slews=(SLEWS[0], math.nan, SLEWS[2])),
    dict(loads=(LOADS[0], math.nan, LOADS[2], LOADS[3])),
    dict(loads=LOADS[:3] + (math.inf,)),
    dict(lo=0.6),
], ids=["delay rows", "transition row", "nan delay", "nan transition", "negative delay", "slews out of order",
        "repeated load", "nan slew", "nan load", "infinite load", "thresholds out of order"])
def test_garbled_table_fails(change):
    with pytest.raises(CeffError):
        table(**change)


def pi_rates(pi, rd, source):
    def rates(t, v):
        near, far = v
        through = (near - far) / pi.r
        return [((source(t) - near) / rd - through) / pi.c_near, through / pi.c_far]
    return rates


def test_stage_against_a_second_simulation():
    driver = table()
    st = stage(driver, 150 * PS, NEAR_END)
    t0, trise, rd = st.source.t0, st.source.trise, st.source.r
    assert t0 > 0

    # the stage's own source from time 0, the input's mid crossing
    def source(t):
        return min(max((t - t0) / trise, 0.0), 1.0)

    def at_mid(t, v):
        return v[0] - driver.mid
    at_mid.terminal = True
    at_mid.direction = 1

    tau = (rd + NEAR_END.r) * NEAR_END.total
    run = solve_ivp(pi_rates(NEAR_END, rd, source), (0.0, t0 + trise + 10 * tau), [0.0, 0.0], method="DOP853",
                    rtol=1e-11, atol=1e-13, max_step=trise / 50, events=at_mid)
    (t_mid,) = run.t_events[0]
    ((near, far),) = run.y_events[0]
    charge = NEAR_END.c_near * near + NEAR_END.c_far * far
    assert st.pin_time == pytest.approx(t_mid, rel=1e-6)
    assert st.ceff == pytest.approx(charge / driver.mid, rel=1e-6)
    assert st.ceff < NEAR_END.total


@pytest.mark.parametrize("trise", [0.0, 45 * PS])
def test_pi_response_against_solve_ivp(trise):
    rd = 1450.0
    response = PiResponse(NEAR_END, rd)

    def source(t):
        return 1.0 if trise == 0.0 else min(t / trise, 1.0)

    times = [3 * PS, 20 * PS, 45 * PS, 110 * PS, 400 * PS]
    run = solve_ivp(pi_rates(NEAR_END, rd, source), (0.0, times[-1]), [0.0, 0.0], method="DOP853", rtol=1e-11,
                    atol=1e-13, max_step=2 * PS, t_eval=times)
    for k, t in enumerate(times):
        near, far = response.ramp(t, trise)
        assert (near, far) == pytest.approx((run.y[0][k], run.y[1][k]), abs=1e-8), t
    assert response.ramp(times[-1], trise)[1] > 0.5


def test_stage_that_cannot_settle_in_its_rounds_fails():
    settled = stage(table(), 70 * PS, SHIELDED)
    assert settled.rounds > 2
    assert stage(table(), 70 * PS, SHIELDED, rounds=settled.rounds).ceff == settled.ceff
    for rounds in (1, settled.rounds - 1):
        with pytest.raises(CeffError, match=f"not settled after {rounds} rounds"):
            stage(table(), 70 * PS, SHIELDED, rounds=rounds)


def test_rd_bins_by_hand():
    bins = [(255.3 - 84.6) * PS / (88 * FF) / math.log(4), (262.4 - 88.9) * PS / (88 * FF) / math.log(4),
            (281.6 - 101.3) * PS / (88 * FF) / math.log(4)]
    assert table().rd_bins() == pytest.approx(bins, rel=1e-12)
    assert table().rd(SLEWS[1]) == pytest.approx(bins[1], rel=1e-12)


@pytest.mark.parametrize("slew, low, u", [(41 * PS, 0, 0.5), (272.5 * PS, 1, 0.75)])
def test_rd_off_the_grid(slew, low, u):
    bins = table().rd_bins()
    assert table().rd(slew) == pytest.approx((1 - u) * bins[low] + u * bins[low + 1], rel=1e-12)


# corners (by hand): first slew interval at half, last at three quarters; middle load interval at
# half, last at a quarter
@pytest.mark.parametrize("slew, c, delay, transition", [
    (41 * PS, 25.5 * FF, 64.325 * PS, 55.5 * PS),
    (272.5 * PS, 64 * FF, 162.0125 * PS, 142.85 * PS),
    (41 * PS, 64 * FF, 100.675 * PS, 129.775 * PS),
    (272.5 * PS, 25.5 * FF, 125.125 * PS, 66.425 * PS),
])
def test_table_off_the_grid(slew, c, delay, transition):
    assert table().at(slew, c) == pytest.approx((delay, transition), rel=1e-12)


@pytest.mark.parametrize("share, fails", [(1.000001, True), (0.999999, False)])
def test_thevenin_faster_than_a_step_behind_rd(share, fails):
    # the table's transition at the corner is exactly a step behind this rd
    rd = share * TRANSITION[0][-1] / (LOADS[-1] * math.log(4))
    if fails:
        with pytest.raises(CeffError, match="faster than a step"):
            thevenin_at(table(), SLEWS[0], LOADS[-1], rd)
    else:
        source = thevenin_at(table(), SLEWS[0], LOADS[-1], rd)
        closed = thevenin_delay_slew(source.t0, source.trise, rd, LOADS[-1])
        assert closed == pytest.approx((DELAY[0][-1], TRANSITION[0][-1]), rel=1e-9)


@pytest.mark.parametrize("truth, off, passes", [
    (100 * PS, 5.01 * PS, False), (100 * PS, 4.99 * PS, True),
    (100 * PS, -5.01 * PS, False), (100 * PS, -4.99 * PS, True),
    (10 * PS, 2.01 * PS, False), (10 * PS, 1.99 * PS, True),
    (10 * PS, -2.01 * PS, False), (10 * PS, -1.99 * PS, True),
])
def test_bound_ratio_just_past_each_limit(truth, off, passes):
    ratio = bound_ratio(truth + off, truth)
    assert (ratio <= 1.0) == passes
    assert ratio == pytest.approx(abs(off) / max(0.05 * truth, 2 * PS), rel=1e-9)


def point(slew=70 * PS, error=None, ratio=0.4, effect=0.005, line="met2_w0.14_800um"):
    row = dict(cell="buf_4", edge="rise", slew=slew, line=line, error=error, seen=False)
    if error is None:
        row.update(rel=0.01, ratio=ratio, effect=effect)
    return row


@pytest.mark.parametrize("derate", [1.0, 0.6])
@pytest.mark.parametrize("effect, kept", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_transition_effect_just_past_its_bound(derate, effect, kept):
    driver = table(delay=LINEAR_DELAY)
    truth = 150 * PS
    at_truth = (41.52 + 71.82) / 2 * PS + SLOPE_IN_SLEW * (truth - SLEWS[0])
    model = truth + effect * at_truth / SLOPE_IN_SLEW
    found = transition_effect(driver, derate, model * derate, truth * derate, 25.5 * FF)
    assert found == pytest.approx(effect, rel=1e-9)

    judged = verdict([point(effect=found)])
    assert judged["kept"] == kept
    assert (abs(found) > TRANSITION_BOUND) != kept


@pytest.mark.parametrize("model, truth", [
    (SLEWS[-1] * 1.000001, SLEWS[-1] * 0.9), (SLEWS[-1] * 0.9, SLEWS[-1] * 1.000001),
    (SLEWS[0] * 0.999999, SLEWS[0] * 1.1), (SLEWS[0] * 1.1, SLEWS[0] * 0.999999),
])
def test_transition_effect_off_the_slew_axis(model, truth):
    driver = table(delay=LINEAR_DELAY)
    assert transition_effect(driver, 1.0, model, truth, 25.5 * FF) is None
    assert transition_effect(driver, 1.0, SLEWS[-1], SLEWS[0], 25.5 * FF) is not None


def test_worst_both_orders():
    small = point(slew=10 * PS, effect=0.012)
    large = point(slew=40 * PS, effect=-0.015)
    unjudged = point(slew=5 * PS, effect=None)
    assert worst([small, large, unjudged], "effect") is large
    assert worst([unjudged, large, small], "effect") is large
    assert worst([], "effect") is None
    assert worst([unjudged, point(error="outside the load axis")], "effect") is None


def test_verdict_keeps_a_clean_set():
    judged = verdict([point(ratio=0.9, effect=0.019), point(slew=10 * PS, ratio=-0.2, effect=-0.003),
                      point(slew=20 * PS, effect=None)])
    assert judged["kept"] and judged["reasons"] == []
    assert judged["refused"] == 0 and judged["past_axes"] == 1
    assert judged["delay"]["ratio"] == 0.9


@pytest.mark.parametrize("model, kept", [(105.01 * PS, False), (104.99 * PS, True), (94.99 * PS, False),
                                         (95.01 * PS, True)])
def test_verdict_on_a_delay_just_past_its_bound(model, kept):
    judged = verdict([point(), point(slew=10 * PS, ratio=bound_ratio(model, 100 * PS))])
    assert judged["kept"] == kept
    assert any("far-end delay" in r for r in judged["reasons"]) != kept


@pytest.mark.parametrize("effect", [0.0201, -0.0201])
def test_verdict_on_an_effect_just_past_its_bound(effect):
    judged = verdict([point(), point(slew=10 * PS, effect=effect)])
    assert not judged["kept"]
    assert judged["effect"]["effect"] == effect
    assert "receiving cell's delay" in judged["reasons"][0]


def test_verdict_on_a_refused_stage():
    judged = verdict([point(), point(slew=10 * PS, error="Ceff has not settled after 50 rounds")])
    assert not judged["kept"] and judged["refused"] == 1
    assert "not settled after 50 rounds" in judged["reasons"][0]
    with pytest.raises(ValueError, match="no unseen-line points"):
        verdict([])


GRID = tuple(s * PS for s in (8, 25, 60, 140, 330, 760, 1600))


def test_check_slews_every_and_ci():
    middle, last = math.sqrt(GRID[2] * GRID[3]), math.sqrt(GRID[5] * GRID[6])
    assert check_slews(list(GRID), every=False) == [(GRID[0], True), (middle, False), (last, False),
                                                    (GRID[-1], True)]
    every = check_slews(list(GRID), every=True)
    assert every == sorted([(s, True) for s in GRID] + [(middle, False), (last, False)])
    assert GRID[5] < last < GRID[6]


def test_check_slews_of_an_even_axis():
    four = list(GRID[:4])
    assert check_slews(four, every=False) == [(GRID[0], True), (math.sqrt(GRID[1] * GRID[2]), False),
                                              (math.sqrt(GRID[2] * GRID[3]), False), (GRID[3], True)]


def test_check_slews_of_a_short_axis_fails():
    with pytest.raises(ValueError, match="at least 3"):
        check_slews(list(GRID[:2]), every=True)


def test_check_slews_of_the_shortest_axis():
    # three slews have two intervals, the middle one also the last: still two distinct slews off the grid
    off = [s for s, on_grid in check_slews(list(GRID[:3]), every=True) if not on_grid]
    assert len(off) == 2 and off[0] != off[1]


def test_near_crossing_gives_up_after_its_doublings(monkeypatch):
    response = PiResponse(NEAR_END, 900.0)
    assert response.near_crossing(0.5, 40 * PS) > 0

    # a near end that never rises: the bracket stops at its counted doublings
    monkeypatch.setattr(PiResponse, "ramp", lambda self, t, trise: (0.0, 0.0))
    with pytest.raises(CeffError, match="does not reach 0.5"):
        response.near_crossing(0.5, 40 * PS)
