import math
from pathlib import Path

import pytest

from netcorr.char.bench import conditions, netlist_copy
from netcorr.char.nldm import LOAD_AXIS, QUANTITIES, SLEW_AXIS, nldm_deck
from netcorr.char.steps import FIRST_TMAX, TMAX_CEILING, next_tmax, update_lines
from netcorr.kit import Kit
from netcorr.spice.run import Deck, Runner, run_deck

PS = 1e-12
SETTLE_OHM = 8e3     # buf_8's window of e86aa0b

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
