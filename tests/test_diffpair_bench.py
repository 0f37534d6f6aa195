# ----------------------------------------------------------------------
# test_diffpair_bench.py   Pair bench against device gm and a known offset
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from cases import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "diffpair.sp"


def run(tmp_path, body):
    """Run the bench on the schematic netlists at tt with the kit's models."""
    cells = "".join(path.read_text() for path in sorted((ROOT / "cells").glob("diffpair_*.spice")))
    result, figures = ngspice.run(tmp_path, "diffpair bench on schematic netlists", cells, body)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures


def bench_body():
    return ngspice.body(BENCH)


def planted_body(planted):
    """The bench with a source of planted volts in series with one gate of the 8 um pair."""
    body = bench_body().replace(
        "X8    d8p d8n gp gn t8 0 diffpair_w8_nf4",
        f"VOS8  gp8 gp {planted}\nX8    d8p d8n gp8 gn t8 0 diffpair_w8_nf4")
    assert "gp8" in body
    return body


def limit(name):
    """Bound of one locked row of the pair, by name."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    row, = [row for row in config["spec"] if row["name"] == name]
    return row["max"]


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
    figures = run(tmp_path, planted_body(planted))
    assert figures["vos8"] == pytest.approx(-planted, abs=0.05e-3)
    assert figures["avt_w8"] == pytest.approx(-planted * 1e3 * math.sqrt(8 * 0.13), rel=0.03)
    assert figures["vos_w8"] == pytest.approx(abs(planted) * 1e3, rel=0.03)
    assert abs(figures["vos16"]) < 0.05e-3


@pytest.mark.parametrize("planted", [21e-3, -21e-3, 30e-3, -30e-3])
def test_offset_past_the_sweep_prints_a_failing_figure(tmp_path, planted):
    """The sweep ends at +-20 mV; an offset beyond it must fail DP_VOS and DP_OS."""
    figures = run(tmp_path, planted_body(planted))
    assert figures["vos_w8"] > limit("DP_VOS_W8")
    assert figures["vos_w8"] >= abs(planted) * 1e3 * 0.99
    assert abs(figures["avt_w8"]) > limit("DP_OS_W8")
    assert math.copysign(1, figures["avt_w8"]) == -math.copysign(1, planted)
    assert figures["vos_w16"] < limit("DP_VOS_W16")
    assert {"gmw_w8", "avt_w16", "avt_w60", "avt_w80", "vos_w80"} <= set(figures)
