import math

import pytest

from netcorr.drivers import checks
from netcorr.drivers.ceff import CeffError, DriverTable, PiModel, stage
from netcorr.drivers.checks import SEEN_LINES, choose, fresh_lines, line_name, training_summary
from netcorr.drivers.output import Curve
from netcorr.drivers.resistance import (CANDIDATES, CHOSEN, RULES, TABLE, Rule, fixed_r, lumped_refusals, settle,
                                        window_of)
from netcorr.spice.run import SpiceError
from netcorr.wires.ladder import LadderResponse, LineLoad
from netcorr.wires.line import Line

MET1 = Line("met1", 0.14, r=0.893e6, c=84.8e-12)
MET5 = Line("met5", 3.2, r=0.009e6, c=98e-12)

# a made-up driver table, every value its own
TABLE_ = DriverTable(slews=(15e-12, 90e-12, 420e-12), loads=(2e-15, 11e-15, 48e-15, 150e-15, 400e-15),
                     delay=((28.1e-12, 35.7e-12, 66.4e-12, 158.2e-12, 380.5e-12),
                            (47.3e-12, 55.0e-12, 86.9e-12, 180.6e-12, 402.1e-12),
                            (109.5e-12, 118.2e-12, 151.7e-12, 247.9e-12, 471.3e-12)),
                     transition=((8.6e-12, 21.9e-12, 79.3e-12, 246.7e-12, 655.0e-12),
                                 (12.4e-12, 25.8e-12, 83.1e-12, 253.5e-12, 661.9e-12),
                                 (23.7e-12, 36.2e-12, 95.8e-12, 272.4e-12, 680.3e-12)))


def linear(r, vdd=1.8, edge="rise"):
    return Curve(edge=edge, vdd=vdd, points=tuple((0.01 * k * vdd, 0.01 * k * vdd / r) for k in range(1, 51)))


def bent(edge="rise", vdd=1.8, r0=500.0):
    # the chord grows with the deviation, as an output transistor leaving its linear region
    return Curve(edge=edge, vdd=vdd, points=tuple((0.01 * k * vdd, 0.01 * k * vdd / (r0 * (1 + 1.5 * 0.01 * k)))
                                                  for k in range(1, 51)))


def test_rules_are_checked():
    with pytest.raises(ValueError, match="low < high"):
        Rule("r", "range", 0.3, 0.2)
    with pytest.raises(ValueError, match="low < high"):
        Rule("r", "range", 0.1, 0.51)
    with pytest.raises(ValueError, match="kind"):
        Rule("r", "chord")
    assert CHOSEN in CANDIDATES and RULES[CHOSEN.name] is CHOSEN and TABLE not in CANDIDATES


def test_fixed_r_of_a_straight_characteristic_is_its_resistance():
    for rule in CANDIDATES:
        if rule.kind == "range":
            assert fixed_r(rule, linear(750.0)) == pytest.approx(750.0, rel=1e-9)
    with pytest.raises(ValueError, match="no fixed R"):
        fixed_r(RULES["window"], linear(750.0))


def test_a_wider_range_of_a_bent_characteristic_reads_a_larger_r():
    low, high = fixed_r(RULES["range 0.05-0.2"], bent()), fixed_r(RULES["range 0.3-0.5"], bent())
    assert 500.0 < low < high < 500.0 * 1.75


def test_settle_uses_the_rule_s_resistance():
    load = LineLoad(MET1, 1500e-6, cl=2e-15)
    st = settle(RULES["range 0.05-0.3"], TABLE_, 90e-12, load, linear(640.0))
    assert st.source.r == pytest.approx(640.0, rel=1e-9)
    assert settle(TABLE, TABLE_, 90e-12, load, None).source.r == pytest.approx(TABLE_.rd(90e-12), rel=1e-12)
    assert settle(TABLE, TABLE_, 90e-12, load, None) == stage(TABLE_, 90e-12, PiModel.of_line(load))
    with pytest.raises(CeffError, match="output characteristic"):
        settle(RULES["range 0.05-0.3"], TABLE_, 90e-12, load, None)


def test_the_window_settles_inside_its_own_deviations():
    load = LineLoad(MET1, 2500e-6, cl=2e-15)
    curve = bent()
    st = settle(RULES["window"], TABLE_, 90e-12, load, curve)
    low, high = window_of(TABLE_, st, load)
    assert 0.0 < low < high <= 0.5
    from netcorr.drivers.output import range_resistance
    assert st.source.r == pytest.approx(range_resistance(curve, low, high), rel=1e-5)


def test_the_window_past_the_characteristic_is_refused():
    # a short wide line: the near end follows the far end, well past 0.5 of the swing from its rail
    with pytest.raises(CeffError, match="past the characteristic"):
        settle(RULES["window"], TABLE_, 90e-12, LineLoad(MET5, 300e-6, cl=2e-15), bent())


