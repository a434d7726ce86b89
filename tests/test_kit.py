import re
from pathlib import Path

import pytest

from netcorr.char.bench import _name_conditions
from netcorr.kit import Kit, KitError, read_header

# what the reader must find in the kit's own Liberty headers
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}


@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.8, 25.0), ("ss", 1.6, 100.0)])
def test_kit_header(corner, vdd, temp):
    h = Kit().header(corner)
    assert h.time_unit_s == pytest.approx(1e-9, rel=1e-12)
    assert h.cap_unit_f == pytest.approx(1e-12, rel=1e-12)
    assert h.res_unit_ohm == pytest.approx(1e3, rel=1e-12)
    assert h.voltage_unit_v == pytest.approx(1.0, rel=1e-12)
    for k, v in THRESHOLDS.items():
        assert getattr(h, k) == v, k
    assert h.slew_derate_from_library == 1.0
    assert h.nom_voltage == vdd
    assert h.nom_temperature == temp


# damaged copies of the tt header

def header_lines() -> list[str]:
    lines = Kit().liberty("tt").read_text().splitlines()
    end = next(i for i, ln in enumerate(lines) if re.match(r"\s*cell\s*\(", ln))
    return lines[:end]


def write_header(tmp_path: Path, lines: list[str]) -> Path:
    p = tmp_path / "header.lib"
    p.write_text("\n".join(lines) + "\n")
    return p


def set_line(lines: list[str], key: str, new: str) -> tuple[list[str], int]:
    """Replace the one line that sets ``key``; return the lines and its 1-based number."""
    hits = [i for i, ln in enumerate(lines) if re.match(r"\s*" + key + r"\s*[:(]", ln)]
    assert len(hits) == 1, key
    out = list(lines)
    out[hits[0]] = new
    return out, hits[0] + 1


def test_header_copy_reads_like_the_kit(tmp_path):
    h = read_header(write_header(tmp_path, header_lines()))
    for k, v in THRESHOLDS.items():
        assert getattr(h, k) == v
    assert (h.nom_voltage, h.nom_temperature) == (1.8, 25.0)


@pytest.mark.parametrize("key, bad", [
    ("slew_lower_threshold_pct_rise", "    slew_lower_threshold_pct_rise : twenty;"),
    ("nom_voltage", "    nom_voltage : 1.8000000000"),
    ("capacitive_load_unit", '    capacitive_load_unit(1.0 "pf");'),
])
def test_garbled_header_line(tmp_path, key, bad):
    lines, no = set_line(header_lines(), key, bad)
    p = write_header(tmp_path, lines)
    with pytest.raises(KitError) as e:
        read_header(p)
    assert f"{p}:{no}" in str(e.value)


def test_header_missing_attribute(tmp_path):
    lines = [ln for ln in header_lines() if not re.match(r"\s*nom_temperature\s*:", ln)]
    p = write_header(tmp_path, lines)
    with pytest.raises(KitError, match="nom_temperature") as e:
        read_header(p)
    assert str(p) in str(e.value)


@pytest.mark.parametrize("value", ["100", "0"])
def test_threshold_at_limit_fails(tmp_path, value):
    lines, _ = set_line(header_lines(), "input_threshold_pct_rise",
                        f"    input_threshold_pct_rise : {value};")
    with pytest.raises(KitError, match="input_threshold_pct_rise"):
        read_header(write_header(tmp_path, lines))


def test_threshold_inside_limit_reads(tmp_path):
    lines, _ = set_line(header_lines(), "input_threshold_pct_rise", "    input_threshold_pct_rise : 99.9;")
    assert read_header(write_header(tmp_path, lines)).input_threshold_pct_rise == 99.9


@pytest.mark.parametrize("lower", ["80", "85"])
def test_slew_thresholds_out_of_order(tmp_path, lower):
    lines, _ = set_line(header_lines(), "slew_lower_threshold_pct_fall",
                        f"    slew_lower_threshold_pct_fall : {lower};")
    with pytest.raises(KitError, match="fall"):
        read_header(write_header(tmp_path, lines))


# finding the kit

def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


# model files

def test_model_lines():
    lines = Kit().model_lines("tt")
    includes = [ln for ln in lines if ln.startswith(".include ")]
    params = [ln for ln in lines if ln.lower().startswith(".param")]
    assert includes and params
    assert len(includes) + len(params) == len(lines)
    for ln in includes:
        p = Path(ln.split(None, 1)[1])
        assert p.is_absolute() and p.is_file(), ln
    assert any(Path(ln.split(None, 1)[1]).name == "tt.spice" for ln in includes)


def test_model_lines_unknown_corner():
    with pytest.raises(KitError, match="ff"):
        Kit().model_lines("ff")


def test_write_model_include(tmp_path):
    kit = Kit()
    path = kit.write_model_include("tt", tmp_path / "build")
    assert path.is_file()
    assert [p for p in (tmp_path / "build").rglob("*") if p.is_file()] == [path]
    lines = path.read_text().splitlines()
    assert lines[1:] == kit.model_lines("tt")
    for ln in lines:
        if ln.startswith(".include"):
            assert Path(ln.split(None, 1)[1]).is_absolute()


# conditions from corner names

def test_name_conditions():
    assert _name_conditions("tt_025C_1v80") == (1.8, 25.0)
    assert _name_conditions("ss_n40C_1v60") == (1.6, -40.0)


@pytest.mark.parametrize("name", ["tt_025_1v80", "tt_025C_1.80", "tt025C1v80", ""])
def test_name_conditions_garbled(name):
    with pytest.raises(KitError):
        _name_conditions(name)


def test_ss_header_is_its_own_kit_file(tmp_path):
    from netcorr.char.bench import conditions
    cond = conditions(Kit(), "ss", tmp_path)
    assert cond.header.path.name.endswith("ss_100C_1v60.lib")
    assert (cond.vdd, cond.temp) == (1.6, 100.0)
    assert "ss" in cond.models.read_text().splitlines()[0]


def test_nokit_corner_fails(tmp_path):
    from netcorr.char.bench import conditions
    with pytest.raises(KitError, match="unknown corner 'nokit'"):
        conditions(Kit(), "nokit", tmp_path)
