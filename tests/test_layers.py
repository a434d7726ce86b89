import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "netcorr"

# imports run down the layout's stages (architecture §16): char/ imports neither seq/ nor drivers/,
# seq/ does not import drivers/, and library/ stands above the three
BELOW = {"char": {"seq", "drivers", "library"}, "seq": {"drivers", "library"}}


def imported(text: str, module: str, package: bool = False) -> list[tuple[int, str]]:
    """Every module or name that ``text``, the source of ``module``, imports, at the top or inside a
    function: (line, full dotted name), a relative import resolved against the module's package."""
    here = module.split(".") if package else module.split(".")[:-1]
    out = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            out += [(node.lineno, a.name) for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = ".".join(here[:len(here) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module
            out += [(node.lineno, f"{base}.{a.name}") for a in node.names]
    return out


def breaks(module: str, text: str, package: bool = False) -> list[str]:
    """The imports of ``module`` that run up the stages."""
    stage = module.split(".")[1] if module.count(".") else None
    return [f"{module}:{line} imports {name}" for line, name in imported(text, module, package)
            if name.split(".")[0] == "netcorr" and len(name.split(".")) > 1
            and name.split(".")[1] in BELOW.get(stage, ())]


def modules():
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
        package = parts[-1] == "__init__"
        yield ".".join(parts[:-1] if package else parts), path, package


def test_the_package_imports_down_its_stages():
    found = [b for module, path, package in modules() for b in breaks(module, path.read_text(), package)]
    assert found == []


def test_the_walk_covers_the_stages():
    names = {module for module, _, _ in modules()}
    assert {"netcorr.char.bench", "netcorr.seq.tables", "netcorr.library.characterise", "netcorr.char"} <= names


PLANTED = """
from __future__ import annotations
from .bench import Conditions
from ..kit import Kit
from ..SEQ import tables
import netcorr.DRIVERS.checks


def later():
    from netcorr.LIBRARY.report import write_char_report
    from .. import DRIVERS
    return write_char_report, DRIVERS
"""


@pytest.mark.parametrize("module, stage, allowed", [
    ("netcorr.char.planted", "seq", False), ("netcorr.char.planted", "drivers", False),
    ("netcorr.char.planted", "library", False), ("netcorr.seq.planted", "drivers", False),
    ("netcorr.seq.planted", "library", False), ("netcorr.seq.planted", "char", True),
    ("netcorr.drivers.planted", "seq", True), ("netcorr.library.planted", "drivers", True),
])
def test_the_walk_finds_an_import_up_the_stages(module, stage, allowed):
    """One stage in every form: relative and absolute, at the top and inside a function."""
    text = PLANTED.replace("SEQ", stage).replace("DRIVERS", stage).replace("LIBRARY", stage)
    found = breaks(module, text)
    if allowed:
        assert found == []
    else:
        assert [b.split(" imports ")[1] for b in found] == [f"netcorr.{stage}.tables", f"netcorr.{stage}.checks",
                                                           f"netcorr.{stage}.report.write_char_report",
                                                           f"netcorr.{stage}"]


def test_the_walk_resolves_relative_imports():
    assert imported("from ..seq import tables\nfrom . import bench\n", "netcorr.char.nldm") == [
        (1, "netcorr.seq.tables"), (2, "netcorr.char.bench")]
    # a package's own __init__ counts its level from itself
    assert imported("from .bench import x\nfrom ..seq import y\n", "netcorr.char", package=True) == [
        (1, "netcorr.char.bench.x"), (2, "netcorr.seq.y")]
    assert breaks("netcorr.char", "from ..seq import y\n", package=True) == ["netcorr.char:1 imports netcorr.seq.y"]
