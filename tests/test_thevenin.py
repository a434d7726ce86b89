import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from netcorr.drivers.thevenin import (
    TheveninFit,
    fit_thevenin,
    ramp_rc_crossing,
    ramp_rc_response,
    thevenin_delay_slew,
)

PS = 1e-12
FF = 1e-15

# two unequal edges of one driver: (t0, trise, rtr)
EDGES = {
    "rise": (60 * PS, 40 * PS, 900.0),
    "fall": (45 * PS, 25 * PS, 600.0),
}
LOADS = np.array([1, 3, 10, 30, 100, 300, 700]) * FF


def synthetic_sweep(t0, trise, rtr, loads=LOADS, lo=0.2, mid=0.5, hi=0.8):
    ds = np.array([thevenin_delay_slew(t0, trise, rtr, c, lo, mid, hi) for c in loads])
    return ds[:, 0], ds[:, 1]


def assert_recovers(fit, params, rel=1e-6):
    t0, trise, rtr = params
    assert isinstance(fit, TheveninFit)
    assert fit.t0 == pytest.approx(t0, rel=rel)
    assert fit.trise == pytest.approx(trise, rel=rel)
    assert fit.rtr == pytest.approx(rtr, rel=rel)


# ramp_rc_response


def test_step_at_tau_is_one_minus_inverse_e():
    tau = 50 * PS
    assert ramp_rc_response(tau, 0.0, tau) == pytest.approx(1.0 - math.exp(-1.0), rel=1e-12)


def test_zero_tau_gives_the_ramp():
    t = np.array([-10, 0, 25, 50, 100, 150]) * PS
    v = ramp_rc_response(t, 100 * PS, 0.0)
    np.testing.assert_allclose(v, [0.0, 0.0, 0.25, 0.5, 1.0, 1.0], rtol=1e-12, atol=0.0)


def test_continuous_at_end_of_ramp():
    trise, tau = 100 * PS, 50 * PS
    before = ramp_rc_response(trise * (1 - 1e-12), trise, tau)
    at = ramp_rc_response(trise, trise, tau)
    after = ramp_rc_response(trise * (1 + 1e-12), trise, tau)
    # at t = trise: (100 - 50*(1 - e^-2))/100 = 0.5 + 0.5*e^-2
    assert at == pytest.approx(0.5 + 0.5 * math.exp(-2.0), rel=1e-12)
    assert before == pytest.approx(at, rel=1e-9)
    assert after == pytest.approx(at, rel=1e-9)


def test_hand_value_after_ramp():
    # trise = 100 ps, tau = 50 ps, t = 150 ps (past the ramp):
    # v = 1 - (50/100) * (exp(-50/50) - exp(-150/50))
    #   = 1 - 0.5 * (0.3678794412 - 0.0497870684) = 0.8409538136
    v = ramp_rc_response(150 * PS, 100 * PS, 50 * PS)
    assert v == pytest.approx(0.8409538136, abs=1e-10)


def test_negative_time_gives_zero():
    assert ramp_rc_response(-1 * PS, 100 * PS, 50 * PS) == 0.0


# ramp_rc_crossing


def test_step_crossings():
    tau = 50 * PS
    assert ramp_rc_crossing(0.5, 0.0, tau) == pytest.approx(tau * math.log(2.0), rel=1e-9)
    slew = ramp_rc_crossing(0.8, 0.0, tau) - ramp_rc_crossing(0.2, 0.0, tau)
    assert slew == pytest.approx(tau * math.log(4.0), rel=1e-9)


@pytest.mark.parametrize("tau", [0.0, 1e-24])
def test_vanishing_tau_crosses_half_way_up_the_ramp(tau):
    trise = 100 * PS
    assert ramp_rc_crossing(0.5, trise, tau) == pytest.approx(trise / 2, rel=1e-9)


@pytest.mark.parametrize(
    "trise, tau",
    [
        (100 * PS, 50 * PS),  # 50 % reached during the ramp
        (100 * PS, 80 * PS),  # 50 % reached after the ramp
    ],
)
def test_crossing_matches_integrated_rc_ode(trise, tau):
    """Integrate tau*dv/dt = u(t) - v with u the unit ramp; compare the 50 % time."""

    def source(t):
        return min(t / trise, 1.0)

    def rhs(t, v):
        return [(source(t) - v[0]) / tau]

    def half(t, v):
        return v[0] - 0.5

    half.terminal = True
    opts = dict(method="DOP853", rtol=1e-12, atol=1e-15, events=half)

    # two segments, so the integrator never steps across the ramp's corner
    ramp = solve_ivp(rhs, (0.0, trise), [0.0], **opts)
    if ramp.t_events[0].size:
        t_half = ramp.t_events[0][0]
    else:
        tail = solve_ivp(rhs, (trise, trise + 20 * tau), ramp.y[:, -1], **opts)
        t_half = tail.t_events[0][0]

    assert ramp_rc_crossing(0.5, trise, tau) == pytest.approx(t_half, rel=1e-6)


# fit_thevenin


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_fit_recovers_both_edges_in_either_order(order):
    fits = {}
    for edge in order:
        delays, slews = synthetic_sweep(*EDGES[edge])
        fits[edge] = fit_thevenin(LOADS, delays, slews)
    for edge, fit in fits.items():
        assert_recovers(fit, EDGES[edge])
        assert fit.n == len(LOADS)
        assert fit.max_rel_error < 1e-9
    assert fits["rise"].rtr != pytest.approx(fits["fall"].rtr, rel=1e-3)


