import os
import re
import subprocess
import sys

_CLAUSE = re.compile(r"^(~=|==|!=|<=|>=|<|>)\s*(\d+(?:\.\d+)*)(\.\*)?$")


def requirement(pyproject="pyproject.toml"):
    with open(pyproject) as f:
        m = re.search(r'^requires-python\s*=\s*"([^"]+)"', f.read(), re.M)
    if not m:
        sys.exit("netcorr: %s has no requires-python" % pyproject)
    return m.group(1)


def allows(spec, version):
    """Whether ``version`` (a tuple of ints) meets ``spec`` (">=3.11,<3.12" and the like)."""
    for clause in spec.split(","):
        m = _CLAUSE.match(clause.strip())
        if not m:
            sys.exit("netcorr: cannot read requires-python clause %r" % clause.strip())
        op, want, star = m.group(1), tuple(int(x) for x in m.group(2).split(".")), m.group(3)
        if star or op == "~=":
            prefix = want if star else want[:-1]
            same = version[:len(prefix)] == prefix
            ok = (same if op == "==" else not same if op == "!=" else same and version >= want)
        else:
            n = max(len(want), 3)
            have, want = (version + (0,) * n)[:n], (want + (0,) * n)[:n]
            ok = {"==": have == want, "!=": have != want, "<=": have <= want, ">=": have >= want,
                  "<": have < want, ">": have > want}[op]
        if not ok:
            return False
    return True


def suggestion(spec):
    """A python3.X that the requirement allows, to name in the message."""
    for minor in range(6, 40):
        if allows(spec, (3, minor, 0)) or allows(spec, (3, minor, 99)):
            return "python3.%d" % minor
    return "a Python that meets %s" % spec


def venv_python(venv):
    """(version tuple or None, what it is) of VENV's bin/python."""
    exe = os.path.join(venv, "bin", "python")
    where = os.path.realpath(exe)
    try:
        out = subprocess.run([exe, "--version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, universal_newlines=True, timeout=60).stdout
    except (OSError, subprocess.SubprocessError):
        out = ""
    m = re.search(r"Python (\d+)\.(\d+)\.(\d+)", out)
    if not m:
        return None, where
    return tuple(int(x) for x in m.groups()), where


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: PYTHON tools/check_python.py VENV [PYTHON]")
    venv, chosen = argv[1], (argv[2] if len(argv) == 3 else None)
    spec = requirement()
    choose = "make setup PYTHON=%s" % suggestion(spec)
    if chosen is not None:
        have = tuple(sys.version_info[:3])
        if not allows(spec, have):
            sys.exit("netcorr: PYTHON=%s is Python %s (%s) and netcorr requires Python %s: choose one, "
                     "as in %s" % (chosen, ".".join(map(str, have)), sys.executable, spec, choose))
    if os.path.lexists(os.path.join(venv, "bin", "python")):
        have, where = venv_python(venv)
        if have is None:
            sys.exit("netcorr: %s has a Python that does not run (%s): remove %s and run %s"
                     % (venv, where, venv, choose))
        if not allows(spec, have):
            sys.exit("netcorr: %s was made by Python %s (%s) and netcorr requires Python %s: remove %s "
                     "and run %s" % (venv, ".".join(map(str, have)), where, spec, venv, choose))


if __name__ == "__main__":
    main(sys.argv)
