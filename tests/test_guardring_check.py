# ----------------------------------------------------------------------
# test_guardring_check.py   Cases for the guard-ring check
# ----------------------------------------------------------------------

import random
import subprocess
import sys

import klayout.db as db
import pytest

from farpaircells import build
from farpaircells import geometry as geo
from farpaircells.cells import cascmirror, guardring
from farpaircells.kit import STACK
from farpaircells.checks.guardring import GuardRingInputError, check, main

from cases import guardring_cells

SIZES = [(2.0, 1.5), (5.0, 3.0), (12.0, 8.0)]
GAPS = [1, 5]               # database units, one unit and one grid step
PMOS_MIRRORS = [size for size in cascmirror.SIZES if size.model == "sg13_lv_pmos"]


# ----------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------

def device(cell, x, y):
    """An nmos gate with no pSD on it, centred at (x, y)."""
    geo.box(cell, "Activ", x - 0.40, y - 0.20, x + 0.40, y + 0.20)
    geo.box(cell, "GatPoly", x - 0.065, y - 0.38, x + 0.065, y + 0.38)


def ring_cell(ring=None, label=True, centre=True):
    ring = ring or guardring.Ring(5.0, 3.0)
    layout = geo.new_layout()
    cell = layout.create_cell("guarded")
    guardring.draw(cell, ring, 0.0, 0.0, label=label)
    if centre:
        device(cell, ring.width / 2, ring.height / 2)
    return layout, cell, ring


def write(layout, tmp_path, name="ring.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def layer(cell, name):
    return geo.layer(cell.layout(), name)


def cut(cell, name, box):
    shapes = cell.shapes(layer(cell, name))
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)


def side_gap(cell, ring, width):
    """A cut across the right side, between its two lowest contacts."""
    left = geo.dbu(ring.width)
    centres = sorted(shape.box.center().y for shape in cell.shapes(layer(cell, "Cont")).each()
                     if shape.box.left >= left)
    middle = (centres[0] + centres[1]) // 2
    return db.Box(left - geo.dbu(0.1), middle, geo.dbu(ring.width + ring.ring + 0.1),
                  middle + width)


def failed_with(result, word):
    return not result.passed and any(word in message for message in result.messages)


# ----------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, height", SIZES)
def test_closed_ring_passes(tmp_path, width, height):
    layout, _, _ = ring_cell(guardring.Ring(width, height))
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages


def test_wide_ring_at_coarse_pitch_passes(tmp_path):
    layout, _, _ = ring_cell(guardring.Ring(8.0, 6.0, ring=0.5, pitch=0.8))
    assert check(write(layout, tmp_path)).passed


def subcell_ring(top_net=None):
    """The ring cell placed in a new top cell, with a top-cell label on the ring if named."""
    layout, cell, ring = ring_cell()
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(7000, -3000))))
    if top_net:
        geo.label(top, "Metal1", 7.0 - ring.ring / 2, -3.0 + ring.height / 2, top_net)
    return layout, cell, ring


def test_ring_from_a_subcell_passes(tmp_path):
    layout, _, _ = subcell_ring(top_net="vss")
    assert check(write(layout, tmp_path)).passed


def test_ring_from_a_subcell_with_only_its_own_label_fails(tmp_path):
    layout, _, _ = subcell_ring()
    result = check(write(layout, tmp_path))
    assert failed_with(result, "reaches no ground pin of the top cell"), result.messages


def test_subcell_labels_are_never_read(tmp_path):
    layout, cell, ring = subcell_ring(top_net="vss")
    geo.label(cell, "Metal1", ring.width + ring.ring / 2, ring.height / 2, "vdd")
    assert check(write(layout, tmp_path)).passed


# ----------------------------------------------------------------------
# Gaps, one layer at a time
# ----------------------------------------------------------------------

@pytest.mark.parametrize("gap", GAPS)
@pytest.mark.parametrize("name, word", [("Activ", "p+ tap"), ("pSD", "p+ tap"),
                                        ("Metal1", "Metal1")])
def test_gap_in_one_layer_fails(tmp_path, name, word, gap):
    layout, cell, ring = ring_cell()
    cut(cell, name, side_gap(cell, ring, gap))
    result = check(write(layout, tmp_path))
    assert failed_with(result, word), result.messages


