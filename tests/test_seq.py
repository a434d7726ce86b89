import math

import pytest

from netcorr.char.nldm import miss_ratio
from netcorr.char.table import bilinear
from netcorr.seq import search as seq
from netcorr.seq import tables as seq_char
from netcorr.seq.function import Expression, FunctionError
from netcorr.seq.search import Group, Search, SearchError, Trial, least_pulse, pulse_width, search
from netcorr.seq.bench import GRID, Edge, Point, Wave
from netcorr.seq import vectors
from netcorr.seq.vectors import VectorError, cases, flop
from netcorr.kit import KitError, Sequential, read_sequential
from netcorr.spice.run import SpiceError

DFRTP = Sequential("dfrtp_4", "IQ", "CLK", "D", "!RESET_B", None, ("CLK", "D", "RESET_B"), {"Q": "IQ"})
SDFXTP = Sequential("sdfxtp_1", "IQ", "CLK", "(D&!SCE) | (SCD&SCE)", None, None, ("CLK", "D", "SCD", "SCE"),
                    {"Q": "IQ"})
EDFXTP = Sequential("edfxtp_1", "IQ", "CLK", "(D&DE) | (IQ&!DE)", None, None, ("CLK", "D", "DE"), {"Q": "IQ"})


@pytest.mark.parametrize("text, values, expected", [
    ("(D&!SCE) | (SCD&SCE)", dict(D=1, SCE=0, SCD=0), 1),
    ("(D&!SCE) | (SCD&SCE)", dict(D=1, SCE=1, SCD=0), 0),
    ("(D&DE) | (IQ&!DE)", dict(D=0, DE=0, IQ=1), 1),
    ("!RESET_B", dict(RESET_B=0), 1),
    ("A B", dict(A=1, B=0), 0),
    ("A'+B", dict(A=1, B=0), 0),
    ("A ^ B", dict(A=1, B=0), 1),
    ("!(A|B)&1", dict(A=0, B=0), 1),
    ("(CLK*M0)", dict(CLK=1, M0=0), 0),
    ("(CLK*M0)", dict(CLK=1, M0=1), 1),
])
def test_functions_by_hand(text, values, expected):
    assert Expression(text)(values) == expected


