# ----------------------------------------------------------------------
# cascmirror.py   Low-voltage cascode current mirror generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import geometry as geo
from .. import kit
from ..kit import RULES, RuleError
from . import fingers, guardring
from .fingers import BUS_WIDTH, GATE_BUS, STRAP_SPACE, STRAP_WIDTH

# Metal2 buses over each row, bottom to top; "rail" is vss or vdd
BUSES = ["x1", "iref", "rail", "iout", "x2"]
BUS_MARGIN = 0.10                   # outer bus to the Activ edge
VIA_PAD = 0.29                      # half width of a gate bus via landing
RAIL_INSET = 0.05                   # rail plate off the Activ edge, for M1.e to the gate buses

# Device models: PCell, rail net, guard ring tap
MODELS = {
    "sg13_lv_nmos": ("nmos", "vss", "p"),
    "sg13_lv_pmos": ("pmos", "vdd", "n"),
}


@dataclass(frozen=True)
class CascMirror:
    finger: float                   # finger width, um
    l: float = 0.5
    ratio: int = 1                  # output units for each reference unit
    units: int = 1                  # reference units
    rows: int = 1
    model: str = "sg13_lv_nmos"

    @property
    def rail(self):
        return MODELS[self.model][1]

    @property
    def ports(self):
        return ["iref", "iout", "vcas", self.rail]

    @property
    def outputs(self):
        return self.ratio * self.units

    @property
    def unit_w(self):
        """Width of the mirror device, and of the cascode, in one unit."""
        return geo.snap(2 * self.finger)

    def per_row(self):
        """Reference and output units in every row."""
        return self.units // self.rows, self.outputs // self.rows

    def check(self):
        for name, value in (("ratio", self.ratio), ("unit count", self.units),
                            ("row count", self.rows)):
            if not isinstance(value, int) or value < 1:
                raise RuleError(f"cascmirror: {name} {value} must be a positive integer")
        if self.model not in MODELS:
            raise RuleError(f"cascmirror: model '{self.model}' is not drawn "
                            f"(known: {', '.join(MODELS)})")
        if self.l < kit.MIN_L - 1e-9:
            raise RuleError(f"cascmirror: length {self.l} um is under Gat.a1 ({kit.MIN_L} um)")
        if abs(geo.snap(self.l) - self.l) > 1e-9:
            raise RuleError(f"cascmirror: length {self.l} um is off the {kit.GRID} um grid")
        if abs(round(self.finger / kit.FINGER_GRID) * kit.FINGER_GRID - self.finger) > 1e-9:
            raise RuleError(f"cascmirror: finger width {self.finger} um is off the "
                            f"{kit.FINGER_GRID} um finger grid (the kit's PCell draws no "
                            f"contacts on such fingers)")
        if self.finger < least_finger() - 1e-9:
            raise RuleError(f"cascmirror: finger width {self.finger} um leaves no room for "
                            f"five Metal2 buses over the row (Mn.a, Mn.b: "
                            f"{least_finger():.2f} um)")
        if self.units % self.rows:
            raise RuleError(f"cascmirror: {self.units} reference units cannot share "
                            f"{self.rows} rows equally")
        reference, output = self.per_row()
        if reference % 2 and output % 2:
            raise RuleError(f"cascmirror: {reference} reference and {output} output units "
                            f"in a row cannot be common-centroid (one of the two counts "
                            f"must be even)")

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        flavour = MODELS[self.model][0][0] if self.model in MODELS else "x"
        return (f"cascmirror_{flavour}{self.units}to{self.outputs}"
                f"_w{text(self.finger)}_l{text(self.l)}")


def least_finger():
    """Five Metal2 buses and their spaces over one row."""
    return len(BUSES) * BUS_WIDTH + (len(BUSES) - 1) * RULES["Mn.b"] + 2 * BUS_MARGIN


