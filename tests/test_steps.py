import math
from pathlib import Path

import pytest

from netcorr.char.bench import conditions, netlist_copy, spice_num
from netcorr.library.benchmark import worst_change
from netcorr.char.nldm import LOAD_AXIS, QUANTITIES, SLEW_AXIS, nldm_deck
from netcorr.seq.bench import STEP_SKEW, seq_deck
from netcorr.seq.tables import CLEAR_QUANTITIES, CLOCK_QUANTITIES, _nldm_values, clock_to_q_point, row_deck
from netcorr.char.steps import FIRST_TMAX, TMAX_CEILING, first_lines, next_tmax, update_lines
from netcorr.seq.vectors import flop
from netcorr.kit import Kit
from netcorr.spice.run import Deck, Runner, SpiceError, run_deck
from netcorr.wires.ladder import LineLoad
from netcorr.wires.line import Line

PS = 1e-12
FF = 1e-15
SETTLE_OHM = 8e3     # buf_8's window of e86aa0b
FLOP_OHM = 13.3e3    # dfrtp_4's window from its probe at tt

# (shorter transition in ps, step in ps) just either side of each limit of the rule
LIMITS = [(4.99, 0.25), (5.01, 0.5), (9.99, 0.5), (10.01, 1.0), (29.99, 2.0), (30.01, 3.0),
          (509.9, 50.0), (500.1, 50.0), (499.9, 49.0)]


@pytest.mark.parametrize("shorter, step", LIMITS)
def test_rule_just_past_each_limit(shorter, step):
    assert next_tmax(shorter * PS, 2 * shorter * PS) == pytest.approx(step * PS, rel=1e-12)
    assert next_tmax(2 * shorter * PS, shorter * PS) == pytest.approx(step * PS, rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan, math.inf, None])
def test_rule_refuses_a_bad_transition(bad):
    with pytest.raises(ValueError):
        next_tmax(bad, 10 * PS)
    with pytest.raises(ValueError):
        next_tmax(10 * PS, bad)


def test_ngspice_follows_the_rule(tmp_path):
    # the control lines that the decks carry, on made-up transitions, against next_tmax
    blocks = []
    for k, (shorter, _) in enumerate(LIMITS):
        blocks += [f"let s_rise = {2 * shorter}e-12", f"let s_fall = {shorter}e-12", update_lines(),
                   f"echo NETCORR id=p{k} tmax=$stepmax"]
    text = "\n".join(["* step rule", "v1 a 0 0", "r1 a 0 1", ".control"] + blocks + ["quit", ".endc", ".end"])
    deck = Deck(name="rule", text=text, expect={f"p{k}": ["tmax"] for k in range(len(LIMITS))})
    res = run_deck(deck, folder=tmp_path)
    for k, (shorter, step) in enumerate(LIMITS):
        assert res[f"p{k}"]["tmax"] == pytest.approx(step * PS, rel=1e-9), shorter


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """buf_8 at tt: the four corners of the grid and one interior point, each in the row deck that
    characterisation would run (every grid load up to it), and alone at a fixed 0.25 ps step."""
    build = tmp_path_factory.mktemp("steps")
    kit = Kit()
    cond = conditions(kit, "tt", build)
    netlist = netlist_copy(kit, "buf_8", build)
    picks = [(SLEW_AXIS[0], LOAD_AXIS[0]), (SLEW_AXIS[0], LOAD_AXIS[-1]), (SLEW_AXIS[-1], LOAD_AXIS[0]),
             (SLEW_AXIS[-1], LOAD_AXIS[-1]), (SLEW_AXIS[3], LOAD_AXIS[3])]
    rows = sorted({s for s, _ in picks})
    decks = []
    for s in rows:
        upto = max(c for s2, c in picks if s2 == s)
        decks.append(nldm_deck(kit, cond, "buf_8", "A", "X", netlist, [(s, c) for c in LOAD_AXIS if c <= upto],
                               f"steps_row_{rows.index(s)}", SETTLE_OHM))
    decks += [nldm_deck(kit, cond, "buf_8", "A", "X", netlist, [p], f"steps_ref_{k}", SETTLE_OHM,
                        fixed_step=0.25 * PS)
              for k, p in enumerate(picks)]
    results = Runner(build).run(decks, stage="step rule sample")
    new = {}
    for s, res in zip(rows, results):
        loads = [c for c in LOAD_AXIS if c <= max(c2 for s2, c2 in picks if s2 == s)]
        for k, c in enumerate(loads):
            new[(s, c)] = res[f"p{k}"]
    ref = {p: results[len(rows) + k]["p0"] for k, p in enumerate(picks)}
    return picks, new, ref


