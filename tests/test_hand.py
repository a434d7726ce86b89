import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from netcorr.char.bench import conditions
from netcorr.drivers import checks, models
from netcorr.drivers.ceff import DriverTable, PiModel, stage
from netcorr.char.lineload import RAMP_LEAD, source_shift, thevenin_line_deck
from netcorr.drivers.thevenin import thevenin_delay_slew
from netcorr.kit import Kit, full_name
from netcorr.spice.run import Runner, SpiceError
from netcorr.wires.ladder import LineLoad
from netcorr.wires.line import Line

PS, FF = 1e-12, 1e-15
WIRE_CASES = Path(__file__).parent / "cases" / "wires"


def drawn_wires() -> list[Line]:
    """A line of every drawn layer and width of the wire cases, with made-up R and C."""
    found = {(m.group(1), float(m.group(2).replace("p", ".")))
             for m in (re.match(r"(\w+?)_w(\d+p\d+)_l\d+$", p.stem) for p in WIRE_CASES.glob("*.mag")) if m}
    return [Line(layer, width, r=0.125e6 / width, c=85e-12) for layer, width in sorted(found)]


WIRES = drawn_wires()


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return conditions(Kit(), "tt", build), Runner(build, jobs=2)


# a strong driver at a fast input: its delay is short against the ramp a Thevenin needs for its
# transition, so the ramp starts before the input's 50 % point (t0 < 0)
TABLE = DriverTable(slews=(20 * PS, 200 * PS, 900 * PS), loads=(2 * FF, 20 * FF, 80 * FF, 300 * FF),
                    delay=((22.1 * PS, 39.4 * PS, 81.8 * PS, 228.3 * PS),
                           (118.6 * PS, 137.2 * PS, 180.5 * PS, 329.9 * PS),
                           (301.4 * PS, 322.8 * PS, 369.1 * PS, 521.7 * PS)),
                    transition=((24.3 * PS, 47.9 * PS, 121.6 * PS, 392.4 * PS),
                                (31.8 * PS, 55.2 * PS, 129.7 * PS, 401.3 * PS),
                                (58.5 * PS, 83.1 * PS, 158.2 * PS, 430.8 * PS)))
LOAD = LineLoad(Line("met2", 0.14, r=0.893e6, c=0.078e-9), 2000e-6, cl=3 * FF)


def test_source_shift_by_hand():
    assert source_shift(0.0, 50 * PS) == 0.0 and source_shift(12 * PS, 50 * PS) == 0.0
    # 35 ps before time 0: run 45 ps later, the ramp starting RAMP_LEAD (10 ps) after time 0
    assert source_shift(-35 * PS, 50 * PS) == pytest.approx(35 * PS + RAMP_LEAD, abs=1e-24)
    for t0, trise in ((float("nan"), 50 * PS), (-1 * PS, float("inf")), (float("-inf"), 50 * PS), (0.0, -1 * PS)):
        with pytest.raises(SpiceError, match="finite"):
            source_shift(t0, trise)


def test_an_unshifted_deck_keeps_its_text(tt):
    """Shift 0 leaves a deck's text, and so its cache key, as it was before shifts."""
    cond, _ = tt
    deck = checks.hand_check_deck(cond, "rise", 60 * PS, 25 * PS, 1100.0, 50 * FF, "x")
    assert "runs" not in deck.text.splitlines()[1] and deck.text.splitlines()[1].endswith("into 5e-14 F.")
    assert deck.text == checks.hand_check_deck(cond, "rise", 60 * PS, 25 * PS, 1100.0, 50 * FF, "x", 0.0).text
    shifted = checks.hand_check_deck(cond, "rise", -20 * PS, 25 * PS, 1100.0, 50 * FF, "x", 30 * PS)
    assert "pwl(0 0 1e-11 0 3.5e-11 1.8)" in shifted.text and "runs 3e-11 s later" in shifted.text


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_stage_starting_before_time_0_against_ngspice(tt, edge):
    """The closed form of a stage whose ramp starts before the input's 50 % point against ngspice
    running its shifted source: into the lumped Ceff, the pi model and the line."""
    cond, runner = tt
    st = stage(TABLE, 20 * PS, PiModel.of_line(LOAD))
    src = st.source
    assert src.t0 < -20 * PS and st.ceff < 0.8 * st.c_total

    lumped = checks.hand_check(runner, cond, edge, dict(t0=src.t0, trise=src.trise, rtr=src.r), st.ceff, "neg")
    assert lumped["shift"] == pytest.approx(RAMP_LEAD - src.t0, rel=1e-12)
    assert abs(lumped["delay_rel"]) < 1e-3 and abs(lumped["slew_rel"]) < 1e-3
    pi = checks.pi_check(runner, cond, edge, st, LOAD, "neg")
    assert abs(pi["ceff_rel"]) < 1e-3 and abs(pi["pin_rel"]) < 1e-3
    far = checks.far_check(runner, cond, edge, TABLE, st, LOAD, "neg")
    assert abs(far["delay_rel"]) < 2e-3 and abs(far["transition_rel"]) < 2e-3
    # a shift left in, or added instead of taken off, would be the whole shift away, over 10 % here
    for part, key in ((lumped, "ngspice_delay"), (pi, "ngspice_pin_time"), (far, "ngspice_delay")):
        assert part["shift"] / part[key] > 0.1


