# ----------------------------------------------------------------------
# diffpair.py   Common-centroid NMOS differential pair generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import geometry as geo
from .. import kit
from ..kit import RULES, RuleError
from . import fingers, guardring
from .fingers import BUS_WIDTH, GATE_BUS, GATE_PAD, STRAP_SPACE, STRAP_WIDTH

PORTS = ["dp", "dn", "gp", "gn", "tail", "vss"]

VIA_PAD = 0.29                      # half width of a gate bus via landing


@dataclass(frozen=True)
class DiffPair:
    w: float                        # width of each device, um
    nf: int                         # fingers of each device
    l: float = 0.13
    rows: int = 2
    ring: float = 0.36
    model: str = "sg13_lv_nmos"
    current: float = 0.0            # mA in each device at its highest, for straps, buses and cuts

    @property
    def finger(self):
        return round(self.w / self.nf, 6)

    @property
    def units(self):
        """Two-finger units of each device in one row."""
        return self.nf // (2 * self.rows)

    def check(self):
        if not isinstance(self.nf, int) or self.nf < 1:
            raise RuleError(f"diffpair: finger count {self.nf} must be a positive integer")
        if not isinstance(self.rows, int) or self.rows < 1:
            raise RuleError(f"diffpair: row count {self.rows} must be a positive integer")
        if self.w <= 0:
            raise RuleError(f"diffpair: width {self.w} um must be positive")
        if self.l < kit.MIN_L - 1e-9:
            raise RuleError(f"diffpair: length {self.l} um is under Gat.a1 ({kit.MIN_L} um)")
        if abs(geo.snap(self.l) - self.l) > 1e-9:
            raise RuleError(f"diffpair: length {self.l} um is off the {kit.GRID} um grid")
        finger = self.w / self.nf
        if abs(round(finger / kit.FINGER_GRID) * kit.FINGER_GRID - finger) > 1e-9:
            raise RuleError(f"diffpair: finger width {finger:.4f} um is off the "
                            f"{kit.FINGER_GRID} um finger grid (the kit's PCell draws no "
                            f"contacts on such fingers)")
        if finger < kit.MIN_FINGER_W - 1e-9:
            raise RuleError(f"diffpair: finger width {finger:.3f} um is under Act.a "
                            f"({kit.MIN_FINGER_W} um)")
        if finger < least_finger() - 1e-9:
            raise RuleError(f"diffpair: finger width {finger:.3f} um leaves no room for three "
                            f"Metal2 buses over the row (Mn.a, Mn.b: {least_finger():.2f} um)")
        if self.nf % (2 * self.rows):
            raise RuleError(f"diffpair: {self.nf} fingers cannot be common-centroid in "
                            f"{self.rows} rows (two-finger units, the same count in every row)")
        if not (self.current >= 0 and self.current < float("inf")):
            raise RuleError(f"diffpair: current {self.current} mA is not a current")
        if self.current and self.rows == 1:
            raise RuleError("diffpair: a single row keeps its straps one finger pitch apart, "
                            "so it is not sized for a current")
        if self.current:
            # a strip carries two fingers, and is taken as one contact and one via
            from ..blocks import ratings
            for cut in ("Cont", "Via1"):
                ratings.check_cuts(f"{self.name} strip", cut, 1, 2 * self.current / self.nf)
        if self.rows % 2 and self.units % 2:
            raise RuleError(f"diffpair: {self.nf} fingers in {self.rows} rows cannot be "
                            f"common-centroid (an odd row count needs an even unit count per row)")
        if self.current and fingers.bus_span(BUS_NETS, bus_widths(self)) > self.finger - 0.20 + 1e-9:
            raise RuleError(f"diffpair: buses of {fingers.bus_span(BUS_NETS, bus_widths(self)):.2f} "
                            f"um for {self.current:g} mA do not fit a {self.finger:g} um finger")
        if strap_span(self) > gate_bus_span(self) + 1e-9:
            raise RuleError(f"diffpair: {self.units} unit(s) per row leave a gate bus of "
                            f"{gate_bus_span(self):.2f} um, under the {strap_span(self):.2f} um "
                            f"that the five Metal3 straps need (use fewer rows)")

    @property
    def name(self):
        text = f"{self.w:g}".replace(".", "p")
        return f"diffpair_w{text}_nf{self.nf}"


def least_finger():
    """Three Metal2 buses and their spaces over one row."""
    return 3 * BUS_WIDTH + 2 * RULES["Mn.b"] + 2 * 0.10


def gate_pitch(pair):
    """Finger pitch of the kit's nmos PCell."""
    return pair.l + RULES["Cnt.a"] + 2 * RULES["Cnt.f"]


def gate_bus_span(pair):
    return (4 * pair.units - 1) * gate_pitch(pair) + 2 * GATE_PAD


def strap_pitch(pair):
    """One finger pitch in a single row, so every strap lies over its own strip."""
    return gate_pitch(pair) if pair.rows == 1 else STRAP_WIDTH + STRAP_SPACE