def test_sample_agrees_with_a_quarter_picosecond_step(sample):
    picks, new, ref = sample
    for p in picks:
        for q in QUANTITIES:
            a, b = ref[p][q], new[p][q]
            assert abs(b - a) <= max(0.005 * abs(a), 0.2 * PS), (p, q, a, b)


def test_sample_steps_follow_the_rule(sample):
    picks, new, _ = sample
    for s in {s for s, _ in picks}:
        loads = sorted(c for s2, c in new if s2 == s)
        assert new[(s, loads[0])]["tmax"] == pytest.approx(FIRST_TMAX)
        for a, b in zip(loads, loads[1:]):
            want = next_tmax(new[(s, a)]["s_rise"], new[(s, a)]["s_fall"])
            assert new[(s, b)]["tmax"] == pytest.approx(want, rel=1e-6)
        assert all(new[(s, c)]["tmax"] <= TMAX_CEILING for c in loads)


def test_update_of_one_transition_and_of_none():
    one = update_lines(("f_lo - f_hi",)).splitlines()
    assert one[0] == "let next = f_lo - f_hi" and not any(line.startswith("if f_lo") for line in one)
    with pytest.raises(ValueError):
        update_lines(())


def test_skew_comes_after_the_rule():
    lines = update_lines(("a", "b"), skew=STEP_SKEW).splitlines()
    assert lines[-2:] == [f"let next = next * {spice_num(STEP_SKEW)}", "set stepmax = \"$&next\""]
    assert update_lines(("a", "b")) == update_lines(("a", "b"), skew=1.0)
    assert "let next = next * " not in update_lines()
    assert first_lines(STEP_SKEW) == f"set stepmax = {spice_num(FIRST_TMAX * STEP_SKEW)}"


def test_ngspice_follows_the_rule_on_measured_edges(tmp_path):
    # each pair of transitions in both orders, as the flops' decks give them, with the skew
    blocks, want = [], []
    for k, (shorter, _) in enumerate(LIMITS):
        for n, (rise, fall) in enumerate(((shorter, 2 * shorter), (2 * shorter, shorter))):
            blocks += ["let r_lo = 1e-9", f"let r_hi = 1e-9 + {rise}e-12", "let f_hi = 3e-9",
                       f"let f_lo = 3e-9 + {fall}e-12", update_lines(("r_hi - r_lo", "f_lo - f_hi"), STEP_SKEW),
                       f"echo NETCORR id=p{k}_{n} tmax=$stepmax"]
            want.append((f"p{k}_{n}", next_tmax(rise * PS, fall * PS) * STEP_SKEW))
    text = "\n".join(["* step rule on edges", "v1 a 0 0", "r1 a 0 1", ".control"] + blocks + ["quit", ".endc", ".end"])
    res = run_deck(Deck(name="edges", text=text, expect={pid: ["tmax"] for pid, _ in want}), folder=tmp_path)
    for pid, tmax in want:
        assert res[pid]["tmax"] == pytest.approx(tmax, rel=1e-5), pid


