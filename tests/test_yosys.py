from pathlib import Path

import pytest

from netcorr.yosys import YosysError, map_design, read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yosys"
LIBERTY = CASES / "netcorr_test.lib"
REGISTERS = CASES / "registers.v"
BUFFERS = CASES / "buffers.v"
TESTBUF = ("testbuf", "A", "X")
SAMPLES = [ROOT / "lib" / "netcorr_tt.lib"]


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


@pytest.mark.xfail(strict=True, raises=YosysError,
                   reason="a listed miss (brief:yosys:mapping): the committed sample holds dfrtp_4 but no enable flop "
                          "and no logic cell, so the enable register's mux cannot map")
@pytest.mark.parametrize("liberty", SAMPLES, ids=lambda p: p.name)
def test_sample_registers(tmp_path, liberty):
    mapped = map_design(liberty, REGISTERS, "registers", tmp_path)
    assert mapped["internal"] == {}
    assert mapped["cells"]["sky130_fd_sc_hd__dfrtp_4"] >= 1


@pytest.mark.parametrize("liberty", SAMPLES, ids=lambda p: p.name)
def test_sample_buffers(tmp_path, liberty):
    mapped = map_design(liberty, BUFFERS, "buffers", tmp_path)
    assert mapped == {"cells": {"sky130_fd_sc_hd__buf_1": 3}, "internal": {}}
