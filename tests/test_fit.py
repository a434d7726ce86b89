import itertools
import json
import math

import pytest

from netcorr.lines.domains import fit_parts, fitted_domain
from netcorr.model.fit import (WHOLE, NAMES, Bin, FitError, FittedDomain, Sample, bin_values, bound, cut, fit,
                               inductive, judged, load, to_json, worst)
from netcorr.model.unified import PAPER, Coefficients, Ratios, eq26_ramp_ratio

TF = 50e-12

# made-up sets
KNOWN = Coefficients("known", tof_ramp=0.3, distributed=0.5, driver=0.9, ramp=0.4, ramp_driver=0.1,
                     load_line=0.8, load_driver=0.35, load_z0=0.2)
STEEP = Coefficients("steep", tof_ramp=0.3, distributed=0.5, driver=0.9, ramp=0.5, ramp_driver=0.2,
                     load_line=0.6, load_driver=0.5, load_z0=0.3)


def truth(name, x, coef):
    return Sample(name, x, TF, eq26_ramp_ratio(x, coef) * TF)


def spread():
    grid = itertools.product((0.25, 0.5, 1.0, 2.0, 3.0), (0.3, 0.6, 0.9, 1.2), (0.0, 1.5))
    return [truth(f"s{k}", Ratios(rl, (0.0, 0.1, 0.2, 0.3)[k % 4], rtr, trise), KNOWN)
            for k, (rl, rtr, trise) in enumerate(grid)]


def assert_recovers(coef, expected):
    for k in NAMES:
        assert getattr(coef, k) == pytest.approx(getattr(expected, k), rel=1e-6), k


def test_fit_moves_branches_to_the_known_set():
    samples = spread()
    assert len(samples) == 40

    # branches under both sets
    on_known = [inductive(s.ratios, KNOWN) for s in samples]
    on_paper = [inductive(s.ratios, PAPER) for s in samples]
    assert 0 < sum(on_known) < len(samples)
    assert on_known != on_paper

    # fit from the paper's set
    coef, rounds = fit(samples, "known")
    assert_recovers(coef, KNOWN)
    assert coef.name == "known"
    assert rounds > 1

    # one round short
    with pytest.raises(FitError, match="still change"):
        fit(samples, "known", rounds=rounds - 1)


def test_fit_needs_eight_points():
    eight = spread()[2::5]
    assert len(eight) == 8
    coef, _ = fit(eight, "eight")
    assert_recovers(coef, KNOWN)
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


def on_share(share):
    # Rtr/Z0 = 1 alone puts (33) at 0.693, and doubling keeps the share exact
    return Ratios(rl_z0=0.0, cl_cl=0.0, rtr_z0=1.0, trise_tf=PAPER.driver * share)


def test_share_bins_hold_every_point_once():
    bins = cut("share", (0.5, 1.0, 2.0, 4.0))
    assert [b.share for b in bins] == [(0.0, 0.5), (0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, math.inf)]
    assert all(b.regime == (0.0, math.inf) and b.trise == (0.0, math.inf) for b in bins)

    shares = [0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 9.0]
    for share in shares:
        x = on_share(share)
        assert bin_values(x)["share"] == share
        holding = [k for k, b in enumerate(bins) if b.holds(x)]
        assert len(holding) == 1, share

        # edges go up
        if share in (0.5, 1.0, 2.0, 4.0):
            assert bins[holding[0]].share[0] == share


def test_bin_values_by_hand():
    x = Ratios(rl_z0=2.0, cl_cl=0.05, rtr_z0=0.8, trise_tf=1.5)

    # (33) by hand: 0.754 + 0.5544
    values = bin_values(x)
    assert values["regime"] == pytest.approx(1.3084, rel=1e-12)
    assert values["trise"] == 1.5
    assert values["share"] == pytest.approx(1.5 / 1.3084, rel=1e-12)


def test_empty_bin_fails():
    for edges in ((1.0, 1.0), (2.0, 1.0)):
        for key in ("regime", "trise", "share"):
            with pytest.raises(FitError):
                Bin(**{key: edges})
    assert Bin(share=(1.0, 1.0 + 1e-9)).holds(on_share(1.0))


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
    assert overlap.coefficients(on_share(0.5)) is KNOWN


def fitted_example():
    digits = Coefficients("local_bin1", tof_ramp=0.123456789, distributed=0.398765432, driver=1.23456789e-3,
                       ramp=0.5, ramp_driver=0.0, load_line=7.654321e-5, load_driver=0.333333333, load_z0=2.71828183)
    bins = cut("share", (0.5, 2.0))
    return FittedDomain("local", [(bins[0], KNOWN), (bins[1], digits), (bins[2], STEEP)], PAPER)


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


@pytest.mark.parametrize("garble", [drop_single, negative, unknown_bin_key, renamed_bin_key, unknown_coefficient,
                                    no_bins])
def test_fits_file_with_a_bad_entry_fails(tmp_path, garble):
    data = json.loads(to_json(fitted_example(), "test_fit"))
    garble(data)
    path = tmp_path / "local.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        load(path)


def binned_training():
    # each bin's points follow their own set; the sets share the branch terms so that a single
    # set over both still settles
    low, high = cut("share", (1.0,))
    grid = itertools.product((0.25, 1.0, 3.0), (0.3, 0.8, 1.5, 2.5), (0.0, 0.5, 1.0, 2.0))
    out = []
    for k, (rl, rtr, trise) in enumerate(grid):
        x = Ratios(rl, (0.0, 0.1, 0.2)[k % 3], rtr, trise)
        out.append(truth(f"b{k}", x, KNOWN if low.holds(x) else STEEP))
    return (low, high), out


def test_fit_parts_fit_each_bin_and_the_single_set():
    bins, training = binned_training()
    low, high = bins
    assert sum(low.holds(s.ratios) for s in training) == 34
    assert sum(high.holds(s.ratios) for s in training) == 14

    parts = fit_parts("local", training, bins)
    fitted = fitted_domain("local", parts)
    assert [b for b, _ in fitted.bins] == [low, high]
    assert_recovers(fitted.bins[0][1], KNOWN)
    assert_recovers(fitted.bins[1][1], STEEP)
    assert [c.name for _, c in fitted.bins] == ["local_bin0", "local_bin1"]
    assert fitted.single.name == "local"

    single, single_rounds = fit(training, "local")
    assert fitted.single == single and parts["single_rounds"] == single_rounds
    assert fitted.single.ramp != pytest.approx(KNOWN.ramp, rel=1e-3)
    assert fitted.single.ramp != pytest.approx(STEEP.ramp, rel=1e-3)

    # the whole domain
    whole = fitted_domain("paper", fit_parts("paper", spread(), WHOLE))
    assert len(whole.bins) == 1 and whole.bins[0][1] is whole.single
    assert_recovers(whole.single, KNOWN)


def test_fit_parts_with_a_thin_bin():
    bins, training = binned_training()
    high = [s for s in training if bins[1].holds(s.ratios)]
    low = [s for s in training if bins[0].holds(s.ratios)]
    parts = fit_parts("local", low + high[:7], bins)
    assert "local_bin1: 7 points" in parts["bins"][1]["error"]
    assert fitted_domain("local", parts) is None
    assert len(fitted_domain("local", fit_parts("local", low + high[:8], bins)).bins) == 2