@pytest.mark.parametrize("later", [RAMP_LEAD + 20 * PS, 65 * PS])
def test_the_shift_is_undone(tt, later):
    """The same source moved later by hand by a known amount (an unshifted deck) gives times later
    by exactly that amount: a sign error in undoing the shift would miss by twice the shift."""
    cond, runner = tt
    fit = dict(t0=-20 * PS, trise=40 * PS, rtr=700.0)
    moved = dict(fit, t0=fit["t0"] + later)
    c = 40 * FF
    neg = checks.hand_check(runner, cond, "fall", fit, c, "undo")
    pos = checks.hand_check(runner, cond, "fall", moved, c, f"undo_{later * 1e12:.0f}")
    assert neg["shift"] == pytest.approx(30 * PS, rel=1e-9) and pos["shift"] == 0.0
    assert pos["ngspice_delay"] - neg["ngspice_delay"] == pytest.approx(later, rel=1e-4)
    assert pos["ngspice_slew"] == pytest.approx(neg["ngspice_slew"], rel=1e-4)


def test_the_far_and_pi_shifts_are_undone(tt):
    """The far end and the pi model's near end of a stage moved by hand later by 50 ps come 50 ps later."""
    cond, runner = tt
    st = stage(TABLE, 20 * PS, PiModel.of_line(LOAD))
    src = st.source
    moved = SimpleNamespace(source=SimpleNamespace(t0=src.t0 + 50 * PS, trise=src.trise, r=src.r),
                            ceff=st.ceff, pin_time=st.pin_time + 50 * PS, rounds=st.rounds)
    assert moved.source.t0 > 0
    pi, pi_moved = (checks.pi_check(runner, cond, "rise", s, LOAD, tag) for s, tag in ((st, "a"), (moved, "b")))
    assert pi_moved["shift"] == 0.0 and pi["shift"] > 0
    assert pi_moved["ngspice_pin_time"] - pi["ngspice_pin_time"] == pytest.approx(50 * PS, rel=1e-3)
    assert pi_moved["ngspice_ceff"] == pytest.approx(pi["ngspice_ceff"], rel=1e-3)
    far = run_far(runner, cond, src.t0, src, RAMP_LEAD - src.t0, "a")
    far_moved = run_far(runner, cond, src.t0 + 50 * PS, src, 0.0, "b")
    assert far_moved["t_mid"] - (far["t_mid"] - (RAMP_LEAD - src.t0)) == pytest.approx(50 * PS, rel=1e-3)


def run_far(runner, cond, t0, src, shift, tag):
    deck = thevenin_line_deck(cond, "rise", t0, src.trise, src.r, LOAD, f"far_undo_{tag}", shift)
    (res,) = runner.run([deck], stage="far undo")
    return res["line"]


def test_a_deck_starting_before_time_0_fails(tt):
    cond, _ = tt
    with pytest.raises(SpiceError, match="before time 0"):
        checks.hand_check_deck(cond, "rise", -20 * PS, 25 * PS, 1100.0, 50 * FF, "x", 10 * PS)


def test_a_source_not_finite_fails(tt):
    cond, runner = tt
    with pytest.raises(SpiceError, match="finite"):
        checks.hand_check(runner, cond, "rise", dict(t0=float("nan"), trise=1e-11, rtr=100.0), 1e-15, "nan")
    with pytest.raises(SpiceError, match="finite"):
        checks.hand_check(runner, cond, "rise", dict(t0=-1e-12, trise=float("inf"), rtr=100.0), 1e-15, "inf")


