import json
import math

import pytest

from netcorr import cli
from netcorr.lines import bench, study
from netcorr.lines.bench import TF, Point, ladder_deck, ltra_deck
from netcorr.lines.study import RANGES, Truth, converged, decide, model_delay, sample, worst
from netcorr.spice.run import Runner, SpiceError, run_deck


def test_matched_lossless_line_by_hand(tmp_path):
    # a matched source launches half the ramp, which doubles at the open end tf later, so the far
    # end reaches 50 % at tf + 0.5 Trise; r is 1e-6 Z0 since ngspice refuses a zero resistor
    p = Point("matched", rl_z0=1e-6, cl_cl=0.0, rtr_z0=1.0, trise_tf=1.0)
    td = run_deck(ladder_deck([p], 200, "matched"), folder=tmp_path)["p0"]["td"]
    assert td == pytest.approx(1.5 * TF, rel=2e-3)


def test_ltra_against_the_ladder(tmp_path):
    p = Point("mid", rl_z0=1.0, cl_cl=0.05, rtr_z0=0.5, trise_tf=1.0)
    ladder = run_deck(ladder_deck([p], 400, "mid_ladder"), folder=tmp_path / "ladder")["p0"]["td"]
    ltra = run_deck(ltra_deck([p], "mid_ltra"), folder=tmp_path / "ltra")["p0"]["td"]
    assert ltra == pytest.approx(ladder, rel=1e-3)
    assert ladder / TF == pytest.approx(1.635, abs=2e-3)


@pytest.mark.parametrize("ratio, ok", [(1.000999, True), (0.999001, True), (1.001001, False), (0.998999, False)])
def test_convergence_rule_at_its_limit(ratio, ok):
    assert converged(ratio * 100e-12, 100e-12) == ok


def truth(name, ladder, ltra):
    return Truth(Point(name, 1.0, 0.0, 0.5, 0.0), ladder={n: v * TF for n, v in ladder.items()}, ltra=ltra * TF)


def test_decide():
    t = decide(truth("a", {200: 1.0100, 400: 1.0095}, 1.0090))
    assert t.delay == pytest.approx(1.0095 * TF) and t.sections == 400 and not t.problem
    t = decide(truth("b", {200: 1.02, 400: 1.01, 800: 1.005}, 1.000))
    assert t.delay is None and "does not converge by N = 800" in t.problem
    t = decide(truth("c", {200: 1.0100, 400: 1.0095}, 1.0200))
    assert "LTRA" in t.problem
    t = decide(truth("d", {200: 1.0100, 400: 1.0095, 800: 1.0094}, 1.0095 * 1.0099))
    assert t.sections == 400 and not t.problem


def test_samples_are_fixed_and_in_range():
    a, b = sample("train_ramp", 102, 6), sample("train_ramp", 102, 6)
    assert a == b
    assert sample("heldout_ramp", 202, 6) != a
    for p in a:
        for k, (lo, hi) in RANGES.items():
            assert lo <= getattr(p, k) <= hi
    assert all(p.trise_tf == 0.0 for p in sample("train_step", 101, 6))


def test_named_line_branch_gap():
    p = study.named_line()
    rc = 0.377 * p.rl_z0 + 0.693 * p.rtr_z0
    assert (1.0 - rc) * TF >= 2 * max(0.05 * TF, 2e-12)
    assert model_delay(p) == pytest.approx(TF, rel=1e-12)


def row(name, rel):
    return dict(name=name, rel=rel)


def test_worst_both_orders():
    a, b = row("a", -0.08), row("b", 0.05)
    assert worst([a, b]) is a and worst([b, a]) is a
    with pytest.raises(study.StudyError):
        worst([])