def test_metal_stub_joined_from_inside_passes(tmp_path):
    layout, cell, ring = ring_cell()
    geo.box(cell, "Metal1", 0.0, 0.5, ring.width / 2 - 0.6, 0.8)
    assert check(write(layout, tmp_path)).passed


@pytest.mark.parametrize("layers", [("Metal1",), ("Activ", "pSD", "Metal1")])
def test_strap_across_the_hole_passes(tmp_path, layers):
    """A strap from side to side splits the hole, with a device in each half."""
    layout, cell, ring = ring_cell(guardring.Ring(8.0, 3.0), centre=False)
    device(cell, 2.0, 1.5)
    device(cell, 6.0, 1.5)
    for name in layers:
        geo.box(cell, name, 3.8, -0.1, 4.2, ring.height + 0.1)
    if "Activ" in layers:
        for y in (0.5, 1.0, 1.5, 2.0, 2.5):
            geo.contact(cell, 4.0, y)
    assert check(write(layout, tmp_path)).passed


def test_strap_across_an_open_ring_fails(tmp_path):
    layout, cell, ring = ring_cell(guardring.Ring(8.0, 3.0), centre=False)
    device(cell, 2.0, 1.5)
    device(cell, 6.0, 1.5)
    geo.box(cell, "Metal1", 3.8, -0.1, 4.2, ring.height + 0.1)
    cut(cell, "Metal1", db.Box(geo.dbu(-1.0), geo.dbu(0.5), geo.dbu(0.1), geo.dbu(0.505)))
    assert failed_with(check(write(layout, tmp_path)), "Metal1")


def test_metal_over_a_gate_passes(tmp_path):
    layout, cell, ring = ring_cell()
    geo.box(cell, "Metal1", 0.0, ring.height / 2 - 0.1, ring.width / 2 + 0.2, ring.height / 2 + 0.1)
    assert check(write(layout, tmp_path)).passed


@pytest.mark.parametrize("name, word", [("Activ", "p+ tap"), ("Metal1", "Metal1")])
def test_corner_touch_does_not_close_the_ring(tmp_path, name, word):
    layout, cell, ring = ring_cell()
    gap = side_gap(cell, ring, 50)
    left, right = geo.dbu(ring.width), geo.dbu(ring.width + ring.ring)
    middle = (left + right) // 2
    cut(cell, name, db.Box(left, gap.bottom, middle, gap.top))
    cut(cell, name, db.Box(middle, gap.top, right, gap.top + 50))
    result = check(write(layout, tmp_path))
    assert failed_with(result, word), result.messages


@pytest.mark.parametrize("gap", GAPS)
def test_gap_in_metal_leaves_the_tap_loop(tmp_path, gap):
    layout, cell, ring = ring_cell()
    cut(cell, "Metal1", side_gap(cell, ring, gap))
    result = check(write(layout, tmp_path))
    assert not any("p+ tap" in message for message in result.messages)


def test_nsd_over_the_tap_fails(tmp_path):
    layout, cell, ring = ring_cell()
    box = side_gap(cell, ring, 5)
    cell.shapes(layer(cell, "nSD")).insert(box)
    assert failed_with(check(write(layout, tmp_path)), "p+ tap")


# ----------------------------------------------------------------------
# Net of the ring
# ----------------------------------------------------------------------

def test_signal_net_fails(tmp_path):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="dp"))
    assert failed_with(check(write(layout, tmp_path)), "not a ground")


def test_signal_net_named_as_ground_passes(tmp_path):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="dp"))
    assert check(write(layout, tmp_path), grounds=["dp"]).passed


def test_ring_on_vdd_fails(tmp_path):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="vdd"))
    result = check(write(layout, tmp_path))
    assert failed_with(result, "is on vdd, not a ground"), result.messages


@pytest.mark.parametrize("net", ["vss", "gnd", "avss", "dvss"])
def test_ground_names_pass(tmp_path, net):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net=net))
    assert check(write(layout, tmp_path)).passed


