import json
import re

import pytest

from netcorr.pending import check_pending, parse_rows

BRIEF = "brief:corner:ss  the ss corner is not characterised yet\n"


CHECKED = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__buf_1"]


def misses(tmp_path, rows, corner="tt", drivers=(), checked=CHECKED, sampled=(), survivor_rel=0.01, others=None):
    d = tmp_path / "build" / "char" / corner
    d.mkdir(parents=True, exist_ok=True)
    (d / "misses.json").write_text(json.dumps(rows))
    (d / "driver_misses.json").write_text(json.dumps(list(drivers)))
    (d / "checked.json").write_text(json.dumps({"cells": list(checked), "sampled": list(sampled)}))
    study(tmp_path / "build", survivor_rel, others=others)
    return tmp_path / "build"


def study(build, rel, name="global_heldback_0", file=None, others=None):
    """Kit studies at the committed survivors' corners, whose sets miss the survivor ``name`` by ``rel``
    and each other by its value in ``others``, 1 % where it has none (bound 5 %); ``file`` names the
    study of ``name``'s corner."""
    from netcorr.lines import survivors
    found = survivors.read()
    corner = next(s.corner for s in found if s.name == name)
    rows = {}
    for s in found:
        r = rel if s.name == name else (others or {}).get(s.name, 0.01)
        point = dict(name=s.name, layer=s.layer, width_um=s.width_um, length_um=s.length_um, r=1.0, l=1.0, c=1.0,
                     rtr=s.rtr_ohm, trise=s.trise_ps * 1e-12, cl=s.cl_ff * 1e-15)
        rows.setdefault(s.corner, []).append(
            dict(name=s.name, layer_class=s.layer_class, point=point, delay=60e-12, source="ladder",
                 sets=f"kit_{s.layer_class}_{s.corner}", model=60e-12 * (1 + r), rel=r, ratio=abs(r) / 0.05))
    (build / "lines").mkdir(parents=True, exist_ok=True)
    for c, found_rows in rows.items():
        target = file if file and c == corner else f"kit_heldout_{c}.json"
        (build / "lines" / target).write_text(json.dumps({"corner": c, "survivors": found_rows}))


def miss(cell, ratio, corner="tt"):
    return {"cell": cell, "corner": corner, "worst_between": {"bound_ratio": ratio}}


def driver_miss(cell, rel, corner="tt", edge="rise"):
    return {"cell": cell, "corner": corner, "edge": edge, "worst": {"rel": rel},
            "reasons": [f"far-end delay {100 * rel:+.1f} % on met2_w0.14_3000um"]}


def test_clean_list_passes(tmp_path):
    assert check_pending(BRIEF, misses(tmp_path, [])) == []


@pytest.mark.parametrize("row", [
    "netcorr:arcs:sky130_fd_sc_hd__buf_8/tt/delay/A-X/rise  the table is 6 % off",
    "netcorr:reference:tt/plain  the kit median is 26 % off",
    "netcorr:spec:lines_paper_heldout  the held-out gate misses by 7 %",
    "netcorr:spec:paths_tt  two paths miss the 10 % bound",
    "netcorr:goals:kit_median_error_tt_plain_pct  the median is over its bound",
    "netcorr:spec  every spec row is waived for now",
    "*:arcs  every arc is waived for now",
    "netcorr-dense:arcs:x  a variant's arcs are waived",
])
def test_accuracy_gate_on_the_list_fails(tmp_path, row):
    problems = check_pending(BRIEF + row + "\n", misses(tmp_path, []))
    assert len(problems) == 1 and "accuracy" in problems[0]


@pytest.mark.parametrize("row", [
    "brief:fit:coefficients  the fitted sets miss the held-out gate by 2.35 times",
    "brief:fit:kit_local_ss  the local class misses at ss",
])
def test_fit_gate_on_the_list_fails(tmp_path, row):
    problems = check_pending(BRIEF + row + "\n", misses(tmp_path, []))
    assert len(problems) == 1 and "spec rows" in problems[0]


def test_other_names_are_the_projects_own(tmp_path):
    row = "brief:arcs:all  the brief's arcs of the other cells are not built\n"
    assert check_pending(row, misses(tmp_path, [])) == []


