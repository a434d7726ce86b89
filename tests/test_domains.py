import json
from dataclasses import replace

import pytest

from netcorr import cli
from netcorr.lines import domains, kit, study
from netcorr.lines.bench import TF
from netcorr.model.fit import NAMES, FitError, FittedDomain, load, to_json
from netcorr.model.unified import Coefficients, eq26_ramp_ratio

KNOWN = Coefficients("known", 0.1, 0.4, 0.6, 0.3, 0.2, 0.7, 0.5, 0.3)


def paper_results(named_delay=TF, coef=KNOWN):
    """The training and held-out study results, every point's truth made by a known set."""
    def result(names):
        sets = {}
        for name in names:
            rows = [dict(name=p.name, ngspice=eq26_ramp_ratio(p.ratios(), coef) * TF)
                    for p in study.sample(name, *study.SETS[name])]
            sets[name] = dict(rows=rows)
        return dict(sets=sets, named=None)

    held = result(study.heldout_sets())
    held["named"] = dict(point=dict(name=study.named_line().name), delay=named_delay)
    return result(study.training_sets()), held


def test_the_paper_sets_hold_their_counts():
    steps = sum(c for n, (_, c) in study.SETS.items() if not n.startswith("heldout") and n.endswith("_step"))
    ramps = sum(c for n, (_, c) in study.SETS.items() if not n.startswith("heldout") and n.endswith("_ramp"))
    assert steps >= 300 and ramps >= 300
    assert study.SETS["heldout_step"][1] >= 48 and study.SETS["heldout_ramp"][1] >= 48
    seeds = [s for s, _ in study.SETS.values()]
    assert len(set(seeds)) == len(seeds)

    # the held-out sets judged while the method was chosen train now, and fresh seeds hold out
    assert set(study.SEEN) <= set(study.training_sets())
    assert {study.SETS[n][0] for n in study.heldout_sets()}.isdisjoint({201, 202})


def test_paper_training_and_judged_points():
    training_result, held = paper_results()
    training = domains.paper_training(training_result)
    judged = domains.paper_judged(held)
    assert len(training) == sum(study.SETS[n][1] for n in study.training_sets())
    assert [s.name for s in judged][-1] == study.named_line().name
    assert not {s.name for s in training} & {s.name for s in judged}


def test_a_study_without_a_set_or_the_named_line_fails():
    training_result, held = paper_results(named_delay=None)
    with pytest.raises(FitError, match="no decided truth"):
        domains.paper_judged(held)
    del training_result["sets"]["seen_step"]
    with pytest.raises(FitError, match="seen_step"):
        domains.paper_training(training_result)


def kit_row(name):
    point = kit.KitPoint(name, "met1", 0.14, 500.0, r=0.8929e6, l=5.12e-7, c=0.08475e-9,
                         rtr=2000.0, trise=50e-12, cl=5e-15)
    return point, dict(name=point.name, point=point.__dict__, delay=300e-12)


def test_kit_samples_train_on_the_seen_set():
    point, row = kit_row("local_train_0")
    _, seen = kit_row("local_seen_0")
    _, held = kit_row("local_heldout_0")
    _, corner = kit_row("local_corner_0")
    _, held_corner = kit_row("local_heldout_corner_0")
    result = {"corner": "tt", "classes": {"local": {"train": {"rows": [row]}, "seen": {"rows": [seen]},
                                                    "corner": {"rows": [corner]}, "heldout": {"rows": [held]},
                                                    "heldout_corner": {"rows": [held_corner]}}}}
    training, judged = domains.kit_samples(result, "local")
    assert [s.name for s in training] == ["local_train_0", "local_seen_0", "local_corner_0"]
    assert [s.name for s in judged] == ["local_heldout_0", "local_heldout_corner_0"]
    assert training[0].ratios == point.ratios() and training[0].tf == pytest.approx(point.tf)

    # rL/Z0 and Rtr/Z0 by hand
    z0 = (5.12e-7 / 0.08475e-9) ** 0.5
    assert point.ratios().rl_z0 == pytest.approx(0.8929e6 * 500e-6 / z0, rel=1e-12)
    assert point.ratios().rtr_z0 == pytest.approx(2000.0 / z0, rel=1e-12)


def test_kit_seeds_are_fresh_for_every_class_and_corner():
    every = [s for c in kit.LAYER_CLASSES for corner in kit.CORNERS for s, _ in kit.seeds(c, corner).values()]
    assert len(set(every)) == len(every)
    held = {kit.seeds(c, corner)["heldout"][0] for c in kit.LAYER_CLASSES for corner in kit.CORNERS}
    seen = {kit.seeds(c, corner)["seen"][0] for c in kit.LAYER_CLASSES for corner in kit.CORNERS}
    assert seen == {401, 402, 411, 412, 421, 422} and held.isdisjoint(seen)


