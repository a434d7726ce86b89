import re
from pathlib import Path

import pytest

from netcorr.yosys import YosysError, map_design, read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yosys"
LIBERTY = CASES / "netcorr_test.lib"
REGISTERS = CASES / "registers.v"
BUFFERS = CASES / "buffers.v"
SAMPLE_REGISTERS = CASES / "sample_registers.v"
GATED = CASES / "gated.v"
TESTBUF = ("testbuf", "A", "X")
# the committed libraries, each with the buffer that goes on a fed-through output
SAMPLES = [(ROOT / "lib" / "netcorr_tt.lib", "sky130_fd_sc_hd__buf_1"),
           (ROOT / "lib" / "sample" / "netcorr_tt.lib", "sky130_fd_sc_hd__buf_8")]
IDS = ["full", "sample"]


def test_registers_map_to_the_flop(tmp_path):
    mapped = map_design(LIBERTY, REGISTERS, "registers", tmp_path, TESTBUF)
    assert mapped["cells"]["testdfrtp"] == 3
    assert mapped["cells"]["testbuf"] == 2
    assert mapped["internal"] == {}
    assert (tmp_path / "mapped.v").is_file()


def test_liberty_without_flop(tmp_path):
    text = LIBERTY.read_text()
    liberty = tmp_path / "noflop.lib"
    liberty.write_text(text[:text.index('    cell ("testdfrtp")')] + "}\n")
    with pytest.raises(YosysError, match=r"unmapped flop \$_DFF"):
        map_design(liberty, REGISTERS, "registers", tmp_path / "run", TESTBUF)