@pytest.mark.parametrize("grounds", ["", " , "])
def test_empty_ground_list_raises(tmp_path, grounds):
    layout, _, _ = ring_cell()
    with pytest.raises(GuardRingInputError):
        check(write(layout, tmp_path), grounds=grounds)


def test_missing_label_fails(tmp_path):
    layout, _, _ = ring_cell(label=False)
    assert failed_with(check(write(layout, tmp_path)), "no ground pin of the top cell")


@pytest.mark.parametrize("name", ["Metal1.text", "Metal1.pin", "Metal1"])
@pytest.mark.parametrize("net, passed", [("vss", True), ("vdd", False)])
def test_label_on_each_metal1_datatype(tmp_path, name, net, passed):
    layout, cell, ring = ring_cell(label=False)
    spot = db.Trans(geo.dbu(-ring.ring / 2), geo.dbu(ring.height / 2))
    cell.shapes(layer(cell, name)).insert(db.Text(net, spot))
    assert check(write(layout, tmp_path)).passed is passed


def test_label_on_another_metal_is_ignored(tmp_path):
    layout, cell, ring = ring_cell(label=False)
    geo.label(cell, "Metal2", -ring.ring / 2, ring.height / 2, "vss")
    assert failed_with(check(write(layout, tmp_path)), "no ground pin of the top cell")


@pytest.mark.parametrize("second", ["vdd", "avss"])
def test_two_supply_names_fail(tmp_path, second):
    layout, cell, ring = ring_cell()
    x2, y2 = ring.width + ring.ring / 2, ring.height + ring.ring / 2
    geo.label(cell, "Metal1", x2, y2, second)
    assert failed_with(check(write(layout, tmp_path)), "several names")


def test_ground_names_ignore_case(tmp_path):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="VSS"))
    assert check(write(layout, tmp_path)).passed


def test_label_off_the_ring_is_ignored(tmp_path):
    layout, cell, ring = ring_cell()
    geo.label(cell, "Metal1", ring.width / 2, ring.height / 2, "dp")
    assert check(write(layout, tmp_path)).passed


# ----------------------------------------------------------------------
# Straps to a top-cell pin
# ----------------------------------------------------------------------

def strapped_ring(pin_metal, missing=None, pin_net="vss"):
    """A subcell ring with its own vss label, strapped up the stack to a top-cell pin."""
    layout, cell, ring = ring_cell()
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    x1, x2 = ring.width, ring.width + ring.ring + 1.0

    # stub out of the right side
    geo.box(top, "Metal1", x1, 1.2, x2, 1.8)

    # stack at the stub's end, then a bar to the pin
    for name in STACK[:STACK.index(pin_metal) + 1]:
        if name == missing:
            continue
        if "Via" in name:
            geo.box(top, name, x2 - 0.4, 1.4, x2 - 0.2, 1.6)
        else:
            geo.box(top, name, x2 - 0.6, 1.2, x2, 1.8)
    geo.box(top, pin_metal, x2 - 0.6, 1.2, x2 + 2.0, 1.8)
    geo.pin(top, pin_metal, x2 + 1.4, 1.2, x2 + 2.0, 1.8, pin_net)
    return layout, top, ring


def test_strap_through_via1_to_a_metal2_pin_passes(tmp_path):
    layout, _, _ = strapped_ring("Metal2")
    assert check(write(layout, tmp_path)).passed


def test_strap_without_its_via1_fails(tmp_path):
    layout, _, _ = strapped_ring("Metal2", missing="Via1")
    result = check(write(layout, tmp_path))
    assert failed_with(result, "reaches no ground pin of the top cell"), result.messages


def test_via1_abutting_the_strap_fails(tmp_path):
    layout, top, ring = strapped_ring("Metal2", missing="Via1")
    x2 = ring.width + ring.ring + 1.0
    geo.box(top, "Via1", x2, 1.4, x2 + 0.2, 1.6)
    assert failed_with(check(write(layout, tmp_path)), "no ground pin of the top cell")


@pytest.mark.parametrize("pin_metal", STACK[0::2])
def test_pin_on_every_metal_passes(tmp_path, pin_metal):
    layout, _, _ = strapped_ring(pin_metal)
    assert check(write(layout, tmp_path)).passed


