from __future__ import annotations

import math
import re

# a deck prints one line per point: NETCORR id=<point> <measure>=<number> ...
PREFIX = "NETCORR"

_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_KEY = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# words in ngspice's output that void a run, even a warning (case-insensitive, each line)
_FATAL = re.compile(
    r"\berror\b|failed|\bwarning\b|ignored|abort|singular|timestep too small|"
    r"no such vector|not found|cannot|can't|unknown|undefined|too many",
    re.IGNORECASE,
)


# ngspice 45 can end a transient a few ulps short of its stop time, report the remnant as
# a step too small and call the analysis aborted; the pair is let through only at a stop
# time of the deck, where nothing of the window is lost
_END_REMNANT = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+):")
_ABORTED = "tran simulation(s) aborted"
REMNANT_MAX_S = 1e-21


class MeasureError(RuntimeError):
    """A deck's output that lacks a measure, failed, or cannot be read."""


def end_remnant(line: str, stop_times) -> bool:
    """Whether ``line`` reports only a rounding remnant of a step at one of ``stop_times``."""
    m = _END_REMNANT.search(line)
    if not m or not stop_times:
        return False
    try:
        time, step = float(m.group(1)), float(m.group(2))
    except ValueError:
        return False
    # ngspice prints the time to 5 significant digits
    return step < REMNANT_MAX_S and any(abs(time - t) <= 5e-5 * t for t in stop_times)


def parse_output(deck: str, stdout: str, stderr: str, expect: dict[str, list[str]],
                 returncode: int = 0, stop_times=()) -> dict[str, dict[str, float]]:
    """Return ``{point: {measure: value}}`` or raise MeasureError naming the deck."""
    if returncode != 0:
        raise MeasureError(f"deck {deck}: ngspice exited with code {returncode}")
    for stream, text in (("stdout", stdout), ("stderr", stderr)):
        remnant = False
        for line in text.splitlines():
            if line.startswith(PREFIX) or not line.strip():
                continue
            if end_remnant(line, stop_times):
                remnant = True
                continue
            if remnant and line.strip() == _ABORTED:
                remnant = False
                continue
            remnant = False
            if _FATAL.search(line):
                raise MeasureError(f"deck {deck}: ngspice {stream}: {line.strip()}")
    results: dict[str, dict[str, float]] = {}
    for line in stdout.splitlines():
        if not line.startswith(PREFIX):
            continue
        point, values = _parse_line(deck, line)
        if point in results:
            raise MeasureError(f"deck {deck}: point {point} printed twice")
        if point not in expect:
            raise MeasureError(f"deck {deck}: unexpected point {point}: {line.strip()}")
        results[point] = values
    for point, names in expect.items():
        if point not in results:
            raise MeasureError(f"deck {deck}: point {point} printed no measures")
        got = results[point]
        missing = [n for n in names if n not in got]
        if missing:
            raise MeasureError(f"deck {deck}: point {point} lacks {', '.join(missing)}")
        extra = [n for n in got if n not in names]
        if extra:
            raise MeasureError(f"deck {deck}: point {point} printed unexpected {', '.join(extra)}")
    return results


def _parse_line(deck: str, line: str) -> tuple[str, dict[str, float]]:
    tokens = line.split()
    if tokens[0] != PREFIX or len(tokens) < 3:
        raise MeasureError(f"deck {deck}: unparsed line {line.strip()!r}")
    head = tokens[1]
    if not head.startswith("id=") or not re.fullmatch(r"[A-Za-z0-9_.:-]+", head[3:]):
        raise MeasureError(f"deck {deck}: unparsed line {line.strip()!r}")
    point = head[3:]
    values: dict[str, float] = {}
    for tok in tokens[2:]:
        key, sep, val = tok.partition("=")
        if not sep or not _KEY.fullmatch(key) or not _NUM.fullmatch(val):
            raise MeasureError(f"deck {deck}: unparsed token {tok!r} in line {line.strip()!r}")
        if key in values:
            raise MeasureError(f"deck {deck}: measure {key} twice in line {line.strip()!r}")
        v = float(val)
        if not math.isfinite(v):
            raise MeasureError(f"deck {deck}: measure {key} is not finite in line {line.strip()!r}")
        values[key] = v
    return point, values
