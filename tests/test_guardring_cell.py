# ----------------------------------------------------------------------
# test_guardring_cell.py   Ring generator parameters and test cells
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from farpaircells import geometry as geo
from farpaircells.cells import guardring
from farpaircells.cells.guardring import Ring, RingCell
from farpaircells.kit import RULES, RuleError

BAD = [
    (dict(width=-3.0, height=3.0), "positive"),
    (dict(width=3.0, height=0.0), "positive"),
    (dict(width=3.0, height=3.0, ring=0.295), "Cnt.a"),
    (dict(width=3.0, height=3.0, pitch=0.335), "Cnt.b"),
    (dict(width=3.0021, height=3.0), "grid"),
    (dict(width=3.0, height=3.0, tap="x"), "neither p nor n"),
]


@pytest.mark.parametrize("values,words", BAD, ids=[words for _, words in BAD])
def test_bad_parameters_raise_and_write_nothing(values, words, tmp_path):
    test = RingCell(Ring(**values))
    with pytest.raises(RuleError, match=words):
        guardring.write(test, tmp_path / "gds", tmp_path / "cells")
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "cells").exists()


def test_least_ring_and_pitch_pass():
    Ring(3.0, 3.0, ring=RULES["Cnt.a"] + 2 * RULES["Cnt.c"],
         pitch=RULES["Cnt.a"] + RULES["Cnt.b"]).check()


@pytest.mark.parametrize("length", [0.5, 1.0, 3.3, 20.0])
def test_contacts_keep_their_space(length):
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    centres = guardring.contact_centres(0.0, length, pitch)
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    assert all(gap >= pitch - 1e-9 for gap in gaps)
    assert centres[0] >= RULES["Cnt.a"] / 2 - 1e-9
    assert centres[-1] <= length - RULES["Cnt.a"] / 2 + 1e-9


def test_three_sizes():
    assert len(guardring.SIZES) >= 3
    assert len({test.name for test in guardring.SIZES}) == len(guardring.SIZES)


@pytest.mark.parametrize("tap", ["p", "n"])
def test_tap_implant_and_well(tap):
    """A p tap under pSD, open over the hole; an n tap in one NWell over all."""
    layout = geo.new_layout()
    cell = layout.create_cell("ring")
    ring = Ring(4.0, 3.0, ring=0.36, net="vdd" if tap == "n" else "vss", tap=tap)
    guardring.draw(cell, ring)

    def region(name):
        return db.Region(cell.shapes(geo.layer(layout, name))).merged()

    activ, psd, well = region("Activ"), region("pSD"), region("NWell")
    if tap == "p":
        assert well.is_empty()
        assert (activ - psd).is_empty()
        centre = db.Region(db.Box(1900, 1400, 2100, 1600))
        assert (centre & psd).is_empty()
    else:
        assert psd.is_empty()
        assert well.count() == 1
        enclosure = RULES["NW.e"]
        assert (activ.sized(int(round(enclosure / layout.dbu))) - well).is_empty()
        assert not (activ.sized(int(round((enclosure + 0.005) / layout.dbu))) - well).is_empty()