@pytest.mark.parametrize("missing", STACK[1::2])
def test_every_via_of_the_stack_is_needed(tmp_path, missing):
    layout, _, _ = strapped_ring("TopMetal2", missing=missing)
    assert failed_with(check(write(layout, tmp_path)), "no ground pin of the top cell")


def test_strap_touching_a_corner_fails(tmp_path):
    layout, cell, ring = ring_cell(label=False)
    _, _, x2, y2 = ring.outer
    geo.box(cell, "Metal1", x2, y2, x2 + 1.0, y2 + 1.0)
    geo.pin(cell, "Metal1", x2 + 0.4, y2 + 0.4, x2 + 1.0, y2 + 1.0, "vss")
    assert failed_with(check(write(layout, tmp_path)), "no ground pin of the top cell")


def test_ground_strapped_to_a_signal_pin_is_a_short(tmp_path):
    layout, top, ring = strapped_ring("Metal2", pin_net="dp")
    geo.label(top, "Metal1", -ring.ring / 2, ring.height / 2, "vss")
    result = check(write(layout, tmp_path))
    assert failed_with(result, "a short between dp, vss"), result.messages


def bottom_gap(cell, ring, width):
    """A cut across the bottom side, between its two middle contacts."""
    centres = sorted(shape.box.center().x for shape in cell.shapes(layer(cell, "Cont")).each()
                     if shape.box.top <= 0)
    half = len(centres) // 2
    middle = (centres[half - 1] + centres[half]) // 2
    return db.Box(middle, geo.dbu(-ring.ring - 0.1), middle + width, geo.dbu(0.1))


def strapped_below(gap):
    """Two straps and a bar below the ring, which close a loop round any gap between them."""
    layout, cell, ring = ring_cell()
    for x in (0.5, ring.width - 0.9):
        geo.box(cell, "Metal1", x, -2.0, x + 0.4, -ring.ring / 2)
    geo.box(cell, "Metal1", 0.5, -2.6, ring.width - 0.5, -2.0)
    if gap:
        cut(cell, "Metal1", bottom_gap(cell, ring, gap))
    return layout


def test_ring_strapped_twice_from_below_passes(tmp_path):
    assert check(write(strapped_below(0), tmp_path)).passed


def test_metal_gap_bridged_by_straps_outside_the_ring_fails(tmp_path):
    result = check(write(strapped_below(1), tmp_path))
    assert failed_with(result, "Metal1 forms no closed loop"), result.messages


# ----------------------------------------------------------------------
# Several rings
# ----------------------------------------------------------------------

def test_two_ringed_pairs_pass(tmp_path):
    layout, _ = guardring_cells.pairs()
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages
    assert len(result.messages) == 2


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("name, outer, word", [
    ("Activ", False, "p+ tap forms no closed loop round 10 gates of 20"),
    ("pSD", False, "p+ tap forms no closed loop round 10 gates of 20"),
    ("Metal1", False, "Metal1 forms no closed loop round the 10 gates"),
    ("Activ", True, "p+ tap inside the hole of the loop round 10 gates"),
    ("pSD", True, "p+ tap inside the hole of the loop round 10 gates"),
    ("Metal1", True, "Metal1 forms no closed loop round the 10 gates"),
])
def test_one_opened_ring_of_two_fails(tmp_path, name, outer, word, which):
    """With outer, one more closed ring surrounds the block and must not stand in."""
    layout, _ = guardring_cells.pairs(opened=name, which=which, outer=outer)
    result = check(write(layout, tmp_path))
    assert failed_with(result, word), result.messages
    assert len(result.messages) == 1


@pytest.mark.parametrize("which", [0, 1])
def test_one_cut_strap_of_two_fails(tmp_path, which):
    layout, _ = guardring_cells.pairs(strap_cut=True, which=which)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "reaches no ground pin of the top cell"), result.messages
    assert len(result.messages) == 1


def test_two_ringed_pairs_inside_an_outer_ring_pass(tmp_path):
    layout, _ = guardring_cells.pairs(outer=True)
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages
    assert len(result.messages) == 2


