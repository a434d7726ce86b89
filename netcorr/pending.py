from __future__ import annotations

import fnmatch
import json
import re
from pathlib import Path

from .lines.survivors import SURVIVOR_FILE, read
from .model.fit import FitError

ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ROWS = ("lines_paper*", "lines_kit*", "paths*", "*held*out*", "*heldout*", "*unseen*",
                 "kit_median*", "*path*")
# the project's own rows that would stand for a gate signoff judges: the fitted sets' held-out gates
BRIEF_ACCURACY = ("fit",)


def parse_rows(text: str) -> list[tuple[int, str, str]]:
    rows = []
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        rows.append((no, key, reason))
    return rows


def _names_config(key_name: str, name: str) -> bool:
    return fnmatch.fnmatchcase(name, key_name) or key_name.startswith(name + "-")


def check_pending(text: str, build: Path, name: str = "netcorr", survivor_file: Path = SURVIVOR_FILE) -> list[str]:
    """Problems of the pending list: a row without a key or a reason of three words, an
    accuracy gate under the configuration's own name, and a cell left out of a corner's
    Liberty (build/char/CORNER/misses.json) with no row giving its measured error, or a
    row for a cell that the Liberty holds; the same for a driver model's edge that misses its
    unseen lines (build/char/CORNER/driver_misses.json, rows brief:drivers:CELL/CORNER/EDGE), and for
    a committed survivor that the kit study's committed sets miss (rows brief:survivors:NAME/CORNER)."""
    problems = []
    rows = parse_rows(text)
    present_rows = {}
    driver_rows = {}
    survivor_rows = {}
    for no, key, reason in rows:
        where = f"line {no} ({key})"
        if len(reason.split()) < 3:
            problems.append(f"{where}: a row needs a reason of three words or more")
        parts = key.split(":")
        if len(parts) < 2 or any(not p for p in parts):
            problems.append(f"{where}: a key is NAME:CHECK or NAME:CHECK:ITEM")
            continue
        kname, check = parts[0], parts[1]
        item = ":".join(parts[2:])
        if kname == "brief" and check == "drivers" and "/" in item:
            driver_rows[item] = (no, reason)
        if kname == "brief" and check == "survivors":
            survivor_rows[item] = (no, reason)
        if kname == "brief" and check in BRIEF_ACCURACY:
            problems.append(f"{where}: the fitted sets' held-out gates are spec rows (lines_paper_fit, lines_kit_*) "
                            "and may not stand on the pending list")
        if not _names_config(kname, name):
            continue
        if check in ACCURACY_CHECKS:
            problems.append(f"{where}: the accuracy check {check} may not stand on the pending list")
        elif check in ("spec", "goals"):
            if not item or any(fnmatch.fnmatchcase(item.lower(), p) for p in ACCURACY_ROWS):
                problems.append(f"{where}: an accuracy gate ({check} {item or '*'}) may not stand on the pending list")
        elif check == "liberty" and item.endswith("/present"):
            present_rows[item] = (no, reason)
    miss_files = sorted(Path(build).glob("char/*/misses.json"))
    if not miss_files:
        problems.append(f"no build/char/CORNER/misses.json under {build}: characterisation has not run")
    listed = set()
    for mf in miss_files:
        try:
            misses = json.loads(mf.read_text())
        except (OSError, json.JSONDecodeError) as e:
            problems.append(f"{mf}: cannot be read ({e})")
            continue
        if not isinstance(misses, list):
            problems.append(f"{mf}: not a list of misses")
            continue
        for m in misses:
            try:
                item = f"{m['cell']}/{m['corner']}/present"
                ratio = float(m["worst_between"]["bound_ratio"])
            except (KeyError, TypeError, ValueError):
                problems.append(f"{mf}: a miss without cell, corner or measured error")
                continue
            listed.add(item)
            if item not in present_rows:
                problems.append(f"{m['cell']} at {m['corner']} was left out of the Liberty "
                                f"(worst between points {ratio:.3f} of the bound) and is not listed as {name}:liberty:{item}")
            elif not re.search(r"\d", present_rows[item][1]):
                problems.append(f"line {present_rows[item][0]}: the row of {item} must give its measured error")
    checked = _checked(build, problems)
    for item, (no, _) in present_rows.items():
        cell_corner = item.rsplit("/", 1)[0]
        cell, corner = cell_corner.rsplit("/", 1) if "/" in cell_corner else ("", "")
        if cell in checked.get(corner, set()) and item not in listed:
            problems.append(f"line {no}: {item} is written in the Liberty, so its row is stale")
    problems += _driver_problems(build, driver_rows, checked)
    problems += _survivor_problems(build, survivor_rows, survivor_file)
    return problems


def _checked(build: Path, problems: list[str]) -> dict[str, set[str]]:
    """The cells characterised in full at each corner (build/char/CORNER/checked.json): only
    their rows can be stale, as CI's sample leaves the other drive strengths unjudged."""
    out = {}
    for path in sorted(Path(build).glob("char/*/misses.json")):
        f = path.parent / "checked.json"
        try:
            cells = json.loads(f.read_text())["cells"]
            if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
                raise TypeError("cells is not a list of names")
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
            problems.append(f"{f}: cannot be read as the characterised cells ({e})")
            continue
        out[path.parent.name] = set(cells)
    return out


