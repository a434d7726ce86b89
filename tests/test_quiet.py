import pytest

from netcorr.kit import ClockGate, KitError, Sequential, read_clock_gate, read_sequential
from netcorr.seq import gate, latch
from netcorr.seq import search as seq
from netcorr.seq.bench import GRID
from netcorr.seq.search import SearchError
from netcorr.seq.vectors import flop
from netcorr.spice.run import SpiceError

from test_seq import COND, VDD, Ramps

LATCH = Sequential("dlxtp_1", "IQ", "GATE", "D", None, None, ("D", "GATE"), {"Q": "IQ"}, kind="latch")
GATE = ClockGate("dlclkp_2", "latch_posedge", "CLK", "GATE", "GCLK", "(CLK*M0)", ("M0",),
                 ("CLK GATE", "M0", "L L : - : L,L H : - : H,H - : - : N"))


def quiet_meta(state=0, rest=None, window=(1e-9, 1e-9 + seq.RESOLUTION)):
    meta = dict(x=0.0, reference_time=0.0, later=window[1], state=state, moves_to=1 - state, quiet=True,
                window=window)
    if rest is not None:
        meta["rest"] = rest
    return meta


def quiet_result(v_before, v_peak, v_least):
    return dict(v_before=v_before, t_out=5e-9, v_late=v_before, v_peak=v_peak, v_least=v_least)


@pytest.mark.parametrize("share, held", [(0.0999, True), (0.1001, False)])
def test_a_still_low_output_holds_to_its_limit(share, held):
    trial = seq.outcome(COND, quiet_meta(0), quiet_result(0.0, share * VDD, -0.01), None)
    assert trial.passed == held and trial.excursion == pytest.approx(share * VDD)


@pytest.mark.parametrize("share, held", [(0.0999, True), (0.1001, False)])
def test_a_still_high_output_holds_to_its_limit(share, held):
    trial = seq.outcome(COND, quiet_meta(1), quiet_result(VDD, VDD + 0.01, (1 - share) * VDD), None)
    assert trial.passed == held and trial.excursion == pytest.approx(share * VDD)


@pytest.mark.parametrize("peak, least, worst", [(0.25, -0.05, 0.25), (0.05, -0.25, 0.25)],
                         ids=["above the rail", "below the rail"])
def test_the_excursion_is_the_larger_side(peak, least, worst):
    trial = seq.outcome(COND, quiet_meta(0), quiet_result(0.0, peak, least), None)
    assert trial.excursion == pytest.approx(worst) and not trial.passed


def test_a_rest_level_other_than_the_state_before():
    # a clock gate's low pulse: high before the pulse, still low after the measured edge
    trial = seq.outcome(COND, quiet_meta(1, rest=0), quiet_result(VDD, 0.05, 0.0), None)
    assert trial.passed and trial.excursion == pytest.approx(0.05)


@pytest.mark.parametrize("length, ok", [(seq.RESOLUTION * 1.001, True), (seq.RESOLUTION * 0.999, False)])
def test_a_window_that_ends_before_a_late_edge_fails(length, ok):
    # the output would make a full edge at 1.4 ns, after a window this short has ended: the
    # window's own length is refused, whatever it saw
    meta = quiet_meta(0, window=(1e-9, 1e-9 + length))
    result = quiet_result(0.0, 0.01, 0.0)
    if ok:
        assert seq.outcome(COND, meta, result, None).passed
    else:
        with pytest.raises(SearchError, match="ends before the latch's resolution"):
            seq.outcome(COND, meta, result, None)


def test_a_quiet_result_without_its_peak_fails():
    with pytest.raises(KeyError):
        seq.outcome(COND, quiet_meta(0), dict(v_before=0.0, t_out=5e-9, v_late=0.0), None)


def test_a_quiet_output_off_its_rail_before_the_edge_fails():
    with pytest.raises(SpiceError, match="before the measured edge"):
        seq.outcome(COND, quiet_meta(0), quiet_result(0.11 * VDD, 0.0, 0.0), None)