@pytest.fixture(scope="module")
def dfrtp(tmp_path_factory):
    build = tmp_path_factory.mktemp("flop_steps")
    kit = Kit()
    cond = conditions(kit, "tt", build)
    return build, kit, cond, flop(kit.sequential("tt", "dfrtp_4")), netlist_copy(kit, "dfrtp_4", build)


@pytest.mark.parametrize("arc, transitions", [("clock", ("r_hi - r_lo", "f_lo - f_hi")), ("clear", ("f_lo - f_hi",))])
def test_flop_deck_updates_the_step_after_each_point(dfrtp, arc, transitions):
    _, kit, cond, f, netlist = dfrtp
    loads = [LOAD_AXIS[0], LOAD_AXIS[1], LOAD_AXIS[2]]
    deck, _ = row_deck(kit, cond, f, netlist, FLOP_OHM, arc, SLEW_AXIS[0], loads)
    text, update = deck.text, update_lines(transitions, STEP_SKEW)
    first = text.index(first_lines(STEP_SKEW))
    marks = [text.index(f"echo NETCORR id=p{k} ") for k in range(len(loads))]
    ends = [text.index("\nalterparam", at) for at in marks[:-1]] + [text.index("\nquit")]
    assert text.count(update) == len(loads) and text.count("set stepmax") == 1 + len(loads)
    assert first < text.index("tran $stepmax") < marks[0]
    for at, end in zip(marks, ends):
        assert update in text[at:end]
    assert all(deck.expect[f"p{k}"][-1] == "tmax" for k in range(len(loads)))


def test_flop_deck_of_fixed_steps_keeps_them(dfrtp):
    _, kit, cond, f, netlist = dfrtp
    deck, _ = row_deck(kit, cond, f, netlist, FLOP_OHM, "clock", SLEW_AXIS[0], [LOAD_AXIS[0], LOAD_AXIS[1]],
                       follow=False)
    assert "stepmax" not in deck.text and "tran $" not in deck.text
    assert f"tran {spice_num(PS * STEP_SKEW)} " in deck.text
    assert all("tmax" not in names for names in deck.expect.values())


@pytest.mark.parametrize("loads", [[4 * FF, 0.5 * FF], [0.5 * FF, 15 * FF, 4 * FF]])
def test_flop_points_out_of_load_order_fail(dfrtp, loads):
    _, kit, cond, f, netlist = dfrtp
    with pytest.raises(SpiceError, match="least load up"):
        row_deck(kit, cond, f, netlist, FLOP_OHM, "clock", SLEW_AXIS[0], loads)
    row_deck(kit, cond, f, netlist, FLOP_OHM, "clock", SLEW_AXIS[0], loads, follow=False)


