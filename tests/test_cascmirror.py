# ----------------------------------------------------------------------
# test_cascmirror.py   Mirror generator, placement and netlist
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from farpaircells import geometry as geo
from farpaircells.cells import cascmirror
from farpaircells.cells.cascmirror import CascMirror
from farpaircells.kit import RuleError


@pytest.mark.parametrize("mirror", cascmirror.SIZES, ids=lambda m: m.name)
def test_one_centroid(mirror):
    row = cascmirror.pattern(mirror)
    reference, output = mirror.per_row()
    assert row.count("A") == reference and row.count("B") == output
    assert row == row[::-1]
    centres = cascmirror.centroids(mirror)
    assert centres["A"] == pytest.approx(centres["B"])
    assert centres["A"] == pytest.approx((len(row) - 1) / 2)


@pytest.mark.parametrize("model", list(cascmirror.MODELS))
def test_three_sizes_of_each_flavour(model):
    sizes = [m for m in cascmirror.SIZES if m.model == model]
    assert len(sizes) >= 3
    assert len({m.name for m in sizes}) == len(sizes)


def test_names_carry_the_flavour():
    assert CascMirror(finger=2.5, ratio=4, units=1).name == "cascmirror_n1to4_w2p5_l0p5"
    mirror = CascMirror(finger=3.0, l=1.0, ratio=1, units=2, model="sg13_lv_pmos")
    assert mirror.name == "cascmirror_p2to2_w3_l1"
    assert mirror.ports == ["iref", "iout", "vcas", "vdd"]


def test_patterns():
    assert cascmirror.pattern(CascMirror(finger=2.5, ratio=1, units=2)) == "BAAB"
    assert cascmirror.pattern(CascMirror(finger=2.5, ratio=4, units=1)) == "BBABB"
    assert cascmirror.pattern(CascMirror(finger=2.5, ratio=3, units=2)) == "BBABBABB"
    assert cascmirror.pattern(CascMirror(finger=2.5, ratio=8, units=2, rows=2)) == "BBBBABBBB"


def test_strip_nets_of_one_unit():
    row = "BAB"
    strips = 4 * len(row) + 3
    nets = [cascmirror.strip_net(row, index, strips) for index in range(strips)]
    assert nets[:6] == ["rail", "rail", "x2", "iout", "x2", "rail"]
    assert nets[5:10] == ["rail", "x1", "iref", "x1", "rail"]
    assert nets[-2:] == ["rail", "rail"]


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

BAD = [
    (dict(finger=2.5, ratio=0, units=1), "ratio 0 must be a positive integer"),
    (dict(finger=2.5, ratio=2.0, units=1), "ratio 2.0 must be a positive integer"),
    (dict(finger=2.5, ratio=2, units=0), "unit count"),
    (dict(finger=2.5, ratio=2, units=2, rows=0), "row count"),
    (dict(finger=2.5, ratio=2, units=1, model="sg13_hv_nmos"), "is not drawn"),
    (dict(finger=2.5, l=0.12, ratio=2, units=1), "Gat.a1"),
    (dict(finger=2.5, l=0.5025, ratio=2, units=1), "grid"),
    (dict(finger=2.505, ratio=2, units=1), "finger grid"),
    (dict(finger=2.03, ratio=2, units=1), "five Metal2 buses"),
    (dict(finger=2.5, ratio=2, units=3, rows=2), "share"),
    (dict(finger=2.5, ratio=3, units=1), "common-centroid"),
    (dict(finger=2.5, ratio=1, units=1), "common-centroid"),
]


@pytest.mark.parametrize("values,words", BAD, ids=[words for _, words in BAD])
def test_bad_parameters_raise_and_write_nothing(values, words, tmp_path):
    mirror = CascMirror(**values)
    with pytest.raises(RuleError, match=words):
        cascmirror.write(mirror, tmp_path / "gds", tmp_path / "cells")
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "cells").exists()


def test_least_finger_just_passes():
    finger = cascmirror.least_finger()
    finger = round(-(-finger // 0.01) * 0.01, 2)
    CascMirror(finger=finger, ratio=2, units=1).check()
    with pytest.raises(RuleError, match="five Metal2 buses"):
        CascMirror(finger=round(finger - 0.01, 2), ratio=2, units=1).check()


def test_the_shortest_rows_hold_their_straps():
    # one reference and two output units at the least length, in two rows
    mirror = CascMirror(finger=2.5, l=0.13, ratio=2, units=2, rows=2)
    layout = geo.new_layout()
    cell = cascmirror.draw(layout, mirror)
    straps = flat_region(cell, "Metal3").merged()
    assert straps.count() == len(cascmirror.straps(mirror))
    gates = flat_region(cell, "GatPoly").bbox()
    assert straps.bbox().left > gates.left and straps.bbox().right < gates.right


# ----------------------------------------------------------------------
# Layout and netlist
# ----------------------------------------------------------------------

def flat_region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(geo.layer(layout, name)))


@pytest.mark.parametrize("mirror", cascmirror.SIZES, ids=lambda m: m.name)
def test_gate_count_and_labels(mirror):
    layout = geo.new_layout()
    cell = cascmirror.draw(layout, mirror)
    gates = (flat_region(cell, "GatPoly") & flat_region(cell, "Activ")).merged()
    units = mirror.units + mirror.outputs
    assert gates.count() == 4 * units + 2 * mirror.rows
    labels = set()
    for name in ("Metal1.text", "Metal3.text"):
        for shape in cell.shapes(geo.layer(layout, name)).each():
            labels.add(shape.text.string)
    assert labels == set(mirror.ports)


@pytest.mark.parametrize("mirror", cascmirror.SIZES, ids=lambda m: m.name)
def test_subcircuit_counts_units_without_multiplier(mirror):
    netlist = cascmirror.subcircuit(mirror)
    assert " m=" not in netlist
    assert f".subckt {mirror.name} iref iout vcas {mirror.rail}" in netlist
    lines = {line.split()[0]: line for line in netlist.splitlines() if line.startswith("X")}
    assert all(line.split()[4:6] == [mirror.rail, mirror.model] for line in lines.values())
    assert f"ng={2 * mirror.units}" in lines["XM1"] and f"ng={2 * mirror.units}" in lines["XC1"]
    assert f"ng={2 * mirror.outputs}" in lines["XM2"] and f"ng={2 * mirror.outputs}" in lines["XC2"]
    assert lines["XM2"].split()[1:4] == ["x2", "iref", mirror.rail]
    assert lines["XC2"].split()[1:4] == ["iout", "vcas", "x2"]
    assert f"ng={2 * mirror.rows}" in lines["XD"]


@pytest.mark.parametrize("mirror", cascmirror.SIZES, ids=lambda m: m.name)
def test_the_ring_taps_the_rail(mirror):
    """A p+ ring on vss for nmos, an n+ ring in one NWell on vdd for pmos."""
    layout = geo.new_layout()
    cell = cascmirror.draw(layout, mirror)
    ring_label = [shape.text.string for shape in cell.shapes(geo.layer(layout, "Metal1.text")).each()]
    assert ring_label == [mirror.rail]

    def own(name):
        return db.Region(cell.shapes(geo.layer(layout, name)))

    if mirror.rail == "vdd":
        well = own("NWell")
        assert well.count() == 1
        assert (flat_region(cell, "Activ") - well).is_empty()
        assert own("pSD").is_empty()
    else:
        assert flat_region(cell, "NWell").is_empty()
        assert not own("pSD").is_empty()