def test_the_ladder_s_near_end_against_an_independent_integration():
    from scipy.integrate import solve_ivp
    import numpy as np
    load = LineLoad(MET1, 2000e-6, cl=5e-15, sections=3)
    rs, ls, cs = load.section_values()
    rtr, trise = 700.0, 60e-12
    caps = [cs / 2, cs, cs, cs / 2 + load.cl]

    def source(t):
        return min(max(t / trise, 0.0), 1.0)

    def rates(t, y):
        v, i = y[:4], y[4:]
        dv = [((source(t) - v[0]) / rtr - i[0]) / caps[0]]
        dv += [(i[k - 1] - (i[k] if k < 3 else 0.0)) / caps[k] for k in range(1, 4)]
        di = [(v[k] - v[k + 1] - rs * i[k]) / ls for k in range(3)]
        return dv + di

    times = np.array([20e-12, 80e-12, 200e-12, 600e-12])
    run = solve_ivp(rates, (0.0, times[-1]), [0.0] * 7, method="Radau", rtol=1e-10, atol=1e-14, t_eval=times,
                    max_step=2e-12)
    response = LadderResponse(load, rtr)
    assert response.ramp(times, trise, near=True) == pytest.approx(run.y[0], abs=2e-6)
    assert response.ramp(times, trise) == pytest.approx(run.y[3], abs=2e-6)


def test_lumped_refusals_just_past_the_step():
    # the table's fastest point: a step behind R into the load gives the transition exactly at R0
    slew, c = TABLE_.slews[0], TABLE_.loads[-1]
    r0 = TABLE_.at(slew, c)[1] / (c * TABLE_.step_factor)
    assert lumped_refusals(RULES["range 0.05-0.3"], TABLE_, linear(r0 * 0.999)) == 0
    assert lumped_refusals(RULES["range 0.05-0.3"], TABLE_, linear(r0 * 1.001)) >= 1
    assert lumped_refusals(RULES["window"], TABLE_, linear(r0 * 5)) == 0


def summary(rule, within, ratio):
    return dict(rule=rule, within=within, delay=None if ratio is None else dict(ratio=ratio))


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_most_edges_then_the_lower_delay(order):
    names = [r.name for r in CANDIDATES]
    base = [summary(n, 3, 0.5) for n in names]
    more = [dict(s, within=5) if s["rule"] == names[2] else s for s in base]
    assert choose((more + [summary("Rd", 9, 0.1)])[::order]) == names[2]
    tie = [dict(s, delay=dict(ratio=0.3)) if s["rule"] == names[4] else s for s in base]
    assert choose(tie[::order]) == names[4]
    with pytest.raises(ValueError, match="lack a candidate"):
        choose(base[1:][::order])


def test_training_summary_counts_edges_per_corner():
    def point(corner, cell, ratio, rule="range 0.05-0.3", error=None):
        return dict(corner=corner, cell=cell, edge="rise", slew=30e-12, line="met1_w0.14_500um", rule=rule,
                    error=error, rel=0.01 * ratio, ratio=ratio, effect=0.001)
    points = [point("tt", "buf_8", 0.5), point("ss", "buf_8", 1.01), point("tt", "buf_4", 0.99),
              point("tt", "buf_4", 0.2, error="Ceff has not settled")]
    (s,) = training_summary(points)
    assert (s["rule"], s["within"], s["edges"], s["refused"], s["points"]) == ("range 0.05-0.3", 1, 3, 1, 4)
    assert s["delay"]["corner"] == "ss"


def write(tmp_path, rows):
    path = tmp_path / "lines.toml"
    path.write_text("".join(f'[[line]]\nlayer = "{a}"\nwidth_um = {b}\nlength_um = {c}\n\n' for a, b, c in rows))
    return path


FRESH = [("met1", 0.14, 1500), ("met1", 0.14, 2500), ("met2", 0.14, 2000), ("met1", 0.28, 3000),
         ("met4", 0.3, 2500), ("met3", 0.6, 600)]


def test_fresh_lines_read_and_refuse(tmp_path):
    found = fresh_lines(write(tmp_path, FRESH))
    assert found[0] == ("met1", 0.14, pytest.approx(1500e-6))
    for rows, match in [(FRESH[:5], "fewer than 6"), (FRESH + [FRESH[0]], "given twice"),
                        (FRESH + [("met2", 0.14, 3000)], "seen line"), (FRESH + [("met1", 0.14, 500)], "fit line"),
                        (FRESH + [("metal9", 0.14, 900)], "no drawn layer"),
                        (FRESH + [("met1", -0.14, 900)], "positive width")]:
        with pytest.raises(SpiceError, match=match):
            fresh_lines(write(tmp_path, rows))
    (tmp_path / "lines.toml").write_text("[[line]]\nlayer = 'met1'\n")
    with pytest.raises(SpiceError, match="not a list of unseen lines"):
        fresh_lines(tmp_path / "lines.toml")
    with pytest.raises(SpiceError, match="not a list of unseen lines"):
        fresh_lines(tmp_path / "none.toml")


