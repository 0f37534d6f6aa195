# ----------------------------------------------------------------------
# test_neutcap.py   Capacitor generator, parameters and hand calculation
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from cases import extraction
from farpaircells import geometry as geo
from farpaircells import kit
from farpaircells.benches import balance
from farpaircells.cells import diffpair, neutcap
from farpaircells.cells.diffpair import DiffPair
from farpaircells.cells.neutcap import Neutcap, NeutcapCell
from farpaircells.kit import RuleError

STAGE1 = neutcap.SIZES[1]


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cap, rule", [
    (Neutcap(w=0.195, s=0.21, metals="m2m3"), "Mn.a"),
    (Neutcap(w=0.2, s=0.205, metals="m2m3"), "Mn.b"),
    (Neutcap(w=0.2, s=0.205, metals="m1m2"), "Mn.b"),
    (Neutcap(w=0.2, s=0.175, metals="m1m2"), "M1.b"),
    (Neutcap(w=0.305, s=0.215, metals="m1m2"), "M1.e"),
    (Neutcap(w=0.395, s=0.235, metals="m3m4"), "Mn.e"),
    (Neutcap(w=0.2, s=0.21, metals="m4m9"), "unknown metal pair"),
    (Neutcap(w=0.2, s=0.21, n=1), "finger count"),
    (Neutcap(w=0.2, s=0.21, n=4.0), "finger count"),
    (Neutcap(w=0.2, s=0.21, l=0.995), "length"),
    (Neutcap(w=0.2, s=0.2125), "grid"),
])
def test_bad_parameters_name_the_rule(cap, rule, tmp_path):
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        cap.check()
    test = NeutcapCell(cap, DiffPair(w=30.0, nf=12, rows=2), "bad")
    with pytest.raises(RuleError):
        neutcap.write(test, tmp_path / "gds", tmp_path / "cells")
    assert not (tmp_path / "gds").exists() and not (tmp_path / "cells").exists()


@pytest.mark.parametrize("cap", [
    Neutcap(w=0.2, s=0.21, metals="m2m3"),
    Neutcap(w=0.2, s=0.21, metals="m1m2"),
    Neutcap(w=0.3, s=0.21, metals="m1m2"),
    Neutcap(w=0.39, s=0.21, metals="m3m4"),
    Neutcap(w=0.4, s=0.24, metals="m3m4"),
    Neutcap(w=0.2, s=0.21, n=2, l=1.0),
])
def test_parameters_at_the_limits_pass(cap):
    cap.check()


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def body(text):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start + 1:end]


def test_capacitor_subcircuit_holds_no_element():
    lines = body(neutcap.subcircuit(STAGE1.cap))
    assert lines and all(line.startswith("*") for line in lines)
    assert ".subckt neutcap_m2m3_w0p2_s0p21_n9_l5p4 dp dn gp gn" in neutcap.subcircuit(STAGE1.cap)


def test_test_cell_holds_the_pair_alone():
    lines = [line for line in body(neutcap.test_subcircuit(STAGE1)) if not line.startswith("*")]
    assert lines == diffpair.devices(STAGE1.pair)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def region(cell, name, keep):
    shapes = db.Region(cell.begin_shapes_rec(geo.layer(cell.layout(), name)))
    frame = db.Box(-10**7, -10**7, 0, 10**7) if keep == "left" else db.Box(0, -10**7, 10**7, 10**7)
    return (shapes & db.Region(frame)).merged()


@pytest.mark.parametrize("metals", ["m1m2", "m2m3", "m3m4"])
def test_capacitors_are_mirror_images(metals):
    cap = Neutcap(w=0.2, s=0.21, metals=metals, n=5, l=2.0)
    layout = geo.new_layout()
    cell, _ = neutcap.draw(layout, cap, 1.3)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3"):
        left = region(cell, name, "left")
        right = region(cell, name, "right").transformed(db.Trans(db.Trans.M90))
        assert (left ^ right).is_empty(), name


