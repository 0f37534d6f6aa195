# ----------------------------------------------------------------------
# test_cascmirror_bench.py   Mirror bench against known curves and hand values
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from cases import mirror_fakes, ngspice
from farpaircells.benches import cascmirror_deck
from farpaircells.cells import cascmirror

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cascmirror.sp"
MIRRORS = {cascmirror_deck.tag(mirror): mirror for mirror in cascmirror.SIZES}


def run(tmp_path, cells):
    result, figures = ngspice.run(tmp_path, "cascmirror bench", cells, ngspice.body(BENCH))
    return result, figures


def schematic(replace=None):
    cells = "".join((ROOT / "cells" / f"{mirror.name}.spice").read_text()
                    for mirror in cascmirror.SIZES)
    for old, new in (replace or {}).items():
        assert old in cells
        cells = cells.replace(old, new)
    return cells


def test_deck_is_the_generated_one():
    assert BENCH.read_text() == cascmirror_deck.deck()


# ----------------------------------------------------------------------
# Known output curves
# ----------------------------------------------------------------------

def knee(ratio, tag, corner):
    """Flat above corner volts, falling linearly to zero below."""
    current = mirror_fakes.ideal(MIRRORS[tag]) * ratio
    return f"{current:.9g} * min(1, vout / {corner:g})"


def slope(ratio, tag, per_volt):
    current = mirror_fakes.ideal(MIRRORS[tag]) * ratio
    return f"{current:.9g} * (1 + {per_volt:g} * (vout - {cascmirror_deck.VNOM:g}))"


def dip(ratio, tag):
    """Out of the window only between 0.225 and 0.275 V."""
    current = mirror_fakes.ideal(MIRRORS[tag]) * ratio
    return f"{current:.9g} * (1 - 0.02 * max(0, 1 - abs(vout - 0.25) / 0.05))"


@pytest.mark.parametrize("order", ["first_high", "first_low"])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_known_curves_read_back(tmp_path, order, kind):
    """Each flavour's voltage is counted from its own rail."""
    high, low = (1.0201, 0.97) if order == "first_high" else (0.97, 1.0201)
    first, second, third = [tag for tag in MIRRORS if tag.startswith(kind)]
    currents = {tag: slope(1.0, tag, 0.01) for tag in MIRRORS}
    currents.update({
        first: knee(high, first, 0.455),
        second: slope(low, second, 0.02),
        third: dip(1.0, third),
    })
    result, figures = run(tmp_path, mirror_fakes.netlist(currents))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    assert figures[f"ratio_{first}"] == pytest.approx(high, abs=1e-5)
    assert figures[f"ratio_{second}"] == pytest.approx(low, abs=1e-5)
    assert figures[f"err_{first}"] == pytest.approx(abs(high - 1) * 100, abs=1e-3)
    assert figures[f"err_{second}"] == pytest.approx(abs(low - 1) * 100, abs=1e-3)
    assert figures[f"err_{third}"] < 1e-3

    # the knee puts the 1 % point just past 0.45 V
    assert figures[f"vmin_{first}"] == pytest.approx(0.99 * 0.455, abs=2e-5)
    assert figures[f"vmin_{first}"] > 0.45
    # 2 % per volt leaves the window 0.5 V under the nominal voltage
    assert figures[f"vmin_{second}"] == pytest.approx(0.1, abs=2e-5)
    per_volt = mirror_fakes.ideal(MIRRORS[second]) * low * 0.02
    assert figures[f"rout_{second}"] == pytest.approx(1 / per_volt / 1e3, rel=1e-4)
    # the scan stops at the highest exit, not the lowest
    assert figures[f"vmin_{third}"] == pytest.approx(0.275, abs=2e-5)


def test_a_curve_that_never_leaves_the_window(tmp_path):
    currents = {tag: slope(1.0, tag, 0.01) for tag in MIRRORS}
    result, figures = run(tmp_path, mirror_fakes.netlist(currents))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for tag in MIRRORS:
        assert figures[f"vmin_{tag}"] == pytest.approx(0.0, abs=1e-9)