def test_quiet_points_measure_their_window_and_moving_ones_do_not():
    f = flop(Sequential("dfrtp_4", "IQ", "CLK", "D", "!RESET_B", None, ("CLK", "D", "RESET_B"), {"Q": "IQ"}))
    from netcorr.seq.tables import recovery_cases
    cases = recovery_cases(f)
    for kind, found in cases.items():
        for case in found:
            point, meta = seq.constraint_point(f, Ramps(), case, kind, 100e-12, 0.01e-9, 0.4e-9, "p0")
            names = [m.name for m in point.measures]
            assert ("v_peak" in names) == case.quiet == (kind == "removal")
            if case.quiet:
                start, end = meta["window"]
                assert end - start >= seq.RESOLUTION
                peak = next(m for m in point.measures if m.name == "v_peak")
                assert (peak.start, peak.stop) == (start, end)
                later = point.waves["CLK"].last
                assert end == pytest.approx(later.start)


@pytest.mark.parametrize("edge, kind, state, stores, quiet", [
    ("rise", "setup", 0, 1, False), ("fall", "setup", 1, 0, False),
    ("rise", "hold", 0, 0, True), ("fall", "hold", 1, 1, True)])
def test_latch_cases_by_hand(edge, kind, state, stores, quiet):
    opened, open_since = latch.latch_cases(flop(LATCH), edge, kind)
    for case in (opened, open_since):
        assert (case.state, case.stores, case.quiet, case.after["D"]) == (state, stores, quiet, 1 - state)
    assert (opened.clocked, open_since.clocked) == (True, False)


@pytest.mark.parametrize("kind", latch.KINDS)
def test_a_latch_open_since_the_operating_point_closes_as_the_opened_one(kind):
    f = flop(LATCH)
    opened, open_since = latch.latch_cases(f, "fall", kind)
    a, meta_a = latch.latch_point(f, Ramps(), opened, kind, 60e-12, 0.4e-9, 0.01e-9, "p0")
    b, meta_b = latch.latch_point(f, Ramps(), open_since, kind, 60e-12, 0.4e-9, 0.01e-9, "p0")
    assert (a.waves["GATE"].start, b.waves["GATE"].start) == (0, 1)
    assert [e.level for e in b.waves["GATE"].edges] == [0, 1]
    assert b.waves["GATE"].edges == a.waves["GATE"].edges[1:]
    assert b.waves["D"] == a.waves["D"] and meta_b == meta_a and b.measures == a.measures


@pytest.mark.parametrize("kind, x", [("setup", 150e-12), ("setup", -40e-12), ("hold", 150e-12), ("hold", -40e-12)])
def test_latch_data_moves_the_searched_time_from_the_closing_threshold(kind, x):
    f = flop(LATCH)
    case, _ = latch.latch_cases(f, "rise", kind)
    point, meta = latch.latch_point(f, Ramps(), case, kind, x, 0.01e-9, 0.4e-9, "p0")
    enable, data = point.waves["GATE"], point.waves["D"]
    assert [e.level for e in enable.edges] == [1, 0, 1]
    closing = enable.crossing(1, 0.5)
    moved = data.crossing(0, 0.5)
    # an edge starts on the grid, so a try's time is good to half a grid step
    assert moved - closing == pytest.approx(-x if kind == "setup" else x, abs=GRID / 2 + 1e-15)
    assert meta["reference_time"] == pytest.approx(closing - x if kind == "setup" else closing + x)
    start, end = meta["window"]
    assert start == pytest.approx(enable.edges[1].start) and end == pytest.approx(enable.edges[2].start)
    assert end - start >= seq.RESOLUTION
    # the later opening comes once the data has settled, with the data at its second level
    assert enable.edges[2].start > data.edges[0].end
    before = next(m for m in point.measures if m.name == "v_before")
    assert before.start < data.edges[0].start


def test_a_latch_case_of_another_kind_fails():
    with pytest.raises(SearchError, match="setup or hold"):
        latch.latch_cases(flop(LATCH), "rise", "removal")


@pytest.mark.parametrize("kind, edge, takes, quiet", [
    ("setup", "rise", 1, False), ("setup", "fall", 0, True), ("hold", "rise", 0, True), ("hold", "fall", 1, False)])
