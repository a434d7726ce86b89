import json

import pytest

from netcorr.signoff_report import ReportError, cell_medians, load, worst_arcs, write


def item(name, table, truths, status="pass"):
    return {"name": name, "status": status, "text": "", "table_ps": table, "ngspice_ps": truths}


def report(*items):
    return {"name": "netcorr_full", "verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": 14.72},
            "checks": {"arcs": {"status": "pass", "seconds": 1.0, "items": list(items)},
                       "reference": {"status": "pass", "items": [
                           {"name": "tt/plain", "status": "pass", "text": "14.72 % (at most 25)"}]}}}


A = item("cell_a/tt/delay/A-X/rise", 103.0, [100.0, 100.0])
B = item("cell_a/tt/slew/A-X/fall/between", 49.0, [50.0, 52.0])
CAP = {"name": "cell_a/tt/capacitance/A", "status": "pass", "text": "capacitance is 1.64 fF"}


def test_worst_arc_by_hand():
    # A: 3 ps over max(5 ps, 2 ps) = 0.6; B: the slowest side state 52 ps, 3 ps over max(2.6 ps, 2 ps) = 1.154
    worst = worst_arcs(report(A, B, CAP))
    w = worst[("cell_a", "tt")]
    assert w["item"] == B["name"] and w["ngspice_ps"] == 52.0
    assert w["ratio"] == pytest.approx(3.0 / 2.6) and w["error_pct"] == pytest.approx(-300.0 / 52.0)


def test_a_range_of_side_states_is_judged_at_its_slowest():
    # dfrtp_4's clear to Q slew at tt: the table holds the slowest side state, 44.5 ps, not 36.9 ps
    worst = worst_arcs(report(item("cell_a/tt/slew/RESET_B-Q/fall", 44.43, [36.91, 44.50])))
    assert worst[("cell_a", "tt")]["ratio"] == pytest.approx(0.07 / 2.225)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pick_in_both_orders(order):
    pair = [A, item("cell_a/tt/delay/A-X/fall", 90.0, [100.0, 100.0])]
    worst = worst_arcs(report(*[pair[k] for k in order]))
    assert worst[("cell_a", "tt")]["item"] == "cell_a/tt/delay/A-X/fall"


def test_the_two_picosecond_floor():
    # 1.5 ps off 20 ps: 5 % is 1 ps, so the 2 ps floor holds it at 0.75
    worst = worst_arcs(report(item("cell_a/tt/delay/A-X/rise", 21.5, [20.0])))
    assert worst[("cell_a", "tt")]["ratio"] == pytest.approx(0.75)


@pytest.mark.parametrize("broken", [
    {"name": "cell_a/tt/delay/A-X/rise", "status": "pass", "text": ""},
    item("cell_a/tt/delay/A-X/rise", "x", [100.0]),
    item("cell_a/tt/delay/A-X/rise", 100.0, []),
])
def test_arc_item_without_figures_fails(broken):
    with pytest.raises(ReportError):
        worst_arcs(report(broken))


def test_report_without_arcs_fails():
    r = report(A)
    del r["checks"]["arcs"]
    with pytest.raises(ReportError, match="no arcs check"):
        worst_arcs(r)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot be read"):
        load(tmp_path / "none.json")
    path = tmp_path / "report.json"
    path.write_text("{\"name\": ")
    with pytest.raises(ReportError, match="not a signoff report"):
        load(path)
    path.write_text(json.dumps({"name": "x", "verdict": "PASS", "checks": {}}))
    with pytest.raises(ReportError, match="lacks figures"):
        load(path)


def test_written_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(A, B, CAP)))
    out = tmp_path / "signoff_full.md"
    write(out, load(path), "a test run")
    text = out.read_text()
    assert "Verdict: SIGNOFF PASS." in text and "the run a test run" in text
    assert "| cell_a | tt | slew/A-X/fall/between | 49.0 | 52.0 | -5.77 % | 1.15 |" in text
    assert "| kit_median_error_tt_plain_pct | 14.72 |" in text


def reference_csv(folder, corner, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"{c},A-X,{t},cell_rise,0 0,{own},{kit}" for c, t, own, kit in rows]
    (folder / f"reference.{corner}.csv").write_text("\n".join(lines) + "\n")


ROWS = [("cell_a", "combinational", 90.0, 100.0), ("cell_a", "combinational", 130.0, 100.0),
        ("cell_a", "combinational", 120.0, 100.0), ("cell_b", "rising_edge", 95.0, 100.0),
        ("cell_b", "setup_rising", 10.0, 100.0)]


@pytest.mark.parametrize("figure", [15.0, 15.009, 14.991])
def test_cell_medians_by_hand(tmp_path, figure):
    # cell_a: 10, 30, 20 % -> 20 %; cell_b: 5 % (its setup is a constraint); every cell: 5, 10, 20, 30 -> 15 %
    reference_csv(tmp_path, "tt", ROWS)
    r = report(A)
    r["figures"] = {"kit_median_error_tt_plain_pct": figure}
    medians = cell_medians(tmp_path, r)
    assert medians["tt"] == pytest.approx({"cell_a": 20.0, "cell_b": 5.0})


@pytest.mark.parametrize("figure", [15.0 + 0.011, 15.0 - 0.011, None])
def test_cell_medians_that_miss_signoffs_figure_fail(tmp_path, figure):
    reference_csv(tmp_path, "tt", ROWS)
    r = report(A)
    r["figures"] = {} if figure is None else {"kit_median_error_tt_plain_pct": figure}
    with pytest.raises(ReportError, match="median over every cell"):
        cell_medians(tmp_path, r)


def test_garbled_reference_table_fails(tmp_path):
    reference_csv(tmp_path, "tt", [("cell_a", "combinational", "x", 100.0)])
    with pytest.raises(ReportError, match="cannot be read"):
        cell_medians(tmp_path, report(A))