@pytest.mark.parametrize("opened, word", [
    (("Activ",), "p+ tap inside the hole of the loop round 10 gates"),
    (("pSD",), "p+ tap inside the hole of the loop round 10 gates"),
    (("Metal1",), "Metal1 forms no closed loop round the 10 gates"),
    (("Activ", "pSD", "Metal1"), "p+ tap inside the hole of the loop round 10 gates"),
])
def test_single_opened_ring_inside_an_outer_ring_fails(tmp_path, opened, word):
    layout, _ = guardring_cells.pairs(1, opened=opened, outer=True)
    result = check(write(layout, tmp_path))
    assert failed_with(result, word), result.messages


@pytest.mark.parametrize("name", ["Activ", "pSD"])
def test_opened_ring_tied_to_the_outer_ring_fails(tmp_path, name):
    """A p+ strap joins the opened ring to the outer one, so both are one closed shape."""
    layout, _ = guardring_cells.pairs(opened=name, outer=True, tied=True)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "p+ tap inside the hole of the loop round 10 gates"), result.messages


@pytest.mark.xfail(strict=True, reason="listed miss test:guardring_tied_ring in signoff/pending")
def test_closed_ring_tied_to_the_outer_ring_passes(tmp_path):
    """The p+ strap carries no Metal1, so the pair's ring and the outer one are one tap loop."""
    layout, _ = guardring_cells.pairs(outer=True, tied=True)
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages


def nested_rings(stripped, between):
    """A closed ring inside another, one of them stripped of its contacts."""
    layout, cell, inner = ring_cell()
    guardring.draw(cell, guardring.Ring(9.0, 7.0), -2.0, -2.0)
    if between:
        device(cell, inner.width / 2, -1.2)
    x1, y1, x2, y2 = (geo.dbu(value) for value in inner.outer)
    shapes = cell.shapes(layer(cell, "Cont"))
    doomed = [shape for shape in shapes.each()
              if db.Box(x1, y1, x2, y2).contains(shape.box.center()) == (stripped == "inner")]
    for shape in doomed:
        shapes.erase(shape)
    return layout


def tap_island(cell, x, y, size=0.01):
    geo.box(cell, "Activ", x, y, x + size, y + size)
    geo.box(cell, "pSD", x, y, x + size, y + size)


@pytest.mark.parametrize("x, passed", [(0.05, False), (-0.40, True)])
def test_tap_island_inside_and_just_outside_the_ring(tmp_path, x, passed):
    """A 10 nm p+ island just inside the hole, and just outside the ring's outer edge."""
    layout, cell, _ = ring_cell()
    tap_island(cell, x, 0.05)
    result = check(write(layout, tmp_path))
    assert result.passed is passed, result.messages
    assert passed or failed_with(result, "p+ tap inside the hole of the loop round 1 gate,")


def test_gate_between_two_closed_rings_fails(tmp_path):
    layout, cell, inner = ring_cell()
    guardring.draw(cell, guardring.Ring(9.0, 7.0), -2.0, -2.0)
    device(cell, inner.width / 2, -1.2)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "p+ tap inside the hole of the loop round 1 gate,"), result.messages
    assert len(result.messages) == 1


@pytest.mark.parametrize("stripped, between, passed", [
    ("inner", False, False),
    ("outer", False, True),
    ("inner", True, False),
    ("outer", True, False),
])
def test_each_gate_is_judged_by_its_innermost_ring(tmp_path, stripped, between, passed):
    result = check(write(nested_rings(stripped, between), tmp_path))
    assert result.passed is passed, result.messages
    assert passed or failed_with(result, "no contact on the tap loop")


# ----------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------

def strip_right_contacts(cell, ring):
    shapes = cell.shapes(layer(cell, "Cont"))
    doomed = [shape for shape in shapes.each() if shape.box.left >= geo.dbu(ring.width)]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def test_contacts_missing_from_one_side_fail(tmp_path):
    layout, cell, ring = ring_cell(guardring.Ring(5.0, 4.0))
    assert strip_right_contacts(cell, ring) > 0
    assert failed_with(check(write(layout, tmp_path)), "from a contact")


