# ----------------------------------------------------------------------
# extraction.py   A test cell as signoff extracts it
# ----------------------------------------------------------------------

import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def extract(module, test):
    """Netlist of one primitives test cell, with wire resistance.

    The layout is rebuilt from the sources under test, and the schematic
    is the committed one in cells/.
    """
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    with tempfile.TemporaryDirectory() as cells:
        module.write(test, ROOT / "build" / "gds", cells)
    run = subprocess.run(["signoff", "extract", "signoff/primitives.toml", test.name],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return (ROOT / "build" / "extracted" / f"{test.name}.spice").read_text()