def test_a_dead_output_prints_failing_figures(tmp_path):
    """A mirror with no output current is a design fault, not broken input."""
    currents = {tag: slope(1.0, tag, 0.01) for tag in MIRRORS}
    currents.update({"n1to4": "0", "p2to2": "0"})
    result, figures = run(tmp_path, mirror_fakes.netlist(currents))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for tag in ("n1to4", "p2to2"):
        assert figures[f"err_{tag}"] == pytest.approx(100.0)
        assert figures[f"vmin_{tag}"] == pytest.approx(cascmirror_deck.VNOM)
        assert figures[f"rout_{tag}"] > 1e9
    assert figures["vmin_n2to2"] == pytest.approx(0.0, abs=1e-9)


def test_missing_cell_fails(tmp_path):
    currents = {tag: slope(1.0, tag, 0.01) for tag in MIRRORS}
    result, figures = run(tmp_path, mirror_fakes.netlist(currents, leave_out=("p2to8",)))
    assert result.returncode != 0
    assert "err_p2to8" not in figures


# ----------------------------------------------------------------------
# The schematic against hand values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("side,expected", [("output", 9 / 8), ("reference", 2 / 3)])
def test_ratio_follows_the_finger_count(tmp_path, side, expected):
    """One more finger on one side scales the 1:4 copy by the square law's W ratio."""
    (tmp_path / "base").mkdir()
    result, base = run(tmp_path / "base", schematic())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    name = MIRRORS["n1to4"].name
    if side == "output":
        replace = {"XM2 x2 iref vss vss sg13_lv_nmos w=20u l=0.5u ng=8":
                   "XM2 x2 iref vss vss sg13_lv_nmos w=22.5u l=0.5u ng=9",
                   "XC2 iout vcas x2 vss sg13_lv_nmos w=20u l=0.5u ng=8":
                   "XC2 iout vcas x2 vss sg13_lv_nmos w=22.5u l=0.5u ng=9"}
    else:
        replace = {"XM1 x1 iref vss vss sg13_lv_nmos w=5u l=0.5u ng=2\n"
                   "XC1 iref vcas x1 vss sg13_lv_nmos w=5u l=0.5u ng=2\n"
                   "XM2 x2 iref vss vss sg13_lv_nmos w=20u":
                   "XM1 x1 iref vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3\n"
                   "XC1 iref vcas x1 vss sg13_lv_nmos w=7.5u l=0.5u ng=3\n"
                   "XM2 x2 iref vss vss sg13_lv_nmos w=20u"}
    cells = schematic(replace)
    assert cells.count(f".subckt {name}") == 1
    (tmp_path / "changed").mkdir()
    result, changed = run(tmp_path / "changed", cells)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert changed["ratio_n1to4"] / base["ratio_n1to4"] == pytest.approx(expected, rel=5e-3)
    assert changed["ratio_n2to2"] == pytest.approx(base["ratio_n2to2"], rel=1e-6)


def test_output_resistance_matches_the_cascode_formula(tmp_path):
    """Rout = ro_c + ro_m + (gm_c + gmb_c) ro_c ro_m from the devices' own op point."""
    device = "@n.xcn1to4.{}.nsg13_lv_nmos[{}]"
    probes = " ".join(device.format(name, value)
                      for name, value in (("xc2", "gm"), ("xc2", "gmb"), ("xc2", "gds"),
                                          ("xm2", "gds")))
    body = ngspice.body(BENCH).replace("\nop\n", f"\nop\nprint {probes}\n", 1)
    assert probes in body
    result, figures = ngspice.run(tmp_path, "cascmirror bench", schematic(), body)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    gm = figures[device.format("xc2", "gm")] + figures[device.format("xc2", "gmb")]
    ro_c = 1 / figures[device.format("xc2", "gds")]
    ro_m = 1 / figures[device.format("xm2", "gds")]
    hand = (ro_c + ro_m + gm * ro_c * ro_m) / 1e3
    assert figures["rout_n1to4"] == pytest.approx(hand, rel=0.05)