def test_contacts_missing_from_one_side_pass_at_long_reach(tmp_path):
    layout, cell, ring = ring_cell(guardring.Ring(5.0, 4.0))
    strip_right_contacts(cell, ring)
    assert check(write(layout, tmp_path), reach=3.0).passed


def farthest_from_contacts(cell):
    """Largest distance from the ring's tap to a contact, by sampling on a 10 nm grid."""
    import numpy

    tap = (db.Region(cell.shapes(layer(cell, "Activ")))
           & db.Region(cell.shapes(layer(cell, "pSD")))).merged()
    boxes = numpy.array([[shape.box.left, shape.box.bottom, shape.box.right, shape.box.top]
                         for shape in cell.shapes(layer(cell, "Cont")).each()], dtype=float)
    worst = 0.0
    for polygon in tap.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        xs = numpy.arange(box.left, box.right + 1, 10, dtype=float)
        ys = numpy.arange(box.bottom, box.top + 1, 10, dtype=float)
        grid_x, grid_y = numpy.meshgrid(xs, ys)
        points_x, points_y = grid_x.ravel()[:, None], grid_y.ravel()[:, None]
        dx = numpy.maximum(numpy.maximum(boxes[:, 0] - points_x, points_x - boxes[:, 2]), 0)
        dy = numpy.maximum(numpy.maximum(boxes[:, 1] - points_y, points_y - boxes[:, 3]), 0)
        worst = max(worst, numpy.sqrt(dx * dx + dy * dy).min(axis=1).max())
    return worst * cell.layout().dbu


@pytest.mark.parametrize("pitch", [0.6, 1.5])
def test_reach_just_past_the_farthest_point(tmp_path, pitch):
    layout, cell, ring = ring_cell(guardring.Ring(6.0, 4.0, ring=0.36, pitch=pitch))
    path = write(layout, tmp_path)
    farthest = farthest_from_contacts(cell)
    assert farthest > 0.1
    assert check(path, reach=farthest * 1.03).passed
    assert failed_with(check(path, reach=farthest * 0.97), "from a contact")


def test_no_contacts_fail(tmp_path):
    layout, cell, _ = ring_cell()
    cell.shapes(layer(cell, "Cont")).clear()
    geo.box(cell, "Cont", 20.0, 20.0, 20.16, 20.16)
    assert failed_with(check(write(layout, tmp_path)), "no contact")


def test_contact_off_the_metal_fails(tmp_path):
    layout, cell, ring = ring_cell()
    _, _, x2, y2 = ring.outer
    corner = db.Box(geo.dbu(x2 - 0.3), geo.dbu(y2 - 0.3), geo.dbu(x2), geo.dbu(y2))
    cut(cell, "Metal1", corner)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "not under the Metal1 loop"), result.messages
    assert len(result.messages) == 1


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def test_device_outside_the_hole_fails(tmp_path):
    layout, cell, ring = ring_cell()
    device(cell, ring.width + ring.ring + 1.5, ring.height / 2)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "p+ tap forms no closed loop round 1 gate of 2"), result.messages


def test_only_device_outside_fails(tmp_path):
    layout, cell, ring = ring_cell(centre=False)
    device(cell, ring.width / 2, -ring.ring - 1.5)
    assert failed_with(check(write(layout, tmp_path)), "p+ tap")


def test_no_device_fails(tmp_path):
    layout, _, _ = ring_cell(centre=False)
    assert failed_with(check(write(layout, tmp_path)), "nothing to guard")


def test_two_devices_inside_pass(tmp_path):
    layout, cell, ring = ring_cell(guardring.Ring(8.0, 3.0))
    device(cell, 1.5, 1.5)
    device(cell, 6.5, 1.5)
    assert check(write(layout, tmp_path)).passed


# ----------------------------------------------------------------------
# Pmos in an n-well
# ----------------------------------------------------------------------

def test_ringed_nmos_beside_a_pmos_well_passes(tmp_path):
    layout, _ = guardring_cells.pairs(1, pmos=True)
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages
    assert result.messages[0].startswith("ring on vss round 10 gates,")
    assert result.messages[1] == "2 gates inside NWell taken as pmos, not judged"


