# ----------------------------------------------------------------------
# test_cgm_bias_layout.py   Layout generator of the bias reference
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from farpaircells import kit
from farpaircells.blocks import cgm_bias, design
from farpaircells.checks import guardring as check
from farpaircells.kit import RuleError


@pytest.fixture(scope="module")
def reference():
    data = design.load()
    return data[data["form"]]["reference"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory, reference):
    folder = tmp_path_factory.mktemp("gds")
    return cgm_bias.write_layout(folder)


# ----------------------------------------------------------------------
# Pmos array
# ----------------------------------------------------------------------

def test_every_row_is_mirrored_and_holds_its_share(reference):
    array = cgm_bias.pmos_array(reference)
    for row in range(array.rows):
        units = array.pattern(row)
        assert units == units[::-1]
        for index, total in enumerate(array.units):
            assert units.count(index) == total // array.rows


def test_every_device_has_its_centroid_in_the_middle(reference):
    array = cgm_bias.pmos_array(reference)
    for index in range(len(array.names)):
        places = [(row, column) for row in range(array.rows)
                  for column, unit in enumerate(array.pattern(row)) if unit == index]
        mean_row = sum(row for row, _ in places) / len(places)
        mean_column = sum(column for _, column in places) / len(places)
        assert mean_row == pytest.approx((array.rows - 1) / 2)
        assert mean_column == pytest.approx((len(array.pattern(0)) - 1) / 2)


def test_core_branches_take_turns_in_the_rows(reference):
    array = cgm_bias.pmos_array(reference)
    feed = len(array.names) - 1
    for row in range(array.rows):
        first = next(unit for unit in array.half(row) if unit != feed)
        assert first == row % feed
    turned = cgm_bias.PmosArray(array.names, array.drains, array.units, array.finger, array.l,
                                rows=1)
    assert turned.half(4)[:len(turned.half(1))] == turned.half(1)


def test_units_that_rows_cannot_share_are_refused():
    array = cgm_bias.PmosArray(names=("XP1", "XP2", "XP3", "XP4"),
                               drains=("n1", "pg", "vcn", "ibn"),
                               units=(4, 4, 4, 34), finger=10.0, l=1.0, rows=2)
    with pytest.raises(RuleError, match="XP4 has 34 units"):
        array.check()


def test_an_odd_finger_count_is_refused(reference):
    odd = dict(reference, wp=9 * cgm_bias.PMOS_FINGER)
    with pytest.raises(RuleError, match="odd finger count"):
        cgm_bias.pmos_array(odd)


def test_pmos_row_nets(reference):
    array = cgm_bias.pmos_array(reference)
    row = cgm_bias.pmos_rows(array)[0]
    assert row.strips[:2] == ("vdd", "vdd") and row.strips[-2:] == ("vdd", "vdd")
    assert all(net == "vdd" for net in row.strips[1::2])
    assert row.gates[0] == row.gates[-1] == "dummy"
    assert row.gate_net == "pg"
    assert len(row.strips) == len(row.gates) + 1


# ----------------------------------------------------------------------
# Devices and resistors
# ----------------------------------------------------------------------

def test_device_row_alternates_source_and_drain(reference):
    found = cgm_bias.by_name(reference)
    row = cgm_bias.device_row(found["XC2"])
    assert row.strips == ("x2", "pg", "x2", "pg", "x2")
    assert row.gates == ("vcn",) * 4
    assert row.finger == 2.5


def test_a_row_of_two_gate_nets_is_refused():
    row = cgm_bias.Row(cgm_bias.NMOS, 1.0, 0.13, ("a", "b", "a"), ("g", "h"))
    with pytest.raises(RuleError, match="2 nets"):
        row.gate_net


def test_rcas_is_a_string_of_rs_units(reference):
    rs, rcas = cgm_bias.resistor_arrays(reference)
    assert (rs.series, rcas.series) == (1, round(reference["rcas"] / reference["rs"]))
    assert rcas.l == rs.l
    assert rcas.stated() == pytest.approx(reference["rcas"], rel=1e-3)


def test_rcas_off_a_multiple_gets_its_own_length(reference):
    other = dict(reference, rcas=2.4 * reference["rs"])
    rs, rcas = cgm_bias.resistor_arrays(other)
    assert rcas.series == 2 and rcas.l != rs.l
    assert rcas.stated() == pytest.approx(other["rcas"], rel=1e-3)


def test_schematic_holds_the_arrays_and_the_dummies():
    data = design.load()
    text = cgm_bias.subcircuit(data, data["form"])
    rs, rcas = cgm_bias.resistor_arrays(data[data["form"]]["reference"])
    assert text.index(f".subckt {rs.name}") < text.index(".subckt cgm_bias")
    assert f"XRS s2 vss vss {rs.name}" in text
    assert f"XR3 r3 vss vss {rcas.name}" in text
    assert "XPD vdd vdd vdd vdd sg13_lv_pmos w=40u l=1u ng=4" in text


# ----------------------------------------------------------------------
# Strap offsets
# ----------------------------------------------------------------------

def test_offset_clears_every_fixed_strap():
    pitch = cgm_bias.STRAP_WIDTH + cgm_bias.STRAP_SPACE
    dx = cgm_bias.clear_offset([0.0, 0.7], [0.0, 0.7], 0.0)
    assert all(abs(x + dx - other) >= pitch - 1e-9 for x in (0.0, 0.7) for other in (0.0, 0.7))
    assert dx == pytest.approx(1.4)


def test_offset_that_never_clears_is_refused():
    with pytest.raises(RuleError, match="no strap offset"):
        cgm_bias.clear_offset([0.0], [0.0], 0.0, step=0.0, limit=3)


# ----------------------------------------------------------------------
# Drawn block
# ----------------------------------------------------------------------

def test_one_top_cell_with_the_ports_labelled_there(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert [top.name for top in tops] == ["cgm_bias"]
    labels = set()
    for metal in kit.METALS:
        number, datatype = kit.LAYERS[metal + ".text"]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for cell in layout.each_cell():
            texts = [shape.text.string for shape in cell.shapes(index).each()]
            if cell.cell_index() == tops[0].cell_index():
                labels.update(texts)
            else:
                assert texts == [], f"{cell.name} keeps labels {texts}"
    assert labels == set(cgm_bias.PORTS)


def test_drawn_block_passes_the_guard_ring_check(gds):
    result = check.check(gds)
    assert result.passed, result.messages
    assert any("ring on vss round 11 gates" in message for message in result.messages)


def test_a_drawn_ring_cut_fails_the_guard_ring_check(gds, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    nmos = layout.cell(f"{cgm_bias.NAME}_nmos")
    activ = layout.find_layer(*kit.LAYERS["Activ"])
    ring = nmos.dbbox_per_layer(activ)
    gap = db.DBox(ring.left - 0.1, ring.center().y - 0.2, ring.left + 0.5, ring.center().y + 0.2)
    region = db.Region(nmos.shapes(activ)) - db.Region(gap.to_itype(layout.dbu))
    nmos.shapes(activ).clear()
    nmos.shapes(activ).insert(region)
    target = tmp_path / "cut.gds"
    layout.write(str(target))
    result = check.check(target)
    assert not result.passed
