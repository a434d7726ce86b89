import json
import math
from dataclasses import replace

import pytest

from netcorr import cli
from netcorr.drivers import checks as drivers
from netcorr.lines import bench, domains, kit
from netcorr.lines.bench import TF, Point, ladder_deck, ltra_as_rc, ltra_deck, stop_time
from netcorr.lines.kit import CL_F, LENGTH_UM, MARGIN, RTR_OHM, TRISE_S, KitPoint, sample, seeds, uncovered
from netcorr.lines.study import Truth, decide
from netcorr.model.fit import FitError, FittedDomain, to_json
from netcorr.model.fit import share as fit_share
from netcorr.model.unified import PAPER, eq26_ramp_ratio
from netcorr.spice.run import SpiceError, run_deck
from netcorr.wires.ladder import LadderResponse, LineLoad
from netcorr.wires.line import Line, save_lines

# tt extraction, rounded
LI1 = Line("li1", 0.17, r=75.29e6, c=0.08769e-9)
MET1 = Line("met1", 0.14, r=0.8929e6, c=0.08475e-9)
MET5 = Line("met5", 1.6, r=0.01813e6, c=0.08781e-9)
LINES = [MET5, MET1, LI1]


def point(name, wire, length_um, rtr, trise, cl):
    return KitPoint(name, wire.layer, wire.width_um, length_um, wire.r, wire.l, wire.c, rtr, trise, cl)


def test_sample_is_fixed_by_its_seed_and_in_range():
    a = sample(LINES, "local", "train", 301, 24)
    assert a == sample(LINES, "local", "train", 301, 24)
    assert a != sample(LINES, "local", "train", 302, 24)
    assert [p.name for p in a] == [f"local_train_{i}" for i in range(24)]
    assert {p.layer for p in a} == {"li1", "met1"}

    wires = {wire.layer: wire for wire in LINES}
    for p in a + sample(LINES, "global", "heldout", 401, 12):
        wire = wires[p.layer]
        assert (p.width_um, p.r, p.l, p.c) == (wire.width_um, wire.r, wire.l, wire.c)
        assert LENGTH_UM[0] <= p.length_um <= LENGTH_UM[1]
        assert RTR_OHM[0] <= p.rtr <= RTR_OHM[1]
        assert TRISE_S[0] <= p.trise <= TRISE_S[1]
        assert CL_F[0] <= p.cl <= CL_F[1]
    assert {p.layer for p in sample(LINES, "global", "heldout", 401, 12)} == {"met5"}


def step_by_hand(p):
    """The step RC delay of (16) with its load terms, from the paper's printed constants."""
    line_c = p.c * p.length
    return 0.377 * p.r * p.c * p.length ** 2 + 0.693 * p.rtr * (line_c + p.cl) + 0.693 * p.r * p.length * p.cl


def test_corner_sample_is_fixed_by_its_seed_and_spans_the_share_edges():
    a = kit.corner_sample(LINES, "local", "corner", 801, 48)
    assert a == kit.corner_sample(LINES, "local", "corner", 801, 48)
    assert a != kit.corner_sample(LINES, "local", "corner", 802, 48)
    assert [p.name for p in a] == [f"local_corner_{i}" for i in range(48)]
    shares = []
    for p in a + kit.corner_sample(LINES, "global", "corner", 821, 48):
        assert kit.CORNER_LENGTH_UM[0] <= p.length_um <= kit.CORNER_LENGTH_UM[1]
        assert kit.CORNER_RTR_OHM[0] <= p.rtr <= kit.CORNER_RTR_OHM[1]
        assert TRISE_S[0] <= p.trise <= TRISE_S[1] and CL_F[0] <= p.cl <= CL_F[1]
        share = p.trise / step_by_hand(p)
        assert share == pytest.approx(fit_share(p.ratios()), rel=1e-9)
        if TRISE_S[0] < p.trise < TRISE_S[1]:
            assert kit.CORNER_SHARE[0] <= share <= kit.CORNER_SHARE[1]
            shares.append(share)
    for edge in (0.5, 1.0, 2.0, 4.0):
        assert any(edge / 1.5 < x < edge for x in shares) and any(edge < x < edge * 1.5 for x in shares), edge