@pytest.mark.parametrize("text", ["", "(A&B", "A&", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Expression(text)(dict(A=1, B=1))


def test_function_without_a_value_fails():
    with pytest.raises(FunctionError, match="no value for 'B'"):
        Expression("A&B")(dict(A=1))


def test_roles_of_the_flops():
    f = flop(DFRTP)
    assert (f.clock, f.clear, f.data, f.output) == ("CLK", "RESET_B", ("D",), "Q")
    assert f.inactive() == {"RESET_B": 1}
    assert f.state_after({"D": 1, "RESET_B": 0}, 1) == 0
    assert flop(SDFXTP).following("D") == {"SCD": 0, "SCE": 0}
    assert flop(EDFXTP).following("D") == {"DE": 1}


def test_a_flop_without_one_output_or_with_a_preset_fails():
    with pytest.raises(VectorError, match="0 outputs"):
        flop(Sequential("x", "IQ", "CLK", "D", None, None, ("CLK", "D"), {"Q": "IQ_N"}))
    with pytest.raises(VectorError, match="preset"):
        flop(Sequential("x", "IQ", "CLK", "D", None, "!SET_B", ("CLK", "D", "SET_B"), {"Q": "IQ"}))
    with pytest.raises(VectorError, match="no data pins"):
        flop(Sequential("x", "IQ", "CLK", "D&E", None, None, ("CLK", "D"), {"Q": "IQ"}))


def test_setup_and_hold_cases_by_hand():
    f = flop(DFRTP)
    (setup,) = cases(f, "D", "rise", "setup")
    assert (setup.before["D"], setup.state, setup.stores, setup.quiet) == (0, 0, 1, False)
    (hold,) = cases(f, "D", "rise", "hold")
    assert (hold.before["D"], hold.state, hold.stores, hold.quiet) == (0, 1, 0, False)
    assert hold.setting["D"] == 1 and hold.after["D"] == 0


def test_a_select_pin_stores_either_level():
    stored = [c.stores for c in cases(flop(SDFXTP), "SCE", "rise", "setup")]
    assert stored == [0, 1]


def test_an_enable_that_only_a_violation_shows_is_quiet():
    f = flop(EDFXTP)
    quiet = cases(f, "DE", "rise", "hold")
    assert all(c.quiet and c.stores == c.state for c in quiet) and len(quiet) == 2
    assert not any(c.quiet for c in cases(f, "DE", "rise", "setup"))


def test_a_case_of_no_data_pin_fails():
    with pytest.raises(VectorError, match="not a data pin"):
        cases(flop(DFRTP), "CLK", "rise", "setup")
    with pytest.raises(VectorError, match="setup or hold"):
        cases(flop(DFRTP), "D", "rise", "recovery")


def test_kit_group_reads_its_own_pins_only():
    group = '''{
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        test_cell () { pin ("D") { direction : "input"; } pin ("Q") { direction : "output"; function : "IQ"; } }
    }'''
    s = read_sequential(group, "x")
    assert s.inputs == ("CLK", "D") and s.outputs == {"Q": "IQ"} and s.clear is None
    with pytest.raises(KitError, match="no ff or latch group"):
        read_sequential("{ pin (\"A\") { direction : input; } }", "x")


def test_a_wave_with_overlapping_edges_fails():
    wave = Wave(0).to(1e-9, 1, 0.2e-9).to(1.2e-9, 0, 0.2e-9)
    with pytest.raises(SpiceError, match="starts before"):
        wave.check("CLK")
    Wave(0).to(1e-9, 1, 0.2e-9).to(1.202e-9, 0, 0.2e-9).check("CLK")
    assert Wave(1).to(1e-9, 1, 0.1e-9).edges == []


@pytest.mark.parametrize("high", [True, False])
def test_pulse_width_against_its_least_shape(high):
    class Half:
        def in_mid(self, edge):
            return 0.5

    class Skewed:
        def in_mid(self, edge):
            return 0.3 if edge == "rise" else 0.6

    assert pulse_width(Half(), 0.5e-9, 0.2e-9, high) == 0.5e-9
    assert least_pulse(Half(), 0.2e-9, high) == pytest.approx(0.202e-9)

    # thresholds at 30 % (rise) and 60 % (fall): the rise crosses 0.3 of its ramp in, the fall 0.4
    x = pulse_width(Skewed(), 0.5e-9, 0.2e-9, high)
    assert x == pytest.approx(0.5e-9 - 0.1 * 0.2e-9 if high else 0.5e-9 + 0.1 * 0.2e-9)
    assert pulse_width(Skewed(), least_pulse(Skewed(), 0.2e-9, high), 0.2e-9, high) == pytest.approx(0.202e-9)


def made_up(limits, slope=50e-12, reference=200e-12, cliff=None):
    """A search group over made-up cells: the delay grows as the time falls towards each key's
    limit, and a try fails outright below the cliff."""
    def point_of(key, x, pid):
        return Point(pid, {}, [], 1e-9, 1e-12), dict(key=key, x=x)

    def judge(meta, result, ref):
        x, limit = meta["x"], limits[meta["key"]]
        if cliff is not None and x < limits[meta["key"]] - cliff:
            return Trial(x, passed=False)
        delay = reference * (1 + 0.1 * math.exp((limit - x) / slope))
        held = ref is None or delay <= 1.1 * ref
        return Trial(x, passed=held, delay=delay)

    def deck_of(points, name):
        return name

    return point_of, judge, deck_of


class Runner:
    def __init__(self):
        self.decks = []

    def run(self, decks, stage=""):
        self.decks.append(list(decks))
        return [{} for _ in decks]


def test_search_finds_each_least_passing_time(monkeypatch):
    limits = {"a": 100e-12, "b": -40e-12, "c": 350e-12}
    point_of, judge, deck_of = made_up(limits, cliff=150e-12)
    runner = Runner()
    monkeypatch.setattr(Runner, "run", lambda self, decks, stage="": [
        {f"p{k}": {} for k in range(3)} for _ in decks])
    ends = {key: (-1.5e-9, 2.5e-9) for key in limits}
    found = search(runner, [Group("made_up", list(limits), point_of, judge, deck_of, ends)], "test")
    for key, limit in limits.items():
        # delay / reference = 1.1, the reference taken at the bracket's passing end, solved by hand
        ref = 200e-12 * (1 + 0.1 * math.exp((limit - 2.5e-9) / 50e-12))
        target = limit - 50e-12 * math.log((1.1 * ref / 200e-12 - 1) / 0.1)
        assert found["made_up"][key]["value"] == pytest.approx(target, abs=seq.TOLERANCE)
        assert found["made_up"][key]["value"] >= target - 1e-15


def test_search_fails_where_the_bracket_does_not_hold(monkeypatch):
    monkeypatch.setattr(Runner, "run", lambda self, decks, stage="": [{"p0": {}} for _ in decks])
    point_of, judge, deck_of = made_up({"a": 3e-9}, cliff=0.1e-9)
    with pytest.raises(SearchError, match="fails at the bracket's passing end"):
        search(Runner(), [Group("late", ["a"], point_of, judge, deck_of, {"a": (-1.5e-9, 2.5e-9)})], "test")
    point_of, judge, deck_of = made_up({"a": -2e-9})
    with pytest.raises(SearchError, match="passes at the bracket's failing end"):
        search(Runner(), [Group("early", ["a"], point_of, judge, deck_of, {"a": (-1.5e-9, 2.5e-9)})], "test")


def test_a_least_shape_that_passes_is_the_value(monkeypatch):
    monkeypatch.setattr(Runner, "run", lambda self, decks, stage="": [{"p0": {}} for _ in decks])
    point_of, judge, deck_of = made_up({"a": -2e-9})
    found = search(Runner(), [Group("pulse", ["a"], point_of, judge, deck_of, {"a": (0.1e-9, 2.5e-9)},
                                    {"a": 0.1e-9})], "test")
    assert found["pulse"]["a"]["value"] == 0.1e-9


def test_search_rounds_are_counted(monkeypatch):
    monkeypatch.setattr(Runner, "run", lambda self, decks, stage="": [{"p0": {}} for _ in decks])
    monkeypatch.setattr(seq, "ROUNDS", 3)
    point_of, judge, deck_of = made_up({"a": 100e-12}, cliff=1e-12)
    with pytest.raises(SearchError, match="after 3 rounds"):
        search(Runner(), [Group("slow", ["a"], point_of, judge, deck_of, {"a": (-1.5e-9, 2.5e-9)})], "test")


@pytest.mark.parametrize("width, done", [(seq.TOLERANCE * 0.999, True), (seq.TOLERANCE * 1.001, False)])
def test_search_stops_just_inside_its_tolerance(width, done):
    assert Search(lo=0.0, hi=width, reference=1.0).done() == done


def test_regula_falsi_between_margins_and_bisection_without():
    s = Search(lo=0.0, hi=100e-12, reference=1.0, g_lo=0.3, g_hi=-0.1)
    assert s.next() == pytest.approx(75e-12)
    assert Search(lo=0.0, hi=100e-12, reference=1.0, g_lo=None, g_hi=-0.1).next() == pytest.approx(50e-12)

    # the Illinois rule halves the end kept twice
    s.update(70e-12, True, -0.05)
    s.update(60e-12, True, -0.02)
    assert s.g_lo == pytest.approx(0.15)


VDD = 1.8
COND = type("Cond", (), {"vdd": VDD})()
META = dict(x=50e-12, reference_time=0.0, later=1e-9, state=0, moves_to=1, quiet=False)


def result(t_out, v_before=0.0, v_late=VDD):
    return dict(v_before=v_before, t_out=t_out, v_late=v_late)


def case_results(above, below, reference=100e-12):
    return {"reference": result(reference), "above": result(above), "below": result(below)}


CHECK = dict(name="check_setup_x_D_rise_tt", value=50e-12, cases=[])


def test_second_simulation_holds_above_and_breaks_below():
    out = seq_char.judge_check(COND, [[META] * 3] * 2, [case_results(105e-12, 109e-12),
                                                        case_results(104e-12, 111e-12)], CHECK)
    assert [c["held"] for c in out["cases"]] == [True, True]
    assert [c["broke"] for c in out["cases"]] == [False, True]


@pytest.mark.parametrize("above, below", [(105e-12, 109e-12), (111e-12, 120e-12)],
                         ids=["none breaks below", "a case fails above"])
def test_second_simulation_that_disagrees_fails(above, below):
    with pytest.raises(SearchError, match="disagrees with the search at 50 ps"):
        seq_char.judge_check(COND, [[META] * 3] * 2, [case_results(above, below), case_results(104e-12, 109e-12)],
                             CHECK)


def test_second_simulation_with_a_result_missing_fails():
    with pytest.raises(ValueError):
        seq_char.judge_check(COND, [[META] * 3] * 2, [case_results(105e-12, 120e-12)], CHECK)


@pytest.mark.parametrize("share, ok", [(0.099, True), (0.101, False)])
def test_output_off_its_rail_before_the_edge(share, ok):
    res = result(105e-12, v_before=share * VDD)
    if ok:
        assert seq.outcome(COND, META, res, 100e-12).passed
    else:
        with pytest.raises(SpiceError, match="before the measured edge"):
            seq.outcome(COND, META, res, 100e-12)


@pytest.mark.parametrize("share, held", [(0.099, True), (0.101, False)])
def test_output_that_does_not_stay_moved_fails(share, held):
    assert seq.outcome(COND, META, result(105e-12, v_late=(1 - share) * VDD), 100e-12).passed == held


class Ramps:
    vdd = VDD

    def full_ramp(self, slew, edge):
        return slew / 0.6

    def in_mid(self, edge):
        return 0.5

    def out_mid(self, edge):
        return 0.5


@pytest.mark.parametrize("pin, edge, kind", [("DE", "fall", "setup"), ("DE", "rise", "hold"), ("D", "rise", "setup")])
def test_later_edge_comes_a_store_time_after_the_later_vector(pin, edge, kind):
    f = flop(EDFXTP)
    for case in cases(f, pin, edge, kind):
        fr = seq.frame(f, Ramps(), case.setting, case.before, case.after, 60e-12, 0.8e-9, 0.8e-9)
        later = fr.waves["CLK"].last
        assert later.time == fr.t3 and later.level == 1
        moved = [fr.waves[p].last.end for p in case.after if fr.waves[p].edges]
        assert moved and later.start - max(moved) >= seq.STORE - GRID


@pytest.mark.parametrize("seq, count", [(DFRTP, 2), (EDFXTP, 2), (SDFXTP, 8)])
def test_pulse_cases_move_the_state_every_way(seq, count):
    f = flop(seq)
    found = vectors.pulse_cases(f)
    assert len(found) == count
    for case in found:
        assert f.state_after(case.vector, case.state) == 1 - case.state
    assert {c.state for c in found} == {0, 1}
    if seq is SDFXTP:
        assert any(c.vector["SCE"] == 1 for c in found) and any(c.vector["SCE"] == 0 for c in found)


def test_pulse_cases_of_a_flop_that_cannot_move_fail():
    stuck = Sequential("stuck", "IQ", "CLK", "IQ", None, None, ("CLK", "D"), {"Q": "IQ"})
    with pytest.raises(VectorError, match="moves the state both ways"):
        vectors.pulse_cases(flop(stuck))


@pytest.mark.parametrize("level", [0, 1])
def test_clock_pulse_point_starts_at_the_case_state(level):
    f = flop(SDFXTP)
    for case in vectors.pulse_cases(f):
        point, meta = seq.clock_pulse_point(f, Ramps(), level, 100e-12, 60e-12, "p0", case)
        assert meta["state"] == case.state and meta["moves_to"] == 1 - case.state
        measured = next(e for e in point.waves["CLK"].edges if e.time >= meta["reference_time"])
        settled = max(e.end for pin in case.vector for e in point.waves[pin].edges if e.end < measured.start)
        assert measured.start - settled >= seq.STORE - GRID
        waves = dict(point.waves)
        for pin, value in case.vector.items():
            w = waves[pin]
            assert (w.edges[-1].level if w.edges else w.start) == value


def grid_table(related, constrained):
    return dict(kind="setup", pin="D", edge="rise", related_slews=list(related), constrained_slews=list(constrained),
                values=[[1e-12 * (10 * i + j) for j in range(len(constrained))] for i in range(len(related))])


def test_checked_point_is_the_fixed_grid_point_not_the_largest():
    # the largest value sits at the last corner; the checked point stays at 10 ps and 400 ps
    assert seq_char.checked_point(grid_table((0.01e-9, 0.4e-9, 1.5e-9), (0.01e-9, 0.4e-9, 1.5e-9))) == (0, 1)
    assert seq_char.checked_point(grid_table((0.01e-9,), (0.4e-9,))) == (0, 0)


@pytest.mark.parametrize("related, constrained", [((0.4e-9, 1.5e-9), (0.01e-9, 0.4e-9)),
                                                  ((0.01e-9,), (0.01e-9, 1.5e-9))],
                         ids=["no related point", "no constrained point"])
def test_table_without_its_checked_point_fails(related, constrained):
    with pytest.raises(SearchError, match="no grid point at the checked transitions"):
        seq_char.checked_point(grid_table(related, constrained))


def test_constraint_grids_of_the_sample():
    full, checked = seq_char.CONSTRAINT_GRIDS["full"], seq_char.CONSTRAINT_GRIDS["checked"]
    assert checked == ((0.01e-9,), (0.4e-9,), (0.01e-9,))
    assert all(set(c) <= set(f) for c, f in zip(checked, full))
    assert seq_char.CONSTRAINT_GRIDS["none"] is None


def test_an_unknown_constraint_grid_fails():
    with pytest.raises(ValueError, match="constraints must be one of"):
        seq_char.characterise_flop(None, None, None, "dfrtp_4", constraints="some")


class AnyPid(dict):
    def __missing__(self, pid):
        return {}


def answer(monkeypatch):
    def run(self, decks, stage=""):
        self.decks.append(list(decks))
        return [AnyPid() for _ in decks]

    monkeypatch.setattr(Runner, "run", run)


@pytest.mark.parametrize("window", [(80e-12, 120e-12), (150e-12, 190e-12), (0.0, 40e-12)],
                         ids=["holds the value", "above it", "below it"])
def test_a_window_finds_the_value_of_the_whole_bracket(monkeypatch, window):
    answer(monkeypatch)
    point_of, judge, deck_of = made_up({"a": 100e-12}, cliff=150e-12)
    ends = {"a": (-1.5e-9, 2.5e-9)}
    whole = search(Runner(), [Group("whole", ["a"], point_of, judge, deck_of, ends)], "test")["whole"]["a"]
    runner = Runner()
    found = search(runner, [Group("window", ["a"], point_of, judge, deck_of, ends, window={"a": window})],
                   "test")["window"]["a"]
    assert found["value"] == pytest.approx(whole["value"], abs=seq.TOLERANCE)
    tried = [t["x"] for t in found["tries"]]
    assert tried[1:3] == list(window)
    if window[0] > whole["value"]:
        # the window passes at its low end, so the bracket's failing end is tried next
        assert tried[3] == ends["a"][0]


def test_a_window_fewer_rounds_than_the_whole_bracket(monkeypatch):
    answer(monkeypatch)
    point_of, judge, deck_of = made_up({"a": 100e-12}, cliff=150e-12)
    ends = {"a": (-1.5e-9, 2.5e-9)}
    whole = search(Runner(), [Group("whole", ["a"], point_of, judge, deck_of, ends)], "test")["whole"]["a"]
    found = search(Runner(), [Group("window", ["a"], point_of, judge, deck_of, ends,
                                    window={"a": (80e-12, 120e-12)})], "test")["window"]["a"]
    assert found["rounds"] < whole["rounds"]


def test_a_window_above_a_bracket_that_passes_everywhere_fails(monkeypatch):
    answer(monkeypatch)
    point_of, judge, deck_of = made_up({"a": -2e-9})
    with pytest.raises(SearchError, match="passes at the bracket's failing end"):
        search(Runner(), [Group("early", ["a"], point_of, judge, deck_of, {"a": (-1.5e-9, 2.5e-9)},
                                window={"a": (0.0, 40e-12)})], "test")


def surface(monkeypatch, limits):
    """constraint_search over made-up cells: case n's least passing time at (related, constrained)
    is limits[n](a, b), with a cliff below it."""
    answer(monkeypatch)
    monkeypatch.setattr(seq, "bracket", lambda cond, a, b: (-1.5e-9, 2.5e-9))

    def outcome(cond, meta, result, reference):
        limit = limits[meta["case"]](*meta["at"])
        return Trial(meta["x"], passed=meta["x"] >= limit, delay=None)

    monkeypatch.setattr(seq, "outcome", outcome)

    def point(case, x, a, b, pid):
        return Point(pid, {}, [], 1e-9, 1e-12), dict(x=x, case=case, at=(a, b))

    return [(list(range(len(limits))), lambda n, row: f"made_up_{n}_{row}", point)]


SLEWS = (0.01e-9, 0.4e-9, 1.5e-9)


def test_a_plane_needs_no_index_point(monkeypatch):
    jobs = surface(monkeypatch, [lambda a, b: 50e-12 + 0.2 * a - 0.1 * b])
    runner = Runner()
    (table,) = seq.constraint_search(runner, None, lambda points, name: name, jobs, SLEWS, SLEWS, "test")
    assert table["refined"] == 0
    assert table["related_slews"] == list(SLEWS) and table["constrained_slews"] == list(SLEWS)
    assert table["worst_between"]["bound_ratio"] < 1.0
    # the grid's rows are searched first, under the names of a search without refinement
    assert sorted(runner.decks[0]) == [f"made_up_0_s{i}_pass" for i in range(3)]


def test_a_bend_gets_index_points_until_its_midpoints_hold(monkeypatch):
    jobs = surface(monkeypatch, [lambda a, b: 0.3 * b * b / 1.5e-9])
    (table,) = seq.constraint_search(Runner(), None, lambda points, name: name, jobs, SLEWS, SLEWS, "test")
    assert table["refined"] >= 1
    assert len(table["constrained_slews"]) > 3
    for mid in (0.205e-9, 0.95e-9):
        assert any(x == pytest.approx(mid, abs=1e-18) for x in table["constrained_slews"])
    assert table["worst_between"]["bound_ratio"] <= 1.0
    for row, a in zip(table["values"], table["related_slews"]):
        for v, b in zip(row, table["constrained_slews"]):
            assert v == pytest.approx(0.3 * b * b / 1.5e-9, abs=seq.TOLERANCE)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_table_is_the_larger_case_at_every_point(monkeypatch, order):
    shapes = [lambda a, b: 100e-12 + 0.1 * a, lambda a, b: 100e-12 + 0.1 * b]
    jobs = surface(monkeypatch, [shapes[k] for k in order])
    (table,) = seq.constraint_search(Runner(), None, lambda points, name: name, jobs, SLEWS, SLEWS, "test")
    for row, a in zip(table["values"], table["related_slews"]):
        for v, b in zip(row, table["constrained_slews"]):
            assert v == pytest.approx(100e-12 + 0.1 * max(a, b), abs=seq.TOLERANCE)
    assert [c["values"][-1][0] for c in table["cases"]] == pytest.approx(
        [shapes[k](1.5e-9, 0.01e-9) for k in order], abs=seq.TOLERANCE)


def test_a_single_point_grid_is_not_refined(monkeypatch):
    jobs = surface(monkeypatch, [lambda a, b: 0.3 * b * b / 1.5e-9])
    (table,) = seq.constraint_search(Runner(), None, lambda points, name: name, jobs, (0.01e-9,), (0.4e-9,), "test")
    assert table["refined"] == 0 and table["worst_between"] == {} and table["midpoints"] == []


@pytest.mark.parametrize("ratio, splits", [(0.99, False), (1.01, True)])
def test_a_midpoint_just_past_half_the_bound_splits(ratio, splits):
    from netcorr.char import nldm
    slews, loads = [0.0, 1.0], [0.0, 1.0]
    table = {"value": [[1e-9, 1e-9], [1e-9, 1e-9]]}
    found = 1e-9 / (1 - ratio * nldm.TARGET_PCT / 100)
    checks = [dict(slew=0.5, load=0.0, kind="slew", i=0, j=None)]
    results, split_s, _ = nldm.judge(slews, loads, table, checks, {(0.5, 0.0): {"value": found}}, ("value",))
    assert bool(split_s) == splits
    assert results[0]["target_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert results[0]["bound_ratio"] == pytest.approx(ratio * nldm.TARGET_PCT / nldm.BOUND_PCT, rel=1e-9)


def test_a_constraint_midpoint_under_the_bound_but_past_half_of_it_splits(monkeypatch):
    # a bow on the constrained axis between 400 and 1500 ps, 7 ps deep at 950 ps: 0.7 of the bound
    # there, so only a split at half the bound adds 950 ps, and the quarter points then hold
    def bow(a, b):
        u = (b - 0.95e-9) / 0.55e-9
        return 200e-12 - (7e-12 * (1 - u * u) if b > 0.4e-9 else 0.0)

    jobs = surface(monkeypatch, [bow])
    (table,) = seq.constraint_search(Runner(), None, lambda points, name: name, jobs, SLEWS, SLEWS, "test")
    assert any(x == pytest.approx(0.95e-9, abs=1e-18) for x in table["constrained_slews"])
    for b in (0.675e-9, 0.8125e-9, 1.225e-9):
        written = bilinear(table["related_slews"], table["constrained_slews"], table["values"], 0.205e-9, b)
        assert miss_ratio(written, bow(0.205e-9, b), 5.0, 2e-12) < 0.5
