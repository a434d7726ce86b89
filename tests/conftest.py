import os
import shutil

import pytest

# each is run by tests that do not skip without it: ngspice (the benches), magic (the wires),
# sta and yosys (the Liberty and the mapped design)
TOOLS = ("ngspice", "magic", "sta", "yosys")


def pytest_configure(config):
    if config.getoption("help", False):
        return
    missing = [t for t in TOOLS if not shutil.which(t)]
    faults = []
    if missing:
        names = " and ".join([", ".join(missing[:-1]), missing[-1]] if len(missing) > 1 else missing)
        faults.append(f"{names} {'is' if len(missing) == 1 else 'are'} not on PATH")
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK") or "sky130A"
    if not root:
        faults.append("PDK_ROOT is not set")
    elif not os.path.isdir(os.path.join(root, kit)):
        faults.append(f"no {kit} under PDK_ROOT ({root})")
    if faults:
        pytest.exit(f"netcorr tests cannot run: {'; '.join(faults)} "
                    "(see the README, Set-up on a fresh machine)", returncode=4)
