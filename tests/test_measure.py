import pytest

from netcorr.spice.measure import MeasureError, parse_output

DECK = "nldm_test_deck (runs/w0/nldm_test_deck.sp)"
EXPECT = {"p0": ["d_rise", "d_fall"], "p1": ["d_rise", "d_fall"]}
GOOD = (
    "Circuit: * rc bench\n"
    "NETCORR id=p0 d_rise=4.3E-11 d_fall=3.90000e-11\n"
    "NETCORR id=p1 d_rise=5.1e-11 d_fall=-2.5e-12\n"
)


def test_good_output():
    r = parse_output(DECK, GOOD, "", EXPECT)
    assert r == {"p0": {"d_rise": 4.3e-11, "d_fall": 3.9e-11},
                 "p1": {"d_rise": 5.1e-11, "d_fall": -2.5e-12}}


def fails(stdout, stderr="", returncode=0, match=None):
    with pytest.raises(MeasureError, match=match) as e:
        parse_output(DECK, stdout, stderr, EXPECT, returncode)
    assert DECK in str(e.value)
    return str(e.value)


def test_missing_measure():
    fails(GOOD.replace(" d_fall=-2.5e-12", ""), match="p1 lacks d_fall")


def test_missing_point():
    fails(GOOD.replace("NETCORR id=p1 d_rise=5.1e-11 d_fall=-2.5e-12\n", ""), match="p1")


def test_empty_value():
    fails(GOOD.replace("d_rise=4.3E-11", "d_rise="), match="d_rise=")


def test_garbled_token():
    fails(GOOD.replace("d_rise=4.3E-11", "d_rise=4.3E-11x"), match="4.3E-11x")


def test_line_without_id():
    fails(GOOD + "NETCORR\n", match="unparsed")


def test_point_printed_twice():
    fails(GOOD + "NETCORR id=p0 d_rise=4.3E-11 d_fall=3.9e-11\n", match="twice")


def test_unexpected_point():
    fails(GOOD + "NETCORR id=p2 d_rise=4.3E-11 d_fall=3.9e-11\n", match="unexpected point p2")


def test_unexpected_measure():
    fails(GOOD.replace("d_fall=3.90000e-11", "d_fall=3.90000e-11 v_high=1.8"), match="v_high")


def test_nonzero_return_code():
    fails(GOOD, returncode=1, match="code 1")


def test_error_on_stderr():
    fails(GOOD, stderr="Error: measure  d_fall  trig(TRIG) : out of interval\n", match="out of interval")


def test_failed_meas_on_stdout():
    fails(" meas tran d_fall trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1 failed!\n" + GOOD,
          match="failed")


def test_timestep_too_small():
    fails(GOOD, stderr="doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"out\"\n",
          match="Timestep too small")


REMNANT = ('doAnalyses: TRAN:  Timestep too small; time = 3.2585e-09, timestep = 1.25e-24: '
           'trouble with node "vin#branch"')


@pytest.mark.parametrize("line, stops, ok", [
    (REMNANT, (3.2585e-9,), True),
    (REMNANT, (3.2595e-9,), False),                                   # not a stop time of the deck
    (REMNANT, (), False),
    (REMNANT.replace("1.25e-24", "1.25e-15"), (3.2585e-9,), False),  # a real step, not a remnant
    (REMNANT.replace("3.2585e-09", "later"), (3.2585e-9,), False),                 # garbled time
])
def test_end_remnant_only_at_a_stop_time(line, stops, ok):
    out = "NETCORR id=p0 x=1\n"
    line += "\n\n\ntran simulation(s) aborted"
    if ok:
        assert parse_output("d", out, line, {"p0": ["x"]}, 0, stops) == {"p0": {"x": 1.0}}
    else:
        with pytest.raises(MeasureError):
            parse_output("d", out, line, {"p0": ["x"]}, 0, stops)


def test_aborted_alone_still_fails():
    with pytest.raises(MeasureError, match="aborted"):
        parse_output("d", "NETCORR id=p0 x=1\n", "tran simulation(s) aborted", {"p0": ["x"]}, 0, (3.2585e-9,))
    with pytest.raises(MeasureError, match="aborted"):
        parse_output("d", "NETCORR id=p0 x=1\n", REMNANT + "\nnote\ntran simulation(s) aborted",
                     {"p0": ["x"]}, 0, (3.2585e-9,))
