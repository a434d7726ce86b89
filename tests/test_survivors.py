import json
from dataclasses import asdict, replace

import pytest

from netcorr import cli
from netcorr.lines import domains, kit, survivors
from netcorr.model.fit import FitError, Sample
from netcorr.model.unified import PAPER, eq26_ramp_ratio
from netcorr.pending import check_pending, survivor_rows
from netcorr.wires.line import Line
from test_kit_lines import LI1, MET1, MET3, MET5, commit, fake_truths, lines_kit, paper_sets
from test_pending import BRIEF, misses, study

ONE = """
[[survivor]]
name = "global_review_3"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 1.6
length_um = 2535.058
rtr_ohm = 178.077
trise_ps = 41.188
cl_ff = 16.331
"""


def write(tmp_path, text):
    path = tmp_path / "survivors.toml"
    path.write_text(text)
    return path


def test_the_committed_survivors_read_with_their_inputs():
    found = {s.name: s for s in survivors.read()}
    assert sorted(found) == ["global_heldback_0"] + [f"global_leastrtr_{i}" for i in range(8)] + [
        "intermediate_longline_0", "intermediate_longline_1", "intermediate_longline_2"]
    s = found["global_heldback_0"]
    assert (s.name, s.layer_class, s.corner, s.layer) == ("global_heldback_0", "global", "tt", "met5")
    assert (s.width_um, s.length_um, s.rtr_ohm, s.trise_ps, s.cl_ff) == (6.4, 2535.058, 178.077, 41.188, 16.331)
    s = found["intermediate_longline_2"]
    assert (s.layer_class, s.corner, s.layer, s.width_um, s.length_um) == ("intermediate", "ss", "met3", 0.3, 5827.0)



def test_a_survivor_point_takes_the_corners_wire(tmp_path):
    (s,) = survivors.read(write(tmp_path, ONE))
    p = s.point([LI1, MET5])
    assert (p.r, p.c, p.l) == (MET5.r, MET5.c, MET5.l)
    assert (p.rtr, p.trise, p.cl) == (178.077, pytest.approx(41.188e-12), pytest.approx(16.331e-15))
    with pytest.raises(ValueError, match="no extracted met5 wire of 1.6 um at tt"):
        s.point([LI1, MET1])


@pytest.mark.parametrize("change, message", [
    (("[[survivor]]", "[[survivor"), "not a survivor file"),
    (('corner = "tt"', 'corner = "ff"'), "no kit domain at corner 'ff'"),
    (('corner = "tt"', 'corner = "nokit"'), "no kit domain at corner 'nokit'"),
    (('layer = "met5"', 'layer = "met1"'), "'met1' is not of the global class"),
    (('layer_class = "global"', 'layer_class = "top"'), "no layer class 'top'"),
    (("length_um = 2535.058", "length_um = 0"), "length_um must be a finite number > 0"),
    (("rtr_ohm = 178.077", "rtr_ohm = -1.0"), "rtr_ohm must be a finite number > 0"),
    (("cl_ff = 16.331", 'cl_ff = "16"'), "cl_ff must be a finite number > 0"),
    (("cl_ff = 16.331", "cl_ff = 16.331\nseed = 9"), "unknown keys seed"),
    (("trise_ps = 41.188\n", ""), "lacks trise_ps"),
])
def test_a_garbled_survivor_file_fails(tmp_path, change, message):
    with pytest.raises(FitError, match=message):
        survivors.read(write(tmp_path, ONE.replace(*change)))


def test_a_missing_survivor_file_or_one_named_twice_fails(tmp_path):
    with pytest.raises(FitError, match="not a survivor file"):
        survivors.read(tmp_path / "none.toml")
    with pytest.raises(FitError, match="named twice: global_review_3"):
        survivors.read(write(tmp_path, ONE + ONE))
    (tmp_path / "bytes.toml").write_bytes(b"\xff\xfe")
    with pytest.raises(FitError, match="bytes.toml: not a survivor file"):
        survivors.read(tmp_path / "bytes.toml")


def truths_missing(name, ran):
    """The fake truths, with the named point undecided."""
    base = fake_truths(ran)

    def run_truth(runner, points):
        out = base(runner, points)
        for t in out:
            if t.point.name == name:
                t.problem, t.delay = "the ladder does not converge and LTRA misses", None
        return out
    return lambda ran: run_truth


