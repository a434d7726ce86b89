import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OTHER = Path("/usr/bin/python3")          # on this machine 3.13, where the project requires 3.11


def project(tmp_path) -> Path:
    for name in ("Makefile", "pyproject.toml", "tools/check_python.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    return tmp_path


def make_setup(folder: Path, python: str) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "--no-print-directory", "setup", f"PYTHON={python}"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


def checker():
    spec = importlib.util.spec_from_file_location("check_python", ROOT / "tools" / "check_python.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CHECK = checker()
SPEC = CHECK.requirement(ROOT / "pyproject.toml")
CHOOSE = f"make setup PYTHON={CHECK.suggestion(SPEC)}"       # python3.11


def fake_venv(folder: Path, version: str, installed: bool) -> Path:
    python = folder / ".venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(f"#!/bin/sh\necho 'Python {version}'\n")
    python.chmod(0o755)
    if installed:
        (folder / ".venv" / ".installed").touch()         # newer than the copied pyproject
    return python


def test_another_python_is_refused_before_a_venv_is_made(tmp_path):
    if not OTHER.is_file():
        pytest.skip(f"no {OTHER}")
    version = subprocess.run([str(OTHER), "--version"], capture_output=True, text=True).stdout.split()[1]
    if CHECK.allows(SPEC, tuple(int(x) for x in version.split("."))):
        pytest.skip(f"{OTHER} is Python {version}, which the project allows")
    folder = project(tmp_path)
    out = make_setup(folder, str(OTHER))
    assert out.returncode != 0
    (line,) = [x for x in out.stderr.splitlines() if x.startswith("netcorr:")]
    assert f"PYTHON={OTHER} is Python {version}" in line and SPEC in line and CHOOSE in line
    assert not (folder / ".venv").exists()
    assert "-m venv" not in out.stdout


@pytest.mark.parametrize("installed", [True, False])
def test_a_venv_made_by_another_python_is_refused(tmp_path, installed):
    folder = project(tmp_path)
    fake_venv(folder, "3.13.5", installed)
    out = make_setup(folder, sys.executable)
    assert out.returncode != 0
    (line,) = [x for x in out.stderr.splitlines() if x.startswith("netcorr:")]
    assert ".venv was made by Python 3.13.5" in line
    assert f"remove .venv and run {CHOOSE}" in line
    assert "-m venv" not in out.stdout and "pip" not in out.stdout


def test_a_venv_that_does_not_run_is_refused(tmp_path):
    folder = project(tmp_path)
    python = fake_venv(folder, "3.11.7", True)
    python.unlink()
    python.symlink_to(tmp_path / "gone" / "python3.11")    # its pyenv version removed
    out = make_setup(folder, sys.executable)
    assert out.returncode != 0
    assert "netcorr: .venv has a Python that does not run" in out.stderr


def test_a_venv_of_the_required_python_passes(tmp_path):
    folder = project(tmp_path)
    fake_venv(folder, "3.11.7", True)
    out = make_setup(folder, str(OTHER) if OTHER.is_file() else sys.executable)
    assert out.returncode == 0, out.stderr
    assert not out.stderr


@pytest.mark.parametrize("spec, version, ok", [
    (">=3.11,<3.12", (3, 11, 7), True),
    (">=3.11,<3.12", (3, 12, 0), False),
    (">=3.11,<3.12", (3, 10, 14), False),
    ("~=3.11", (3, 13, 1), True),
    ("~=3.11.2", (3, 11, 1), False),
    ("==3.11.*", (3, 11, 9), True),
    ("!=3.12.*, >=3.10", (3, 12, 3), False),
])
def test_requirement(spec, version, ok):
    assert CHECK.allows(spec, version) is ok


def pytest_run(path: str, env_changes: dict) -> subprocess.CompletedProcess:
    env = {**os.environ, "PATH": path, **env_changes}
    env = {k: v for k, v in env.items() if v is not None}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_setup.py::test_requirement"], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def path_without(tmp_path, tool: str) -> str:
    """PATH without ``tool``'s folder, the other programs of that folder linked from one of tmp_path."""
    folder = Path(shutil.which(tool)).parent
    kept = tmp_path / "bin"
    kept.mkdir()
    for other in folder.iterdir():
        if other.name != tool:
            (kept / other.name).symlink_to(other)
    dirs = [d for d in os.environ["PATH"].split(os.pathsep) if d and Path(d).resolve() != folder.resolve()]
    return os.pathsep.join([str(kept)] + dirs)


def test_tests_stop_first_without_ngspice(tmp_path):
    out = pytest_run(path_without(tmp_path, "ngspice"), {})
    assert out.returncode == 4
    lines = (out.stdout + out.stderr).splitlines()
    assert lines == ["Exit: netcorr tests cannot run: ngspice is not on PATH "
                     "(see the README, Set-up on a fresh machine)"], lines


def test_tests_stop_first_without_the_kit(tmp_path):
    out = pytest_run(os.environ["PATH"], {"PDK_ROOT": None})
    assert out.returncode == 4
    assert (out.stdout + out.stderr).splitlines() == [
        "Exit: netcorr tests cannot run: PDK_ROOT is not set (see the README, Set-up on a fresh machine)"]