@pytest.mark.parametrize("name, word", [
    ("Activ", "p+ tap forms no closed loop round 10 gates of 10,"),
    ("pSD", "p+ tap forms no closed loop round 10 gates of 10,"),
    ("Metal1", "Metal1 forms no closed loop round the 10 gates"),
])
def test_opened_nmos_ring_beside_a_pmos_well_fails(tmp_path, name, word):
    layout, _ = guardring_cells.pairs(1, opened=name, pmos=True)
    result = check(write(layout, tmp_path))
    assert failed_with(result, word), result.messages
    assert len(result.messages) == 1


def test_pmos_well_alone_has_nothing_to_guard(tmp_path):
    layout, _ = guardring_cells.well_alone()
    result = check(write(layout, tmp_path))
    assert failed_with(result, "nothing to guard"), result.messages
    assert result.messages == [
        "no gate (GatPoly over Activ) outside NWell, 2 pmos gates only, nothing to guard"]


@pytest.mark.parametrize("count", [1, 2])
def test_pmos_well_and_ringed_nmos_inside_an_outer_ring_pass(tmp_path, count):
    layout, _ = guardring_cells.pairs(count, pmos=True, outer=True)
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages
    assert len(result.messages) == count + 1


@pytest.mark.parametrize("name, word", [
    ("Activ", "p+ tap inside the hole of the loop round 10 gates,"),
    ("pSD", "p+ tap inside the hole of the loop round 10 gates,"),
    ("Metal1", "Metal1 forms no closed loop round the 10 gates"),
])
def test_opened_nmos_ring_beside_a_pmos_well_inside_an_outer_ring_fails(tmp_path, name, word):
    layout, _ = guardring_cells.pairs(1, opened=name, pmos=True, outer=True)
    result = check(write(layout, tmp_path))
    assert failed_with(result, word), result.messages
    assert len(result.messages) == 1


@pytest.mark.parametrize("beside", [True, False])
def test_nmos_gate_under_nwell_in_a_ring_is_left_unjudged(tmp_path, beside):
    # An nmos in an n-well is no legal device, so every gate in NWell is taken as pmos.
    layout, cell, ring = ring_cell(guardring.Ring(8.0, 3.0), centre=False)
    if beside:
        device(cell, 2.0, 1.5)
    device(cell, 6.0, 1.5)
    geo.box(cell, "NWell", 5.0, 0.5, 7.0, 2.5)
    result = check(write(layout, tmp_path))
    if beside:
        assert result.passed, result.messages
        assert result.messages[0].startswith("ring on vss round 1 gate,")
        assert result.messages[1] == "1 gate inside NWell taken as pmos, not judged"
    else:
        assert failed_with(result, "1 pmos gate only, nothing to guard"), result.messages


def test_gate_across_the_well_edge_is_judged(tmp_path):
    layout, cell, ring = ring_cell()
    device(cell, ring.width + ring.ring + 1.5, ring.height / 2)
    geo.box(cell, "NWell", ring.width + ring.ring + 1.5, 0.0, ring.width + 3.0, ring.height)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "p+ tap forms no closed loop round 1 gate of 2"), result.messages


