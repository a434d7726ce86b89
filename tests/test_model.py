import json
import math
from pathlib import Path

import pytest
import sympy as sp

from netcorr.model import derive
from netcorr.model.unified import (PAPER, Coefficients, ModelError, condition_one, condition_one_printed,
                                   eq16_sakurai_rc, eq20_rlc, eq21_modified_rc, eq22_unified_step, eq25_ramp,
                                   eq26_ramp_ratio, eq31_repeated, eq33_regime, eq35_size_at_boundary,
                                   eq36_rlc_optimum, eq37_rlc_optimum_delay, eq39_rc_optimum,
                                   eq40_rc_optimum_delay, optimum_constants, ratios, tf, z0)

ROOT = Path(__file__).resolve().parents[1]

# the hand point: 50 ohm/mm, 0.5 pH/um, 100 fF/mm, 2 mm; Z0 = 70.7107 ohm, tf = 14.1421 ps,
# rL = 100 ohm, cL = 200 fF, r c L^2 = 20 ps
LINE = dict(r=50e3, l=0.5e-6, c=100e-12, length=2e-3)
PS = 1e-12
FF = 1e-15


def test_line_basics_by_hand():
    assert z0(LINE["l"], LINE["c"]) == pytest.approx(70.71068, rel=1e-6)
    assert tf(LINE["l"], LINE["c"], LINE["length"]) == pytest.approx(14.14214 * PS, rel=1e-6)


def test_eq16_by_hand():
    # 0.377 x 20 + 0.693 x (10 + 1 + 0.5) ps
    assert eq16_sakurai_rc(**LINE, rtr=50.0, cl=10 * FF) == pytest.approx(15.5095 * PS, rel=1e-5)


def test_eq20_by_hand():
    # 14.14214 + 0.693 x 10 fF x (100 + 32.5 + 25.45584) ohm
    assert eq20_rlc(**LINE, rtr=50.0, cl=10 * FF) == pytest.approx(15.23677 * PS, rel=1e-5)


def test_eq21_by_hand():
    # 7.54 + 6.93 + 1.09463 ps
    assert eq21_modified_rc(**LINE, rtr=50.0, cl=10 * FF) == pytest.approx(15.56463 * PS, rel=1e-5)


def test_eq22_takes_the_rc_term_where_it_is_larger():
    t = eq22_unified_step(**LINE, rtr=50.0, cl=10 * FF)
    assert t == pytest.approx(eq21_modified_rc(**LINE, rtr=50.0, cl=10 * FF), rel=1e-12)
    assert t == pytest.approx(15.56463 * PS, rel=1e-5)


def test_eq22_takes_the_rlc_term_where_it_is_larger():
    line = dict(LINE, r=10e3)       # r c L^2 = 4 ps: RC part 8.438 ps < tf
    t = eq22_unified_step(**line, rtr=50.0, cl=10 * FF)
    assert t == pytest.approx(eq20_rlc(**line, rtr=50.0, cl=10 * FF), rel=1e-12)
    assert t == pytest.approx(14.68237 * PS, rel=1e-5)


def test_eq25_by_hand():
    # max(14.14214 + 0.15 x 1.414214 x 20, 7.54 + 6.93) + 0.25 x 1.707107 x 20 + 1.094634 ps
    assert eq25_ramp(**LINE, rtr=50.0, cl=10 * FF, trise=20 * PS) == pytest.approx(28.01495 * PS, rel=1e-5)


def test_eq26_is_eq25_over_tf():
    x = ratios(**LINE, rtr=50.0, cl=10 * FF, trise=20 * PS)
    assert (x.rl_z0, x.cl_cl, x.rtr_z0) == pytest.approx((1.414214, 0.05, 0.7071068), rel=1e-6)
    assert eq26_ramp_ratio(x) * tf(LINE["l"], LINE["c"], LINE["length"]) == pytest.approx(
        eq25_ramp(**LINE, rtr=50.0, cl=10 * FF, trise=20 * PS), rel=1e-12)


@pytest.mark.parametrize("rtr_z0, ramp", [(1.0, 0.5), (0.25, 0.3125)])
def test_time_origin_limits(rtr_z0, ramp):
    # lossless, no load: tf + 0.5 Trise matched, tf + 0.3125 Trise at Rtr = 0.25 Z0
    line = dict(LINE, r=0.0)
    zo, t_f = z0(line["l"], line["c"]), tf(line["l"], line["c"], line["length"])
    trise = 30 * PS
    assert eq25_ramp(**line, rtr=rtr_z0 * zo, cl=0.0, trise=trise) == pytest.approx(t_f + ramp * trise, rel=1e-12)


