# ----------------------------------------------------------------------
# test_reference_hand.py   gm R of the reference against hand and a lone device
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from cases import ngspice
from farpaircells import kit
from farpaircells.benches import reference
from farpaircells.blocks import cgm_bias, design

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "cgm_bias.spice"
LNA = ROOT / "cells" / "lna.spice"
TT = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))
STEP = 1e-3                 # V, each side of the gate voltage


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The ref bench on the schematic at tt; its figures and its readings."""
    folder = tmp_path_factory.mktemp("reference")
    models = kit.pdk_root() / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    header = folder / "header.spice"
    header.write_text("".join(f".lib {models / 'models' / name} {section}\n" for name, section in TT)
                      + ".temp 27\n.param vdd=1.2\n")
    netlist = reference.read(str(SCHEMATIC))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", kit.KIT)
        reference.simulate(folder, reference.deck(netlist, header, SCHEMATIC, LNA, "tt"))
    figures, _ = reference.figures(netlist, folder)
    readings = reference.readings(folder / reference.SUPPLIES["mid"])
    return netlist, figures, readings


def test_gm_r_within_30_percent_of_the_square_law(run):
    _, figures, _ = run
    data = design.load()
    k = data[data["form"]]["reference"]["k"]
    hand = 2 * (1 - 1 / k ** 0.5)
    assert figures["gmr_hand"] == pytest.approx(hand)
    assert figures["gmr"] == pytest.approx(hand, rel=0.30)
    # moderate inversion pulls it above the square law, towards ln k
    assert hand < figures["gmr"] < 1.3862944 * 1.0001


def test_resistance_under_xn2_is_rs(run):
    netlist, _, readings = run
    data = design.load()
    rs, _ = cgm_bias.resistor_arrays(data[data["form"]]["reference"])
    finger = netlist.fingers["XN2"][0]
    current = sum(abs(readings[f.vector("ids")]) for f in netlist.fingers["XN2"])
    volts = readings[f"v(xbias.{finger.node('s2')})"]
    # ngspice takes the body width as w + 0.012 um, where the stated value has w
    body = rs.stated() - 2 * 35.0 / rs.w
    expected = body * (rs.w + 0.006) / (rs.w + 0.012) + 2 * 35.0 / rs.w
    assert volts / current == pytest.approx(expected, rel=0.01)


def test_gm_of_xn1_against_a_lone_device(tmp_path, run):
    """A second simulation: XN1 alone at the bench's node voltages, gm from
    the drain current at the gate voltage plus and minus STEP."""
    netlist, figures, readings = run
    finger = netlist.fingers["XN1"][0]
    gate, drain = finger.gate, finger.node("x1")

    # node voltages of the whole reference, as the bench loads it
    bench = (
        "XB ibx vcn vdd 0 cgm_bias\nVIB ibx ibn 0\nXL inp inn outp outn ibn vcn vdd 0 lna\n"
        "VDD vdd 0 1.2\n.control\nset num_threads=1\nop\n"
        f"let vg = v(xb.{gate})\nlet vd = v(xb.{drain})\nprint vg\nprint vd\n.endc\n.end\n")
    cells = SCHEMATIC.read_text() + LNA.read_text()
    _, nodes = ngspice.run(tmp_path, "nodes", cells, bench, libraries=TT)
    vg, vd = nodes["vg"], nodes["vd"]

    lone = (
        f"XN1 d g 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1\nVD d 0 {vd:.6f}\nVG g 0 {vg:.6f}\n"
        ".control\nset num_threads=1\n"
        f"dc VG {vg - STEP:.6f} {vg + STEP:.6f} {2 * STEP:g}\nlet id = -i(vd)\n"
        f"let gm = (id[1] - id[0]) / {2 * STEP:g}\nprint gm\n.endc\n.end\n")
    _, found = ngspice.run(tmp_path, "lone XN1", "", lone, libraries=TT)
    bench_gm = abs(readings[finger.vector("gm")])
    assert found["gm"] == pytest.approx(bench_gm, rel=0.02)