def test_gating_cases_by_hand(kind, edge, takes, quiet):
    idle, running = gate.gate_cases(kind, edge)
    for case in (idle, running):
        assert (case["takes"], case["quiet"]) == (takes, quiet)
    assert (idle["running"], running["running"]) == (False, True)


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
@pytest.mark.parametrize("slew", [0.01e-9, 1.5e-9])
def test_a_running_clock_pulses_a_period_before_the_measured_rise(kind, edge, slew):
    idle, running = gate.gate_cases(kind, edge)
    x = 40e-12
    a, meta_a = gate.gating_point(GATE, Ramps(), idle, x, slew, 0.4e-9, "p0")
    b, meta_b = gate.gating_point(GATE, Ramps(), running, x, slew, 0.4e-9, "p0")
    clock, enable = b.waves["CLK"], b.waves["GATE"]
    assert [e.level for e in clock.edges] == [1, 0, 1, 0, 1]
    assert clock.edges[2].time - clock.edges[0].time >= gate.PERIOD - GRID
    # the enable takes its first level while the clock is low, before the measured rise
    first = idle["first"]
    assert enable.start == 1 - first and enable.edges[0].level == first
    assert clock.edges[1].end < enable.edges[0].start and enable.edges[0].end < clock.edges[2].start
    # from the measured rise on, the bench is the idle clock's, moved in time
    shift = clock.edges[2].time - a.waves["CLK"].edges[0].time
    assert shift > 0
    assert [e.time - shift for e in clock.edges[2:]] == pytest.approx([e.time for e in a.waves["CLK"].edges],
                                                                       abs=GRID)
    assert enable.edges[1].time - shift == pytest.approx(a.waves["GATE"].edges[0].time, abs=GRID)
    assert meta_b["reference_time"] - shift == pytest.approx(meta_a["reference_time"], abs=GRID)
    assert meta_b["quiet"] == meta_a["quiet"]


@pytest.mark.parametrize("kind, edge, x", [("setup", "rise", 120e-12), ("setup", "fall", -30e-12),
                                           ("hold", "rise", 120e-12), ("hold", "fall", -30e-12)])
def test_gating_enable_moves_the_searched_time_from_the_rising_threshold(kind, edge, x):
    case = gate.gate_case(kind, edge)
    point, meta = gate.gating_point(GATE, Ramps(), case, x, 0.01e-9, 0.4e-9, "p0")
    clock, enable = point.waves["CLK"], point.waves["GATE"]
    rising = clock.crossing(0, 0.5)
    assert enable.crossing(0, 0.5) - rising == pytest.approx(-x if kind == "setup" else x, abs=GRID / 2 + 1e-15)
    assert meta["reference_time"] == pytest.approx(rising)
    start, end = meta["window"]
    assert start == pytest.approx(clock.edges[0].start) and end > clock.edges[1].end
    assert end - start >= seq.RESOLUTION
    # the high phase outlasts the enable's move, and a later edge passes a pulse whatever happened
    assert clock.edges[1].start > enable.edges[0].end
    assert [e.level for e in clock.edges] == [1, 0, 1] and enable.edges[-1].level == 1
    assert clock.edges[2].start > end
    assert meta["later"] == (end if quiet_case(case) else clock.edges[1].start)


def quiet_case(case):
    return case["quiet"]


@pytest.mark.parametrize("stored", [0, 1])
def test_gate_low_pulse_is_the_searched_width_between_thresholds(stored):
    x = 150e-12
    point, meta = gate.pulse_point(GATE, Ramps(), x, 0.01e-9, stored, "p0")
    clock, enable = point.waves["CLK"], point.waves["GATE"]
    assert [e.level for e in clock.edges[:3]] == [1, 0, 1]
    assert clock.crossing(2, 0.5) - clock.crossing(1, 0.5) == pytest.approx(x, abs=GRID / 2 + 1e-15)
    assert enable.edges[0].level == 1 - stored and enable.edges[0].end < clock.edges[1].start - seq.STORE + GRID
    assert (meta["state"], meta["rest"], meta["quiet"]) == (stored, 0, stored == 1)
    before = next(m for m in point.measures if m.name == "v_before")
    assert before.start < clock.edges[1].start


