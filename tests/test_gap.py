import pytest

from netcorr.char import gap
from netcorr.char.nldm import ArcTables
from netcorr.char.table import bilinear
from netcorr.kit import Kit

SLEWS = [0.01e-9, 0.1e-9, 0.5e-9]
LOADS = [1e-15, 10e-15, 100e-15]


def kit_arc():
    # delays and transitions whose corners all differ
    values = [[(1 + i) * 100e-12 + (1 + j) * 7e-12 for j in range(3)] for i in range(3)]
    return {"d_rise": (SLEWS, LOADS, values), "s_rise": (SLEWS, LOADS, [[2 * v for v in row] for row in values])}


def arc(scale, slews=SLEWS, loads=LOADS):
    # a point past the kit's axes gets a made-up value, which the comparison must leave out
    def value(s_axis, c_axis, values, s, c):
        if s_axis[0] <= s <= s_axis[-1] and c_axis[0] <= c <= c_axis[-1]:
            return scale * bilinear(s_axis, c_axis, values, s, c)
        return 1.0

    tables = {q: [[value(*table, s, c) for c in loads] for s in slews] for q, table in kit_arc().items()}
    return ArcTables(cell="x", inpin="A", outpin="X", corner="tt", slews=list(slews), loads=list(loads),
                     tables=tables, settle_ohm=1.0)


def test_a_table_at_a_known_factor_of_the_kits():
    found = gap.summary(gap.errors(arc(0.8), kit_arc()))
    assert found["points"] == 18
    assert found["median"] == pytest.approx(-0.2) and found["median_abs"] == pytest.approx(0.2)


def test_points_off_the_kits_grid_interpolate_and_outside_ones_are_left_out():
    slews = [0.01e-9, 0.05e-9, 0.3e-9, 0.8e-9]          # the last lies past the kit's axis
    loads = [1e-15, 4e-15, 60e-15]
    found = gap.errors(arc(1.1, slews, loads), kit_arc())
    assert len(found) == 2 * 3 * 3
    assert all(v == pytest.approx(0.1) for v in found)


def test_no_common_point_fails():
    with pytest.raises(gap.GapError, match="inside the kit's axes"):
        gap.errors(arc(1.0, [2e-9, 3e-9], LOADS), kit_arc())


def test_median_of_unequal_errors_in_both_orders():
    assert gap.summary([-0.3, 0.1, 0.2])["median"] == pytest.approx(0.1)
    assert gap.summary([0.2, 0.1, -0.3])["median_abs"] == pytest.approx(0.2)


def test_kit_tables_of_the_flop_and_a_missing_arc():
    kit = Kit()
    tables = gap.kit_tables(kit, "tt", "dfrtp_4", "RESET_B", "Q")
    assert set(tables) == {"d_fall", "s_fall"}
    slews, loads, values = tables["d_fall"]
    assert len(values) == len(slews) and len(values[0]) == len(loads) and loads[0] < 1e-12
    with pytest.raises(gap.GapError, match="0 timing groups"):
        gap.kit_tables(kit, "tt", "dfrtp_4", "D", "Q")
