from __future__ import annotations

import os
import subprocess
import tempfile
from pathlib import Path


def atomic_write(path: Path, text: str) -> Path:
    """Write ``text`` to ``path`` through a temporary file in the same folder and a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return path


def write_if_changed(path: Path, text: str) -> Path:
    """Atomic write, skipped where the file already holds ``text``."""
    path = Path(path)
    if not path.exists() or path.read_text() != text:
        atomic_write(path, text)
    return path


def revision() -> str:
    """The checkout's git revision, with -dirty where a file other than a report differs.

    The runs rewrite the committed reports under reports/, so those do not count.
    """
    try:
        rev = subprocess.run(["git", "describe", "--always"], capture_output=True, text=True,
                             check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)reports"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no git revision"
    return rev + ("-dirty" if changed.strip() else "")