def test_the_committed_fresh_lines_keep_the_specification():
    found = fresh_lines()
    assert len(found) >= 6
    assert not {line_name(*x) for x in found} & {line_name(*x) for x in SEEN_LINES + checks.FIT_LINES}
    shielded = [x for x in found if x[0] in ("met1", "met2") and x[1] == 0.14 and 1.5e-3 <= x[2] <= 3e-3]
    assert {x[0] for x in shielded} == {"met1", "met2"}
    assert math.isclose(max(x[2] for x in found), 3e-3)


def estimate(corner="tt", cell="buf_8", line="met1_w0.14_1500um", transition=900e-12, refused=()):
    return dict(corner=corner, cell=f"sky130_fd_sc_hd__{cell}", line=line, rule=CHOSEN.name,
                far_transition=transition, slew_axis_end=1.5e-9, ceff_share=[0.4, 0.9], refused=list(refused))


def test_estimates_just_past_the_slew_axis_fail():
    from netcorr.drivers.models import estimate_problems
    lines, cells, corners = {"met1_w0.14_1500um"}, ("buf_8",), ("tt",)
    assert estimate_problems([estimate(transition=1.5e-9)], lines, cells, corners) == []
    (problem,) = estimate_problems([estimate(transition=1.5015e-9)], lines, cells, corners)
    assert "past the slew axis" in problem
    assert "stages refused" in estimate_problems([estimate(refused=["rise at 10 ps: x"])], lines, cells, corners)[0]
    assert "no estimate" in estimate_problems([estimate()], lines, cells, ("tt", "ss"))[0]


def test_the_committed_fresh_lines_lie_on_the_slew_axis_at_both_corners():
    import json
    from pathlib import Path
    from netcorr.drivers.models import ESTIMATED_CELLS, estimate_problems
    data = json.loads((Path(__file__).parent / "cases" / "drivers" / "unseen_estimates.json").read_text())
    rows = data["estimates"]
    lines = {line_name(*x) for x in fresh_lines()}
    assert estimate_problems(rows, lines, ESTIMATED_CELLS, ("tt", "ss")) == []
    assert {r["rule"] for r in rows} == {CHOSEN.name}

    # Ceff/C from about 0.2 to 1 over the lines
    shares = [s for r in rows for s in r["ceff_share"]]
    assert min(shares) <= 0.3 and max(shares) >= 0.9


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_estimates_take_the_worst_transition_of_both_edges_and_every_slew(tmp_path, slower):
    from types import SimpleNamespace
    from netcorr.char.bench import conditions
    from netcorr.char.nldm import ArcTables
    from netcorr.char.pincap import PinCap
    from netcorr.drivers.checks import edge_table, far_end
    from netcorr.drivers.models import Done, estimates
    from netcorr.kit import Kit
    cond = conditions(Kit(), "tt", tmp_path)
    derate = cond.header.slew_derate_from_library
    scale = {"rise": 1.0, "fall": 1.0, slower: 1.3}
    tables = {}
    for edge in ("rise", "fall"):
        tables[f"d_{edge}"] = [list(r) for r in TABLE_.delay]
        tables[f"s_{edge}"] = [[v * scale[edge] / derate for v in r] for r in TABLE_.transition]
    arc = ArcTables(cell="sky130_fd_sc_hd__x", inpin="A", outpin="X", corner="tt", slews=list(TABLE_.slews),
                    loads=list(TABLE_.loads), tables=tables, settle_ohm=1e3)
    done = Done(arc=arc, pin=PinCap("sky130_fd_sc_hd__x", "A", "tt", 2e-15, 2e-15), slews=[], fit_lines=[],
                fitted={}, unseen=[], measured={})
    curves = {"sky130_fd_sc_hd__x": {e: SimpleNamespace(curve=linear(200.0, edge=e)) for e in ("rise", "fall")}}
    wires = [Line(layer, width, r=0.125e6 / width, c=85e-12) for layer, width in
             {(x[0], x[1]) for x in fresh_lines()}]
    rows = estimates([done], cond, curves, wires, ("x",))
    assert len(rows) == len(fresh_lines())
    for row in rows:
        load = next(checks.unseen_loads(wires, 2e-15, False)[k] for k, x in enumerate(fresh_lines())
                    if line_name(*x) == row["line"])
        found = []
        for edge in ("rise", "fall"):
            table = edge_table(arc, cond, edge)
            for slew in table.slews:
                st = settle(CHOSEN, table, slew, load, linear(200.0, edge=edge))
                found.append(far_end(table, st, load)[1] / derate)
        assert row["far_transition"] == pytest.approx(max(found), rel=1e-12)


def test_a_window_that_does_not_settle_in_its_rounds_fails(monkeypatch):
    from netcorr.drivers import resistance
    load = LineLoad(MET1, 2500e-6, cl=2e-15)
    monkeypatch.setattr(resistance, "WINDOW_ROUNDS", 1)
    with pytest.raises(CeffError, match="has not settled after 1 rounds"):
        settle(RULES["window"], TABLE_, 90e-12, load, bent())