def gate_via_pad(pair):
    return STRAP_WIDTH / 2 if pair.rows == 1 else VIA_PAD


# ----------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------
# The drain straps carry one device's current and the tail strap both,
# gathered from the rows; each row's bus brings its strips' current to the
# strap from either side. The ratings are the process specification's.

STRAP_NETS = ["gp", "dp", "tail", "dn", "gn"]
BUS_NETS = ["dn", "tail", "dp"]


def net_current(pair, net):
    """DC of a strap, mA: the gates carry none."""
    return {"dp": pair.current, "dn": pair.current, "tail": 2 * pair.current}.get(net, 0.0)


def strap_widths(pair):
    """Width of each Metal3 strap: its current and the Via2 cuts of one row."""
    from ..blocks import ratings
    widths = {}
    for net in STRAP_NETS:
        current = net_current(pair, net)
        if not current:
            widths[net] = STRAP_WIDTH
            continue
        cuts = ratings.least_cuts("Via2", current / pair.rows)
        row = cuts * RULES["Vn.a"] + (cuts - 1) * RULES["Vn.b"] + 2 * RULES["Vn.c1"]
        widths[net] = geo.snap(max(STRAP_WIDTH, ratings.least_width("Metal3", current),
                                   row + kit.GRID))
    return widths


def strap_positions(pair, middle):
    """Left edge of each strap, the set centred on middle."""
    widths = strap_widths(pair)
    if pair.rows == 1 or not pair.current:
        pitch = strap_pitch(pair)
        start = geo.snap(middle - 2 * pitch - STRAP_WIDTH / 2)
        return {net: geo.snap(start + k * pitch) for k, net in enumerate(STRAP_NETS)}
    span = sum(widths.values()) + 4 * STRAP_SPACE
    x = geo.snap(middle - span / 2)
    positions = {}
    for net in STRAP_NETS:
        positions[net] = x
        x = geo.snap(x + widths[net] + STRAP_SPACE)
    return positions


def strip_currents(pair):
    """Current of each source and drain strip of one row, mA, by index."""
    gates = 4 * pair.units + 2
    finger = pair.current / pair.nf
    currents = [0.0] * (gates + 1)
    for gate in range(1, gates - 1):
        currents[gate] += finger
        currents[gate + 1] += finger
    return currents


def bus_widths(pair):
    """Width of each Metal2 bus, from the larger side's current at its strap
    over the rows."""
    from ..blocks import ratings
    if not pair.current:
        return {}
    gates = 4 * pair.units + 2
    middle = gates / 2
    positions = strap_positions(pair, middle * gate_pitch(pair))
    widths = strap_widths(pair)
    currents = strip_currents(pair)
    found = {}
    for net in BUS_NETS:
        centre = (positions[net] + widths[net] / 2) / gate_pitch(pair)
        largest = 0.0
        for row in range(pair.rows):
            sides = [0.0, 0.0]
            for index in range(gates + 1):
                if strip_net(pair, row, index) == net:
                    sides[index > centre] += currents[index]
            largest = max(largest, *sides)
        found[net] = geo.snap(max(BUS_WIDTH, ratings.least_width("Metal2", largest)))
    return found


