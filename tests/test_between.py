import pytest
from liberty.parser import parse_liberty

from netcorr.cli import main
from netcorr.library.between import BetweenError, Row, inside, judged, last_interval, liberty_table, read_rows

ROW = """
[[tt.row]]
cell = "dfrtp_4"
kind = "recovery"
pin = "RESET_B"
edge = "rise"
at_ps = [205, 950]
"""

# every corner differs, and the related axis is not the constrained one
LIBERTY = """library (made_up) {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        pin ("RESET_B") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("netcorr_constraint_3x3") {
                    index_1 ("0.01, 0.4, 1.5");
                    index_2 ("0.01, 0.4, 1.5");
                    values ("-0.081, 0.036, 0.551", "-0.165, -0.060, 0.403", "-0.207, -0.108, 0.329");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("netcorr_constraint_3x3") {
                    index_1 ("0.01, 0.4, 1.5");
                    index_2 ("0.01, 0.4, 1.5");
                    values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
            }
        }
    }
}
"""


def rows_file(tmp_path, text):
    path = tmp_path / "between.toml"
    path.write_text(text)
    return path


def test_a_row_is_read_in_seconds(tmp_path):
    (row,) = read_rows(rows_file(tmp_path, ROW), "tt")
    assert row == Row("dfrtp_4", "recovery", "RESET_B", "rise", 205e-12, 950e-12)


@pytest.mark.parametrize("change, message", [
    (('kind = "recovery"', 'kind = "skew"'), "kind 'skew'"),
    (('edge = "rise"', 'edge = "up"'), "edge 'up'"),
    (("at_ps = [205, 950]", "at_ps = [205]"), "two transitions"),
    (("at_ps = [205, 950]", "at_ps = [205, 0]"), "two transitions"),
    (("at_ps = [205, 950]", 'at_ps = [205, "950"]'), "two transitions"),
    (('pin = "RESET_B"\n', ""), "no pin"),
    (('pin = "RESET_B"', 'pin = "RESET_B"\nload_ff = 4'), "unknown key 'load_ff'"),
    (("[[tt.row]]", "[[ff.row]]"), "unknown corner 'ff'"),
    (("at_ps = [205, 950]", "at_ps = [205, 950"), "between.toml"),
], ids=["kind", "edge", "one transition", "zero", "text", "missing key", "unknown key", "corner", "garbled"])
def test_a_bad_row_fails(tmp_path, change, message):
    with pytest.raises(BetweenError, match=message):
        read_rows(rows_file(tmp_path, ROW.replace(*change)), "tt")


def test_no_rows_at_the_corner_fails(tmp_path):
    with pytest.raises(BetweenError, match="no rows at corner ss"):
        read_rows(rows_file(tmp_path, ROW), "ss")
    with pytest.raises(BetweenError, match="no row file"):
        read_rows(tmp_path / "none.toml", "tt")


def test_the_written_table_is_read_in_seconds():
    related, constrained, values = liberty_table(parse_liberty(LIBERTY), Row("dfrtp_4", "recovery", "RESET_B", "rise",
                                                                             0, 0))
    assert related == pytest.approx([0.01e-9, 0.4e-9, 1.5e-9])
    assert constrained == pytest.approx([0.01e-9, 0.4e-9, 1.5e-9])
    assert values[0] == pytest.approx([-0.081e-9, 0.036e-9, 0.551e-9])
    # the removal table of the same pin is another table
    removal = liberty_table(parse_liberty(LIBERTY), Row("dfrtp_4", "removal", "RESET_B", "rise", 0, 0))
    assert removal[2][2] == pytest.approx([0.7e-9, 0.8e-9, 0.9e-9])


@pytest.mark.parametrize("row, message", [
    (Row("dfrtp_1", "recovery", "RESET_B", "rise", 0, 0), "no cell sky130_fd_sc_hd__dfrtp_1"),
    (Row("dfrtp_4", "recovery", "D", "rise", 0, 0), "has no pin D"),
    (Row("dfrtp_4", "recovery", "RESET_B", "fall", 0, 0), "0 recovery tables of the fall edge"),
    (Row("dfrtp_4", "setup", "RESET_B", "rise", 0, 0), "0 setup tables"),
])
def test_a_table_not_in_the_liberty_fails(row, message):
    with pytest.raises(BetweenError, match=message):
        liberty_table(parse_liberty(LIBERTY), row)


def test_a_time_unit_the_check_does_not_read_fails():
    with pytest.raises(BetweenError, match="time_unit"):
        liberty_table(parse_liberty(LIBERTY.replace('"1ns"', '"1us"')), Row("dfrtp_4", "recovery", "RESET_B", "rise",
                                                                           0, 0))


def table():
    return liberty_table(parse_liberty(LIBERTY), Row("dfrtp_4", "recovery", "RESET_B", "rise", 0, 0))