def test_corner_sample_holds_trise_at_the_ends_of_its_range():
    # li1 of 1.5 mm or more is some 100 kohm: its least share needs a ramp far past 2 ns
    li1 = [p for p in kit.corner_sample(LINES, "local", "corner", 801, 48) if p.layer == "li1"]
    assert li1 and all(p.trise == TRISE_S[1] for p in li1)
    assert all(kit.CORNER_SHARE[0] * step_by_hand(p) > TRISE_S[1] for p in li1)

    # behind 120 ohm, 1.5 mm of met5 charges in some 11 ps: a share of 0.35 is under 30 ps
    low = replace(kit.corner_sample(LINES, "global", "corner", 821, 1)[0], length_um=1500.0, rtr=120.0, cl=0.5e-15)
    assert kit.CORNER_SHARE[0] * step_by_hand(low) < TRISE_S[0]
    held = [p for p in kit.corner_sample(LINES, "global", "corner", 821, 96) if p.trise == TRISE_S[0]]
    assert held and all(p.trise / step_by_hand(p) > kit.CORNER_SHARE[0] for p in held)


def test_every_class_and_corner_draws_its_own_seeds():
    drawn = [seed for layer_class in kit.LAYER_CLASSES for corner in kit.CORNERS
             for seed, _ in seeds(layer_class, corner).values()]
    assert len(drawn) == len(set(drawn)) == 3 * 6 + 2 * 4
    assert all(list(seeds("global", corner)) == ["train", "seen", "heldout"] for corner in kit.CORNERS)


def test_sample_of_a_class_without_wires_fails():
    with pytest.raises(ValueError, match="intermediate"):
        sample(LINES, "intermediate", "train", 301, 4)
    with pytest.raises(ValueError, match="no layer class"):
        sample(LINES, "top", "train", 301, 4)


def cell_of(r=2000.0, co=2e-15):
    return {"outputs": {"X": {"related_pin": "A", "edges": {"rise": {"r": r}, "fall": {"r": 1500.0}}}},
            "inputs": {"A": {"Co_rise": co, "Co_fall": 2.1e-15}}}


def unseen_of(trise=50e-12, error=None, length_um=2000.0, stage_r=1800.0):
    point = dict(cell="buf_4", edge="rise", line="met3_w0.3_2000um", slew=70e-12, trise=trise, r=stage_r,
                 error=error, effect=None if error else 0.004)
    lines = [dict(name="met2_w0.14_800um", length_um=800.0), dict(name="met3_w0.3_2000um", length_um=length_um)]
    return {"points": [point, dict(point, cell="buf_2", edge="fall", trise=41e-12, r=1400.0, error=None,
                                   effect=-0.003)],
            "lines": {"buf_2": lines[:1], "buf_4": lines}}


def drivers_with(group="cells", r=2000.0, co=2e-15, **unseen):
    data = {"cells": {"buf_2": cell_of()}, "sampled": {"buf_1": cell_of()}, "unseen": unseen_of(**unseen)}
    data[group]["buf_4"] = cell_of(r, co)
    return data


@pytest.mark.parametrize("group", ["cells", "sampled"])
@pytest.mark.parametrize("key, low, high, label", [
    ("r", *RTR_OHM, "buf_4 X rise: R"),
    ("stage_r", *RTR_OHM, "buf_4 rise on met3_w0.3_2000um at 70 ps: R"),
    ("co", *CL_F, "buf_4 A Co_rise:"),
    ("trise", *TRISE_S, "buf_4 rise on met3_w0.3_2000um at 70 ps: Trise"),
])
def test_uncovered_just_past_each_end(group, key, low, high, label):
    inside, outside = (low * MARGIN, high / MARGIN), (low * MARGIN * 0.999, high / MARGIN * 1.001)

    # just inside the margin
    for value in inside + (inside[0] * 1.001, inside[1] * 0.999):
        assert uncovered(drivers_with(group, **{key: value})) == [], value

    # just past it, and past the range itself
    for value in outside + (low * 0.999, high * 1.001):
        found = uncovered(drivers_with(group, **{key: value}))
        assert len(found) == 1, value
        assert found[0].startswith(label) and "outside" in found[0] and "margin of 10 %" in found[0]


def test_a_refused_stage_is_not_judged():
    assert uncovered(drivers_with(trise=TRISE_S[1] * 2, error="Ceff has not settled after 50 rounds")) == []
    assert len(uncovered(drivers_with(trise=TRISE_S[1] * 2))) == 1