def strip_net(pair, row, index):
    gates = 4 * pair.units + 2
    if index % 2 or index in (0, gates):
        return "tail"
    return "dp" if device(pair, row, index // 2 - 1) == "p" else "dn"


def strap_span(pair):
    """Five straps and the via landing that overhangs the outer ones."""
    if pair.rows == 1 or not pair.current:
        return 4 * strap_pitch(pair) + STRAP_WIDTH + 2 * (gate_via_pad(pair) - STRAP_WIDTH / 2)
    return sum(strap_widths(pair).values()) + 4 * STRAP_SPACE + 2 * (VIA_PAD - STRAP_WIDTH / 2)


def device(pair, row, unit):
    """'p' or 'n' for a unit; 180-degree symmetric for even rows, mirror for odd."""
    if pair.rows % 2 == 0:
        return "p" if (unit + row) % 2 == 0 else "n"
    return "p" if ((unit + 1) // 2) % 2 == 0 else "n"


def pattern(pair):
    return ["".join("A" if device(pair, r, u) == "p" else "B" for u in range(2 * pair.units))
            for r in range(pair.rows)]


def centroids(pair):
    """Centroid of each device in unit and row coordinates."""
    sums = {"p": [0.0, 0.0, 0], "n": [0.0, 0.0, 0]}
    for r in range(pair.rows):
        for u in range(2 * pair.units):
            entry = sums[device(pair, r, u)]
            entry[0] += u
            entry[1] += r
            entry[2] += 1
    return {k: (v[0] / v[2], v[1] / v[2]) for k, v in sums.items()}


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def draw(layout, pair):
    pair.check()
    top = layout.create_cell(pair.name)
    gates = 4 * pair.units + 2
    mos, poly, strips = fingers.mos_row(layout, "nmos", pair.model, pair.finger, pair.l, gates)
    finger = pair.finger
    row_pitch = geo.snap(finger + 2 * GATE_BUS[1] + RULES["Gat.b"] + 0.10)

    # buses inside each row, centred
    bus_w = bus_widths(pair)
    bus_y = fingers.bus_rows(BUS_NETS, finger, bus_w)

    # strap positions along x
    # A single row has no second row with the devices exchanged, so a gate
    # strap over a drain strip would couple one gate to one drain only. There
    # the straps sit one finger pitch apart round the middle tail strip, which
    # puts both gate straps over tail strips.
    middle = (poly[1].left + poly[-2].right) / 2
    strap_x = strap_positions(pair, middle)
    strap_w = strap_widths(pair)

    for r in range(pair.rows):
        y0 = r * row_pitch
        top.insert(db.DCellInstArray(mos.cell_index(), db.DTrans(0, y0)))

        # gate contacts: p below the row, n above, dummies below
        for index, gate in enumerate(poly):
            if index in (0, gates - 1):
                fingers.gate_contact(top, gate, y0, finger, above=False)
                fingers.dummy_pad(top, gate, y0)
            else:
                above = device(pair, r, (index - 1) // 2) == "n"
                fingers.gate_contact(top, gate, y0, finger, above)
        fingers.gate_buses(top, poly, y0, finger)

        # source and drain buses
        fingers.buses(top, strips, y0, bus_y, bus_w)
        for index, strip in enumerate(strips):
            if index % 2 or index in (0, gates):
                net = "tail"
            else:
                net = "dp" if device(pair, r, index // 2 - 1) == "p" else "dn"
            fingers.strip_via(top, strip, y0 + bus_y[net])

        # straps down to the buses
        for net in ("tail", "dp", "dn"):
            cuts = fingers.strap_via(top, strap_x[net], y0 + bus_y[net], strap_w[net],
                                     bus_w.get(net, BUS_WIDTH))
            if pair.current:
                from ..blocks import ratings
                ratings.check_cuts(f"{pair.name} {net} strap", "Via2", cuts,
                                   net_current(pair, net) / pair.rows)
        # The narrow landing of a single row is made tall enough for M1.d
        # here, because the stack would grow it towards the strip ends.
        pad = gate_via_pad(pair)
        height = max(GATE_BUS[1] - GATE_BUS[0], kit.metal_area("Metal1") / (2 * pad))
        for net, y1, y2 in (("gp", y0 - GATE_BUS[0] - height, y0 - GATE_BUS[0]),
                            ("gn", y0 + finger + GATE_BUS[0], y0 + finger + GATE_BUS[0] + height)):
            x = strap_x[net] + STRAP_WIDTH / 2
            geo.via_stack(top, "Metal1", "Metal3", x - pad, y1, x + pad, y2)

    # Metal3 straps over every row
    bottom = -GATE_BUS[1] - 0.05
    ceiling = (pair.rows - 1) * row_pitch + finger + GATE_BUS[1] + 0.05
    for net, x in strap_x.items():
        geo.box(top, "Metal3", x, bottom, x + strap_w[net], ceiling)
        geo.pin(top, "Metal3", x, ceiling - 0.30, x + strap_w[net], ceiling, net)

    # guard ring and dummy gate ties
    ring, x0, y0 = guardring.surround(top, ring=pair.ring)
    for r in range(pair.rows):
        fingers.dummy_ties(top, poly, r * row_pitch, x0 - ring.ring / 2,
                           x0 + ring.width + ring.ring / 2)
    return top


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def devices(pair):
    """The pair's three device lines, on the port names."""
    pair.check()
    w = geo.snap(pair.finger * pair.nf)
    dummies = 2 * pair.rows
    wd = geo.snap(pair.finger * dummies)
    return [
        f"XMP dp gp tail vss {pair.model} w={w:g}u l={pair.l:g}u ng={pair.nf}",
        f"XMN dn gn tail vss {pair.model} w={w:g}u l={pair.l:g}u ng={pair.nf}",
        f"XMD tail vss tail vss {pair.model} w={wd:g}u l={pair.l:g}u ng={dummies}",
    ]


def subcircuit(pair):
    lines = [
        f"* {pair.name}: written by farpaircells.cells.diffpair",
        f"* rows {' / '.join(pattern(pair))}, a dummy finger at each row end",
        f".subckt {pair.name} {' '.join(PORTS)}",
        *devices(pair),
        f".ends {pair.name}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Test sizes
# ----------------------------------------------------------------------

SIZES = [
    DiffPair(w=8.0, nf=4, rows=1),
    DiffPair(w=16.0, nf=8, rows=2),
    DiffPair(w=60.0, nf=24, rows=4),
    DiffPair(w=80.0, nf=32, rows=4),
]


def write(pair, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice; nothing is written for bad parameters."""
    layout = geo.new_layout()
    cell = draw(layout, pair)
    return geo.write_cell(layout, cell, subcircuit(pair), gds_folder, spice_folder)
