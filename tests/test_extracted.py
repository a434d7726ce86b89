import re

import pytest

from netcorr.char.bench import conditions, netlist_copy
from netcorr.char.extracted import ExtractError, capacitance, devices, extracted_netlist, subcircuit
from netcorr.char.nldm import PROBE_OHM, nldm_deck
from netcorr.kit import Kit
from netcorr.spice.run import Runner
from netcorr.wires.extract import STYLES
from netcorr.wires.tech import Tech, variant_of


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


def li_geometry(ext, net, sheet_mohm):
    """Area (um^2) and perimeter (um) of a net's local interconnect, from its node line in Magic's .ext."""
    text = ext.read_text()
    sheets = [int(x) for x in re.search(r"^resistclasses((?: \d+)*)$", text, re.MULTILINE).group(1).split()]
    fields = [int(x) for x in re.search(rf'^node "{re.escape(net)}" (?:\S+ ){{4}}\S+((?: \d+)*)$',
                                        text, re.MULTILINE).group(1).split()]
    # .ext lengths are in Magic's internal units: a device's l there against the kit's 0.15 um gives the unit
    unit = 0.15 / int(re.search(r"^device .* l=(\d+) ", text, re.MULTILINE).group(1))
    k = sheets.index(sheet_mohm)
    return fields[2 * k] * unit ** 2, fields[2 * k + 1] * unit


def check_against_kit(kit, cell, path):
    ports, body = subcircuit(path.read_text(), str(path))
    _, kit_body = subcircuit(kit.subckt(cell), cell)
    assert ports == kit.ports(cell)
    assert devices(body) == devices(kit_body)
    assert sum(devices(body).values()) == sum(1 for ln in kit_body if ln.startswith("X"))


def check_output_by_hand(tech, corner, path, net):
    # the output's local interconnect as if it stood alone over field: area times the tech file's
    # li1 area capacitance, perimeter times its fringe. in the cell most of that fringe ends on the
    # rails and the driver's gate net instead, so Magic's total is of the same size, not smaller
    variant = variant_of(STYLES[corner])
    area, perimeter = li_geometry(path.with_suffix(".ext"), net, round(tech.sheet_resistance("li1", variant) * 1000))
    rough = (area * tech.area_cap("li1", variant) + perimeter * tech.perimeter_cap("li1", variant)) * 1e-18
    total = capacitance(path)[net]
    print(f"{path.stem} {corner}: {net} {total * 1e15:.3f} fF extracted, {rough * 1e15:.3f} fF by hand "
          f"(li1 {area:.3f} um^2, {perimeter:.2f} um)")
    assert total > 0
    assert rough / 3 < total < 3 * rough


def test_buf_8_tt(kit, build):
    path = extracted_netlist(kit, "buf_8", "tt", build)
    assert path == build / "char" / "extracted" / "tt" / "sky130_fd_sc_hd__buf_8.spice"
    check_against_kit(kit, "buf_8", path)
    check_output_by_hand(Tech(), "tt", path, "X")


def test_dfrtp_4_ss(kit, build):
    path = extracted_netlist(kit, "dfrtp_4", "ss", build)
    assert "style ngspice(hrhc)" in path.read_text()
    check_against_kit(kit, "dfrtp_4", path)
    check_output_by_hand(Tech(), "ss", path, "Q")


def test_cell_not_in_kit(kit, build):
    with pytest.raises(ExtractError, match="nokit_cell"):
        extracted_netlist(kit, "nokit_cell", "tt", build)


def test_extracted_buf_8_is_slower(kit, build, tmp_path):
    # an 80 ps input transition and 15 fF, a point of the project's own grid
    cond = conditions(kit, "tt", build)
    point = [(0.08e-9, 0.015e-12)]
    plain = nldm_deck(kit, cond, "buf_8", "A", "X", netlist_copy(kit, "buf_8", build), point, "plain", PROBE_OHM)
    extracted = nldm_deck(kit, cond, "buf_8", "A", "X", extracted_netlist(kit, "buf_8", "tt", build), point,
                          "extracted", PROBE_OHM)
    plain_result, extracted_result = (r["p0"] for r in Runner(tmp_path, jobs=1).run([plain, extracted],
                                                                                    stage="extracted buf_8"))
    for edge in ("d_rise", "d_fall"):
        before, after = plain_result[edge], extracted_result[edge]
        print(f"buf_8 tt {edge}: plain {before * 1e12:.2f} ps, extracted {after * 1e12:.2f} ps "
              f"(+{(after / before - 1) * 100:.1f} %)")
        assert before < after < 1.4 * before