def test_truncated_liberty(tmp_path):
    text = LIBERTY.read_text()
    liberty = tmp_path / "truncated.lib"
    liberty.write_text(text[:len(text) // 2])
    with pytest.raises(YosysError, match="liberty file"):
        map_design(liberty, REGISTERS, "registers", tmp_path / "run", TESTBUF)


def test_missing_liberty(tmp_path):
    with pytest.raises(YosysError, match="no file"):
        map_design(tmp_path / "none.lib", REGISTERS, "registers", tmp_path, TESTBUF)


def test_design_syntax(tmp_path):
    design = tmp_path / "broken.v"
    design.write_text(REGISTERS.read_text().replace("endmodule", ""))
    with pytest.raises(YosysError, match="syntax error"):
        map_design(LIBERTY, design, "registers", tmp_path / "run", TESTBUF)


@pytest.mark.parametrize("text, message", [
    ('{"modules": {"top": {"attributes": {}, "cells": {"q": {"type": "$_DFF_P_"}}}}}', r"unmapped flop \$_DFF_P_"),
    ('{"modules": {"top": {"attributes": {}, "cells": {"u": {"type": "somecell"}}}}}', "unknown type"),
    ('{"modules": {"other": {}}}', "cannot read"),
    ('{"modules": {"top": ', "cannot read"),
])
def test_netlist(tmp_path, text, message):
    netlist = tmp_path / "mapped.json"
    netlist.write_text(text)
    with pytest.raises(YosysError, match=message):
        read_netlist(netlist, "top")


# listed misses: the written library holds no flip-flop while dfrtp_4, sdfxtp_1 and edfxtp_1
# stand in signoff/pending
NO_FLOP = pytest.mark.xfail(strict=True, reason="dfrtp_4, sdfxtp_1 and edfxtp_1 are out of lib/netcorr_tt.lib "
                                                "(signoff/pending)")


@NO_FLOP
def test_full_library_registers(tmp_path):
    liberty, buffer = SAMPLES[0]
    mapped = map_design(liberty, REGISTERS, "registers", tmp_path, (buffer, "A", "X"))
    assert mapped["internal"] == {}
    assert mapped["cells"]["sky130_fd_sc_hd__edfxtp_1"] == 1
    assert mapped["cells"]["sky130_fd_sc_hd__dfrtp_4"] + mapped["cells"].get("sky130_fd_sc_hd__sdfxtp_1", 0) == 2
    assert mapped["cells"][buffer] == 2


# CI's sample holds dfrtp_4 as its one flop and no logic cell, so its registers have neither an
# enable nor a scan input; sdfxtp_1 and edfxtp_1 are mapped from the full library above
@pytest.mark.parametrize("liberty, buffer", [pytest.param(*SAMPLES[0], marks=NO_FLOP), SAMPLES[1]], ids=IDS)
def test_sample_registers(tmp_path, liberty, buffer):
    mapped = map_design(liberty, SAMPLE_REGISTERS, "sample_registers", tmp_path, (buffer, "A", "X"))
    assert mapped == {"cells": {"sky130_fd_sc_hd__dfrtp_4": 2, buffer: 2}, "internal": {}}


@pytest.mark.parametrize("liberty, buffer", SAMPLES, ids=IDS)
def test_sample_buffers(tmp_path, liberty, buffer):
    mapped = map_design(liberty, BUFFERS, "buffers", tmp_path, (buffer, "A", "X"))
    assert mapped == {"cells": {buffer: 3}, "internal": {}}


def test_gated_registers_and_latch_map_to_the_clock_gate_and_latch(tmp_path):
    mapped = map_design(LIBERTY, GATED, "gated", tmp_path, TESTBUF, gating=True, latches=True)
    assert mapped == {"cells": {"testdfrtp": 4, "testdlclkp": 1, "testdlxtp": 1}, "internal": {}}
    # the four flops take the gated clock, and the enable only the clock gate
    netlist = (tmp_path / "mapped.v").read_text()
    gate = re.search(r"testdlclkp \S+ \(\s*\.CLK\(clk\),\s*\.GATE\(enable\),\s*\.GCLK\((\S+)\)\s*\);", netlist)
    assert gate, netlist
    assert len(re.findall(r"\.CLK\(" + re.escape(gate[1]) + r"\)", netlist)) == 4, netlist
    assert netlist.count("(enable)") == 1, netlist


def test_gated_design_without_gating_keeps_its_enables(tmp_path):
    # the test library has no enabled flop, so each enable's mux is built of its logic cells
    mapped = map_design(LIBERTY, GATED, "gated", tmp_path, TESTBUF, latches=True)
    assert "testdlclkp" not in mapped["cells"]
    assert mapped["cells"]["testdfrtp"] == 4 and mapped["cells"]["testdlxtp"] == 1


def test_a_latch_the_design_does_not_declare_meant_fails(tmp_path):
    with pytest.raises(YosysError, match="Latch inferred"):
        map_design(LIBERTY, GATED, "gated", tmp_path, TESTBUF, gating=True)


def without(cell):
    text = LIBERTY.read_text()
    start = text.index(f'    cell ("{cell}")')
    end = text.index("\n    }\n", start) + len("\n    }\n")
    return text[:start] + text[end:]


def test_liberty_without_clock_gate(tmp_path):
    liberty = tmp_path / "nogate.lib"
    liberty.write_text(without("testdlclkp"))
    with pytest.raises(YosysError, match="ungated flop"):
        map_design(liberty, GATED, "gated", tmp_path / "run", TESTBUF, gating=True, latches=True)


def test_liberty_without_latch(tmp_path):
    liberty = tmp_path / "nolatch.lib"
    liberty.write_text(without("testdlxtp"))
    with pytest.raises(YosysError, match=r"unmapped flop \$_DLATCH_P_"):
        map_design(liberty, GATED, "gated", tmp_path / "run", TESTBUF, gating=True, latches=True)


# a committed library maps the gated design once it holds the latch and the clock gate, and
# until then the mapping fails
@pytest.mark.parametrize("liberty, buffer", [pytest.param(*SAMPLES[0], marks=NO_FLOP), SAMPLES[1]], ids=IDS)
def test_committed_gated(tmp_path, liberty, buffer):
    cells = set(re.findall(r'^\s*cell\s*\(\s*"(\w+)"\s*\)', liberty.read_text(), re.MULTILINE))
    assert buffer in cells
    latch, gate = "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2"
    if {latch, gate} <= cells:
        mapped = map_design(liberty, GATED, "gated", tmp_path, (buffer, "A", "X"), gating=True, latches=True)
        assert mapped["cells"][gate] == 1 and mapped["cells"][latch] == 1
        assert mapped["internal"] == {}
    else:
        with pytest.raises(YosysError, match=r"ungated flop|unmapped flop \$_DLATCH_P_"):
            map_design(liberty, GATED, "gated", tmp_path, (buffer, "A", "X"), gating=True, latches=True)
