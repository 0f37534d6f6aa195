# ----------------------------------------------------------------------
# test_rppdarray.py   Resistor array parameters, wiring and netlist
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from farpaircells import geometry as geo
from farpaircells.cells import rppdarray
from farpaircells.cells.rppdarray import RppdArray
from farpaircells.kit import RULES, RuleError

ROOT = Path(__file__).resolve().parents[1]

# A series and parallel mix beside the test sizes
MIXED = RppdArray(w=1.0, l=2.0, series=3, parallel=2)
SINGLE = RppdArray(w=0.5, l=0.5, series=2, parallel=3, resistors=1)
ARRAYS = rppdarray.SIZES + [MIXED, SINGLE]


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

BAD = [
    (dict(w=0.495, l=5.0), "Rppd.a"),
    (dict(w=1.0, l=0.495), "Rppd.e"),
    (dict(w=1.0025, l=5.0), "grid"),
    (dict(w=1.0, l=5.0025), "grid"),
    (dict(w=1.0, l=5.0, series=0), "series count"),
    (dict(w=1.0, l=5.0, series=2.0), "series count"),
    (dict(w=1.0, l=5.0, parallel=0), "parallel count"),
    (dict(w=1.0, l=5.0, parallel=1.5), "parallel count"),
    (dict(w=1.0, l=5.0, resistors=0), "resistor count"),
    (dict(w=1.0, l=5.0, resistors=3), "resistor count"),
    (dict(w=1.0, l=5.0, resistors="2"), "resistor count"),
    (dict(w=1.0, l=5.0, series=1, parallel=3), "common-centroid"),
    (dict(w=1.0, l=5.0, series=3, parallel=1), "common-centroid"),
]


@pytest.mark.parametrize("values, words", BAD, ids=[words for _, words in BAD])
def test_bad_parameters_raise_and_write_nothing(values, words, tmp_path):
    array = RppdArray(**values)
    with pytest.raises(RuleError, match=words.replace(".", r"\.")):
        array.check()
    with pytest.raises(RuleError, match=words.replace(".", r"\.")):
        rppdarray.write(array, tmp_path / "gds", tmp_path / "cells")
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "cells").exists()


@pytest.mark.parametrize("array", [
    RppdArray(w=0.5, l=0.5, parallel=2),
    RppdArray(w=0.505, l=0.505, series=2, parallel=1),
    RppdArray(w=1.0, l=5.0, series=3, parallel=1, resistors=1),
], ids=["least", "on_grid", "odd_single"])
def test_parameters_at_the_limits_pass(array):
    array.check()


def test_unit_gap_keeps_the_salicide_block_space():
    """Sal.b and Sal.c stand in kit.RULES, which test_kit holds to the deck."""
    assert RppdArray(w=1.0, l=5.0).gap == pytest.approx(RULES["Sal.b"] + 2 * RULES["Sal.c"])
    assert RppdArray(w=1.0, l=5.0).gap == pytest.approx(0.82)


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------
# Kit model (resistors_mod.lib, res_typ): R = rsh l / (w + 0.006 um) + 2 rz,
# rsh = 260 ohm/sq and rz = 35e-6 / w ohm with w in m.

def test_stated_value_is_the_hand_calculation():
    unit = RppdArray(w=1.0, l=5.0, resistors=1)
    assert unit.stated() == pytest.approx(260 * 5 / 1.006 + 2 * 35, abs=1e-9)
    assert unit.stated() == pytest.approx(1362.25, abs=0.005)
    mixed = 260 * 2 / 1.006 + 2 * 35
    assert MIXED.stated() == pytest.approx(mixed * 3 / 2, rel=1e-12)


@pytest.mark.parametrize("w, l", [(1.0, 5.0), (2.0, 4.36), (0.5, 0.5)])
def test_stated_unit_equals_the_pcell_label(w, l):
    layout = geo.new_layout()
    cell = rppdarray._pcell(layout, RppdArray(w=w, l=l))
    texts = [shape.text_string for index in layout.layer_indexes()
             for shape in cell.shapes(index).each() if shape.is_text()]
    printed = next(float(text.split("r=")[1]) for text in texts if text.startswith("rppd r="))
    assert RppdArray(w=w, l=l).unit_resistance() == pytest.approx(printed, abs=0.001)


# ----------------------------------------------------------------------
# Drawn wiring
# ----------------------------------------------------------------------
# The heads' nets are traced through Metal1, Via1 and Metal2 of the drawn
# layout; the resistor bodies are left out, so each unit is an edge between
# the nets of its two heads.

def traced(array):
    layout = geo.new_layout()
    cell = rppdarray.draw(layout, array)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: netlist.make_layer(geo.layer(layout, name), name)
              for name in ("Metal1", "Via1", "Metal2")}
    texts = {name: netlist.make_text_layer(geo.layer(layout, f"{name}.text"), f"{name}_text")
             for name in ("Metal1", "Metal2")}
    for layer in layers.values():
        netlist.connect(layer)
    netlist.connect(layers["Metal1"], layers["Via1"])
    netlist.connect(layers["Via1"], layers["Metal2"])
    for name, text in texts.items():
        netlist.connect(layers[name], text)
    netlist.extract_netlist()

    rppd = rppdarray._pcell(layout, array)
    pads = rppdarray._pads(rppd)
    origins = sorted(instance.dtrans.disp.x for instance in cell.each_inst())
    columns = []
    for x in origins:
        nets = []
        for pad in pads:
            centre = db.DPoint(x + pad.center().x, pad.center().y)
            net = netlist.probe_net(layers["Metal1"], centre)
            assert net is not None, f"no net at {centre}"
            nets.append(net.expanded_name())
        columns.append(tuple(nets))
    return origins, columns


