import itertools
import json
import math

import pytest

from netcorr.lines.domains import fit_domain, gate
from netcorr.model import fit as fit_module
from netcorr.model.fit import (WHOLE, NAMES, Bin, FitError, FittedDomain, Sample, bin_values, bound, cut, fit,
                               front, inductive, judged, least_squares, load, minimax_from, minimax_round, share,
                               to_json, worst, worst_ratio)
from netcorr.model.unified import PAPER, Coefficients, Ratios, eq26_ramp_ratio

TF = 50e-12

# made-up sets
KNOWN = Coefficients("known", tof_ramp=0.3, distributed=0.5, driver=0.9, ramp=0.4, ramp_driver=0.1,
                     load_line=0.8, load_driver=0.35, load_z0=0.2)
STEEP = Coefficients("steep", tof_ramp=0.3, distributed=0.5, driver=0.9, ramp=0.5, ramp_driver=0.2,
                     load_line=0.6, load_driver=0.5, load_z0=0.3)


def truth(name, x, coef, scale=1.0):
    return Sample(name, x, TF, scale * eq26_ramp_ratio(x, coef) * TF)


def spread():
    grid = itertools.product((0.25, 0.5, 1.0, 2.0, 3.0), (0.3, 0.6, 0.9, 1.2), (0.0, 1.5))
    return [truth(f"s{k}", Ratios(rl, (0.0, 0.1, 0.2, 0.3)[k % 4], rtr, trise), KNOWN)
            for k, (rl, rtr, trise) in enumerate(grid)]


def assert_recovers(coef, expected, rel=1e-6):
    for k in NAMES:
        assert getattr(coef, k) == pytest.approx(getattr(expected, k), rel=rel, abs=1e-9), k


def test_minimax_recovers_the_known_set_from_every_start():
    samples = spread()
    assert len(samples) == 40

    # branches under both sets
    on_known = [inductive(s.ratios, KNOWN) for s in samples]
    on_paper = [inductive(s.ratios, PAPER) for s in samples]
    assert 0 < sum(on_known) < len(samples)
    assert on_known != on_paper

    best, outcome = fit(samples, "known")
    assert best.ratio < 1e-6
    assert_recovers(best.coef, KNOWN, rel=1e-4)
    assert best.coef.name == "known"
    assert best is outcome["least_squares"]
    assert outcome["least_squares_set"]["error"] == ""
    assert_recovers(outcome["least_squares_set"]["coef"], KNOWN)

    # the other starts end at sets that keep their own branches, short of the known set
    for start in ("rc", "paper"):
        assert outcome[start].ratio > 1.0, start


def test_the_worst_ratio_never_rises_over_rounds():
    # every point starts on the RC branch, and rounds move the inductive ones over
    samples = spread()
    result = minimax_from(samples, "known", [False] * len(samples), "rc")
    assert result.rounds > 2
    for a, b in zip(result.history, result.history[1:]):
        assert b <= a * (1 + 1e-9)
    assert result.history[-1] < 0.5 * result.history[0]
    assert result.ratio == pytest.approx(worst_ratio(samples, result.coef), rel=1e-12)


def test_one_round_solves_with_the_branches_fixed():
    samples = spread()
    coef, t = minimax_round(samples, [inductive(s.ratios, KNOWN) for s in samples], "one")
    assert t == pytest.approx(0.0, abs=1e-7)
    assert_recovers(coef, KNOWN, rel=1e-4)


def wobbly():
    # the known set with a delay 6 % high or low by turns: no set holds every point, and the
    # branches near the max's corner move from round to round
    grid = itertools.product((0.2, 0.6, 1.0, 1.6, 2.4), (0.25, 0.5, 0.8, 1.1), (0.0, 0.4, 1.2))
    return [truth(f"w{k}", Ratios(rl, (0.0, 0.05, 0.1)[k % 3], rtr, trise), KNOWN, 1.06 if k % 2 else 0.94)
            for k, (rl, rtr, trise) in enumerate(grid)]


@pytest.mark.parametrize("previous", [KNOWN, STEEP, PAPER])
def test_the_last_set_is_feasible_in_the_next_round(previous):
    # so the worst ratio never rises: the round's t is at most the last set's own worst ratio
    samples = wobbly()
    branches = [inductive(s.ratios, previous) for s in samples]
    coef, t = minimax_round(samples, branches, "next")
    assert t <= worst_ratio(samples, previous) * (1 + 1e-9)
    assert worst_ratio(samples, coef) <= t * (1 + 1e-6)


def scripted(monkeypatch, sets):
    """minimax_round replaced by a script of sets, one a round."""
    calls = []

    def round_of(samples, branches, name):
        calls.append(list(branches))
        return sets[min(len(calls), len(sets)) - 1], 0.0

    monkeypatch.setattr(fit_module, "minimax_round", round_of)
    return calls


