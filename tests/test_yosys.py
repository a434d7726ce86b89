from pathlib import Path

import pytest

from netcorr.yosys import YosysError, map_design, read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yosys"
LIBERTY = CASES / "netcorr_test.lib"
REGISTERS = CASES / "registers.v"
BUFFERS = CASES / "buffers.v"
SAMPLE_REGISTERS = CASES / "sample_registers.v"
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


def test_full_library_registers(tmp_path):
    liberty, buffer = SAMPLES[0]
    mapped = map_design(liberty, REGISTERS, "registers", tmp_path, (buffer, "A", "X"))
    assert mapped["internal"] == {}
    assert mapped["cells"]["sky130_fd_sc_hd__edfxtp_1"] == 1
    assert mapped["cells"]["sky130_fd_sc_hd__dfrtp_4"] + mapped["cells"].get("sky130_fd_sc_hd__sdfxtp_1", 0) == 2
    assert mapped["cells"][buffer] == 2


# CI's sample holds dfrtp_4 as its one flop and no logic cell, so its registers have neither an
# enable nor a scan input; sdfxtp_1 and edfxtp_1 are mapped from the full library above
@pytest.mark.parametrize("liberty, buffer", SAMPLES, ids=IDS)
def test_sample_registers(tmp_path, liberty, buffer):
    mapped = map_design(liberty, SAMPLE_REGISTERS, "sample_registers", tmp_path, (buffer, "A", "X"))
    assert mapped == {"cells": {"sky130_fd_sc_hd__dfrtp_4": 2, buffer: 2}, "internal": {}}


@pytest.mark.parametrize("liberty, buffer", SAMPLES, ids=IDS)
def test_sample_buffers(tmp_path, liberty, buffer):
    mapped = map_design(liberty, BUFFERS, "buffers", tmp_path, (buffer, "A", "X"))
    assert mapped == {"cells": {buffer: 3}, "internal": {}}