def test_a_stage_past_the_slew_axis_is_not_judged():
    data = drivers_with(trise=TRISE_S[1] * 2)
    data["unseen"]["points"][0]["effect"] = None
    assert uncovered(data) == []


@pytest.mark.parametrize("length_um, covered", [(LENGTH_UM[1], True), (LENGTH_UM[1] * 1.001, False),
                                                (LENGTH_UM[0], True), (LENGTH_UM[0] * 0.999, False)])
def test_uncovered_unseen_line_length(length_um, covered):
    found = uncovered(drivers_with(length_um=length_um))
    assert (found == []) == covered
    if not covered:
        assert len(found) == 1 and found[0].startswith("unseen line met3_w0.3_2000um: length")


@pytest.mark.parametrize("key", ["cells", "sampled", "unseen"])
def test_uncovered_without_a_group_or_unseen_fails(key):
    data = drivers_with()
    del data[key]
    with pytest.raises(KeyError):
        uncovered(data)


@pytest.mark.parametrize("share, as_rc", [(0.99, False), (1.01, True)])
def test_ltra_as_rc_at_its_limit(monkeypatch, share, as_rc):
    p = point("edge", MET1, 500.0, 2000.0, 50e-12, 5e-15)

    # window by hand
    r, l, c = p.r * 500e-6, p.l * 500e-6, p.c * 500e-6
    elmore = 2000.0 * (c + 5e-15) + r * (c / 2 + 5e-15)
    window = 50e-12 + 2 * math.sqrt(l * c) + 1.5 * elmore
    assert stop_time(p) == pytest.approx(window, rel=1e-12)

    value = r * window / (2 * l)
    assert value < bench.LTRA_EXP_LIMIT
    monkeypatch.setattr(bench, "LTRA_EXP_LIMIT", value / share)
    assert ltra_as_rc(p) == as_rc


def test_met1_ladder_against_the_modal_ladder(tmp_path):
    p = point("met1_500", MET1, 500.0, 2000.0, 50e-12, 5e-15)
    assert not ltra_as_rc(p)
    ladder = run_deck(ladder_deck([p], 200, "met1_ladder"), folder=tmp_path / "ladder")["p0"]["td"]
    modal = LadderResponse(LineLoad(MET1, 500e-6, 5e-15, sections=200), 2000.0).crossings([0.5], 50e-12)[0]
    assert ladder == pytest.approx(modal, rel=5e-4)


    # LTRA against the ladder
    ltra = run_deck(ltra_deck([p], "met1_ltra"), folder=tmp_path / "ltra")["p0"]["td"]
    assert ltra == pytest.approx(ladder, rel=1e-2)


def test_li1_ltra_as_an_rc_line(tmp_path, monkeypatch):
    p = point("li1_100", LI1, 100.0, 10e3, 50e-12, 5e-15)
    assert ltra_as_rc(p)
    ladder = run_deck(ladder_deck([p], 200, "li1_ladder"), folder=tmp_path / "ladder")["p0"]["td"]
    ltra = run_deck(ltra_deck([p], "li1_ltra"), folder=tmp_path / "ltra")["p0"]["td"]
    assert ltra == pytest.approx(ladder, rel=1e-2)

    # with its inductance kept, LTRA's exp(r t / 2l) nears overflow and the run stops short
    monkeypatch.setattr(bench, "LTRA_EXP_LIMIT", math.inf)
    with pytest.raises(SpiceError):
        run_deck(ltra_deck([p], "li1_rlc"), folder=tmp_path / "rlc")
    assert "Timestep too small" in (tmp_path / "rlc" / "li1_rlc.out").read_text()


def truth(ladder, ltra, steps, exact=None):
    return Truth(Point("fallback", 1.0, 0.0, 0.5, 0.0), ladder={n: v * TF for n, v in ladder.items()},
                 ltra=ltra * TF, ltra_steps={n: v * TF for n, v in steps.items()},
                 exact=None if exact is None else exact * TF)


def smeared(last):
    # still moving at N = 800
    return {200: 1.03 * last, 400: 1.015 * last, 800: last}