def straps(mirror):
    """Metal3 straps in order along x; the x straps join the rows."""
    if mirror.rows == 1:
        return ["iref", "rail", "iout", "vcas"]
    return ["iref", "x1", "rail", "x2", "iout", "vcas"]


def pattern(mirror):
    """One row of units, A for reference and B for output, mirror-symmetric."""
    reference, output = mirror.per_row()
    total = reference + output
    centre = ""
    if total % 2:
        centre = "A" if reference % 2 else "B"
    half = total // 2
    spread = reference // 2
    slots = {int((k + 0.5) * half / spread) for k in range(spread)} if spread else set()
    left = "".join("A" if index in slots else "B" for index in range(half))
    return left + centre + left[::-1]


def centroids(mirror):
    """Centroid of each device along the row, in units."""
    row = pattern(mirror)
    result = {}
    for kind in "AB":
        places = [index for index, unit in enumerate(row) if unit == kind]
        result[kind] = sum(places) / len(places)
    return result


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# Each unit is four fingers in one diffusion, rail | g | x | c | d | c | x |
# g | rail: the mirror device's two fingers on the outside, the cascode's
# two round the shared drain. Every strip that two units share is on the
# rail, vss for nmos and vdd for pmos.

def strip_net(row, index, strips):
    """Net of source/drain strip index in a row of units, with a dummy at each end."""
    if index in (0, strips - 1):
        return "rail"
    position = (index - 1) % 4
    unit = row[(index - 1) // 4] if index - 1 < 4 * len(row) else None
    if position == 0:
        return "rail"
    if position == 2:
        return "iref" if unit == "A" else "iout"
    return "x1" if unit == "A" else "x2"


def gate_net(index, gates):
    if index in (0, gates - 1):
        return "dummy"
    return "g" if (index - 1) % 4 in (0, 3) else "vcas"


def draw(layout, mirror):
    mirror.check()
    top = layout.create_cell(mirror.name)
    row = pattern(mirror)
    gates = 4 * len(row) + 2
    mos, poly, strips = fingers.mos_row(layout, MODELS[mirror.model][0], mirror.model,
                                        mirror.finger, mirror.l, gates)
    finger = mirror.finger
    row_pitch = geo.snap(finger + 2 * GATE_BUS[1] + RULES["Gat.b"] + 0.10)

    # buses inside each row, centred
    bus_y = fingers.bus_rows(BUSES, finger)

    # strap positions along x, centred on the row
    nets = straps(mirror)
    pitch = STRAP_WIDTH + STRAP_SPACE
    middle = (poly[1].left + poly[-2].right) / 2
    start = geo.snap(middle - (len(nets) - 1) * pitch / 2 - STRAP_WIDTH / 2)
    strap_x = {net: geo.snap(start + k * pitch) for k, net in enumerate(nets)}

    for r in range(mirror.rows):
        y0 = r * row_pitch
        top.insert(db.DCellInstArray(mos.cell_index(), db.DTrans(0, y0)))

        # gate contacts: mirror gates and dummies below the row, cascodes above
        for index, gate in enumerate(poly):
            fingers.gate_contact(top, gate, y0, finger, gate_net(index, gates) == "vcas")
            if index in (0, gates - 1):
                fingers.dummy_pad(top, gate, y0)
        fingers.gate_buses(top, poly, y0, finger)

        # source, middle and drain buses
        fingers.buses(top, strips, y0, bus_y)
        for index, strip in enumerate(strips):
            fingers.strip_via(top, strip, y0 + bus_y[strip_net(row, index, len(strips))])

        # straps down to the buses
        for net in nets:
            if net in bus_y:
                fingers.strap_via(top, strap_x[net], y0 + bus_y[net])
        for net, y1, y2 in (("iref", y0 - GATE_BUS[1], y0 - GATE_BUS[0]),
                            ("vcas", y0 + finger + GATE_BUS[0], y0 + finger + GATE_BUS[1])):
            x = strap_x[net] + STRAP_WIDTH / 2
            geo.via_stack(top, "Metal1", "Metal3", x - VIA_PAD, y1, x + VIA_PAD, y2)

    # Metal3 straps over every row
    bottom = -GATE_BUS[1] - 0.05
    ceiling = (mirror.rows - 1) * row_pitch + finger + GATE_BUS[1] + 0.05
    for net, x in strap_x.items():
        geo.box(top, "Metal3", x, bottom, x + STRAP_WIDTH, ceiling)
        if net in mirror.ports:
            geo.pin(top, "Metal3", x, ceiling - 0.30, x + STRAP_WIDTH, ceiling, net)

    # guard ring, dummy gate ties and the rail plates at both row ends
    _, rail, tap = MODELS[mirror.model]
    ring, x0, y0 = guardring.surround(top, net=rail, tap=tap)
    left, right = x0 - ring.ring / 2, x0 + ring.width + ring.ring / 2
    for r in range(mirror.rows):
        y = r * row_pitch
        fingers.dummy_ties(top, poly, y, left, right)
        geo.box(top, "Metal1", left, y + RAIL_INSET, strips[0].right, y + finger - RAIL_INSET)
        geo.box(top, "Metal1", strips[-1].left, y + RAIL_INSET, right, y + finger - RAIL_INSET)

    # The rail strap runs on to both long sides of the ring, so the middle
    # of the row, where the reference units stand, has a short path to it.
    x = strap_x["rail"]
    low, high = y0 - ring.ring, y0 + ring.height + ring.ring
    geo.box(top, "Metal3", x, low, x + STRAP_WIDTH, high)
    geo.via_stack(top, "Metal1", "Metal3", x, low, x + STRAP_WIDTH, y0)
    geo.via_stack(top, "Metal1", "Metal3", x, y0 + ring.height, x + STRAP_WIDTH, high)
    return top


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def devices(mirror):
    """The mirror's five device lines, on the port names and x1, x2."""
    mirror.check()
    model, l, rail = mirror.model, mirror.l, mirror.rail

    def line(name, drain, gate, source, fingers):
        w = geo.snap(mirror.finger * fingers)
        return f"{name} {drain} {gate} {source} {rail} {model} w={w:g}u l={l:g}u ng={fingers}"

    return [
        line("XM1", "x1", "iref", rail, 2 * mirror.units),
        line("XC1", "iref", "vcas", "x1", 2 * mirror.units),
        line("XM2", "x2", "iref", rail, 2 * mirror.outputs),
        line("XC2", "iout", "vcas", "x2", 2 * mirror.outputs),
        line("XD", rail, rail, rail, 2 * mirror.rows),
    ]


def subcircuit(mirror):
    rows = " / ".join([pattern(mirror)] * mirror.rows)
    lines = [
        f"* {mirror.name}: written by farpaircells.cells.cascmirror",
        f"* 1:{mirror.ratio}, rows {rows}, a dummy finger at each row end",
        f".subckt {mirror.name} {' '.join(mirror.ports)}",
        *devices(mirror),
        f".ends {mirror.name}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Test sizes
# ----------------------------------------------------------------------

SIZES = [
    CascMirror(finger=2.5, l=1.0, ratio=1, units=2),
    CascMirror(finger=2.5, l=0.5, ratio=4, units=1),
    CascMirror(finger=2.5, l=0.5, ratio=8, units=2, rows=2),
    CascMirror(finger=2.5, l=1.0, ratio=1, units=2, model="sg13_lv_pmos"),
    CascMirror(finger=2.5, l=0.5, ratio=4, units=1, model="sg13_lv_pmos"),
    CascMirror(finger=2.5, l=0.5, ratio=4, units=2, rows=2, model="sg13_lv_pmos"),
]


def write(mirror, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice; nothing is written for bad parameters."""
    layout = geo.new_layout()
    cell = draw(layout, mirror)
    return geo.write_cell(layout, cell, subcircuit(mirror), gds_folder, spice_folder)
