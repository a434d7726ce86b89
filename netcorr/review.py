from __future__ import annotations

import io
import re
import subprocess
import sys
from pathlib import Path

from docutils import nodes
from docutils.core import publish_doctree

from .pending import parse_rows

REVIEW_IDS = ("O1", "O2", "O3", "O4", "O5", "O6", "L1", "L2", "L3",
              "B1", "B2", "B3", "B4", "B5", "R2-1", "R2-2", "R2-3",
              "D1", "F1", "M1", "M2", "M3", "M4", "M5", "C1", "C2", "C3", "C4", "C5", "D3-1", "D3-2", "D3-3", "D3-4", "D3-5",
              "D4-4", "I41", "I42", "I48", "I49")
COLUMNS = ("id", "failing case", "severity", "fix or reason for none", "covered by")
SEVERITIES = ("high", "medium", "low")
NODE_ID = re.compile(r"tests/[\w/.-]+\.py::[\w\[\]:.-]+")
PENDING_ROW = re.compile(r"\bbrief:[\w:/]+")


def parse_clean(path: Path) -> tuple[nodes.document | None, list[str]]:
    """The doctree of an rst file, and every docutils message of warning level or above."""
    path = Path(path)
    if not path.is_file():
        return None, [f"{path} is missing"]
    stream = io.StringIO()
    doctree = publish_doctree(path.read_text(), source_path=str(path),
                              settings_overrides={"report_level": 2, "halt_level": 5,
                                                  "warning_stream": stream,
                                                  "file_insertion_enabled": False,
                                                  "raw_enabled": False})
    problems = [f"{path}: docutils {m['type'].lower()}: {m.astext().strip()}"
                for m in doctree.findall(nodes.system_message) if m["level"] >= 2]
    if stream.getvalue().strip() and not problems:
        problems.append(f"{path}: docutils: {stream.getvalue().strip()}")
    return doctree, problems


def table_rows(doctree: nodes.document, path: Path) -> tuple[list[list[str]], list[str]]:
    """The body rows of the one table, as cell texts, after its header is checked."""
    tables = list(doctree.findall(nodes.table))
    if len(tables) != 1:
        return [], [f"{path}: {len(tables)} tables, where the review needs one"]
    head = [[e.astext().strip() for e in row.findall(nodes.entry)]
            for thead in tables[0].findall(nodes.thead) for row in thead.findall(nodes.row)]
    if head != [list(COLUMNS)]:
        return [], [f"{path}: the header is {head}, not one row of {list(COLUMNS)}"]
    rows = [[e.astext().strip() for e in row.findall(nodes.entry)]
            for tbody in tables[0].findall(nodes.tbody) for row in tbody.findall(nodes.row)]
    return rows, []


def collected_node_ids(root: Path, files: list[str]) -> tuple[set[str], str]:
    """Node ids that pytest collects from ``files`` under ``root``, and its output if it failed."""
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                           "-p", "no:cacheprovider", *files],
                          cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    ids = {line.strip() for line in proc.stdout.splitlines() if "::" in line}
    if proc.returncode != 0:
        return ids, (proc.stdout + proc.stderr).strip()[-2000:]
    return ids, ""


def _collected(node_id: str, ids: set[str]) -> bool:
    return node_id in ids or any(i.startswith(node_id + "[") or i.startswith(node_id + "::") for i in ids)


def check_review_table(path: Path, root: Path, pending: Path | None = None) -> list[str]:
    """Problems of the design review table: parse, header, ids, severities, empty cells,
    pytest node ids that pytest cannot collect and pending rows that the list lacks."""
    path, root = Path(path), Path(root)
    doctree, problems = parse_clean(path)
    if doctree is None or problems:
        return problems
    rows, problems = table_rows(doctree, path)
    if problems:
        return problems
    seen = {}
    for no, cells in enumerate(rows, 1):
        where = f"{path}: row {no}"
        if len(cells) != len(COLUMNS):
            problems.append(f"{where}: {len(cells)} cells, not {len(COLUMNS)}")
            continue
        for column, text in zip(COLUMNS, cells):
            if not text:
                problems.append(f"{where} ({cells[0] or 'no id'}): the {column} cell is empty")
        rid = cells[0]
        if rid in seen:
            problems.append(f"{where}: {rid} is listed twice")
        elif rid and rid not in REVIEW_IDS:
            problems.append(f"{where}: {rid} is not a finding of the design review")
        seen[rid] = cells
        if cells[2] and cells[2] not in SEVERITIES:
            problems.append(f"{where} ({rid}): severity {cells[2]!r} is not one of {', '.join(SEVERITIES)}")
    for rid in REVIEW_IDS:
        if rid not in seen:
            problems.append(f"{path}: the finding {rid} has no row")

    # node ids in the covered-by cells
    named = {rid: [n.rstrip(".:") for n in NODE_ID.findall(cells[4])] for rid, cells in seen.items()}
    files = sorted({n.split("::", 1)[0] for ids in named.values() for n in ids})
    missing = [f for f in files if not (root / f).is_file()]
    present = [f for f in files if f not in missing]
    ids, failure = collected_node_ids(root, present) if present else (set(), "")
    for rid, node_ids in named.items():
        for n in node_ids:
            f = n.split("::", 1)[0]
            if f in missing:
                problems.append(f"{path} ({rid}): {n} names a test file that does not exist")
            elif failure or not _collected(n, ids):
                problems.append(f"{path} ({rid}): pytest cannot collect {n}"
                                + (f" (collection failed: {failure.splitlines()[-1]})" if failure else ""))

    # pending rows in the covered-by cells
    if pending is not None:
        keys = {key for _, key, _ in parse_rows(Path(pending).read_text())} if Path(pending).is_file() else None
        for rid, cells in seen.items():
            for key in (k.rstrip(":") for k in PENDING_ROW.findall(cells[4])):
                if keys is None:
                    problems.append(f"{path} ({rid}): names pending row {key}, but {pending} is missing")
                elif key not in keys:
                    problems.append(f"{path} ({rid}): names pending row {key}, which {pending} lacks")
    return problems