# the hand check's own line

def hand_file(tmp_path, text: str) -> Path:
    path = tmp_path / "hand_line.toml"
    path.write_text(text)
    return path


GOOD = 'cell = "buf_8"\nslew_ps = 180\nlayer = "met1"\nwidth_um = 0.14\nlength_um = 2200\n'


def test_the_committed_hand_line():
    """The committed line lies on a drawn wire and is no fit, seen or fresh line, nor one of the
    review's eight lines."""
    hand = checks.hand_line(WIRES)
    assert (hand.cell, hand.slew) == ("buf_8", 180 * PS) and hand.name == "met1_w0.14_2200um"
    assert hand.line is next(x for x in WIRES if x.layer == "met1" and x.width_um == 0.14)
    review = {"met2_w0.28_2500um", "met1_w0.14_1200um", "met2_w0.14_1500um", "met1_w0.56_3000um",
              "met4_w0.6_4000um", "met3_w0.3_1200um", "met5_w6.4_5000um", "met2_w0.14_2600um"}
    taken = {checks.line_name(*x) for x in checks.FIT_LINES + checks.fresh_lines()} | checks.seen_names() | review
    assert hand.name not in taken
    load = hand.load(2 * FF)
    assert load.name == hand.name and load.cl == 2 * FF and load.length_m == pytest.approx(2200e-6)


def test_a_missing_hand_line_fails(tmp_path):
    with pytest.raises(SpiceError, match="no hand-check line"):
        checks.hand_line(WIRES, tmp_path / "hand_line.toml")


@pytest.mark.parametrize("text, says", [
    ('cell = "buf_8"\nslew_ps = 180\nlayer = "met1\n', "not a hand-check line"),            # no TOML
    (GOOD.replace('length_um = 2200\n', ''), "not a hand-check line: keys"),                  # a key missing
    (GOOD + 'lenght_um = 2000\n', "not a hand-check line: keys"),                             # a key too many
    (GOOD.replace('length_um = 2200', 'length_um = "2200"'), "length_um = '2200' is no number"),
    (GOOD.replace('width_um = 0.14', 'width_um = true'), "width_um = True is no number"),
    (GOOD.replace('cell = "buf_8"', 'cell = 8'), "cell = 8 is no text"),
    (GOOD.replace('cell = "buf_8"', 'cell = " "'), "no cell named"),
    ("[[line]]\nlayer = \"met1\"\n", "not a hand-check line"),
])
def test_a_garbled_hand_line_fails(tmp_path, text, says):
    with pytest.raises(SpiceError, match=re.escape(says)):
        checks.hand_line(WIRES, hand_file(tmp_path, text))


@pytest.mark.parametrize("changes, says", [
    ((("width_um = 0.14", "width_um = 0.15"),), "no extracted wire of met1 at 0.15 um"),
    ((('layer = "met1"', 'layer = "met9"'),), "no extracted wire of met9"),
    ((("width_um = 0.14", "width_um = 0"),), "no extracted wire of met1"),
    ((("length_um = 2200", "length_um = 0"),), "length is not finite and > 0"),
    ((("length_um = 2200", "length_um = -2200"),), "length is not finite and > 0"),
    ((("length_um = 2200", "length_um = nan"),), "length is not finite and > 0"),
    ((("slew_ps = 180", "slew_ps = 0"),), "input slew 0 ps is not finite and > 0"),
    ((("length_um = 2200", "length_um = 2500"),), "met1_w0.14_2500um is a fit, seen or fresh line"),   # fresh
    ((("length_um = 2200", "length_um = 1000"),), "met1_w0.14_1000um is a fit, seen or fresh line"),   # fit
    ((('layer = "met1"', 'layer = "met2"'), ("length_um = 2200", "length_um = 800")),
     "met2_w0.14_800um is a fit, seen or fresh line"),                                                 # seen
])
def test_a_hand_line_off_the_wires_or_taken_fails(tmp_path, changes, says):
    text = GOOD
    for change in changes:
        text = text.replace(*change)
    with pytest.raises(SpiceError, match=re.escape(says)):
        checks.hand_line(WIRES, hand_file(tmp_path, text))