def test_fit_accepts_unsorted_loads():
    delays, slews = synthetic_sweep(*EDGES["rise"])
    order = np.array([3, 0, 6, 1, 5, 2, 4])
    fit = fit_thevenin(LOADS[order], delays[order], slews[order])
    assert_recovers(fit, EDGES["rise"])


def test_fit_with_three_loads_works():
    delays, slews = synthetic_sweep(*EDGES["rise"])
    pick = [0, 3, 6]
    fit = fit_thevenin(LOADS[pick], delays[pick], slews[pick])
    assert_recovers(fit, EDGES["rise"])
    assert fit.n == 3


def test_fit_with_two_loads_fails():
    delays, slews = synthetic_sweep(*EDGES["rise"])
    with pytest.raises(ValueError, match="at least 3 loads"):
        fit_thevenin(LOADS[:2], delays[:2], slews[:2])


def _corrupt(name, index, value):
    delays, slews = synthetic_sweep(*EDGES["rise"])
    data = {"loads": LOADS.copy(), "delays": delays, "slews": slews}
    data[name][index] = value
    return data


@pytest.mark.parametrize(
    "name, index, value, message",
    [
        ("loads", 0, 0.0, "loads must all be > 0"),
        ("slews", 2, -5 * PS, "slews must all be > 0"),
        ("delays", 4, math.nan, "delays must all be finite"),
        ("loads", 1, 1 * FF, "loads must be distinct"),
    ],
)
def test_fit_rejects_bad_values(name, index, value, message):
    data = _corrupt(name, index, value)
    with pytest.raises(ValueError, match=message):
        fit_thevenin(data["loads"], data["delays"], data["slews"])


def test_fit_rejects_unequal_lengths():
    delays, slews = synthetic_sweep(*EDGES["rise"])
    with pytest.raises(ValueError, match="equal length"):
        fit_thevenin(LOADS, delays, slews[:-1])


# thresholds


def test_thresholds_set_the_step_slew():
    t0, rtr, c = 50 * PS, 1000.0, 100 * FF
    tau = rtr * c
    _, slew_2080 = thevenin_delay_slew(t0, 0.0, rtr, c)
    _, slew_1090 = thevenin_delay_slew(t0, 0.0, rtr, c, lo=0.1, hi=0.9)
    assert slew_2080 == pytest.approx(tau * math.log(4.0), rel=1e-9)
    assert slew_1090 == pytest.approx(tau * math.log(9.0), rel=1e-9)


def test_fit_uses_the_thresholds_passed_in():
    params = EDGES["rise"]
    delays, slews = synthetic_sweep(*params, lo=0.1, hi=0.9)

    fit_1090 = fit_thevenin(LOADS, delays, slews, lo=0.1, hi=0.9)
    assert_recovers(fit_1090, params)
    for c, slew in zip(LOADS, slews):
        _, model_slew = thevenin_delay_slew(
            fit_1090.t0, fit_1090.trise, fit_1090.rtr, c, lo=0.1, hi=0.9
        )
        assert model_slew == pytest.approx(slew, rel=1e-6)

    # read as 20/80 slews, the same numbers describe a slower driver
    fit_2080 = fit_thevenin(LOADS, delays, slews)
    assert fit_2080.rtr > 1.1 * params[2]


def test_reported_fit_errors_match_a_recomputation():
    """rms and worst relative error, recomputed from the returned parameters by hand."""
    loads = np.array([1e-15, 5e-15, 20e-15, 60e-15, 150e-15, 400e-15, 700e-15])
    pairs = [thevenin_delay_slew(60e-12, 40e-12, 900.0, c) for c in loads]
    delays = np.array([p[0] for p in pairs])
    slews = np.array([p[1] for p in pairs])
    delays[3] *= 1.10                      # one delay 10 % off: no exact fit exists
    fit = fit_thevenin(loads, delays, slews)
    model = [thevenin_delay_slew(fit.t0, fit.trise, fit.rtr, c) for c in loads]
    rel = [(m[0] - d) / d for m, d in zip(model, delays)] + [(m[1] - s) / s for m, s in zip(model, slews)]
    assert fit.rms_rel_error == pytest.approx(math.sqrt(sum(r * r for r in rel) / len(rel)), rel=1e-9)
    assert fit.max_rel_error == pytest.approx(max(abs(r) for r in rel), rel=1e-9)
    assert fit.max_delay_rel_error == pytest.approx(max(abs(r) for r in rel[:len(loads)]), rel=1e-9)
    assert fit.max_slew_rel_error == pytest.approx(max(abs(r) for r in rel[len(loads):]), rel=1e-9)
    assert fit.max_delay_rel_error != fit.max_slew_rel_error
    assert 0.001 < fit.max_rel_error < 0.10


@pytest.mark.parametrize("trise, tau", [(0.0, 10e-12), (20e-12, 10e-12), (10e-12, 30e-12)])
def test_scalar_response_is_the_array_one(trise, tau):
    from netcorr.drivers.thevenin import _ramp_rc_scalar
    for t in (1e-13, 0.999 * trise, trise + 1e-15, 1.001 * trise + 1e-13, 5 * tau, 40 * tau):
        if t > 0:
            assert _ramp_rc_scalar(t, trise, tau) == pytest.approx(ramp_rc_response(t, trise, tau), abs=1e-15)