def test_stamps_follow_the_definition(monkeypatch):
    paper = domains.paper_stamp()
    assert paper["sets"]["train2_step"] == [103, 240] and "heldout_step" not in paper["sets"]
    assert paper["method"]["bins"] == {"front": [0.42, 0.5], "share": []}
    monkeypatch.setitem(study.SETS, "train2_step", (103, 241))
    assert domains.paper_stamp() != paper

    local = domains.kit_stamp("local", "tt")
    assert local["sets"] == {"train": [301, 384], "seen": [401, 96], "corner": [801, 192]}
    monkeypatch.setattr(kit, "LENGTH_UM", (50.0, 5000.0))
    assert domains.kit_stamp("local", "tt") != local
    monkeypatch.setattr(kit, "LENGTH_UM", (50.0, 6000.0))
    monkeypatch.setattr(kit, "CORNER_SHARE", (0.35, 5.0))
    assert domains.kit_stamp("local", "tt") != local


def test_the_committed_paper_sets_carry_the_current_stamp():
    fitted = load(domains.FITS / "paper.json")
    assert fitted.stamp == domains.paper_stamp()
    for corner in kit.CORNERS:
        for c in kit.LAYER_CLASSES:
            name = domains.domain_name(c, corner)
            assert load(domains.FITS / f"{name}.json").stamp == domains.kit_stamp(c, corner), name


def test_lines_kit_refuses_an_unknown_corner(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["lines-kit", "--corner", "ff"]) == 1
    assert "no kit domain at corner 'ff'" in capsys.readouterr().err
    assert cli.main(["lines-kit"]) == 1


def test_study_files_missing_or_garbled(tmp_path):
    with pytest.raises(FitError):
        domains.fit_all(tmp_path, tmp_path / "fits")
    (tmp_path / "lines").mkdir()
    (tmp_path / "lines" / "paper_training.json").write_text("{not json")
    with pytest.raises(FitError):
        domains.fit_all(tmp_path, tmp_path / "fits")
    assert not (tmp_path / "fits").exists()


def write_studies(tmp_path, coef=KNOWN):
    training_result, held = paper_results(coef=coef)
    (tmp_path / "lines").mkdir(exist_ok=True)
    (tmp_path / "lines" / "paper_training.json").write_text(json.dumps(training_result))
    (tmp_path / "lines" / "paper.json").write_text(json.dumps(held))


def test_fit_all_writes_a_set_only_where_every_bin_fits(tmp_path, monkeypatch):
    write_studies(tmp_path)
    summary = domains.fit_all(tmp_path, tmp_path / "fits", corners=())
    fitted = load(tmp_path / "fits" / "paper.json")
    assert fitted.stamp == domains.paper_stamp()
    assert len(fitted.bins) == 3 and summary["paper"]["parts"]["fitted"] is not None
    assert [cv["worst"]["ratio"] < 1e-3 for cv in summary["paper"]["cross"]] == [True] * 3

    # a bin that holds no training point leaves the domain without a set
    monkeypatch.setitem(domains.BINS, "paper", domains.cut("front", (0.01, 0.02)))
    summary = domains.fit_all(tmp_path, tmp_path / "fits", corners=())
    assert summary["paper"]["parts"]["fitted"] is None
    assert "0 points cannot fit" in summary["paper"]["parts"]["bins"][1]["error"]
    assert not (tmp_path / "fits" / "paper.json").exists()


def fitted(stamp=None):
    bins = domains.cut("share", (1.0,))
    return FittedDomain("kit_local_tt", [(bins[0], KNOWN), (bins[1], replace(KNOWN, name="b1"))],
                        replace(KNOWN, name="single"), stamp or {"study": "kit"})


@pytest.mark.parametrize("factor, differs", [(1.0009, False), (0.9991, False), (1.0011, True), (0.9989, True)])
def test_refit_differences_at_their_limit(factor, differs):
    a = fitted()
    moved = replace(KNOWN, name="b1", driver=KNOWN.driver * factor)
    b = FittedDomain(a.domain, [a.bins[0], (a.bins[1][0], moved)], a.single, a.stamp)
    found = domains.differences(a, b)
    assert bool(found) == differs
    if differs:
        assert "driver" in found[0] and "share 1 to inf" in found[0]


