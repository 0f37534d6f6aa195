# ----------------------------------------------------------------------
# test_diffpair_wiring.py   Extracted pair wiring against hand figures
# ----------------------------------------------------------------------

import numpy
import pytest

from cases import extraction
from farpaircells import kit
from farpaircells.benches import balance
from farpaircells.cells import diffpair
from farpaircells.cells.diffpair import DiffPair

STAGE1 = DiffPair(w=60.0, nf=24, rows=4)

# Typical variant of the kit's Magic extraction rules, ohm per square and per cut
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088}
CONTACT = 17.0
VIA = 9.0


@pytest.fixture(scope="module")
def extracted():
    """The stage-1 pair as signoff extracts it, with wire resistance."""
    return extraction.extract(diffpair, STAGE1)


def test_kit_values():
    rules = (kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    typical = rules.split("variants (hrhc)")[0]
    for line in ("resist (allm1)/metal1           110", "resist (allm2)/metal2            88",
                 "resist (allm3)/metal3            88", "contact alldiffcont   17000",
                 "contact via1           9000", "contact via2           9000"):
        assert line in typical


# ----------------------------------------------------------------------
# Tail resistance
# ----------------------------------------------------------------------

def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def ladder(feed, step, leg, count):
    """Resistance into a line of count equal legs, fed step before the first."""
    value = leg
    for _ in range(count - 1):
        value = parallel(leg, step + value)
    return feed + value


def hand_tail_resistance(pair):
    """Tail pin to the joined source fingers, from sheet and cut resistances.

    Each source strip has its contacts in parallel, half its Metal1 strip
    on either side of the Via1 at the tail bus, and one Via1. The Metal2 bus
    of each row is fed by one Via2 at the middle tail strip, with the other
    tail strips two finger pitches apart on either side. The Metal3 strap
    feeds the rows at the row pitch from the pin at its top.
    """
    finger = pair.finger
    contacts = 7
    strip = SHEET["Metal1"] / 0.16 * (finger / 2) / 3 / 2
    leg = VIA + CONTACT / contacts + strip

    sources = 2 * pair.units + 1
    side = (sources - 1) // 2
    step = SHEET["Metal2"] / diffpair.BUS_WIDTH * 2 * diffpair.gate_pitch(pair)
    row = VIA + parallel(leg, ladder(step, step, leg, side), ladder(step, step, leg, side))

    row_pitch = finger + 2 * diffpair.GATE_BUS[1] + kit.RULES["Gat.b"] + 0.10
    strap = SHEET["Metal3"] / diffpair.STRAP_WIDTH
    span = 3 * diffpair.BUS_WIDTH + 2 * kit.RULES["Mn.b"]
    via_y = (finger - span) / 2 + diffpair.BUS_WIDTH + kit.RULES["Mn.b"] + diffpair.BUS_WIDTH / 2
    ceiling = (pair.rows - 1) * row_pitch + finger + diffpair.GATE_BUS[1] + 0.05
    pin_y = ceiling - 0.15
    top_row = (pair.rows - 1) * row_pitch + via_y
    return ladder(strap * (pin_y - top_row), strap * row_pitch, row, pair.rows)


def extracted_tail_resistance(text, cell):
    """Tail pin to every source terminal of the active devices, all joined."""
    resistors, terminals = [], set()
    inside = False
    for _, line in balance.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("r"):
            if balance.net(words[1]) == "tail" and balance.net(words[2]) == "tail":
                resistors.append((words[1], words[2], balance.value(words[3])))
        elif inside and keyword.startswith("x") and words[5] == "sg13_lv_nmos":
            drain, gate, source = words[1:4]
            if balance.net(gate) in ("gp", "gn"):
                terminals.update(node for node in (drain, source) if balance.net(node) == "tail")
    assert resistors and terminals

    nodes = sorted({node for first, second, _ in resistors for node in (first, second)}
                   - terminals)
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohm in resistors:
        ends = [index.get(first), index.get(second)]
        for end in ends:
            if end is not None:
                conductance[end, end] += 1 / ohm
        if None not in ends:
            conductance[ends[0], ends[1]] -= 1 / ohm
            conductance[ends[1], ends[0]] -= 1 / ohm
    current = numpy.zeros(len(nodes))
    current[index["tail"]] = 1.0
    return numpy.linalg.solve(conductance, current)[index["tail"]], len(terminals)


def test_ladder_by_hand():
    assert ladder(0.0, 0.0, 10.0, 4) == pytest.approx(2.5)
    assert ladder(1.0, 1e9, 10.0, 4) == pytest.approx(11.0, rel=1e-6)


def test_tail_resistance_against_the_hand_calculation(extracted):
    ohm, sources = extracted_tail_resistance(extracted, STAGE1.name)
    hand = hand_tail_resistance(STAGE1)
    assert sources == STAGE1.rows * (2 * STAGE1.units + 1)
    assert hand == pytest.approx(4.04, abs=0.01)
    assert ohm == pytest.approx(hand, rel=0.30)


# ----------------------------------------------------------------------
# Coupling balance
# ----------------------------------------------------------------------

def test_balance_against_the_datasheet(extracted):
    """The stage-1 row of the datasheet's extracted wiring table."""
    figures = balance.figures(extracted, STAGE1.name)
    table = {"c_dp_gp_ff": 2.834, "c_dn_gn_ff": 2.838, "c_dp_gn_ff": 0.984, "c_dn_gp_ff": 0.988}
    for name, value in table.items():
        assert figures[name] == pytest.approx(value, abs=0.0015), name
    assert figures["own_pct"] == pytest.approx(100 * 0.004 / 2.836, abs=0.06)
