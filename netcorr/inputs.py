from __future__ import annotations

import argparse
import shutil
from pathlib import Path

from .kit import Kit, KitError, corner_of, full_name
from .spice.run import SpiceError
from .wires.line import Line, WireError, find, load_lines


class Parser(argparse.ArgumentParser):
    """An argument parser whose error is one line, ``PROG: message``, and exit 2."""

    def error(self, message: str):
        self.exit(2, f"{self.prog}: {message}\n")


def count(text: str) -> int:
    """An argparse type: a whole number of 1 or more (--jobs, --repeats)."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"{n} is below 1")
    return n


def kit(name: str | None, corners, cells=()) -> Kit:
    """The kit under $PDK_ROOT, with each corner's Liberty header and each cell in its Liberty and its
    SPICE file; an unknown corner or cell, an unset PDK_ROOT or a kit that is not there is a KitError."""
    for corner in corners:
        corner_of(corner)
    found = Kit(name)
    for corner in corners:
        found.header(corner)
        for cell in cells:
            found.kind(corner, cell)
    for cell in cells:
        found.subckt(cell)
    return found


def layouts(kit: Kit, cells) -> None:
    """Each cell's layout in the kit, for its extraction with C (--parasitics c)."""
    for cell in cells:
        mag = kit.ref / "mag" / f"{full_name(cell)}.mag"
        if not mag.is_file():
            raise KitError(f"kit {kit.name!r} has no layout {mag}")


def ngspice(exe: str = "ngspice") -> str:
    """The simulator's path; one that is not on PATH is an error before any deck is written."""
    path = shutil.which(exe)
    if path is None:
        raise SpiceError(f"{exe} is not on PATH: no deck can run")
    return path


def magic() -> str:
    from .wires.extract import magic as found
    return found()


def wires(folder: Path, corner: str) -> list[Line]:
    """The corner's extracted wires (FOLDER/CORNER.json), extracted at that corner in its style."""
    return load_lines(Path(folder) / f"{corner}.json", corner)


def driver_lines(lines: list[Line]) -> tuple:
    """The driver checks' fresh unseen lines (tests/cases/drivers/unseen_lines.toml); each of them, each fit
    line and each seen line must be a drawn wire of ``lines``."""
    from .drivers import checks
    fresh = checks.fresh_lines(checks.FRESH_FILE)
    for where, table in (("a fit line", checks.FIT_LINES), ("a seen line", checks.SEEN_LINES),
                         (f"a fresh line of {checks.FRESH_FILE}", fresh)):
        for layer, width, length in table:
            try:
                find(lines, layer, width)
            except WireError as e:
                raise WireError(f"{checks.line_name(layer, width, length)}, {where}: {e}") from None
    return fresh