def test_lines_kit_judges_and_prints_the_survivor(tmp_path, monkeypatch, capsys):
    # the survivor's truth off the paper's set by 8 %: its ratio is 8 / 5 against the committed paper sets
    commit(tmp_path, paper_sets)
    base = fake_truths([])

    def off(ran):
        def run_truth(runner, points):
            ran.extend(p.name for p in points)
            out = base(runner, points)
            for t in out:
                if t.point.name == "global_review_3":
                    t.delay = t.delay / 1.08
            return out
        return run_truth

    code, ran = lines_kit(tmp_path, monkeypatch, survivors=ONE, truths=off)
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    assert code == 0 and "global_review_3" in ran
    assert figures["survivors"] == "1"
    assert float(figures["survivor_global_review_3_ratio"]) == pytest.approx(8 / 5)
    assert "survivor global_review_3 (met5 w1.6 um, 2535.058 um, Rtr 178.077 ohm, Trise 41.188 ps" in out.err
    assert "+8.00 %" in out.err

    # the row that netcorr pending reads, never among the held-out points
    result = json.loads((tmp_path / "build" / "lines" / "kit_heldout_tt.json").read_text())
    (row,) = result["survivors"]
    assert (row["sets"], row["rel"], row["ratio"]) == ("kit_global_tt", pytest.approx(0.08), pytest.approx(1.6))
    assert "global_review_3" not in [r["name"] for r in result["classes"]["global"]["heldout"]["rows"]]


def test_an_undecided_survivor_fails_the_bench(tmp_path, monkeypatch, capsys):
    commit(tmp_path, paper_sets)
    code, _ = lines_kit(tmp_path, monkeypatch, survivors=ONE, truths=truths_missing("global_review_3", []))
    out = capsys.readouterr()
    assert code == 1 and "heldout_undecided = 1" in out.out.splitlines()
    assert "held-out point global_review_3: survivor: the ladder does not converge" in out.err


def test_lines_kit_refuses_a_bad_survivor_before_any_simulation(tmp_path, monkeypatch, capsys):
    commit(tmp_path, paper_sets)
    code, ran = lines_kit(tmp_path, monkeypatch, survivors=ONE.replace("width_um = 1.6", "width_um = 3.2"))
    err = capsys.readouterr().err.strip().splitlines()
    assert code == 1 and ran == [] and err == ["netcorr lines-kit: survivor global_review_3: no extracted met5 wire "
                                               "of 3.2 um at tt"]
    assert not (tmp_path / "build" / "lines").exists()


def test_the_refit_judges_the_survivor_as_unseen(tmp_path, monkeypatch, capsys):
    commit(tmp_path, paper_sets)
    code, _ = lines_kit(tmp_path, monkeypatch, "--training", survivors=ONE)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["survivor_global_review_3_ratio"]) < 1e-3
    assert "survivor_global_review_3_refit_ratio" in figures


def test_a_survivor_drawn_as_a_training_point_fails_before_any_simulation(tmp_path, monkeypatch, capsys):
    # the first global training point of the whole study at tt, committed as a survivor under another name
    seed, count = kit.seeds("global", "tt")["train"]
    p = kit.sample([LI1, MET1, MET3, MET5], "global", "train", seed, count)[0]
    text = (ONE.replace("length_um = 2535.058", f"length_um = {p.length_um!r}")
            .replace("rtr_ohm = 178.077", f"rtr_ohm = {p.rtr!r}").replace("trise_ps = 41.188", f"trise_ps = {p.trise * 1e12!r}")
            .replace("cl_ff = 16.331", f"cl_ff = {p.cl * 1e15!r}"))
    commit(tmp_path, paper_sets)
    code, ran = lines_kit(tmp_path, monkeypatch, "--training", survivors=text)
    assert code == 1 and ran == []
    assert "survivor global_review_3 stands among the drawn train points of global at tt as global_train_0" in \
        capsys.readouterr().err

    # the held-out study does not draw it: the survivor is judged there
    assert lines_kit(tmp_path, monkeypatch, survivors=text)[0] == 0


def sample_of(p):
    return Sample(p.name, p.ratios(), p.tf, eq26_ramp_ratio(p.ratios(), PAPER) * p.tf)


def test_the_fit_refuses_a_survivor_among_its_training_points(tmp_path):
    path = write(tmp_path, ONE.replace("global_review_3", "global_heldback_0").replace("width_um = 1.6", "width_um = 6.4"))
    (s,) = survivors.read(path)
    p = s.point([Line("met5", 6.4, r=MET5.r, c=MET5.c)])
    result = {"corner": "tt", "survivors": [dict(name=s.name, point=asdict(p))]}
    same = sample_of(replace(p, name="global_train_7"))
    other = sample_of(replace(p, name="global_train_8", length_um=1000.0))
    domains.untrained(result, [other], "global", path)
    domains.untrained(result, [other, same], "local", path)
    with pytest.raises(FitError, match="training point global_train_7 of global at tt is survivor global_heldback_0"):
        domains.untrained(result, [other, same], "global", path)
    with pytest.raises(FitError, match="survivor global_heldback_0 stands among the training points"):
        domains.untrained(result, [other, sample_of(replace(p, length_um=1000.0))], "global", path)
    with pytest.raises(FitError, match="the kit study at tt has no survivor global_heldback_0"):
        domains.untrained({"corner": "tt", "survivors": []}, [other], "global", path)