def test_nwell_over_a_side_opens_the_tap_loop(tmp_path):
    layout, cell, ring = ring_cell()
    geo.box(cell, "NWell", ring.width - 0.1, -1.0, ring.width + ring.ring + 1.0, ring.height + 1.0)
    result = check(write(layout, tmp_path))
    assert failed_with(result, "p+ tap forms no closed loop round 1 gate of 1"), result.messages


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every test cell, written by the build into a folder of its own."""
    folder = tmp_path_factory.mktemp("build")
    assert build.main(["--gds", str(folder / "gds"), "--spice", str(folder / "cells")]) == 0
    return folder / "gds"


@pytest.mark.parametrize("mirror", PMOS_MIRRORS, ids=lambda mirror: mirror.name)
def test_built_pmos_mirror_has_nothing_to_guard(built, mirror):
    result = check(built / f"{mirror.name}.gds")
    assert failed_with(result, "pmos gates only, nothing to guard"), result.messages
    assert len(result.messages) == 1


@pytest.mark.parametrize("outer", [False, True])
def test_pmos_mirror_beside_a_ringed_nmos_mirror_passes(tmp_path, outer):
    layout, _ = guardring_cells.mirrors(outer=outer)
    result = check(write(layout, tmp_path))
    assert result.passed, result.messages
    assert result.messages[0].startswith("ring on vss round 18 gates,")
    assert result.messages[1] == "18 gates inside NWell taken as pmos, not judged"


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    return path


def truncated(tmp_path):
    layout, _, _ = ring_cell()
    whole = write(layout, tmp_path, "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def no_metal(tmp_path):
    layout, cell, _ = ring_cell()
    layout.clear_layer(layer(cell, "Metal1"))
    return write(layout, tmp_path, "no_metal.gds")


def empty_layout(tmp_path):
    return write(geo.new_layout(), tmp_path, "empty.gds")


def two_tops(tmp_path):
    layout, _, _ = ring_cell()
    layout.create_cell("other")
    return write(layout, tmp_path, "two_tops.gds")


BAD_INPUTS = {
    "missing": lambda tmp_path: tmp_path / "missing.gds",
    "garbled": garbled,
    "truncated": truncated,
    "no_metal": no_metal,
    "empty": empty_layout,
    "two_tops": two_tops,
}


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input_raises(tmp_path, kind):
    with pytest.raises(GuardRingInputError):
        check(BAD_INPUTS[kind](tmp_path))


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input_exits_2(tmp_path, capsys, kind):
    code = main([str(BAD_INPUTS[kind](tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert code == 2
    assert lines[-1].startswith("guardring: FAIL")


def test_unknown_cell_raises(tmp_path):
    layout, _, _ = ring_cell()
    with pytest.raises(GuardRingInputError):
        check(write(layout, tmp_path), cell="absent")


def test_cell_option_picks_one_top(tmp_path, capsys):
    path = two_tops(tmp_path)
    assert main([str(path), "--cell", "guarded"]) == 0
    assert main([str(path), "--cell", "other"]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("guardring: FAIL")


@pytest.mark.parametrize("reach", [0.0, -1.0, float("nan")])
def test_reach_must_be_positive(tmp_path, reach):
    layout, _, _ = ring_cell()
    with pytest.raises(GuardRingInputError):
        check(write(layout, tmp_path), reach=reach)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_cli_pass(tmp_path, capsys):
    layout, _, _ = ring_cell()
    code = main([str(write(layout, tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[-1].startswith("guardring: PASS")


def test_cli_fail(tmp_path, capsys):
    layout, _, _ = ring_cell(label=False)
    code = main([str(write(layout, tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL")
    assert any("no ground pin of the top cell" in line for line in lines[:-1])


@pytest.mark.parametrize("order", [0, 1])
def test_cli_one_failing_file_of_two_fails(tmp_path, capsys, order):
    good, _, _ = ring_cell()
    bad, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="dp"))
    paths = [str(write(good, tmp_path, "good.gds")), str(write(bad, tmp_path, "bad.gds"))]
    if order:
        paths.reverse()
    code = main(paths)
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("guardring: FAIL")


def test_cli_ground_option(tmp_path, capsys):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="dp"))
    path = str(write(layout, tmp_path))
    assert main([path, "--ground", "vss,dp"]) == 0
    assert main([path, "--ground", "vss,vdd"]) == 1


def test_cli_supply_option_is_refused(tmp_path, capsys):
    layout, _, _ = ring_cell(guardring.Ring(5.0, 3.0, net="dp"))
    assert main([str(write(layout, tmp_path)), "--supply", "vss,dp"]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("guardring: FAIL input")


def test_cli_empty_ground_list_exits_2(tmp_path, capsys):
    layout, _, _ = ring_cell()
    assert main([str(write(layout, tmp_path)), "--ground", ","]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("guardring: FAIL input")


def test_cli_without_files_exits_2(capsys):
    assert main([]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("guardring: FAIL input")


def test_module_entry(tmp_path):
    layout, _, _ = ring_cell()
    path = write(layout, tmp_path)
    run = subprocess.run([sys.executable, "-m", "farpaircells.checks.guardring", str(path)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1].startswith("guardring: PASS")
