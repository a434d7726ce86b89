import math
import os
import re

import pytest

from netcorr.kit import KitError
from netcorr.wires.draw import FOLDER, LENGTHS, WIDTHS, draw, mag_text, name
from netcorr.wires.extract import STYLES, extract, per_length, read_ext
from netcorr.wires.line import C0, EPS_R, WireError
from netcorr.wires.tech import Tech, variant_of

WIDTH = WIDTHS["met1"][0]
SPAN_UM = LENGTHS[1] - LENGTHS[0]


@pytest.fixture(scope="module")
def tech():
    return Tech()


@pytest.fixture(scope="module")
def extracted(tech, tmp_path_factory):
    """met1 at minimum width, both lengths, extracted at both corners: one Magic process each."""
    mags = [FOLDER / f"{name('met1', WIDTH, x)}.mag" for x in LENGTHS]
    out = {}
    for corner, style in STYLES.items():
        folder = tmp_path_factory.mktemp(corner)
        found, _ = extract(mags, folder, style, tech)
        out[corner] = (folder, found, per_length(found, "met1", WIDTH, style, EPS_R))
    return out


def test_min_widths_are_the_drc_rules(tech):
    for layer, widths in WIDTHS.items():
        least = tech.min_width(layer)
        assert widths[0] == pytest.approx(least, abs=1e-9), layer
        assert widths[1:] == pytest.approx((2 * least, 4 * least), abs=1e-9), layer


def test_committed_wires_are_what_draw_writes(tmp_path, tech):
    paths = draw(tmp_path, tech)
    assert len(paths) == 36
    assert sorted(p.name for p in FOLDER.glob("*.mag")) == sorted(p.name for p in paths)
    for p in paths:
        assert (FOLDER / p.name).read_text() == p.read_text(), p.name
        assert "string generator netcorr.wires.draw" in p.read_text()


@pytest.mark.parametrize("corner", list(STYLES))
def test_met1_r_and_c_by_hand(extracted, tech, corner):
    _, found, line = extracted[corner]
    v = variant_of(STYLES[corner])
    sheet = tech.sheet_resistance("met1", v)
    area, perim = tech.area_cap("met1", v), tech.perimeter_cap("met1", v)
    for x in LENGTHS:
        wire = found[name("met1", WIDTH, x)]
        assert wire.r == pytest.approx(sheet * x / WIDTH, rel=1e-4)
        assert wire.c * 1e18 == pytest.approx(area * x * WIDTH + perim * 2 * (x + WIDTH), rel=1e-4)
    assert line.r * 1e-6 == pytest.approx(sheet / WIDTH, rel=1e-4)
    assert line.c * 1e12 == pytest.approx(WIDTH * area + 2 * perim, rel=1e-4)


def test_l_z0_tf_by_hand(extracted):
    line = extracted["tt"][2]
    l = EPS_R / (C0 ** 2 * line.c)
    assert line.l == pytest.approx(l, rel=1e-12)
    assert line.z0 == pytest.approx(math.sqrt(l / line.c), rel=1e-12)
    assert line.tf(1e-3) == pytest.approx(1e-3 * math.sqrt(l * line.c), rel=1e-12)


def test_hrhc_gives_more_r_and_c_than_nominal(extracted):
    nominal, high = extracted["tt"][2], extracted["ss"][2]
    assert (STYLES["tt"], STYLES["ss"]) == ("ngspice()", "ngspice(hrhc)")
    assert high.r > nominal.r and not nominal.r >= high.r
    assert high.c > nominal.c and not nominal.c >= high.c


# failures

def test_missing_magic_fails(tmp_path, tech, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WireError, match="magic is not on PATH"):
        extract([FOLDER / f"{name('met1', WIDTH, LENGTHS[0])}.mag"], tmp_path / "run", STYLES["tt"], tech)


def test_magic_exit_fails(tmp_path, tech, monkeypatch):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "magic").write_text("#!/bin/sh\nexit 139\n")
    (bin_ / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(WireError, match="magic exited with 139"):
        extract([FOLDER / f"{name('met1', WIDTH, LENGTHS[0])}.mag"], tmp_path / "run", STYLES["tt"], tech)


def test_wire_without_labels_fails(tmp_path, tech):
    text = (FOLDER / f"{name('met1', WIDTH, LENGTHS[0])}.mag").read_text()
    bare = tmp_path / "bare.mag"
    bare.write_text(re.sub(r"<< labels >>.*?(?=<< properties >>)", "", text, flags=re.DOTALL))
    with pytest.raises(WireError, match="no port label 'a'"):
        extract([bare], tmp_path / "run", STYLES["tt"], tech)


def damaged(extracted, tmp_path, old, new):
    """A copy of the tt .ext of the 100 um wire with one pattern replaced in its node line."""
    folder = extracted["tt"][0]
    wire = name("met1", WIDTH, LENGTHS[0])
    lines = (folder / f"{wire}.ext").read_text().splitlines()
    at = [i for i, s in enumerate(lines) if s.startswith("node ")]
    assert len(at) == 1
    lines[at[0]], n = re.subn(old, new, lines[at[0]], count=1)
    assert n == 1
    path = tmp_path / f"{wire}.ext"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ext_without_resistance_fails(extracted, tmp_path):
    path = damaged(extracted, tmp_path, r'^(node "\w+") \d+ ', r"\1 0 ")
    with pytest.raises(WireError, match="zero resistance"):
        read_ext(path, STYLES["tt"])


def test_garbled_ext_line_fails(extracted, tmp_path):
    path = damaged(extracted, tmp_path, r'^(node "\w+" \d+) (\S+)', r"\1 \2x")
    with pytest.raises(WireError, match=r":\d+: cannot read line"):
        read_ext(path, STYLES["tt"])


def test_wrong_style_and_missing_ext_fail(extracted, tmp_path):
    folder = extracted["tt"][0]
    with pytest.raises(WireError, match=r"extraction style 'ngspice\(\)', asked for 'ngspice\(hrhc\)'"):
        read_ext(folder / f"{name('met1', WIDTH, LENGTHS[0])}.ext", STYLES["ss"])
    with pytest.raises(WireError, match="no .ext"):
        read_ext(tmp_path / "none.ext", STYLES["tt"])


@pytest.mark.parametrize("length", [-100.0, 0.0])
def test_bad_length_fails(tech, length):
    with pytest.raises(WireError, match=r"length .* must be > 0"):
        mag_text(tech, "met1", WIDTH, length)


def test_unknown_layer_fails(tech):
    with pytest.raises(WireError, match="'met9' is not a paint type of the kit's Magic tech"):
        mag_text(tech, "met9", 0.14, 100.0)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="'nokit' not found"):
        Tech("nokit")