def test_flop_deck_on_the_rule_needs_transitions(dfrtp):
    _, kit, cond, f, netlist = dfrtp
    bare, _ = clock_to_q_point(f, cond, SLEW_AXIS[0], LOAD_AXIS[0], FLOP_OHM, "p0")
    bare.transitions = ()
    with pytest.raises(SpiceError, match="each point's transitions"):
        seq_deck(kit, cond, "dfrtp_4", f.output, netlist, [bare], "rule", "test", follow=True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flop_line_loads_on_the_rule_run_by_total_c(dfrtp, order):
    _, kit, cond, f, netlist = dfrtp
    lines = [LineLoad(Line("met2", 0.14, r=0.893e6, c=0.078e-9), length, cl=2 * FF) for length in (200e-6, 400e-6)]
    points = [clock_to_q_point(f, cond, SLEW_AXIS[0], lines[k], FLOP_OHM, f"p{n}")[0] for n, k in enumerate(order)]
    if order == (0, 1):
        deck = seq_deck(kit, cond, "dfrtp_4", f.output, netlist, points, "rule", "test", follow=True)
        assert deck.text.count(update_lines(("r_hi - r_lo", "f_lo - f_hi"), STEP_SKEW)) == 2
    else:
        with pytest.raises(SpiceError, match="least load up"):
            seq_deck(kit, cond, "dfrtp_4", f.output, netlist, points, "rule", "test", follow=True)


def test_flop_row_of_a_garbled_arc_fails(dfrtp):
    _, kit, cond, f, netlist = dfrtp
    with pytest.raises(ValueError, match="arc"):
        row_deck(kit, cond, f, netlist, FLOP_OHM, "clk", SLEW_AXIS[0], [LOAD_AXIS[0]])


@pytest.fixture(scope="module")
def flop_rows(dfrtp):
    """dfrtp_4 at tt, 10 ps: the clock's row at the three least loads and the clear's at the two
    least, each on the step rule and at the fixed steps of _step."""
    build, kit, cond, f, netlist = dfrtp
    rows = [("clock", LOAD_AXIS[:3], CLOCK_QUANTITIES), ("clear", LOAD_AXIS[:2], CLEAR_QUANTITIES)]
    built = [(arc, follow, quantities) + row_deck(kit, cond, f, netlist, FLOP_OHM, arc, SLEW_AXIS[0], list(loads),
                                                   follow)
             for arc, loads, quantities in rows for follow in (True, False)]
    results = Runner(build, jobs=2).run([deck for _, _, _, deck, _ in built], stage="flop step rule sample")
    out = {}
    for (arc, follow, quantities, _, meta), res in zip(built, results):
        out[(arc, follow)] = [(res[f"p{k}"], _nldm_values(cond, res[f"p{k}"], m, quantities), c)
                              for k, (_, c, m) in enumerate(meta)]
    return out


@pytest.mark.parametrize("arc", ["clock", "clear"])
def test_flop_rules_agree(flop_rows, arc):
    for (_, new, c), (_, old, _) in zip(flop_rows[(arc, True)], flop_rows[(arc, False)], strict=True):
        for q in old:
            assert abs(new[q] - old[q]) <= 0.005 * abs(old[q]), (arc, c, q, old[q], new[q])


@pytest.mark.parametrize("arc", ["clock", "clear"])
def test_flop_steps_follow_the_rule(flop_rows, arc):
    row = flop_rows[(arc, True)]
    assert row[0][0]["tmax"] == pytest.approx(FIRST_TMAX * STEP_SKEW, rel=1e-5)
    for (before, _, _), (after, _, _) in zip(row, row[1:]):
        fall = before["f_lo"] - before["f_hi"]
        rise = before["r_hi"] - before["r_lo"] if arc == "clock" else fall
        assert after["tmax"] == pytest.approx(next_tmax(rise, fall) * STEP_SKEW, rel=1e-5)


@pytest.mark.parametrize("swap", [False, True])
def test_benchmark_picks_the_worst_change_either_way(swap):
    old = [{"d_rise": 100 * PS, "s_rise": 20 * PS}, {"d_rise": 200 * PS, "s_rise": 40 * PS}]
    new = [{"d_rise": 100.2 * PS, "s_rise": 20 * PS}, {"d_rise": 200 * PS, "s_rise": 40.3 * PS}]
    if swap:
        old, new = new, old
    rel, absolute, at = worst_change([1 * FF, 2 * FF], old, new)
    assert at == (2 * FF, "s_rise") and rel == pytest.approx(0.3 / (40.3 if swap else 40), rel=1e-9)
    assert absolute == pytest.approx(0.3 * PS, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ([{"d_rise": 1 * PS}], [{"s_rise": 1 * PS}]),
    ([{"d_rise": 1 * PS}], [{"d_rise": 0.0}]),
    ([{"d_rise": 1 * PS}], [{"d_rise": math.nan}]),
    ([{}], [{}]),
    ([{"d_rise": 1 * PS}], []),
])
def test_benchmark_of_missing_or_garbled_figures_fails(old, new):
    with pytest.raises(ValueError):
        worst_change([1 * FF], old, new)