def _driver_problems(build: Path, rows: dict[str, tuple[int, str]], checked: dict[str, set[str]]) -> list[str]:
    problems, listed = [], set()
    files = sorted(Path(build).glob("char/*/driver_misses.json"))
    if not files:
        return [f"no build/char/CORNER/driver_misses.json under {build}: the driver checks have not run"]
    for mf in files:
        try:
            misses = json.loads(mf.read_text())
            items = [(f"{m['cell']}/{m['corner']}/{m['edge']}", "; ".join(m["reasons"])) for m in misses]
        except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as e:
            problems.append(f"{mf}: cannot be read as driver misses ({e})")
            continue
        for item, reason in items:
            listed.add(item)
            if item not in rows:
                problems.append(f"the driver of {item} missed its unseen lines ({reason}) and is not listed as "
                                f"brief:drivers:{item}")
            elif not re.search(r"\d", rows[item][1]):
                problems.append(f"line {rows[item][0]}: the row of brief:drivers:{item} must give its measured error")
    for item, (no, _) in rows.items():
        parts = item.split("/")
        if len(parts) != 3:
            problems.append(f"line {no}: a driver row is brief:drivers:CELL/CORNER/EDGE, not {item}")
        elif parts[0] in checked.get(parts[1], set()) and item not in listed:
            problems.append(f"line {no}: the driver of {item} passes its unseen lines, so its row is stale")
    return problems


def driver_rows(build: Path) -> list[str]:
    """The rows brief:drivers:CELL/CORNER/EDGE of every driver miss under ``build``, each with its
    measured errors, in the order of the corners and cells; a missing or garbled file is an error."""
    files = sorted(Path(build).glob("char/*/driver_misses.json"), key=lambda f: (f.parent.name != "tt", f.parent.name))
    if not files:
        raise ValueError(f"no build/char/CORNER/driver_misses.json under {build}: the driver checks have not run")
    rows = []
    for mf in files:
        try:
            misses = json.loads(mf.read_text())
            rows += [f"brief:drivers:{m['cell']}/{m['corner']}/{m['edge']}  misses its fresh unseen lines (every "
                     f"input slew), kept in drivers.json for the path model to use and mark: {'; '.join(m['reasons'])}"
                     for m in misses]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
            raise ValueError(f"{mf}: cannot be read as driver misses ({e})") from None
    return rows


def _judged_survivors(build: Path, survivor_file: Path) -> list[tuple[str, dict | None, str]]:
    """Each committed survivor's item NAME/CORNER, its judged row in the kit study of its corner
    (the held-out study's file, else the whole study's) and what keeps it from being judged."""
    out, studies = [], {}
    for s in read(survivor_file):
        item = f"{s.name}/{s.corner}"
        if s.corner not in studies:
            files = [Path(build) / "lines" / f"kit_heldout_{s.corner}.json", Path(build) / "lines" / f"kit_{s.corner}.json"]
            f = next((f for f in files if f.is_file()), None)
            try:
                studies[s.corner] = (f, json.loads(f.read_text(encoding="utf-8"))) if f else (None, None)
            except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
                studies[s.corner] = (f, f"cannot be read ({e})")
        f, result = studies[s.corner]
        if result is None:
            out.append((item, None, f"no kit study at {s.corner} under {build}: netcorr lines-kit has not run"))
        elif isinstance(result, str):
            out.append((item, None, f"{f}: {result}"))
        else:
            row = next((r for r in result.get("survivors", []) if r.get("name") == s.name), None)
            if row is None or not isinstance(row.get("ratio"), (int, float)) or not isinstance(row.get("rel"),
                                                                                               (int, float)):
                out.append((item, None, f"{f}: survivor {s.name} has no error judged by the committed sets"))
            else:
                out.append((item, row, ""))
    return out


def _survivor_problems(build: Path, rows: dict[str, tuple[int, str]], survivor_file: Path) -> list[str]:
    try:
        judged = _judged_survivors(build, survivor_file)
    except FitError as e:
        return [str(e)]
    problems, known = [], set()
    for item, row, problem in judged:
        known.add(item)
        if problem:
            problems.append(problem)
            continue
        measured = survivor_error(row)
        if row["ratio"] > 1.0 and item not in rows:
            problems.append(f"survivor {item} misses ({measured}, {row['ratio']:.3f} of the bound) and is not listed "
                            f"as brief:survivors:{item}")
        elif row["ratio"] > 1.0 and measured not in rows[item][1]:
            problems.append(f"line {rows[item][0]}: the row of brief:survivors:{item} must give the measured error "
                            f"{measured}")
        elif row["ratio"] <= 1.0 and item in rows:
            problems.append(f"line {rows[item][0]}: survivor {item} passes ({measured}, {row['ratio']:.3f} of the "
                            "bound), so its row is stale")
    for item, (no, _) in rows.items():
        if item not in known:
            problems.append(f"line {no}: brief:survivors:{item} names no committed survivor NAME/CORNER")
    return problems


def survivor_error(row: dict) -> str:
    return f"error {100 * row['rel']:+.2f} %"


def survivor_rows(build: Path, survivor_file: Path = SURVIVOR_FILE) -> list[str]:
    """The rows brief:survivors:NAME/CORNER of every committed survivor that the committed sets miss,
    each with its measured error; a survivor the build has not judged is an error."""
    rows = []
    for item, row, problem in _judged_survivors(build, survivor_file):
        if problem:
            raise ValueError(problem)
        if row["ratio"] <= 1.0:
            continue
        p = row["point"]
        rows.append(f"brief:survivors:{item}  a fresh point past the bound ({p['layer']} w{p['width_um']:g} "
                    f"um, {p['length_um']:.7g} um, Rtr {p['rtr']:.6g} ohm, Trise {1e12 * p['trise']:.6g} ps, CL "
                    f"{1e15 * p['cl']:.6g} fF), judged by the committed sets {row['sets']}: ngspice "
                    f"{1e12 * row['delay']:.3f} ps, model {1e12 * row['model']:.3f} ps, {survivor_error(row)}, "
                    f"{row['ratio']:.3f} of the bound")
    return rows