def test_rounds_go_on_while_branches_move(monkeypatch):
    # KNOWN and STEEP put some points on other branches, so each round moves them back
    samples = spread()
    on = {c.name: [inductive(s.ratios, c) for s in samples] for c in (KNOWN, STEEP)}
    big = Coefficients("big", *(3 * getattr(KNOWN, k) for k in NAMES))
    on["big"] = [inductive(s.ratios, big) for s in samples]
    assert on["known"] != on["big"]

    calls = scripted(monkeypatch, [big, KNOWN, KNOWN])
    result = minimax_from(samples, "script", on["known"], "test")
    assert calls == [on["known"], on["big"], on["known"]]
    assert result.rounds == 3 and result.coef is KNOWN
    assert result.history[-1] == result.history[-2] == pytest.approx(0.0, abs=1e-12)


def test_rounds_stop_when_the_ratio_settles(monkeypatch):
    # branches move every round, but the ratio falls by less than 1e-6 of itself
    samples = wobbly()
    a = Coefficients("a", *(getattr(KNOWN, k) for k in NAMES))
    b = Coefficients("b", *(3 * getattr(KNOWN, k) for k in NAMES))
    scripted(monkeypatch, [a, b, a, b, a, b])
    ratio_a, ratio_b = worst_ratio(samples, a), worst_ratio(samples, b)
    result = minimax_from(samples, "script", [False] * len(samples), "test", rounds=6)

    # b is worse than a, so the second round is a rise and settles at once
    assert ratio_b > ratio_a
    assert result.rounds == 2 and result.history == (ratio_a, ratio_b)


def test_rounds_stop_at_their_count(monkeypatch):
    samples = spread()
    small = Coefficients("small", *(getattr(KNOWN, k) for k in NAMES))
    sets = [Coefficients(f"s{k}", *((3.0 - 0.1 * k) * getattr(KNOWN, n) for n in NAMES)) for k in range(8)]
    sets = [small if k % 2 else c for k, c in enumerate(sets)]
    scripted(monkeypatch, sets)
    result = minimax_from(samples, "script", [True] * len(samples), "test", rounds=4)
    assert result.rounds <= 4


def test_a_failed_program_is_an_error(monkeypatch):
    class Failed:
        status, message, x = 2, "infeasible", None

    monkeypatch.setattr(fit_module, "linprog", lambda *a, **k: Failed())
    with pytest.raises(FitError, match="status 2"):
        minimax_round(spread(), [False] * 40, "failed")


def test_least_squares_still_moving_is_an_error():
    samples = spread()
    coef, rounds = least_squares(samples, "known")
    assert_recovers(coef, KNOWN)
    assert rounds > 1
    with pytest.raises(FitError, match="still change"):
        least_squares(samples, "known", rounds=rounds - 1)


def test_fit_needs_eight_points():
    eight = spread()[2::5]
    assert len(eight) == 8
    best, _ = fit(eight, "eight")
    assert best.ratio < 1e-6
    with pytest.raises(FitError, match="7 points"):
        fit(eight[:7], "seven")


def test_bad_sample_fails():
    x = Ratios(1.0, 0.0, 0.5, 0.0)
    for tf, delay in ((0.0, TF), (TF, 0.0), (-TF, TF), (TF, math.nan), (math.inf, TF)):
        with pytest.raises(FitError):
            Sample("bad", x, tf, delay)


# every ratio at 0 leaves (25) at max(1, 0) tf: the model is tf itself
FLAT = Ratios(rl_z0=0.0, cl_cl=0.0, rtr_z0=0.0, trise_tf=0.0)


@pytest.mark.parametrize("delay, error, fails", [
    (100e-12, 5.01e-12, True), (100e-12, 4.99e-12, False),
    (100e-12, -5.01e-12, True), (100e-12, -4.99e-12, False),
    (20e-12, 2.01e-12, True), (20e-12, 1.99e-12, False),
    (20e-12, -2.01e-12, True), (20e-12, -1.99e-12, False),
])
def test_bound_at_its_limits(delay, error, fails):
    row = judged(Sample("edge", FLAT, delay + error, delay), PAPER)
    assert row["model"] == pytest.approx(delay + error, rel=1e-12)
    assert row["error"] == pytest.approx(error, rel=1e-9)
    assert row["bound"] == pytest.approx(5e-12 if delay == 100e-12 else 2e-12, rel=1e-12)
    assert (row["ratio"] > 1.0) == fails
    assert row["ratio"] == pytest.approx(abs(error) / row["bound"], rel=1e-9)


def test_bound_where_the_sides_meet():
    assert bound(40e-12) == pytest.approx(2e-12, rel=1e-12)
    assert bound(41e-12) == pytest.approx(2.05e-12, rel=1e-12)
    assert bound(39e-12) == pytest.approx(2e-12, rel=1e-12)