def test_refit_differences_in_bins_and_stamp():
    a = fitted()
    assert domains.differences(a, a) == []
    other = FittedDomain(a.domain, [(domains.WHOLE[0], KNOWN)], a.single, a.stamp)
    assert "bins differ" in domains.differences(a, other)[0]
    assert "another study" in domains.differences(a, fitted({"study": "kit", "seeds": 1}))[0]

    # near zero, a coefficient may move by the absolute tolerance
    zero = replace(KNOWN, name="single", load_z0=0.0)
    small = replace(KNOWN, name="single", load_z0=0.9e-6)
    assert domains.differences(FittedDomain(a.domain, a.bins, zero, a.stamp),
                               FittedDomain(a.domain, a.bins, small, a.stamp)) == []


def test_gate_verdicts():
    bins = domains.cut("share", (1.0,))
    training_result, held = paper_results()
    judged = domains.paper_judged(held)
    good = FittedDomain("paper", [(bins[0], KNOWN), (bins[1], KNOWN)], KNOWN)
    verdict, w, binned, single = domains.gate(good, judged)
    assert verdict == "met" and w["ratio"] < 1e-9 and len(binned) == len(single) == len(judged)

    # a set 10 % slow in either bin
    slow = Coefficients("slow", *(1.1 * getattr(KNOWN, k) for k in NAMES))
    for k in range(2):
        sets = list(good.bins)
        sets[k] = (sets[k][0], slow)
        verdict, w, _, _ = domains.gate(FittedDomain("paper", sets, KNOWN), judged)
        assert verdict == "missed" and w["ratio"] > 1.0


def test_folds_split_every_point_once():
    training_result, _ = paper_results()
    points = domains.paper_training(training_result)[:23]
    folds = domains.folds(points)
    assert sorted(s.name for f in folds for s in f) == sorted(s.name for s in points)
    assert [len(f) for f in folds] == [5, 5, 5, 4, 4]
    assert domains.folds(points) == folds


def test_the_paper_gate_fails_without_its_sets(tmp_path, capsys):
    _, held = paper_results()
    assert cli._paper_gate(held, tmp_path) == 1
    assert "no fitted set" in capsys.readouterr().err
    (tmp_path / "paper.json").write_text("{garbled")
    assert cli._paper_gate(held, tmp_path) == 1
    assert "not a fits file" in capsys.readouterr().err

    # sets made under another study
    (tmp_path / "paper.json").write_text(to_json(fitted({"study": "paper", "sets": {}}), "test"))
    assert cli._paper_gate(held, tmp_path) == 1
    assert "another study" in capsys.readouterr().err


def test_the_paper_gate_prints_its_figures(tmp_path, capsys):
    _, held = paper_results()
    bins = domains.PAPER_BINS
    sets = FittedDomain("paper", [(b, KNOWN) for b in bins], KNOWN, domains.paper_stamp())
    (tmp_path / "paper.json").write_text(to_json(sets, "test"))
    assert cli._paper_gate(held, tmp_path) == 0
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    assert float(figures["fit_heldout_worst_ratio"]) < 1e-3
    assert float(figures["fit_named_line_ratio"]) == pytest.approx(
        abs(eq26_ramp_ratio(study.named_line().ratios(), KNOWN) * TF - TF) / (0.05 * TF), rel=1e-4)
    assert "worst at" in out.err


def test_the_fit_needs_the_whole_kit_study(tmp_path):
    write_studies(tmp_path)
    _, held = kit_row("local_heldout_0")
    _, held_corner = kit_row("local_heldout_corner_0")
    heldout_only = {"corner": "tt", "sets": ["heldout", "heldout_corner"],
                    "classes": {c: {"heldout": {"rows": [held]}, "heldout_corner": {"rows": [held_corner]}}
                                for c in kit.LAYER_CLASSES}}
    del heldout_only["classes"]["global"]["heldout_corner"]
    assert [s.name for s in domains.kit_judged(heldout_only, "local")] == ["local_heldout_0", "local_heldout_corner_0"]
    assert [s.name for s in domains.kit_judged(heldout_only, "global")] == ["local_heldout_0"]
    with pytest.raises(FitError, match="has no intermediate set heldout_corner"):
        domains.kit_judged(dict(heldout_only, classes={"intermediate": {"heldout": {"rows": [held]}}}), "intermediate")

    # CI's held-out study has its own file and never stands for the whole study
    (tmp_path / "lines" / kit.study_file("tt", training=False)).write_text(json.dumps(heldout_only))
    with pytest.raises(FitError, match=r"kit_tt.json: no line study \(run netcorr lines-kit --corner tt --training"):
        domains.studies(tmp_path, corners=("tt",))

    # a held-out study where the whole one belongs
    (tmp_path / "lines" / kit.study_file("tt", training=True)).write_text(json.dumps(heldout_only))
    for read in (domains.studies, domains.training_studies):
        with pytest.raises(FitError, match="the kit study at tt has no local set train, seen, corner"):
            read(tmp_path, corners=("tt",))