def test_step_input_reduces_eq25_to_eq22():
    for r in (10e3, 50e3):
        line = dict(LINE, r=r)
        assert eq25_ramp(**line, rtr=50.0, cl=10 * FF, trise=0.0) == pytest.approx(
            eq22_unified_step(**line, rtr=50.0, cl=10 * FF), rel=1e-12)


REP = dict(ro=3000.0, co=2 * FF)


def test_eq31_and_eq33_by_hand():
    # RC part 3.77 + 41.58 ps > tf; load 0.693 x 2 fF x (1000 + 3900 + 509.117) ohm
    assert eq31_repeated(**LINE, **REP, k=2, h=10) == pytest.approx(52.84698 * PS, rel=1e-5)
    value, regime = eq33_regime(**LINE, **REP, k=2, h=10)
    assert value == pytest.approx(45.35 / 14.14214, rel=1e-5)
    assert regime == "resistive"
    value, regime = eq33_regime(**LINE, **REP, k=4, h=200)
    assert value == pytest.approx((1.885 + 2.079) / 14.14214, rel=1e-5) and regime == "inductive"


def test_eq35_by_hand():
    # 0.693 x 2 x 3000 / (2 x 70.71068 - 37.7)
    assert eq35_size_at_boundary(**LINE, ro=3000.0, k=2) == pytest.approx(40.08797, rel=1e-5)
    h = eq35_size_at_boundary(**LINE, ro=3000.0, k=2)
    assert eq33_regime(**LINE, **REP, k=2, h=h)[0] == pytest.approx(1.0, rel=1e-12)


def test_eq35_limit():
    # k Z0 = 0.377 rL at k = 0.5331578
    limit = 0.377 * 100.0 / z0(LINE["l"], LINE["c"])
    assert eq35_size_at_boundary(**LINE, ro=3000.0, k=limit * 1.0001) > 0
    for k in (limit * 0.9999, limit):
        with pytest.raises(ModelError, match="k Z0 - 0.377 rL <= 0"):
            eq35_size_at_boundary(**LINE, ro=3000.0, k=k)


def test_eq36_eq37_by_hand():
    k, h = eq36_rlc_optimum(**LINE, ro=3000.0)
    assert k == pytest.approx(0.9513507 * 100 / 70.71068, rel=1e-6)
    assert h == pytest.approx(1.1478806 * 3000 / 70.71068, rel=1e-6)
    assert eq37_rlc_optimum_delay(**LINE, **REP) == pytest.approx((14.14214 + 1.4964586 * 8.485281) * PS, rel=1e-6)


def test_eq39_eq40_by_hand():
    k, h = eq39_rc_optimum(**LINE, **REP)
    assert k == pytest.approx(math.sqrt(7.54 / 4.158), rel=1e-6)
    assert h == pytest.approx(math.sqrt(3000.0), rel=1e-9)
    assert eq40_rc_optimum_delay(**LINE, **REP) == pytest.approx(27.38613 * PS, rel=1e-6)


def test_condition_one_derived_and_printed_disagree_here():
    # sqrt(r Ro Co / l) = sqrt(0.6): 1.20414 x 0.774597 = 0.9327, 1.332 x 0.774597 = 1.0318
    value, verdict = condition_one(**LINE, **REP)
    assert value == pytest.approx(1.204142 * math.sqrt(0.6), rel=1e-5) and verdict == "rlc"
    value, verdict = condition_one_printed(**LINE, **REP)
    assert value == pytest.approx(1.332 * math.sqrt(0.6), rel=1e-9) and verdict == "rc"


@pytest.mark.parametrize("change, match", [
    (dict(length=0.0), "length"), (dict(length=-1e-3), "length"), (dict(c=0.0), "c must be"),
    (dict(r=-1.0), "r must be"), (dict(rtr=-1.0), "rtr must be"), (dict(cl=-1e-15), "cl must be"),
    (dict(trise=-1e-12), "trise must be"), (dict(l=0.0), "l must be"),
])
def test_bad_inputs_fail(change, match):
    args = dict(LINE, rtr=50.0, cl=10 * FF, trise=20 * PS)
    args.update(change)
    with pytest.raises(ModelError, match=match):
        eq25_ramp(**args)