def test_the_liberty_value_at_the_first_centre_by_hand():
    # the mean of the first interval's four corners, (-81 + 36 - 165 - 60) / 4 ps
    found = judged(Row("dfrtp_4", "recovery", "RESET_B", "rise", 205e-12, 205e-12), table(), -104e-12)
    assert found["liberty_s"] == pytest.approx(-67.5e-12, abs=1e-16)
    # 36.5 ps off against 5 % of 104 ps
    assert found["ratio"] == pytest.approx(36.5 / 5.2)
    assert found["sense"] == "pessimistic"


def test_off_the_grid_in_both_axes_in_the_last_interval_by_hand():
    # a quarter into the last related interval, three quarters into the last constrained one
    a, b = 0.4e-9 + 0.25 * 1.1e-9, 0.4e-9 + 0.75 * 1.1e-9
    hand = (0.75 * 0.25 * -0.060 + 0.75 * 0.75 * 0.403 + 0.25 * 0.25 * -0.108 + 0.25 * 0.75 * 0.329) * 1e-9
    found = judged(Row("dfrtp_4", "recovery", "RESET_B", "rise", a, b), table(), hand)
    assert found["liberty_s"] == pytest.approx(hand, rel=1e-12)
    assert found["ratio"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("searched, sense", [(10e-12, "optimistic"), (-10e-12, "pessimistic")])
def test_a_liberty_value_below_the_search_is_optimistic(searched, sense):
    flat = ([0.0, 1e-9], [0.0, 1e-9], [[0.0, 0.0], [0.0, 0.0]])
    found = judged(Row("x", "setup", "D", "rise", 0.5e-9, 0.5e-9), flat, searched)
    assert found["sense"] == sense
    assert found["ratio"] == pytest.approx(5.0)


@pytest.mark.parametrize("searched, passes", [(2.0e-12 * 0.999, True), (2.0e-12 * 1.001, False)])
def test_a_point_just_past_the_bound(searched, passes):
    flat = ([0.0, 1e-9], [0.0, 1e-9], [[0.0, 0.0], [0.0, 0.0]])
    assert (judged(Row("x", "hold", "D", "fall", 0.5e-9, 0.5e-9), flat, searched)["ratio"] <= 1) == passes


def test_the_last_interval_is_its_centre_in_both_axes():
    found = last_interval(Row("dfrtp_4", "recovery", "RESET_B", "rise", 0, 0), table())
    assert (found.related, found.constrained) == pytest.approx((0.95e-9, 0.95e-9))
    assert found.source == "last interval"
    with pytest.raises(BetweenError, match="one index point"):
        last_interval(Row("x", "setup", "D", "rise", 0, 0), ([0.01e-9], [0.01e-9, 0.4e-9], [[0.0, 0.0]]))


@pytest.mark.parametrize("at_ps, within", [((10, 1500), True), ((1500, 10), True), ((9.99, 400), False),
                                           ((400, 1500.01), False), ((1500.01, 400), False), ((400, 9.99), False)])
def test_a_row_on_an_end_index_point_is_inside(at_ps, within):
    row = Row("dfrtp_4", "recovery", "RESET_B", "rise", at_ps[0] * 1e-12, at_ps[1] * 1e-12)
    assert inside(row, table()) == within


def test_a_row_on_the_first_index_points_reads_the_corner_value():
    found = judged(Row("dfrtp_4", "recovery", "RESET_B", "rise", 10e-12, 10e-12), table(), -81e-12)
    assert found["liberty_s"] == pytest.approx(-81e-12, abs=1e-18) and found["ratio"] == pytest.approx(0.0)


def test_a_missing_liberty_fails_before_any_simulation(tmp_path, capsys):
    rows = rows_file(tmp_path, ROW)
    assert main(["constraint-between", "--corner", "tt", "--rows", str(rows), "--lib", str(tmp_path / "none.lib"),
                 "--build", str(tmp_path / "build")]) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "build" / "runs").exists()


def test_a_point_outside_the_written_table_fails(tmp_path, capsys):
    rows = rows_file(tmp_path, ROW.replace("[205, 950]", "[205, 2000]"))
    lib = tmp_path / "made_up.lib"
    lib.write_text(LIBERTY)
    assert main(["constraint-between", "--corner", "tt", "--rows", str(rows), "--lib", str(lib),
                 "--build", str(tmp_path / "build")]) == 1
    assert "lies outside the written table" in capsys.readouterr().err


def test_a_row_file_other_than_the_committed_one_is_named_in_the_report(tmp_path, monkeypatch):
    from netcorr.library import between
    rows = rows_file(tmp_path, ROW)
    lib = tmp_path / "made_up.lib"
    lib.write_text(LIBERTY)
    found = judged(Row("dfrtp_4", "recovery", "RESET_B", "rise", 205e-12, 950e-12), table(), 0.0)
    monkeypatch.setattr(between, "check", lambda *args, **kw: [found])
    assert main(["constraint-between", "--corner", "tt", "--rows", str(rows), "--lib", str(lib),
                 "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports")]) == 0
    assert f"--rows {rows}`" in (tmp_path / "reports" / "between_tt.md").read_text()
