import json

import pytest

from netcorr import cli
from netcorr.lines import domains, kit, study
from netcorr.lines.bench import TF
from netcorr.model.fit import NAMES, FitError
from netcorr.model.unified import Coefficients, eq26_ramp_ratio


def paper_result(named_delay=TF):
    """A study result with every point's truth made by a known set."""
    known = Coefficients("known", 0.1, 0.4, 0.6, 0.3, 0.2, 0.7, 0.5, 0.3)
    sets = {}
    for name, (seed, count) in study.SETS.items():
        rows = []
        for p in study.sample(name, seed, count):
            delay = eq26_ramp_ratio(p.ratios(), known) * TF
            rows.append(dict(name=p.name, ngspice=delay))
        sets[name] = dict(rows=rows)
    return dict(sets=sets, named=dict(delay=named_delay)), known


def test_paper_samples_judge_the_named_line_with_the_held_out_sets():
    result, _ = paper_result()
    training, judged = domains.paper_samples(result)
    assert len(training) == sum(c for n, (s, c) in study.SETS.items() if n.startswith("train"))
    assert [s.name for s in judged][-1] == study.named_line().name
    assert not {s.name for s in training} & {s.name for s in judged}


def test_named_line_without_truth_fails():
    result, _ = paper_result(named_delay=None)
    with pytest.raises(FitError):
        domains.paper_samples(result)


def test_kit_samples_keep_the_class_and_its_ratios():
    point = kit.KitPoint("local_train_0", "met1", 0.14, 500.0, r=0.8929e6, l=5.12e-7, c=0.08475e-9,
                         rtr=2000.0, trise=50e-12, cl=5e-15)
    row = dict(name=point.name, point=point.__dict__, delay=300e-12)
    result = {"corner": "tt", "classes": {"local": {"train": {"rows": [row]}, "heldout": {"rows": []}}}}
    training, judged = domains.kit_samples(result, "local")
    assert training[0].ratios == point.ratios() and training[0].tf == pytest.approx(point.tf)
    assert judged == []

    # rL/Z0 and Rtr/Z0 by hand
    z0 = (5.12e-7 / 0.08475e-9) ** 0.5
    assert point.ratios().rl_z0 == pytest.approx(0.8929e6 * 500e-6 / z0, rel=1e-12)
    assert point.ratios().rtr_z0 == pytest.approx(2000.0 / z0, rel=1e-12)


def test_lines_kit_refuses_an_unknown_corner(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["lines-kit", "--corner", "ff"]) == 1
    assert "no kit domain at corner 'ff'" in capsys.readouterr().err
    assert cli.main(["lines-kit"]) == 1


def test_study_files_missing_or_garbled(tmp_path):
    with pytest.raises(FitError):
        domains.fit_all(tmp_path, tmp_path / "fits")
    (tmp_path / "lines").mkdir()
    (tmp_path / "lines" / "paper.json").write_text("{not json")
    with pytest.raises(FitError):
        domains.fit_all(tmp_path, tmp_path / "fits")


def test_fit_all_writes_a_set_only_where_every_part_fits(tmp_path, monkeypatch):
    result, known = paper_result()
    (tmp_path / "lines").mkdir()
    (tmp_path / "lines" / "paper.json").write_text(json.dumps(result))
    summary = domains.fit_all(tmp_path, tmp_path / "fits", corners=())
    assert (tmp_path / "fits" / "paper.json").is_file()
    assert summary["paper"]["fitted"] is not None

    # a bin that holds no training point leaves the domain without a set
    monkeypatch.setitem(domains.BINS, "paper", domains.cut("regime", (0.01, 0.02)))
    summary = domains.fit_all(tmp_path, tmp_path / "fits", corners=())
    assert summary["paper"]["fitted"] is None
    assert "0 points cannot fit" in summary["paper"]["parts"]["bins"][1]["error"]
    assert not (tmp_path / "fits" / "paper.json").exists()


def test_gate_verdicts():
    result, known = paper_result()
    training, judged = domains.paper_samples(result)
    entry = dict(parts=domains.fit_parts("paper", training, domains.WHOLE), judged=judged)
    verdict, w, binned, single = domains.gate(entry)
    assert verdict == "met" and w["ratio"] < 0.01 and binned == [] and len(single) == len(judged)

    # a set 10 % slow on every point
    slow = Coefficients("slow", *(1.1 * getattr(known, k) for k in NAMES))
    entry["parts"] = dict(entry["parts"], single=slow)
    verdict, w, _, _ = domains.gate(entry)
    assert verdict == "missed" and w["ratio"] > 1.0

    # no set
    entry["parts"] = dict(entry["parts"], single=None, single_error="paper: branches still change after 20 rounds")
    verdict, w, _, _ = domains.gate(entry)
    assert verdict.startswith("no set: paper: branches") and w is None

    # bins that all fit but a single set that does not: judged on the bins, not met
    bins = domains.cut("regime", (1.2,))
    parts = domains.fit_parts("paper", training, bins)
    parts = dict(parts, single=None, single_error="paper: branches still change after 20 rounds")
    verdict, w, binned, single = domains.gate(dict(parts=parts, judged=judged))
    assert verdict.startswith("missed (and paper: branches") and w["ratio"] < 0.01 and single == []
