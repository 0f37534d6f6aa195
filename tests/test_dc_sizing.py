# ----------------------------------------------------------------------
# test_dc_sizing.py   Pair and resistor array sizing for DC current
# ----------------------------------------------------------------------

import pytest

from farpaircells import geometry as geo
from farpaircells.blocks import currents, lna, ratings
from farpaircells.cells import diffpair, fingers, rppdarray
from farpaircells.cells.diffpair import DiffPair
from farpaircells.cells.rppdarray import RppdArray
from farpaircells.kit import RuleError


def stage1(current):
    return DiffPair(w=112, nf=56, rows=2, current=current)


# ----------------------------------------------------------------------
# Pair straps
# ----------------------------------------------------------------------

def test_the_drain_strap_widens_past_a_width_step():
    below, above = 1.5, 1.501
    assert ratings.least_width("Metal3", below) < ratings.least_width("Metal3", above)
    narrow = diffpair.strap_widths(stage1(below))["dp"]
    wide = diffpair.strap_widths(stage1(above))["dp"]
    assert narrow == pytest.approx(ratings.least_width("Metal3", below))
    assert wide > narrow


@pytest.mark.parametrize("current", [0.3, 0.61, 1.0, 1.5, 2.316, 3.0])
def test_tail_strap_is_never_narrower_than_a_drain(current):
    widths = diffpair.strap_widths(stage1(current))
    assert widths["tail"] >= widths["dp"]
    assert widths["gp"] == widths["gn"] == 0.30


# ----------------------------------------------------------------------
# Pair buses
# ----------------------------------------------------------------------

@pytest.mark.parametrize("current", [1.0, 1.5, 2.0, 2.316])
def test_every_bus_holds_the_larger_side_at_its_strap(current):
    pair = stage1(current)
    pair.check()
    pitch = diffpair.gate_pitch(pair)
    gates = 4 * pair.units + 2
    positions = diffpair.strap_positions(pair, gates / 2 * pitch)
    widths = diffpair.strap_widths(pair)
    strips = diffpair.strip_currents(pair)
    buses = diffpair.bus_widths(pair)
    for net in diffpair.BUS_NETS:
        centre = positions[net] + widths[net] / 2
        # A strip right under the strap centre is counted on both sides.
        for row in range(pair.rows):
            mine = [index for index in range(gates + 1)
                    if diffpair.strip_net(pair, row, index) == net]
            left = sum(strips[index] for index in mine if index * pitch <= centre + 1e-9)
            right = sum(strips[index] for index in mine if index * pitch >= centre - 1e-9)
            assert max(left, right) <= ratings.track_rating("Metal2", buses[net]), (net, row)


def test_buses_that_do_not_fit_the_finger_fail():
    with pytest.raises(RuleError, match="do not fit a 2 um finger"):
        stage1(3.0).check()


def test_a_single_row_with_a_current_fails():
    with pytest.raises(RuleError, match="single row"):
        DiffPair(w=112, nf=56, rows=1, current=1.0).check()


def test_no_current_draws_the_straps_and_buses_of_the_test_cells():
    # the test cells' geometry: five 0.3 um straps at a 0.7 um pitch round
    # the row's middle, and three 0.2 um buses 0.41 um apart, centred
    pair = DiffPair(w=60, nf=24, rows=4)
    layout = geo.new_layout()
    cell = diffpair.draw(layout, pair)
    straps = sorted((box.left, box.width()) for box in
                    (shape.dbox for shape in cell.shapes(geo.layer(layout, "Metal3")).each())
                    if box.height() > pair.finger)
    middle = (straps[0][0] + straps[-1][0] + 0.30) / 2
    assert [left for left, _ in straps] == pytest.approx(
        [geo.snap(middle - 1.55) + 0.7 * k for k in range(5)], abs=1e-6)
    assert all(width == pytest.approx(0.30) for _, width in straps)
    rows = fingers.bus_rows(diffpair.BUS_NETS, pair.finger, diffpair.bus_widths(pair))
    first = geo.snap((pair.finger - (3 * 0.2 + 2 * 0.21)) / 2)
    assert list(rows.values()) == pytest.approx([first, first + 0.41, first + 0.82], abs=1e-6)
    assert diffpair.bus_widths(pair) == {}


# ----------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------

def array(current):
    return RppdArray(w=2, l=6.29, series=1, parallel=2, current=current)


@pytest.mark.parametrize("current", [0.5, 2.4, 3.6])
def test_array_track_for_its_current(current):
    assert array(current).track == max(1.0, ratings.least_width("Metal2", current))
    array(current).check()


def test_a_string_over_the_rppd_rating_fails():
    with pytest.raises(ratings.RatingError, match="over its rating of 2.4 mA"):
        array(2 * (1.2 * 2 + 0.01)).check()


def test_head_contacts_by_hand():
    assert rppdarray.head_contacts(2.0) == int((2.0 - 0.14 + 0.18) / 0.34 + 1e-9) == 6
    with pytest.raises(ratings.RatingError, match="head"):
        array(2 * (6 * 0.3 + 0.01)).check()


# ----------------------------------------------------------------------
# Current table
# ----------------------------------------------------------------------

def test_a_missing_current_table_fails(tmp_path):
    with pytest.raises(currents.CurrentError, match="is missing"):
        lna.branch_currents(tmp_path / "currents.toml")