@pytest.mark.parametrize("slew", seq.CONSTRAINT_SLEWS)
def test_every_bench_of_the_grid_has_edges_apart(slew):
    f = flop(LATCH)
    for other in seq.CONSTRAINT_SLEWS:
        for x in seq.bracket(Ramps(), slew, other):
            for kind in latch.KINDS:
                for edge in ("rise", "fall"):
                    built = [latch.latch_point(f, Ramps(), case, kind, x, slew, other, "p0")
                             for case in latch.latch_cases(f, edge, kind)]
                    built += [gate.gating_point(GATE, Ramps(), case, x, slew, other, "p0")
                              for case in gate.gate_cases(kind, edge)]
                    for point, _ in built:
                        for pin, wave in point.waves.items():
                            wave.check(pin)
    for stored in (0, 1):
        least = seq.least_pulse(Ramps(), Ramps().full_ramp(slew, "rise"), False)
        for x in (least, least + seq.BRACKET + least):
            point, _ = gate.pulse_point(GATE, Ramps(), x, slew, stored, "p0")
            for pin, wave in point.waves.items():
                wave.check(pin)


def test_a_gating_case_of_another_kind_fails():
    with pytest.raises(SearchError, match="setup or hold"):
        gate.gate_case("recovery", "rise")


LATCH_GROUP = '''{
    latch ("IQ","IQ_N") { data_in : "D"; enable : "GATE"; }
    pin ("D") { direction : "input"; }
    pin ("GATE") { clock : "true"; direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
}'''

GATE_GROUP = '''{
    clock_gating_integrated_cell : "latch_posedge";
    pin ("CLK") { clock_gate_clock_pin : "true"; direction : "input"; }
    pin ("GATE") { clock_gate_enable_pin : "true"; direction : "input"; }
    pin ("GCLK") { clock_gate_out_pin : "true"; direction : "output"; state_function : "(CLK*M0)"; }
    pin ("M0") { direction : "internal"; internal_node : "M0"; }
    statetable ("CLK GATE","M0") { table : "L L : - : L,L H : - : H,H - : - : N"; }
}'''


def test_a_latch_group_reads_as_a_latch():
    s = read_sequential(LATCH_GROUP, "x")
    assert (s.kind, s.clocked_on, s.next_state, s.inputs, s.outputs) == ("latch", "GATE", "D", ("D", "GATE"),
                                                                         {"Q": "IQ"})


@pytest.mark.parametrize("group, message", [
    (LATCH_GROUP.replace('enable : "GATE";', ""), "lacks enable or data_in"),
    (LATCH_GROUP.replace('{\n    latch', '{\n    ff ("IQ","IQ_N") { clocked_on : "GATE"; next_state : "D"; }\n    latch'),
     "both an ff and a latch"),
])
def test_a_garbled_latch_group_fails(group, message):
    with pytest.raises(KitError, match=message):
        read_sequential(group, "x")


def test_a_clock_gate_reads_its_roles_and_statetable():
    assert read_clock_gate(GATE_GROUP, "dlclkp_2") == GATE


@pytest.mark.parametrize("change, message", [
    (('clock_gating_integrated_cell : "latch_posedge";', ""), "no clock_gating_integrated_cell"),
    (('clock_gate_enable_pin : "true";', ""), "no clock_gate_enable_pin"),
    (('pin ("GATE") { clock_gate_enable_pin', 'pin ("GATE") { clock_gate_clock_pin : "true"; clock_gate_enable_pin'),
     "two pins are clock_gate_clock_pin"),
    (('state_function : "(CLK*M0)";', ""), "has no state_function"),
    (('statetable ("CLK GATE","M0")', 'table_of ("CLK GATE","M0")'), "no statetable"),
])
def test_a_garbled_clock_gate_fails(change, message):
    with pytest.raises(KitError, match=message):
        read_clock_gate(GATE_GROUP.replace(*change), "x")


def test_the_kits_cells_by_kind():
    from netcorr.kit import Kit
    kit = Kit()
    assert [kit.kind("tt", c) for c in ("buf_8", "dfrtp_4", "dlxtp_1", "dlclkp_2")] == \
        ["combinational", "ff", "latch", "clock_gate"]
    assert kit.clock_gate("ss", "dlclkp_2") == GATE
    assert kit.sequential("tt", "dlxtp_1") == LATCH