@pytest.mark.parametrize("reason,ok", [("two words", False), ("now three words", True), ("", False)])
def test_reason_needs_three_words(tmp_path, reason, ok):
    problems = check_pending(f"brief:x:y  {reason}\n", misses(tmp_path, []))
    assert (problems == []) == ok


def test_garbled_key_fails(tmp_path):
    problems = check_pending("brief::y  a key with an empty check\n", misses(tmp_path, []))
    assert problems and "NAME:CHECK" in problems[0]


def test_left_out_cell_must_be_listed_with_its_error(tmp_path):
    build = misses(tmp_path, [miss("sky130_fd_sc_hd__buf_8", 1.3)])
    assert any("left out" in p for p in check_pending(BRIEF, build))
    row = "netcorr:liberty:sky130_fd_sc_hd__buf_8/tt/present  left out: between points 1.3 of the bound\n"
    assert check_pending(BRIEF + row, build) == []
    no_number = "netcorr:liberty:sky130_fd_sc_hd__buf_8/tt/present  left out of the library for now\n"
    assert any("measured error" in p for p in check_pending(BRIEF + no_number, build))


def test_stale_present_row_fails(tmp_path):
    row = "netcorr:liberty:sky130_fd_sc_hd__clkbuf_8/tt/present  left out at 1.2 of the bound\n"
    problems = check_pending(BRIEF + row, misses(tmp_path, [miss("sky130_fd_sc_hd__buf_8", 1.3)]))
    assert any("stale" in p for p in problems)
    assert any("buf_8 at tt was left out" in p for p in problems)


def test_left_out_driver_must_be_listed_with_its_error(tmp_path):
    build = misses(tmp_path, [], drivers=[driver_miss("sky130_fd_sc_hd__buf_8", -0.104)])
    assert any("brief:drivers:sky130_fd_sc_hd__buf_8/tt/rise" in p for p in check_pending(BRIEF, build))
    row = "brief:drivers:sky130_fd_sc_hd__buf_8/tt/rise  the unseen line is -10.4 % off\n"
    assert check_pending(BRIEF + row, build) == []
    no_number = "brief:drivers:sky130_fd_sc_hd__buf_8/tt/rise  the unseen line is off\n"
    assert any("measured error" in p for p in check_pending(BRIEF + no_number, build))


def test_driver_row_of_the_other_edge_is_stale(tmp_path):
    row = "brief:drivers:sky130_fd_sc_hd__buf_8/tt/fall  the unseen line is -10.4 % off\n"
    problems = check_pending(BRIEF + row, misses(tmp_path, [], drivers=[driver_miss("sky130_fd_sc_hd__buf_8", 0.1)]))
    assert any("stale" in p and "buf_8/tt/fall" in p for p in problems)
    assert any("buf_8/tt/rise missed its unseen lines" in p for p in problems)


def test_stale_driver_row_fails(tmp_path):
    row = "brief:drivers:sky130_fd_sc_hd__clkbuf_8/tt/fall  the unseen line is -6.0 % off\n"
    build = misses(tmp_path, [], drivers=[driver_miss("sky130_fd_sc_hd__buf_8", 0.06)])
    problems = check_pending(BRIEF + row, build)
    assert any("stale" in p and "clkbuf_8" in p for p in problems)
    assert any("driver of sky130_fd_sc_hd__buf_8/tt/rise missed its unseen lines" in p for p in problems)


def test_row_of_a_sampled_cell_is_not_stale(tmp_path):
    rows = ("brief:drivers:sky130_fd_sc_hd__clkbuf_8/tt/fall  the unseen line is -6.0 % off\n"
            "netcorr:liberty:sky130_fd_sc_hd__clkbuf_8/tt/present  worst between points 1.2 of the bound\n")
    build = misses(tmp_path, [], checked=["sky130_fd_sc_hd__buf_8"], sampled=["sky130_fd_sc_hd__clkbuf_8"])
    assert check_pending(BRIEF + rows, build) == []
    build = misses(tmp_path, [], checked=["sky130_fd_sc_hd__clkbuf_8"])
    assert len([p for p in check_pending(BRIEF + rows, build) if "stale" in p]) == 2