@pytest.mark.parametrize("change", [dict(ro=0.0), dict(co=-1e-15), dict(k=0), dict(h=0.0)])
def test_bad_repeater_inputs_fail(change):
    args = dict(LINE, **REP, k=2, h=10)
    args.update(change)
    with pytest.raises(ModelError):
        eq31_repeated(**args)


def test_coefficient_file(tmp_path):
    p = tmp_path / "set.json"
    p.write_text(PAPER.to_json())
    assert Coefficients.from_file(p) == PAPER
    with pytest.raises(ModelError, match="no coefficient set"):
        Coefficients.from_file(tmp_path / "none.json")
    p.write_text("{\"name\": \"x\", ")
    with pytest.raises(ModelError, match="cannot read"):
        Coefficients.from_file(p)
    data = json.loads(PAPER.to_json())
    del data["load_z0"]
    p.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="cannot read"):
        Coefficients.from_file(p)
    data = dict(json.loads(PAPER.to_json()), driver=-0.1)
    p.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="driver must be"):
        Coefficients.from_file(p)


def test_distributed_coefficient_has_one_place():
    # a set with only the distributed coefficient moved changes (16), (21), (25), (31), (33), (35) and (36)
    moved = Coefficients(**dict(json.loads(PAPER.to_json()), name="moved", distributed=0.5))
    rc = dict(LINE, rtr=50.0, cl=10 * FF)
    for f in (eq16_sakurai_rc, eq21_modified_rc):
        assert f(**rc, coef=moved) - f(**rc) == pytest.approx((0.5 - 0.377) * 20 * PS, rel=1e-9)
    assert eq25_ramp(**rc, trise=0.0, coef=moved) > eq25_ramp(**rc, trise=0.0)
    assert eq33_regime(**LINE, **REP, k=2, h=10, coef=moved)[0] > eq33_regime(**LINE, **REP, k=2, h=10)[0]
    assert eq35_size_at_boundary(**LINE, ro=3000.0, k=2, coef=moved) > eq35_size_at_boundary(**LINE, ro=3000.0, k=2)
    assert optimum_constants(moved)[0] > optimum_constants(PAPER)[0]


# the sympy derivations, against the values the code uses (not the printed ones)

@pytest.fixture(scope="module")
def derived():
    return derive.derive()


def test_sympy_optimum_matches_the_code(derived):
    K, H, D = optimum_constants(PAPER)
    assert (derived.K, derived.H, derived.D) == pytest.approx((K, H, D), rel=1e-12)
    assert (K, H, D) == pytest.approx((0.9513507, 1.1478806, 1.4964586), rel=1e-6)


def test_sympy_condition_one_matches_the_code(derived):
    value, _ = condition_one(**LINE, **REP)
    assert derived.condition_one == pytest.approx(value / math.sqrt(0.6), rel=1e-12)
    assert derived.condition_one == pytest.approx(math.sqrt(0.377 * 0.693) + 0.693, rel=1e-12)
    assert derived.condition_units


def test_sympy_step_identity(derived, monkeypatch):
    assert derived.step_identity

    # a (25) without its load term is not (22)
    def without_load():
        return (sp.Max(derive.TF, derive.B * derive.r * derive.c * derive.L ** 2
                       + derive.A * derive.rtr * derive.c * derive.L)
                + derive.P25 * (1 + derive.rtr / derive.Z0) * derive.trise)
    monkeypatch.setattr(derive, "eq25", without_load)
    assert not derive.step_reduces_25_to_22()


def test_printed_23_gap_by_hand(derived):
    g = derived.gap_23
    assert g["rc_tf"] == pytest.approx(0.377 * 0.3 + 0.693 * 0.25, rel=1e-12)
    assert g["eq22_tf"] == pytest.approx(1 + 0.0693 * (0.3 + 0.1625 + 0.36), rel=1e-12)
    assert g["eq23_tf"] == 1.0


def test_line_fit(derived):
    slope, intercept = derived.fit
    assert (slope, intercept) == pytest.approx(derive._numeric_fit(0.25, 1.0), rel=1e-9)
    a, b = derived.fit_range
    assert derive._numeric_fit(a, b) == pytest.approx((0.45, 0.25), abs=1e-9)


def test_committed_report_is_current(derived):
    text = (ROOT / "reports" / "derivation.md").read_text()
    run = text.splitlines()[2].removeprefix("Generated by netcorr/model/derive.py from the run ").removesuffix(".")
    assert text == derive.report_text(derived, run)