def test_worst_both_orders():
    a, b = dict(name="a", ratio=0.7), dict(name="b", ratio=1.3)
    assert worst([a, b]) is b and worst([b, a]) is b

    # ties to the first name
    c, d = dict(name="c", ratio=0.9), dict(name="d", ratio=0.9)
    assert worst([c, d]) is c and worst([d, c]) is c

    e, f = dict(name="e", ratio=0.1, abs_rel=0.04), dict(name="f", ratio=0.2, abs_rel=0.03)
    assert worst([e, f], "abs_rel") is e and worst([f, e], "abs_rel") is e

    with pytest.raises(FitError):
        worst([])


def test_front_by_hand():
    # 2 Z0/(Z0 + Rtr) exp(-rL/2Z0): the design review's point, rL/Z0 1.6 and Rtr = Z0
    assert front(Ratios(1.6, 0.002, 1.0, 0.0)) == pytest.approx(0.449329, rel=1e-6)
    assert front(Ratios(0.0, 0.0, 0.25, 0.0)) == pytest.approx(1.6, rel=1e-12)


def test_share_by_hand():
    x = Ratios(rl_z0=2.0, cl_cl=0.05, rtr_z0=0.8, trise_tf=1.5)

    # 0.754 + 0.693 x 0.8 x 1.05 + 0.693 x 2 x 0.05
    rc = 0.754 + 0.58212 + 0.0693
    assert share(x) == pytest.approx(1.5 / rc, rel=1e-12)
    assert bin_values(x) == dict(front=front(x), share=share(x))
    assert share(Ratios(0.0, 0.0, 0.0, 1.0)) == math.inf


def on_share(value):
    # Rtr/Z0 = 1 alone puts the RC delay at 0.693
    return Ratios(rl_z0=0.0, cl_cl=0.0, rtr_z0=1.0, trise_tf=PAPER.driver * value)


def test_share_bins_hold_every_point_once():
    bins = cut("share", (0.5, 1.0, 2.0, 4.0))
    assert [b.share for b in bins] == [(0.0, 0.5), (0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, math.inf)]
    assert all(b.front == (0.0, math.inf) for b in bins)
    for value in [0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 9.0]:
        x = on_share(value)
        assert share(x) == pytest.approx(value, rel=1e-12)
        holding = [k for k, b in enumerate(bins) if b.holds(x)]
        assert len(holding) == 1, value


@pytest.mark.parametrize("rtr_z0, expected", [(2 / 0.4 - 1 - 1e-6, 1), (2 / 0.4 - 1 + 1e-6, 0),
                                              (2 / 0.5 - 1 - 1e-6, 2), (2 / 0.5 - 1 + 1e-6, 1)])
def test_front_bins_just_either_side_of_an_edge(rtr_z0, expected):
    bins = cut("front", (0.4, 0.5))
    x = Ratios(0.0, 0.0, rtr_z0, 0.0)
    assert [k for k, b in enumerate(bins) if b.holds(x)] == [expected]


def test_empty_bin_fails():
    for edges in ((1.0, 1.0), (2.0, 1.0)):
        for key in ("front", "share"):
            with pytest.raises(FitError):
                Bin(**{key: edges})


def test_a_point_must_lie_in_one_bin():
    low, high = cut("share", (1.0,))
    fitted = FittedDomain("two", [(low, KNOWN), (high, STEEP)], KNOWN)
    assert fitted.coefficients(on_share(0.5)) is KNOWN
    assert fitted.coefficients(on_share(1.0)) is STEEP

    gap = FittedDomain("gap", [(low, KNOWN)], KNOWN)
    with pytest.raises(FitError, match="0 bins"):
        gap.coefficients(on_share(1.0))

    overlap = FittedDomain("overlap", [(Bin(share=(0.0, 2.0)), KNOWN), (high, STEEP)], KNOWN)
    with pytest.raises(FitError, match="2 bins"):
        overlap.coefficients(on_share(1.5))


def fitted_example():
    digits = Coefficients("local_bin1", tof_ramp=0.123456789, distributed=0.398765432, driver=1.23456789e-3,
                       ramp=0.5, ramp_driver=0.0, load_line=7.654321e-5, load_driver=0.333333333, load_z0=2.71828183)
    bins = cut("share", (0.5, 2.0))
    return FittedDomain("local", [(bins[0], KNOWN), (bins[1], digits), (bins[2], STEEP)], PAPER,
                        dict(study="kit", sets={"train": [301, 384]}))