def test_another_free_line_reads(tmp_path):
    hand = checks.hand_line(WIRES, hand_file(tmp_path, GOOD.replace('"met1"', '"met2"').replace("180", "400")))
    assert hand.name == "met2_w0.14_2200um" and hand.slew == pytest.approx(400 * PS)


FRESH_WITHOUT = "".join(f'[[line]]\nlayer = "{a}"\nwidth_um = {w}\nlength_um = {n}\n\n' for a, w, n in (
    ("met1", 0.14, 1500), ("met2", 0.14, 2000), ("met1", 0.28, 3000), ("met4", 0.3, 2500), ("met3", 0.6, 600),
    ("met5", 3.2, 3000)))


def done(cell: str, pin_f: float, unseen: list) -> models.Done:
    arc = SimpleNamespace(cell=full_name(cell))
    return models.Done(arc=arc, pin=SimpleNamespace(mean_f=pin_f), slews=[], fit_lines=[], fitted={},
                       unseen=unseen, measured={})


@pytest.mark.parametrize("cells, picked", [(("buf_4", "buf_8", "buf_16"), "buf_8"),
                                           (("buf_4", "buf_16", "clkbuf_16"), "buf_4")])
def test_the_hand_check_needs_no_fresh_line(tmp_path, monkeypatch, cells, picked):
    """An unseen-line file without met1 w0.14 2500 um leaves the hand check whole: it runs on its own
    line, from its preferred cell or else the first cell in full, ending in that cell's input."""
    fresh = checks.fresh_lines(hand_file(tmp_path, FRESH_WITHOUT))
    assert "met1_w0.14_2500um" not in {checks.line_name(*x) for x in fresh}
    hand = checks.hand_line(WIRES, fresh=fresh)
    cases = [done(c, (k + 2) * FF, checks._loads(WIRES, fresh, (k + 2) * FF)) for k, c in enumerate(cells)]
    seen = {}

    def stage_hand_checks(runner, cond, cell, arc, slew, load, output):
        seen.update(cell=cell, slew=slew, load=load, output=output)
        return ["checked"]

    monkeypatch.setattr(checks, "stage_hand_checks", stage_hand_checks)
    curves = {full_name(c): f"curves of {c}" for c in cells}
    assert models.hand_checks(None, None, cases, curves, hand) == ["checked"]
    k = cells.index(picked)
    assert seen["cell"] == full_name(picked) and seen["output"] == f"curves of {picked}"
    assert seen["slew"] == 180 * PS and seen["load"].name == "met1_w0.14_2200um"
    assert seen["load"].cl == (k + 2) * FF


def test_the_hand_check_fails_with_no_cell_in_full():
    with pytest.raises(ValueError, match="needs a cell characterised in full"):
        models.hand_checks(None, None, [], {}, checks.hand_line(WIRES))


def test_characterise_checks_the_hand_line_before_any_simulation(tmp_path, monkeypatch):
    """A garbled hand-check line stops the corner's run before its first simulation."""
    from netcorr.library import characterise as char
    from netcorr.wires.line import save_lines
    save_lines([replace(x, style="ngspice()") for x in WIRES], tmp_path / "wires" / "tt.json", corner="tt", style="ngspice()")
    monkeypatch.setattr(checks, "HAND_FILE", hand_file(tmp_path, "garbled ="))

    def no_simulation(*a, **k):
        raise AssertionError("a simulation ran before the hand-check line was checked")

    monkeypatch.setattr(Runner, "run", no_simulation)
    monkeypatch.setattr(models, "buffer_lines", no_simulation)
    request = char.Request(corner="tt", cells=("buf_4",), build=tmp_path / "build", wires=tmp_path / "wires",
                           reports=tmp_path / "reports", liberty=False, constraints="none")
    with pytest.raises(SpiceError, match="not a hand-check line"):
        char.characterise(request)


def test_the_report_names_a_shifted_stage():
    from netcorr.library.report import shift_note
    rise = dict(cell="buf_4", edge="rise", lumped=dict(t0=-12.5 * PS, shift=22.5 * PS))
    fall = dict(cell="buf_4", edge="fall", lumped=dict(t0=8 * PS, shift=0.0))
    assert shift_note([fall, dict(fall, lumped=dict(t0=8 * PS))]) == []      # a file from before shifts
    note = shift_note([rise, fall])
    assert note[0] == "" and "buf_4 rise, t0 -12.5 ps, run 22.5 ps later." in note[1] and "fall" not in note[1]