def test_drawn_area_of_one_capacitor():
    layout = geo.new_layout()
    cell, _ = neutcap.draw(layout, STAGE1.cap, 1.3)
    upper = region(cell, "Metal3", "right") & db.Region(db.Box(0, 0, 10**7, 10**7))
    box = upper.bbox()
    assert box.width() * box.height() * kit.DBU ** 2 == pytest.approx(STAGE1.cap.area(), rel=1e-6)


def test_every_finger_faces_the_other_net_at_the_spacing():
    cap = Neutcap(w=0.2, s=0.21, metals="m2m3", n=6, l=3.0)
    layout = geo.new_layout()
    cell, _ = neutcap.draw(layout, cap, 1.3)
    metal = region(cell, "Metal2", "right") & db.Region(db.Box(0, 0, 10**7, 10**7))
    assert metal.count() == 2
    gaps = metal.space_check(geo.dbu(0.25))
    assert gaps.count() > 0
    assert all(edge_pair.distance() == geo.dbu(cap.s) for edge_pair in gaps.each())


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------
# Typical sidewall coupling of the kit's Magic extraction rules: the
# capacitance of a run L at spacing s is k L / (s + offset).

def test_kit_sidewall_values():
    rules = (kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    nominal = rules.split("# Nominal capacitances")[1].split("variants (hrhc),(lrhc)")[0]
    for line in ("defaultsidewall    allm1 metal1 28.735 -0.057",
                 "defaultsidewall    allm2 metal2 40.981 -0.033",
                 "defaultsidewall    allm3 metal3 37.679 -0.045",
                 "defaultsidewall    allm4 metal4 49.526 0.004"):
        assert line in nominal


def hand_stage1():
    """neutcap_m2m3_w0p2_s0p21_n9_l5p4 by hand, in fF.

    Eight gaps of 5.4 um, eight finger tips 0.2 um wide, and the inner
    finger past the gate fingers' roots (0.21 um) and the gate spine's
    end (0.30 um), all at 0.21 um, on Metal2 and Metal3.
    """
    run = 8 * 5.4 + 8 * 0.2 + 0.21 + 0.30
    metal2 = 40.981 / (0.21 - 0.033)
    metal3 = 37.679 / (0.21 - 0.045)
    return run * (metal2 + metal3) / 1000


def test_stated_value_is_the_hand_calculation():
    assert hand_stage1() == pytest.approx(20.838, abs=0.001)
    assert STAGE1.cap.stated() == pytest.approx(hand_stage1(), rel=1e-9)


@pytest.fixture(scope="module")
def extracted():
    """The stage-1 capacitor cell as signoff extracts it, with wire resistance."""
    return extraction.extract(neutcap, STAGE1)


def test_extracted_capacitance_against_the_hand_calculation(extracted):
    table = balance.couplings(extracted, STAGE1.name)
    wanted = balance.between(table, "dp", "gn") * 1e15
    other = balance.between(table, "dn", "gp") * 1e15
    assert wanted == pytest.approx(hand_stage1(), rel=0.10)
    assert other == pytest.approx(wanted, rel=0.01)


@pytest.mark.parametrize("metals", ["m1m2", "m2m3", "m3m4"])
def test_vias_lie_in_spines_and_terminals_only(metals):
    """Magic reads vias 0.22 um apart as one cut, so no finger holds a via."""
    cap = Neutcap(w=0.3, s=0.3, metals=metals, n=6, l=4.0)
    layout = geo.new_layout()
    cell, _ = neutcap.draw(layout, cap, 1.3)
    top_low = neutcap.SPINE + 2 * cap.s + cap.l
    spines = db.Region()
    for y1, y2 in ((0.0, neutcap.SPINE), (top_low, top_low + neutcap.SPINE)):
        spines.insert(db.Box(-10**7, geo.dbu(y1), 10**7, geo.dbu(y2)))
    for name in ("Via1", "Via2", "Via3"):
        vias = db.Region(cell.begin_shapes_rec(geo.layer(layout, name)))
        assert (vias - spines).is_empty(), name
    assert not db.Region(cell.begin_shapes_rec(geo.layer(layout, cap.layers[2]))).is_empty()