def test_ltra_decides_where_the_ladder_does_not_converge():
    t = decide(truth(smeared(1.003), 1.0000, {200: 1.0009}, exact=1.0010))
    assert (t.source, t.sections, t.problem) == ("ltra", None, "")
    assert t.delay == pytest.approx(1.0009 * TF, rel=1e-12)

    # first agreeing pair
    t = decide(truth(smeared(1.003), 1.0200, {200: 1.0100, 400: 1.0005, 800: 1.0003}, exact=1.0))
    assert t.source == "ltra" and not t.problem
    assert t.delay == pytest.approx(1.0003 * TF, rel=1e-12)


def test_ltra_steps_that_never_agree():
    t = decide(truth(smeared(1.003), 1.0000, {200: 1.0011}, exact=1.0))
    assert t.delay is None and t.source == ""
    assert "does not converge by N = 800" in t.problem and "nor LTRA" in t.problem

    t = decide(truth(smeared(1.003), 1.00, {200: 1.01, 400: 1.02, 800: 1.03, 1600: 1.04}, exact=1.0))
    assert t.delay is None and "nor LTRA by tf/1600" in t.problem


@pytest.mark.parametrize("off, decided", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_exact_line_against_ltra_at_its_limit(off, decided):
    # the exact line is LTRA's cross-check within 0.5 %; the ladder at N = 800 has no say
    exact = 1.25
    t = decide(truth(smeared(1.01), exact * off, {200: exact * off}, exact=exact))
    if decided:
        assert t.source == "ltra" and not t.problem
        assert t.delay == pytest.approx(exact * off * TF, rel=1e-12)
    else:
        assert t.delay is None and t.source == ""
        assert "LTRA at tf/200" in t.problem and "the exact line 1.25000 tf" in t.problem


def test_ltra_without_the_exact_line():
    t = decide(truth(smeared(1.003), 1.0000, {200: 1.0009}))
    assert t.delay is None and "the exact line has no value" in t.problem
    t.exact_problem = "no crossing by 400 steps"
    t.problem = ""
    assert "(no crossing by 400 steps)" in decide(t).problem


def test_ltra_run_as_rc_does_not_decide(monkeypatch):
    monkeypatch.setattr(bench, "LTRA_EXP_LIMIT", 0.0)
    t = decide(truth(smeared(1.003), 1.0000, {200: 1.0009}, exact=1.0009))
    assert t.delay is None and "RC line" in t.problem


def test_a_converged_ladder_still_decides():
    t = decide(truth({200: 1.0100, 400: 1.0095}, 1.0090, {200: 1.0089}))
    assert (t.source, t.sections, t.problem) == ("ladder", 400, "")
    assert t.delay == pytest.approx(1.0095 * TF, rel=1e-12)


@pytest.mark.parametrize("off, decided", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_exact_line_checks_a_ladder_that_ltra_misses(off, decided):
    # local_heldout_34 at tt: LTRA 887.40 ps, refined, against the ladder's 897.49 ps and the
    # exact line's 897.49 ps
    ladder = {200: 1.0005, 400: 1.0}
    t = decide(truth(ladder, 0.988, {200: 0.9887, 400: 0.9888}, exact=off))
    assert t.delay == pytest.approx(TF, rel=1e-12) and t.source == "ladder"
    if decided:
        assert (t.problem, t.check) == ("", "exact")
    else:
        assert "against the ladder's" in t.problem and "the exact line" in t.problem


def test_ltra_within_its_limit_needs_no_exact_line():
    t = decide(truth({200: 1.0005, 400: 1.0}, 0.9905, {}))
    assert (t.problem, t.check, t.exact) == ("", "ltra", None)
    t = decide(truth({200: 1.0005, 400: 1.0}, 0.9895, {200: 0.9894, 400: 0.9894}))
    assert "the exact line has no value" in t.problem


MET3 = Line("met3", 0.3, r=0.1567e6, c=0.08569e-9)


def fake_truths(ran):
    """Each point's truth set by the paper's coefficients; the names of the points run go to ran."""
    def run_truth(runner, points):
        ran.extend(p.name for p in points)
        out = []
        for p in points:
            delay = eq26_ramp_ratio(p.ratios(), PAPER) * p.tf
            out.append(Truth(p, ladder={200: delay, 400: delay}, ltra=delay, delay=delay, sections=400,
                             source="ladder"))
        return out
    return run_truth


def kit_wires(tmp_path):
    save_lines([replace(x, style="ngspice()") for x in (LI1, MET1, MET3, MET5)], tmp_path / "wires" / "tt.json",
               corner="tt", style="ngspice()")
    return tmp_path / "wires"


def test_a_heldout_study_runs_the_heldout_points_alone(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(kit, "run_truth", fake_truths(ran))
    result = kit.study(None, kit_wires(tmp_path), drivers_with(), "tt", kit.HELDOUT_STUDY)
    assert result["sets"] == ["heldout", "heldout_corner"]
    for c in kit.LAYER_CLASSES:
        names = ["heldout", "heldout_corner"] if c in kit.CORNER_CLASSES else ["heldout"]
        assert list(result["classes"][c]) == names
        for name, draw in zip(names, (sample, kit.corner_sample)):
            seed, count = seeds(c, "tt")[name]
            held = result["classes"][c][name]
            assert (held["seed"], held["points"]) == (seed, count)
            assert [r["name"] for r in held["rows"]] == [f"{c}_{name}_{i}" for i in range(count)]
            assert [kit.point_of(r) for r in held["rows"]] == draw([LI1, MET1, MET3, MET5], c, name, seed, count)
    assert len(ran) == 3 * kit.HELDOUT[1] + 2 * kit.HELDOUT_CORNER[1] and all("_heldout_" in name for name in ran)


def test_the_whole_study_draws_train_and_seen(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(kit, "run_truth", fake_truths(ran))
    result = kit.study(None, kit_wires(tmp_path), drivers_with(), "tt", kit.WHOLE_STUDY)
    for c in kit.LAYER_CLASSES:
        assert {n: (s["seed"], s["points"], len(s["rows"])) for n, s in result["classes"][c].items()} == {
            n: (seed, count, count) for n, (seed, count) in seeds(c, "tt").items()}
    assert len(ran) == 3 * (kit.TRAIN[1] + kit.SEEN[1] + kit.HELDOUT[1]) + 2 * (kit.CORNER[1] + kit.HELDOUT_CORNER[1])


@pytest.mark.parametrize("sets", [(), ("heldout", "test"), ("training",)])
def test_a_study_of_unknown_sets_fails(tmp_path, sets):
    with pytest.raises(ValueError, match="the sets are train, seen, corner, heldout, heldout_corner"):
        kit.domain(kit_wires(tmp_path), "local", "tt", sets)


def commit(tmp_path, sets):
    (tmp_path / "fits").mkdir(exist_ok=True)
    for c in kit.LAYER_CLASSES:
        (tmp_path / "fits" / f"kit_{c}_tt.json").write_text(to_json(sets(c), "test"))


def paper_sets(c, stamp=None):
    return FittedDomain(domains.domain_name(c, "tt"), [(b, PAPER) for b in domains.BINS[c]], PAPER,
                        stamp or domains.kit_stamp(c, "tt"))


def lines_kit(tmp_path, monkeypatch, *options, survivors="", truths=None):
    """netcorr lines-kit at tt on fake truths, judged with the sets in tmp_path/fits, with the survivors
    of the TOML text ``survivors``."""
    ran = []
    monkeypatch.setattr(kit, "run_truth", (truths or fake_truths)(ran))
    monkeypatch.setattr(drivers, "load", lambda path: drivers_with())
    monkeypatch.setattr(cli, "_lines_run", lambda command, jobs: command)
    (tmp_path / "survivors.toml").write_text(survivors)
    code = cli.main(["lines-kit", "--corner", "tt", "--build", str(tmp_path / "build"), "--wires",
                     str(kit_wires(tmp_path)), "--fits", str(tmp_path / "fits"), "--survivors",
                     str(tmp_path / "survivors.toml"), *options])
    return code, ran


def test_lines_kit_judges_the_heldout_points_alone(tmp_path, monkeypatch, capsys):
    commit(tmp_path, paper_sets)
    code, ran = lines_kit(tmp_path, monkeypatch)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0 and len(ran) == 3 * kit.HELDOUT[1] + 2 * kit.HELDOUT_CORNER[1]
    for c in kit.LAYER_CLASSES:
        assert figures.pop(f"{c}_heldout_points") == figures.pop(f"{c}_heldout_decided") == "96"
        if c in kit.CORNER_CLASSES:
            assert figures.pop(f"{c}_heldout_corner_points") == figures.pop(f"{c}_heldout_corner_decided") == "96"
        assert float(figures.pop(f"{c}_fit_heldout_worst_ratio")) < 1e-3
        assert float(figures.pop(f"paper_{c}_worst_pct")) < 1e-6
        assert float(figures.pop(f"paper_{c}_median_pct")) < 1e-6
    assert figures == {"heldout_undecided": "0", "survivors": "0"}

    # its own file, never the one that netcorr fit reads
    lines = tmp_path / "build" / "lines"
    assert sorted(p.name for p in lines.iterdir()) == ["kit_heldout_tt.json"]
    result = json.loads((lines / "kit_heldout_tt.json").read_text())
    assert result["run"] == "netcorr lines-kit --corner tt"
    with pytest.raises(FitError, match="has no local set train, seen, corner"):
        domains.kit_samples(result, "local")


def test_lines_kit_training_refits_every_set(tmp_path, monkeypatch, capsys):
    # the paper's set made every truth, but a bin's coefficient that no point there bears on refits to 0
    commit(tmp_path, paper_sets)
    code, ran = lines_kit(tmp_path, monkeypatch, "--training")
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    assert code == 0 and len(ran) == 3 * (kit.TRAIN[1] + kit.SEEN[1] + kit.HELDOUT[1]) + \
        2 * (kit.CORNER[1] + kit.HELDOUT_CORNER[1])
    for c in kit.LAYER_CLASSES:
        assert [figures[f"{c}_{n}_points"] for n in ("train", "seen", "heldout")] == ["384", "96", "96"]
        assert figures.get(f"{c}_corner_points") == ("192" if c in kit.CORNER_CLASSES else None)
        assert float(figures[f"{c}_fit_heldout_worst_ratio"]) < 1e-3
    assert (figures["train_listed"], figures["heldout_undecided"]) == ("0", "0")
    assert int(figures["refit_differs"]) > 0 and "refit against 0.15 committed" in out.err

    # the sets that make fit would commit from this study
    result = json.loads((tmp_path / "build" / "lines" / "kit_tt.json").read_text())
    assert result["sets"] == ["train", "seen", "corner", "heldout", "heldout_corner"]
    assert len(domains.kit_samples(result, "global")[0]) == kit.TRAIN[1] + kit.SEEN[1]
    assert len(domains.kit_samples(result, "local")[0]) == kit.TRAIN[1] + kit.SEEN[1] + kit.CORNER[1]
    assert len(domains.kit_samples(result, "global")[1]) == kit.HELDOUT[1]
    assert len(domains.kit_samples(result, "local")[1]) == kit.HELDOUT[1] + kit.HELDOUT_CORNER[1]
    commit(tmp_path, lambda c: domains.fit_domain(domains.domain_name(c, "tt"), domains.kit_samples(result, c)[0],
                                                  domains.BINS[c], domains.kit_stamp(c, "tt"))["fitted"])
    assert lines_kit(tmp_path, monkeypatch, "--training")[0] == 0
    assert "refit_differs = 0" in capsys.readouterr().out.splitlines()


def test_lines_kit_study_for_the_fit(tmp_path, monkeypatch, capsys):
    code, _ = lines_kit(tmp_path, monkeypatch, "--training", "--study-only")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert "refit_differs" not in figures and not any(k.endswith("_fit_heldout_worst_ratio") for k in figures)
    result = json.loads((tmp_path / "build" / "lines" / "kit_tt.json").read_text())
    assert result["run"] == "netcorr lines-kit --corner tt --training --study-only"
    assert list(result["classes"]["global"]) == ["train", "seen", "heldout"]
    assert all(list(result["classes"][c]) == list(kit.WHOLE_STUDY) for c in kit.CORNER_CLASSES)


def test_lines_kit_fails_on_sets_of_another_study(tmp_path, monkeypatch, capsys):
    stale = dict(domains.kit_stamp("local", "tt"), sets={"train": [301, 383], "seen": [401, 96]})
    commit(tmp_path, lambda c: paper_sets(c, stale))
    code, _ = lines_kit(tmp_path, monkeypatch)
    out = capsys.readouterr()
    assert code == 1 and "kit_local_tt.json was made under another study or method" in out.err
    assert "local_fit_heldout_worst_ratio" not in out.out