@pytest.mark.parametrize("rel, row, problem", [
    (0.0501, "", "misses (error +5.01 %, 1.002 of the bound) and is not listed"),
    (-0.0501, "", "misses (error -5.01 %"),
    (0.05, "", None),
    (0.0501, "brief:survivors:global_heldback_0/tt  misses at tt with error +5.01 %", None),
    (0.0501, "brief:survivors:global_heldback_0/tt  misses at tt with error +5.25 %", "must give the measured error "
                                                                                       "error +5.01 %"),
    (0.05, "brief:survivors:global_heldback_0/tt  misses at tt with error +5.00 %", "passes (error +5.00 %, 1.000 "
                                                                                     "of the bound), so its row is stale"),
    (0.0501, "brief:survivors:global_heldback_0/ss  misses at ss with error +5.01 %", "names no committed survivor"),
])
def test_a_survivor_past_the_bound_is_listed_with_its_error(tmp_path, rel, row, problem):
    problems = check_pending(BRIEF + row + "\n", misses(tmp_path, [], survivor_rel=rel))
    if problem is None:
        assert problems == []
    else:
        assert any(problem in p for p in problems) and len(problems) <= 2, problems


def test_a_survivor_row_is_no_accuracy_gate_but_a_gate_still_is(tmp_path):
    row = "brief:survivors:global_heldback_0/tt  misses at tt with error +6.00 %\n"
    assert check_pending(BRIEF + row, misses(tmp_path, [], survivor_rel=0.06)) == []
    gate = "netcorr:spec:lines_kit_global  the global class misses at tt\n"
    problems = check_pending(BRIEF + row + gate, misses(tmp_path, [], survivor_rel=0.06))
    assert len(problems) == 1 and "accuracy gate" in problems[0]


def test_a_survivor_without_its_study_fails(tmp_path):
    build = misses(tmp_path, [])
    (build / "lines" / "kit_heldout_tt.json").unlink()
    assert any("no kit study at tt" in p for p in check_pending(BRIEF, build))
    (build / "lines" / "kit_heldout_tt.json").write_text("{")
    assert any("kit_heldout_tt.json: cannot be read" in p for p in check_pending(BRIEF, build))
    (build / "lines" / "kit_heldout_tt.json").write_text(json.dumps({"corner": "tt", "survivors": []}))
    assert any("has no error judged by the committed sets" in p for p in check_pending(BRIEF, build))


def test_the_whole_study_stands_in_where_the_heldout_one_is_missing(tmp_path):
    build = misses(tmp_path, [])
    (build / "lines" / "kit_heldout_tt.json").unlink()
    study(build, 0.07, file="kit_tt.json")
    assert any("misses (error +7.00 %" in p for p in check_pending(BRIEF, build))


def test_survivor_rows_carry_the_measured_error_and_pass_the_check(tmp_path):
    build = misses(tmp_path, [], survivor_rel=0.0525)
    (row,) = survivor_rows(build)
    assert row.startswith("brief:survivors:global_heldback_0/tt  a fresh point past the bound (met5 w6.4 um, "
                          "2535.058 um, Rtr 178.077 ohm, Trise 41.188 ps, CL 16.331 fF)")
    assert "error +5.25 %, 1.050 of the bound" in row
    assert check_pending(BRIEF + row + "\n", build) == []
    assert survivor_rows(misses(tmp_path, [], survivor_rel=0.01)) == []
    (build / "lines" / "kit_heldout_tt.json").unlink()
    with pytest.raises(ValueError, match="no kit study at tt"):
        survivor_rows(build)


def test_netcorr_pending_prints_the_survivor_rows(tmp_path, capsys):
    build = misses(tmp_path, [], survivor_rel=0.0525)
    assert cli.main(["pending", "--survivor-rows", "--build", str(build)]) == 0
    assert capsys.readouterr().out.startswith("brief:survivors:global_heldback_0/tt  ")
    (build / "lines" / "kit_heldout_tt.json").unlink()
    assert cli.main(["pending", "--survivor-rows", "--build", str(build)]) == 1
    assert "no kit study at tt" in capsys.readouterr().err


@pytest.mark.parametrize("rel, verdict", [(0.0501, "misses"), (-0.0501, "misses"), (0.0499, "holds")])
def test_the_fit_report_judges_each_survivor_with_the_sets_just_fitted(tmp_path, rel, verdict):
    from netcorr.lines.fitreport import _survivors
    p = replace(survivors.read(write(tmp_path, ONE))[0].point([MET5]), cl=0.0)
    model = eq26_ramp_ratio(p.ratios(), PAPER) * p.tf
    row = dict(name=p.name, layer_class="global", point=asdict(p), delay=model / (1 + rel))
    (tmp_path / "lines").mkdir()
    (tmp_path / "lines" / "kit_tt.json").write_text(json.dumps({"corner": "tt", "survivors": [row]}))
    fitted = paper_sets("global")
    (line,) = [x for x in _survivors(tmp_path, {"kit_global_tt": {"parts": {"fitted": fitted}}}) if "global_review_3" in x]
    assert f"{100 * rel:+.2f} %" in line and line.endswith(f"| {verdict} |")
