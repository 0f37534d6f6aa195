# ----------------------------------------------------------------------
# test_diffpair.py   Pair generator, placement and netlist
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from farpaircells import geometry as geo
from farpaircells.cells import diffpair, fingers
from farpaircells.cells.diffpair import DiffPair
from farpaircells.kit import RuleError


@pytest.mark.parametrize("pair", diffpair.SIZES, ids=lambda p: p.name)
def test_one_centroid_in_x_and_y(pair):
    centres = diffpair.centroids(pair)
    assert centres["p"] == pytest.approx(centres["n"])
    middle = ((2 * pair.units - 1) / 2, (pair.rows - 1) / 2)
    assert centres["p"] == pytest.approx(middle)


def test_stage_sizes_are_built():
    widths = {pair.w for pair in diffpair.SIZES}
    assert {60.0, 80.0} <= widths
    assert len(diffpair.SIZES) >= 3


def test_patterns():
    assert diffpair.pattern(DiffPair(w=8.0, nf=4, rows=1)) == ["ABBA"]
    assert diffpair.pattern(DiffPair(w=16.0, nf=8, rows=2)) == ["ABAB", "BABA"]


# ----------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------

BAD = [
    (dict(w=-8.0, nf=4, rows=1), "must be positive"),
    (dict(w=8.0, nf=0, rows=1), "positive integer"),
    (dict(w=8.004, nf=4, rows=1), "finger grid"),
    (dict(w=0.56, nf=4, rows=1), "Act.a"),
    (dict(w=3.2, nf=4, rows=1), "Metal2 buses"),
    (dict(w=8.0, nf=4, rows=1, l=0.12), "Gat.a1"),
    (dict(w=8.0, nf=4, rows=1, l=0.1325), "grid"),
    (dict(w=12.0, nf=6, rows=2), "cannot be common-centroid"),
    (dict(w=8.0, nf=4, rows=2), "Metal3 straps"),
    (dict(w=6.0, nf=3, rows=1), "cannot be common-centroid"),
    (dict(w=12.0, nf=6, rows=3), "cannot be common-centroid"),
]


@pytest.mark.parametrize("values,words", BAD, ids=[words for _, words in BAD])
def test_bad_parameters_raise_and_write_nothing(values, words, tmp_path):
    pair = DiffPair(**values)
    with pytest.raises(RuleError, match=words):
        diffpair.write(pair, tmp_path / "gds", tmp_path / "cells")
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "cells").exists()


@pytest.mark.parametrize("pair", diffpair.SIZES, ids=lambda p: p.name)
def test_gate_bus_span_matches_the_pcell(pair):
    layout = geo.new_layout()
    cell = diffpair.draw(layout, pair)
    mos = next(layout.cell(index) for index in cell.each_child_cell())
    gates = sorted(shape.dbox.center().x for shape in mos.shapes(geo.layer(layout, "GatPoly")).each())
    drawn = gates[-2] - gates[1] + 2 * diffpair.GATE_PAD
    assert diffpair.gate_bus_span(pair) == pytest.approx(drawn, abs=1e-6)


def test_least_finger_just_passes():
    finger = diffpair.least_finger()
    finger = round(-(-finger // 0.01) * 0.01, 2)
    DiffPair(w=finger * 4, nf=4, rows=1).check()
    with pytest.raises(RuleError):
        DiffPair(w=(finger - 0.01) * 4, nf=4, rows=1).check()


# ----------------------------------------------------------------------
# Layout and netlist
# ----------------------------------------------------------------------

def flat_region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(geo.layer(layout, name)))


@pytest.mark.parametrize("pair", diffpair.SIZES[:2], ids=lambda p: p.name)
def test_gate_count_and_labels(pair):
    layout = geo.new_layout()
    cell = diffpair.draw(layout, pair)
    gates = (flat_region(cell, "GatPoly") & flat_region(cell, "Activ")).merged()
    assert gates.count() == 2 * pair.nf + 2 * pair.rows
    labels = set()
    for name in ("Metal1.text", "Metal3.text"):
        for shape in cell.shapes(geo.layer(layout, name)).each():
            labels.add(shape.text.string)
    assert labels == set(diffpair.PORTS)


def test_subcircuit_has_no_multiplier():
    for pair in diffpair.SIZES:
        netlist = diffpair.subcircuit(pair)
        assert " m=" not in netlist
        assert f".subckt {pair.name} dp dn gp gn tail vss" in netlist
        assert f"ng={pair.nf}" in netlist


def strap_centres(cell):
    layout = cell.layout()
    return sorted(round(shape.dbox.center().x, 3)
                  for shape in cell.shapes(geo.layer(layout, "Metal3.pin")).each())


@pytest.mark.parametrize("pair", [p for p in diffpair.SIZES if p.rows == 1], ids=lambda p: p.name)
def test_single_row_gate_straps_lie_over_tail_strips(pair):
    layout = geo.new_layout()
    cell = diffpair.draw(layout, pair)
    mos = next(layout.cell(index) for index in cell.each_child_cell())
    strips = [round(box.center().x, 3) for box in fingers.pcell_boxes(mos, "Metal1")]
    labels = {shape.text.string: round(shape.text.x * layout.dbu, 3)
              for shape in cell.shapes(geo.layer(layout, "Metal3.text")).each()}
    tails = strips[1::2]
    middle = strips[2 * pair.units + 1]
    assert labels["tail"] == pytest.approx(middle)
    for net in ("gp", "gn"):
        assert min(abs(labels[net] - x) for x in tails) < 1e-3, net
    assert labels["gn"] - middle == pytest.approx(middle - labels["gp"])


@pytest.mark.parametrize("pair", [p for p in diffpair.SIZES if p.rows > 1], ids=lambda p: p.name)
def test_straps_of_several_rows_keep_their_pitch(pair):
    layout = geo.new_layout()
    centres = strap_centres(diffpair.draw(layout, pair))
    gaps = {round(b - a, 3) for a, b in zip(centres, centres[1:])}
    assert gaps == {round(diffpair.STRAP_WIDTH + diffpair.STRAP_SPACE, 3)}