def test_an_arc_bench_holds_the_enable_that_lets_its_input_through():
    from netcorr.char.bench import arc_instance, instance
    from netcorr.kit import Kit
    kit = Kit()
    ports = {c: kit.ports(c) for c in ("dlxtp_1", "dlclkp_2")}
    line = arc_instance(kit, "tt", "dlxtp_1", "D", "Q").split()
    assert line[1 + ports["dlxtp_1"].index("GATE")] == "vpwr" and line[1 + ports["dlxtp_1"].index("D")] == "in"
    line = arc_instance(kit, "tt", "dlclkp_2", "CLK", "GCLK").split()
    assert line[1 + ports["dlclkp_2"].index("GATE")] == "vpwr" and line[1 + ports["dlclkp_2"].index("GCLK")] == "out"
    assert arc_instance(kit, "tt", "buf_8", "A", "X") == instance(kit, "buf_8", "A", "X")
    # the latch's enable arc needs a bench of its own: its data has no rail that lets it through
    with pytest.raises(KitError, match="port D has no place"):
        arc_instance(kit, "tt", "dlxtp_1", "GATE", "Q")


class Corner(Ramps):
    corner = "tt"


def made_up_search(values):
    """A search that gives each group, in the order the table builds them, its own value at every key."""
    def search(runner, groups, stage):
        return {g.name: {k: dict(value=values[n], rounds=3) for k in g.keys} for n, g in enumerate(groups)}
    return search


@pytest.mark.parametrize("values", [(150e-12, 90e-12), (90e-12, 150e-12)], ids=["first larger", "second larger"])
def test_a_gate_pulse_is_the_larger_of_its_two_cases(monkeypatch, values):
    monkeypatch.setattr(gate, "search", made_up_search(values))
    (table,) = gate.pulse_tables(None, None, Corner(), GATE, None, (0.01e-9, 0.4e-9))
    assert (table["pin"], table["level"], table["cases"]) == ("CLK", 0, 2)
    assert table["values"] == [150e-12, 150e-12]


@pytest.mark.parametrize("values", [(130e-12, 80e-12), (80e-12, 130e-12)], ids=["first larger", "second larger"])
def test_a_latch_has_one_pulse_table_the_larger_of_its_cases(monkeypatch, values):
    from netcorr.seq import tables
    monkeypatch.setattr(tables, "search", made_up_search(values))
    (table,) = tables.pulse_tables(None, None, Corner(), flop(LATCH), None, (0.01e-9,))
    assert (table["pin"], table["level"], table["cases"]) == ("GATE", 1, 2)
    assert table["values"] == [130e-12]


@pytest.mark.parametrize("share, ok", [(1.001, True), (0.999, False)])
def test_a_pulse_check_below_the_least_shape_fails(share, ok):
    from netcorr.seq import tables
    least = seq.least_pulse(Corner(), Corner().full_ramp(0.01e-9, "rise"), True)
    # the value less 5 % lands just above or just below the narrowest pulse that reaches the rail
    value = share * least / (1 - seq.CHECK_SHARE)
    table = dict(pin="GATE", level=1, slews=[0.01e-9], values=[value])
    builders = [lambda x, slew, pid: latch_pulse(x, slew, pid)]
    if ok:
        decks, metas, out = tables.pulse_check_decks(Corner(), lambda points, name: name, "dlxtp_1", table, builders)
        assert [m["x"] for m in metas[0]] == pytest.approx([2 * least + seq.BRACKET, 1.05 * value, 0.95 * value])
        assert (out["kind"], out["value"]) == ("high pulse", value)
    else:
        with pytest.raises(SearchError, match="narrower than the least shape"):
            tables.pulse_check_decks(Corner(), lambda points, name: name, "dlxtp_1", table, builders)


def latch_pulse(x, slew, pid):
    f = flop(LATCH)
    return seq.clock_pulse_point(f, Corner(), 1, x, slew, pid, seq_pulse_case(f))


def seq_pulse_case(f):
    from netcorr.seq.vectors import pulse_cases
    return pulse_cases(f)[0]


def test_each_history_has_its_own_line_in_the_report():
    from netcorr.library.report import _case_label
    opened, open_since = (c.record() for c in latch.latch_cases(flop(LATCH), "rise", "hold"))
    idle, running = gate.gate_cases("hold", "fall")
    assert _case_label("latch", opened) == "stores 0, quiet"
    assert _case_label("latch", open_since) == "stores 0, quiet, open since the operating point"
    assert _case_label("clock_gate", idle) == "takes 1, clock idle"
    assert _case_label("clock_gate", running) == "takes 1, clock running"