def test_cache_hit_and_template_change(tmp_path, monkeypatch):
    p = Point("c", rl_z0=0.5, cl_cl=0.02, rtr_z0=0.5, trise_tf=1.0)
    runner = Runner(tmp_path, jobs=1)
    first = runner.run([ltra_deck([p], "cache_ltra")])
    assert runner.started == 1
    again = runner.run([ltra_deck([p], "cache_ltra")])
    assert (runner.started, runner.hits) == (1, 1) and again == first
    original = bench.template
    monkeypatch.setattr(bench, "template", lambda name: original(name).replace("set num_threads=1",
                                                                                "set num_threads=1\n* changed"))
    runner.run([ltra_deck([p], "cache_ltra")])
    assert runner.started == 2


def test_a_window_without_the_crossing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "stop_time", lambda p: 0.2 * TF)
    with pytest.raises(SpiceError):
        run_deck(ltra_deck([Point("short", 1.0, 0.0, 0.5, 0.0)], "short"), folder=tmp_path)


def test_bad_point_fails():
    with pytest.raises(ValueError):
        Point("bad", rl_z0=-0.1, cl_cl=0.0, rtr_z0=0.5, trise_tf=0.0)
    with pytest.raises(ValueError):
        Point("bad", rl_z0=0.1, cl_cl=0.0, rtr_z0=0.0, trise_tf=0.0)


def test_undecided_heldout_point_fails_the_bench(tmp_path, monkeypatch, capsys):
    def fake(runner, points):
        out = []
        for p in points:
            t = Truth(p, ladder={200: TF, 400: TF}, ltra=TF)
            if p.name == "heldout_step_0":
                t.ladder = {200: 1.02 * TF, 400: 1.01 * TF, 800: 1.005 * TF, 1600: 1.003 * TF}
            out.append(decide(t))
        return out
    monkeypatch.setattr(study, "run_truth", fake)
    code = cli.main(["lines", "--figures-only", "--build", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "heldout_undecided = 1" in captured.out
    assert "heldout_step_0" in captured.err
    saved = json.loads((tmp_path / "lines" / "paper.json").read_text())
    assert [r["name"] for r in saved["undecided_heldout"]] == ["heldout_step_0"]


def test_ltra_refined_where_it_disagrees_with_a_converged_ladder():
    ladder = {200: 1.0100, 400: 1.0095}

    # refined LTRA settles within 1 % of the ladder
    t = truth("a", ladder, 1.0095 * 0.985)
    t.ltra_steps = {200: 1.0095 * 0.9950 * TF, 400: 1.0095 * 0.9955 * TF}
    t = decide(t)
    assert t.source == "ladder" and not t.problem

    # settles, but more than 1 % off
    t = truth("b", ladder, 1.0095 * 0.985)
    t.ltra_steps = {200: 1.0095 * 0.9880 * TF, 400: 1.0095 * 0.9885 * TF}
    assert "against the ladder's" in decide(t).problem

    # never settles
    t = truth("c", ladder, 1.0095 * 0.985)
    t.ltra_steps = {n: v * TF for n, v in {200: 0.98, 400: 0.99, 800: 1.0, 1600: 1.0095}.items()}
    assert "does not settle" in decide(t).problem


def test_ltra_truth_on_the_front_by_hand(tmp_path):
    # seen_step_8: the front arrives at tf with 2 Z0/(Z0+Rtr) exp(-rL/2Z0) of the step and
    # charges CL through Z0, so the far end crosses 50 % at tf - Z0 CL ln(1 - 0.5/front);
    # the loss tail behind the front is left out, and it moves the crossing by about 1e-5 tf
    p = {q.name: q for q in sample("seen_step", *study.SETS["seen_step"])}["seen_step_8"]
    front = 2.0 / (1.0 + p.rtr_z0) * math.exp(-p.rl_z0 / 2.0)
    hand = 1.0 - p.cl_cl * math.log(1.0 - 0.5 / front)
    ltra = run_deck(ltra_deck([p], "front", 200), folder=tmp_path)["p0"]["td"]
    assert ltra / TF == pytest.approx(hand, rel=5e-4)
    assert hand == pytest.approx(1.00398, abs=1e-5)