def reached(columns, start, stop):
    """Columns of the resistor from net start to net stop, and the columns at each end."""
    found, frontier, seen = set(), [start], {start}
    while frontier:
        net = frontier.pop()
        for column, pair in enumerate(columns):
            if net in pair and column not in found:
                found.add(column)
                other = pair[1] if pair[0] == net else pair[0]
                if other not in seen and other != stop:
                    seen.add(other)
                    frontier.append(other)
    return found


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_drawn_wiring(array):
    origins, columns = traced(array)
    pitches = {round(b - a, 6) for a, b in zip(origins, origins[1:])}
    assert pitches == {array.pitch}
    assert len(columns) == array.resistors * array.units + 2

    # a dummy at both ends, both heads on the ring
    assert columns[0] == ("vss", "vss") and columns[-1] == ("vss", "vss")
    assert all("vss" not in pair and pair[0] != pair[1] for pair in columns[1:-1])

    # every unit in one resistor, each with its share, a and b on one centroid
    middle = (len(columns) - 1) / 2
    taken = set()
    for letter in "ab"[:array.resistors]:
        first, second = f"{letter}1", f"{letter}2"
        found = reached(columns, first, second)
        assert len(found) == array.units
        assert sum(first in columns[k] for k in found) == array.parallel
        assert sum(second in columns[k] for k in found) == array.parallel
        assert sum(found) / len(found) == pytest.approx(middle)
        assert not found & taken
        taken |= found
    assert len(taken) == len(columns) - 2


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_strings_are_series_chains(array):
    """Each string runs from port 1 through its series units to port 2."""
    _, columns = traced(array)
    for letter in "ab"[:array.resistors]:
        first, second = f"{letter}1", f"{letter}2"
        starts = [k for k, pair in enumerate(columns) if first in pair]
        assert len(starts) == array.parallel
        for here in starts:
            net, steps = first, 0
            while True:
                pair = columns[here]
                net = pair[1] if pair[0] == net else pair[0]
                steps += 1
                if net == second:
                    break
                others = [k for k, pair in enumerate(columns) if net in pair and k != here]
                assert len(others) == 1, f"{net} joins {len(others) + 1} heads"
                here = others[0]
            assert steps == array.series


def test_centroids_and_patterns():
    assert rppdarray.pattern(rppdarray.SIZES[0]) == "DABBAD"
    assert rppdarray.pattern(rppdarray.SIZES[1]) == "DABBAABBAD"
    assert rppdarray.pattern(SINGLE) == "DAAAAAAD"
    for array in rppdarray.SIZES + [MIXED]:
        centres = rppdarray.centroids(array)
        assert centres["A"] == pytest.approx(centres["B"])


@pytest.mark.parametrize("spans", [
    {"x": (0, 3), "y": (1, 2), "z": (4, 7)},
    {"z": (4, 7), "y": (1, 2), "x": (0, 3)},
])
def test_track_rows_in_either_order(spans):
    assert rppdarray.rows(spans) == {"x": 0, "y": 1, "z": 0}


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def lines_of(array):
    text = rppdarray.subcircuit(array)
    return [line for line in text.splitlines() if line.startswith("X")], text


@pytest.mark.parametrize("array", ARRAYS, ids=lambda a: a.name)
def test_every_unit_is_its_own_instance(array):
    devices, text = lines_of(array)
    assert sum(line.startswith("XA") for line in devices) == array.units
    assert sum(line.startswith("XB") for line in devices) == array.units * (array.resistors - 1)
    assert [line.split()[:4] for line in devices if line.startswith("XD")] == [
        ["XD1", "vss", "vss", "vss"], ["XD2", "vss", "vss", "vss"]]
    assert all(f"rppd w={array.w:g}u l={array.l:g}u b=0" in line for line in devices)
    assert " m=" not in text
    assert f".subckt {array.name} {' '.join(array.ports)}" in text
    assert f"{array.stated():.2f} ohm stated" in text


def test_ports():
    assert rppdarray.SIZES[0].ports == ["a1", "a2", "b1", "b2", "vss"]
    assert SINGLE.ports == ["a1", "a2", "vss"]


@pytest.mark.parametrize("array", rppdarray.SIZES, ids=lambda a: a.name)
def test_committed_subcircuit_is_the_generated_one(array):
    assert (ROOT / "cells" / f"{array.name}.spice").read_text() == rppdarray.subcircuit(array)


def test_test_sizes_cover_the_block():
    stated = {array.label: array.stated() for array in rppdarray.SIZES}
    assert stated["r300"] == pytest.approx(300, rel=0.01)
    assert stated["r150"] == pytest.approx(150, rel=0.01)
    assert stated["r5k"] == pytest.approx(5000, rel=0.01)
    # current per um of width under 1 mA/um at 1.2 mA and 1.8 mA
    for label, current in (("r300", 1.2), ("r150", 1.8)):
        array = next(a for a in rppdarray.SIZES if a.label == label)
        assert current / (array.parallel * array.w) < 1.0


def test_write_names_the_files(tmp_path):
    rppdarray.write(rppdarray.SIZES[0], tmp_path / "gds", tmp_path / "cells")
    assert sorted(p.name for p in (tmp_path / "gds").iterdir()) == ["rppdarray_r300.gds"]
    assert sorted(p.name for p in (tmp_path / "cells").iterdir()) == ["rppdarray_r300.spice"]
