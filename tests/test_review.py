from pathlib import Path

import pytest

from netcorr.review import COLUMNS, REVIEW_IDS, check_review_table, parse_clean

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"


def table(rows, header=COLUMNS, title="Design review\n=============\n\n"):
    lines = [title, ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for j, text in enumerate(cells):
            bullet = "   * -" if j == 0 else "     -"
            lines.append(f"{bullet} {text}".rstrip())
    return "\n".join(lines) + "\n"


def good_rows():
    return [[rid, "a failing case", "medium", "a fix", "tests/test_runner.py::test_fill"] for rid in REVIEW_IDS]


def write(tmp_path, text):
    path = tmp_path / "design_review.rst"
    path.write_text(text)
    return path


def test_committed_table_is_clean():
    assert check_review_table(TABLE, ROOT, PENDING) == []


def test_every_rst_document_parses_cleanly():
    docs = sorted((ROOT / "doc").glob("*.rst"))
    assert docs
    for doc in docs:
        assert parse_clean(doc)[1] == [], doc


def test_made_table_passes(tmp_path):
    assert check_review_table(write(tmp_path, table(good_rows())), ROOT) == []


def test_missing_file_fails(tmp_path):
    problems = check_review_table(tmp_path / "design_review.rst", ROOT)
    assert len(problems) == 1 and "missing" in problems[0]


def test_parse_warning_fails(tmp_path):
    # a title underline shorter than its title is a docutils warning, not an error
    text = table(good_rows(), title="Design review\n=====\n\n")
    problems = check_review_table(write(tmp_path, text), ROOT)
    assert problems and all("docutils warning" in p for p in problems)


def test_parse_error_fails(tmp_path):
    rows = good_rows()
    rows[1] = rows[1][:4]
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert problems and any("docutils error" in p for p in problems)


def test_missing_id_fails(tmp_path):
    rows = [r for r in good_rows() if r[0] != "L2"]
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert problems == [f"{tmp_path / 'design_review.rst'}: the finding L2 has no row"]


def test_unknown_and_repeated_ids_fail(tmp_path):
    rows = good_rows() + [["O9", "a", "low", "b", "c"], ["B3", "a", "low", "b", "c"]]
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert len(problems) == 2
    assert "O9 is not a finding" in problems[0] and "B3 is listed twice" in problems[1]


def test_empty_cell_fails(tmp_path):
    rows = good_rows()
    rows[5][3] = ""
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert problems == [f"{tmp_path / 'design_review.rst'}: row 6 (O6): the fix or reason for none cell is empty"]


def test_unknown_severity_fails(tmp_path):
    rows = good_rows()
    rows[0][2] = "severe"
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert len(problems) == 1 and "severity 'severe'" in problems[0]


def test_wrong_header_fails(tmp_path):
    header = list(COLUMNS)
    header[4] = "answered by"
    problems = check_review_table(write(tmp_path, table(good_rows(), header=header)), ROOT)
    assert len(problems) == 1 and "header" in problems[0]


def test_node_id_that_pytest_cannot_collect_fails(tmp_path):
    rows = good_rows()
    rows[8][4] = "tests/test_runner.py::test_fill and tests/test_runner.py::test_no_such_case."
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert len(problems) == 1
    assert "(L3): pytest cannot collect tests/test_runner.py::test_no_such_case" in problems[0]


def test_node_id_in_a_missing_file_fails(tmp_path):
    rows = good_rows()
    rows[0][4] = "tests/test_nothing_here.py::test_fill"
    problems = check_review_table(write(tmp_path, table(rows)), ROOT)
    assert len(problems) == 1 and "does not exist" in problems[0]


@pytest.mark.parametrize("row, listed, expect", [
    ("brief:paths:sdf", "brief:paths:sdf  a reason of words\n", 0),
    ("brief:paths:sdf", "", 1),
    ("brief:drivers:sky130_fd_sc_hd__buf_8/tt", "brief:drivers:sky130_fd_sc_hd__buf_8/tt  misses by 10 %\n", 0),
    ("brief:drivers:sky130_fd_sc_hd__buf_8/tt", "brief:drivers:sky130_fd_sc_hd__buf_8  misses by 10 %\n", 1),
])
def test_pending_row_must_be_on_the_list(tmp_path, row, listed, expect):
    rows = good_rows()
    rows[0][4] = f"Not built: pending row {row}."
    pending = tmp_path / "pending"
    pending.write_text(listed)
    problems = check_review_table(write(tmp_path, table(rows)), ROOT, pending)
    assert len(problems) == expect
    if expect:
        assert f"{row}, which" in problems[0]
