# ----------------------------------------------------------------------
# ngspice.py   A bench deck run at tt on given cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from farpaircells import kit

FIGURE = re.compile(r"^\s*([@\w.\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$")


def body(path):
    """A bench deck without its title line."""
    lines = path.read_text().splitlines(keepends=True)
    assert lines[0].startswith("*"), "the bench must start with its title line"
    return "".join(lines[1:])


def run(tmp_path, title, cells, deck_body, libraries=(("cornerMOSlv.lib", "mos_tt"),),
        temp=27, vdd=1.2):
    """Run cells and deck_body with the kit's models; the result and its figures.

    libraries holds (file, section) pairs of the kit's model libraries.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    models = kit.pdk_root() / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    loads = "".join(f".lib {models / 'models' / name} {section}\n" for name, section in libraries)
    header = f"* {title}\n{loads}.temp {temp:g}\n.param vdd={vdd:g}\n"
    deck = tmp_path / "bench.sp"
    deck.write_text(header + cells + deck_body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            env=dict(os.environ, PDK=kit.KIT),
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return result, figures


def fake(folder, monkeypatch, script):
    """An ngspice ahead of the real one on the PATH, running script in the run folder."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