def test_fits_file_round_trip(tmp_path):
    fitted = fitted_example()

    # write and read back
    path = tmp_path / "local.json"
    path.write_text(to_json(fitted, "test_fit"))
    back = load(path)

    assert back.domain == "local"
    assert [b for b, _ in back.bins] == [b for b, _ in fitted.bins]
    pairs = [(written, read) for (_, written), (_, read) in zip(fitted.bins, back.bins)]
    pairs.append((fitted.single, back.single))
    for written, read in pairs:
        assert read.name == written.name
        for k in NAMES:
            assert getattr(read, k) == float(f"{getattr(written, k):.6g}"), (written.name, k)
            assert getattr(read, k) == pytest.approx(getattr(written, k), rel=5e-6)
    assert back.bins[1][1].driver == 1.23457e-3
    assert back.stamp == fitted.stamp


def test_missing_fits_file_fails(tmp_path):
    with pytest.raises(FitError, match="no fitted set"):
        load(tmp_path / "local.json")


def test_garbled_fits_file_fails(tmp_path):
    path = tmp_path / "local.json"
    path.write_text(to_json(fitted_example(), "test_fit")[:-40])
    with pytest.raises(FitError, match="not a fits file"):
        load(path)


def drop_single(data):
    del data["single"]


def negative(data):
    data["bins"][1]["coefficients"]["ramp"] = -0.25


def unknown_bin_key(data):
    data["bins"][0]["slope"] = [0.0, 1.0]


def renamed_bin_key(data):
    data["bins"][0]["slope"] = data["bins"][0].pop("share")


def unknown_coefficient(data):
    data["single"]["coefficients"]["offset"] = 0.1


def no_bins(data):
    data["bins"] = []


def edited_stamp(data):
    data["stamp"]["sets"]["train"] = [301, 383]


@pytest.mark.parametrize("garble", [drop_single, negative, unknown_bin_key, renamed_bin_key, unknown_coefficient,
                                    no_bins, edited_stamp])
def test_fits_file_with_a_bad_entry_fails(tmp_path, garble):
    data = json.loads(to_json(fitted_example(), "test_fit"))
    garble(data)
    path = tmp_path / "local.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        load(path)


def binned_training():
    # each bin's points follow their own set
    low, high = cut("share", (1.0,))
    grid = itertools.product((0.25, 1.0, 3.0), (0.3, 0.8, 1.5, 2.5), (0.0, 0.5, 1.0, 2.0))
    out = []
    for k, (rl, rtr, trise) in enumerate(grid):
        x = Ratios(rl, (0.0, 0.1, 0.2)[k % 3], rtr, trise)
        out.append(truth(f"b{k}", x, KNOWN if low.holds(x) else STEEP))
    return (low, high), out


def test_fit_domain_fits_each_bin_and_the_single_set():
    bins, training = binned_training()
    low, high = bins
    assert sum(low.holds(s.ratios) for s in training) == 35
    assert sum(high.holds(s.ratios) for s in training) == 13

    parts = fit_domain("local", training, bins, {"study": "test"})
    fitted = parts["fitted"]
    assert [b for b, _ in fitted.bins] == [low, high]
    assert_recovers(fitted.bins[0][1], KNOWN, rel=1e-4)
    assert_recovers(fitted.bins[1][1], STEEP, rel=1e-4)
    assert [c.name for _, c in fitted.bins] == ["local_bin0", "local_bin1"]
    assert fitted.single.name == "local_single" and parts["single"].ratio > 0.01
    assert fitted.stamp == {"study": "test"}

    # the whole domain
    whole = fit_domain("paper", spread(), WHOLE, {})["fitted"]
    assert len(whole.bins) == 1 and whole.bins[0][1] is whole.single


def test_fit_domain_with_a_thin_bin():
    bins, training = binned_training()
    high = [s for s in training if bins[1].holds(s.ratios)]
    low = [s for s in training if bins[0].holds(s.ratios)]
    parts = fit_domain("local", low + high[:7], bins, {})
    assert "local_bin1: 7 points" in parts["bins"][1]["error"]
    assert parts["fitted"] is None
    assert len(fit_domain("local", low + high[:8], bins, {})["fitted"].bins) == 2


def test_gate_judges_the_binned_sets():
    bins, training = binned_training()
    fitted = fit_domain("local", training, bins, {})["fitted"]
    verdict, w, binned, single = gate(fitted, training)
    assert verdict == "met" and w["ratio"] < 1e-3
    assert worst(single)["ratio"] > w["ratio"]

    # a set 10 % slow on every point misses, whichever bin it stands in
    slow = Coefficients("slow", *(1.1 * getattr(KNOWN, k) for k in NAMES))
    for k in range(2):
        sets = list(fitted.bins)
        sets[k] = (sets[k][0], slow)
        verdict, w, _, _ = gate(FittedDomain("local", sets, fitted.single), training)
        assert verdict == "missed" and w["ratio"] > 1.0