def test_missing_or_garbled_checked_cells_fail(tmp_path):
    build = misses(tmp_path, [])
    (build / "char" / "tt" / "checked.json").unlink()
    assert any("as the characterised cells" in p for p in check_pending(BRIEF, build))
    (build / "char" / "tt" / "checked.json").write_text(json.dumps({"cells": "buf_8"}))
    assert any("as the characterised cells" in p for p in check_pending(BRIEF, build))


def test_driver_row_of_the_old_form_fails(tmp_path):
    row = "brief:drivers:sky130_fd_sc_hd__buf_8/tt  the unseen line is -10.4 % off\n"
    problems = check_pending(BRIEF + row, misses(tmp_path, []))
    assert any("CELL/CORNER/EDGE" in p for p in problems)


def test_missing_or_garbled_driver_misses_fail(tmp_path):
    build = misses(tmp_path, [])
    (build / "char" / "tt" / "driver_misses.json").unlink()
    assert any("driver checks have not run" in p for p in check_pending(BRIEF, build))
    (build / "char" / "tt" / "driver_misses.json").write_text(json.dumps([{"cell": "x", "corner": "tt"}]))
    assert any("cannot be read as driver misses" in p for p in check_pending(BRIEF, build))


def test_missing_build_fails(tmp_path):
    assert any("has not run" in p for p in check_pending(BRIEF, tmp_path / "nothing"))


def test_garbled_misses_fail(tmp_path):
    d = tmp_path / "build" / "char" / "tt"
    d.mkdir(parents=True)
    (d / "misses.json").write_text("{not json")
    assert any("cannot be read" in p for p in check_pending(BRIEF, tmp_path / "build"))
    (d / "misses.json").write_text(json.dumps([{"cell": "x"}]))
    assert any("without cell, corner or measured error" in p for p in check_pending(BRIEF, tmp_path / "build"))


def test_parse_rows_skips_comments():
    assert parse_rows("# c\n\nbrief:a:b  one two three\n") == [(3, "brief:a:b", "one two three")]


def test_committed_list_holds_no_accuracy_gate(tmp_path):
    """The committed signoff/pending itself, against an empty miss list."""
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text()
    drivers = [key.split(":", 2)[2].split("/") for _, key, _ in parse_rows(text) if key.startswith("brief:drivers:")
               and "/" in key]
    found = [driver_miss(c, 0.1, corner, edge) for c, corner, edge in drivers]
    errors = {key.split(":", 2)[2].split("/")[0]: float(re.search(r"error ([+-][0-9.]+) %", reason).group(1)) / 100
              for _, key, reason in parse_rows(text) if key.startswith("brief:survivors:")}
    assert errors, "the committed list holds no survivor row"
    name, rel = next(iter(errors.items()))
    build = misses(tmp_path, [], drivers=found)
    study(build, rel, name=name, others=errors)
    assert check_pending(text, build) == []


def test_driver_rows_carry_each_miss_and_fail_without_a_file(tmp_path):
    from netcorr.pending import driver_rows
    with pytest.raises(ValueError, match="have not run"):
        driver_rows(tmp_path)
    for corner in ("ss", "tt"):
        d = tmp_path / "char" / corner
        d.mkdir(parents=True)
        (d / "driver_misses.json").write_text(json.dumps([dict(cell="sky130_fd_sc_hd__buf_8", corner=corner,
                                                               edge="fall", reasons=["far-end delay +6.1 %"])]))
    rows = driver_rows(tmp_path)
    assert [r.split()[0] for r in rows] == ["brief:drivers:sky130_fd_sc_hd__buf_8/tt/fall",
                                            "brief:drivers:sky130_fd_sc_hd__buf_8/ss/fall"]
    assert rows[0].endswith("far-end delay +6.1 %")
    (tmp_path / "char" / "ss" / "driver_misses.json").write_text("[{\"cell\": 1}]")
    with pytest.raises(ValueError, match="cannot be read"):
        driver_rows(tmp_path)
