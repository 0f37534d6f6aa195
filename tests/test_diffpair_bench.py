# ----------------------------------------------------------------------
# test_diffpair_bench.py   Pair bench against device gm and a known offset
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from farpaircells import kit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "diffpair.sp"
FIGURE = re.compile(r"^\s*([@\w.\[\]]+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(tmp_path, body):
    """Run the bench on the schematic netlists at tt with the kit's models."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    models = kit.pdk_root() / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    cells = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("diffpair_*.spice")))
    header = (f"* diffpair bench on schematic netlists\n"
              f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
              f".temp 27\n.param vdd=1.2\n")
    deck = tmp_path / "bench.sp"
    deck.write_text(header + cells + body)
    environment = dict(os.environ, PDK=kit.KIT)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def bench_body():
    lines = BENCH.read_text().splitlines(keepends=True)
    assert lines[0].startswith("*"), "the bench must start with its title line"
    return "".join(lines[1:])


def test_gm_equals_the_device_gm(tmp_path):
    body = bench_body().replace(
        ".control\n",
        ".control\nop\nprint @n.x8.xmp.nsg13_lv_nmos[gm] @n.x60.xmp.nsg13_lv_nmos[gm]\n", 1)
    figures = run(tmp_path, body)
    device8 = figures["@n.x8.xmp.nsg13_lv_nmos[gm]"]
    device60 = figures["@n.x60.xmp.nsg13_lv_nmos[gm]"]
    assert figures["gmw_w8"] * 8e-3 == pytest.approx(device8, rel=0.03)
    assert figures["gmw_w60"] * 60e-3 == pytest.approx(device60, rel=0.03)


@pytest.mark.parametrize("planted", [2e-3, -3e-3])
def test_offset_has_its_size_and_sense(tmp_path, planted):
    """A source in series with one gate must read back as minus its value."""
    body = bench_body().replace(
        "X8    d8p d8n gp gn t8 0 diffpair_w8_nf4",
        f"VOS8  gp8 gp {planted}\nX8    d8p d8n gp8 gn t8 0 diffpair_w8_nf4")
    assert "gp8" in body
    figures = run(tmp_path, body)
    assert figures["vos8"] == pytest.approx(-planted, abs=0.05e-3)
    assert figures["avt_w8"] == pytest.approx(-planted * 1e3 * math.sqrt(8 * 0.13), rel=0.03)
    assert figures["vos_w8"] == pytest.approx(abs(planted) * 1e3, rel=0.03)
    assert abs(figures["vos16"]) < 0.05e-3
