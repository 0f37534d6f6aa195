# ----------------------------------------------------------------------
# rppdarray.py   Matched rppd resistor array in one guarded row
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import geometry as geo
from .. import kit
from ..kit import RULES, RuleError
from . import guardring

LETTERS = "AB"

# Typical values of the kit's rppd subcircuit (cornerRES.lib res_typ)
# The stated value follows the PCell's label. The model card adds its own
# xw of 0.006 um to weff, so ngspice gives rsh l / (w + 0.012 um), which
# is 0.3 % under the stated value at w = 2 um and 0.6 % under at w = 1 um.
SHEET = 260.0               # rsh_rppd, ohm/sq
WIDTH_OFFSET = 0.006        # weff - w, um
HEAD_RESISTANCE = 35.0      # rzspec, ohm um, for each head

TRACK = 1.00                # Metal2 track width, for 1.8 mA split at its pin
CLEAR = 0.20                # head pad to the first track


@dataclass(frozen=True)
class Unit:
    letter: str             # resistor, "A" or "B"
    string: int             # parallel string, from 0
    place: int              # place in the string, from 0


@dataclass(frozen=True)
class RppdArray:
    w: float                # unit width, um
    l: float                # unit length, um
    series: int = 1         # units in series in each string
    parallel: int = 1       # strings in parallel
    resistors: int = 2      # matched resistors, a and b
    label: str = ""         # short name of a test cell, such as r300
    current: float = 0.0    # mA in each resistor at its highest, for tracks and cuts

    def check(self):
        if not isinstance(self.resistors, int) or self.resistors not in (1, 2):
            raise RuleError(f"rppdarray: resistor count {self.resistors} must be 1 or 2")
        for name, value in (("series", self.series), ("parallel", self.parallel)):
            if not isinstance(value, int) or value < 1:
                raise RuleError(f"rppdarray: {name} count {value} must be a positive integer")
        for name, value in (("width", self.w), ("length", self.l)):
            if abs(geo.snap(value) - value) > 1e-9:
                raise RuleError(f"rppdarray: {name} {value} um is off the {kit.GRID} um grid")
        for name, value, rule in (("width", self.w, "Rppd.a"), ("length", self.l, "Rppd.e")):
            if value < RULES[rule] - 1e-9:
                raise RuleError(f"rppdarray: {name} {value} um is under {rule} "
                                f"({RULES[rule]} um)")
        if not (self.current >= 0 and self.current < float("inf")):
            raise RuleError(f"rppdarray: current {self.current} mA is not a current")
        if self.current:
            from ..blocks import ratings
            string = self.current / self.parallel
            ratings.check_rppd(f"{self.name} string", self.w, string)
            ratings.check_cuts(f"{self.name} head", "Cont", head_contacts(self.w), string)
        if self.resistors == 2 and self.units % 2:
            raise RuleError(f"rppdarray: {self.units} units of each resistor cannot be "
                            f"common-centroid in one row (an even count is needed)")

    @property
    def units(self):
        """Units of each resistor, dummies aside."""
        return self.series * self.parallel

    @property
    def ports(self):
        return [f"{letter.lower()}{end}" for letter in LETTERS[:self.resistors]
                for end in (1, 2)] + ["vss"]

    @property
    def track(self):
        """Metal2 track width, for the resistor's whole current."""
        if not self.current:
            return TRACK
        from ..blocks import ratings
        return geo.snap(max(TRACK, ratings.least_width("Metal2", self.current)))

    @property
    def gap(self):
        """Space between bodies, so neighbouring SalBlocks keep Sal.b."""
        return geo.snap(RULES["Sal.b"] + 2 * RULES["Sal.c"])

    @property
    def pitch(self):
        return geo.snap(self.w + self.gap)

    @property
    def name(self):
        if self.label:
            return f"rppdarray_{self.label}"

        def text(value):
            return f"{value:g}".replace(".", "p")
        return (f"rppdarray_w{text(self.w)}_l{text(self.l)}_s{self.series}"
                f"_p{self.parallel}_r{self.resistors}")

    def unit_resistance(self):
        """One unit at the typical sheet resistance, ohm."""
        return SHEET * self.l / (self.w + WIDTH_OFFSET) + 2 * HEAD_RESISTANCE / self.w

    def stated(self):
        """Typical resistance of each resistor, ohm."""
        self.check()
        return self.unit_resistance() * self.series / self.parallel


def head_contacts(w):
    """Contacts that a head of width w is rated as.

    The PCell draws one contact bar along each head, which is taken as the
    square contacts that would fit along it at Cnt.b.
    """
    bar = w - 2 * RULES["Cnt.c"]
    return max(1, int((bar + RULES["Cnt.b"]) / (RULES["Cnt.a"] + RULES["Cnt.b"]) + 1e-9))


def plan(array):
    """The units from left to right, dummies aside.

    Two resistors alternate as ABBA ABBA..., a palindrome, so both have
    their centroid in the middle of the row. Each resistor's units are
    taken into strings in row order.
    """
    array.check()
    if array.resistors == 1:
        letters = "A" * array.units
    else:
        letters = "ABBA" * (array.units // 2)
    counts = dict.fromkeys(LETTERS, 0)
    units = []
    for letter in letters:
        index = counts[letter]
        counts[letter] += 1
        units.append(Unit(letter, index // array.series, index % array.series))
    return units


def pattern(array):
    return "D" + "".join(unit.letter for unit in plan(array)) + "D"


def centroids(array):
    """Mean column of each resistor's units, the left dummy at column 0."""
    places = {}
    for column, unit in enumerate(plan(array), start=1):
        places.setdefault(unit.letter, []).append(column)
    return {letter: sum(columns) / len(columns) for letter, columns in places.items()}


def node(array, unit, step):
    """Node after the step-th unit of a string: the port at either end."""
    letter = unit.letter.lower()
    if step == 0:
        return f"{letter}1"
    if step == array.series:
        return f"{letter}2"
    return f"n{letter}{unit.string * (array.series - 1) + step}"


def heads(array, unit):
    """Nets of a unit's bottom and top heads; the string runs up and down in turn."""
    enter = node(array, unit, unit.place)
    leave = node(array, unit, unit.place + 1)
    return (enter, leave) if unit.place % 2 == 0 else (leave, enter)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _pcell(layout, array):
    library = kit.pcell_library()
    return layout.create_cell("rppd", library.name(), {
        "w": f"{geo.snap(array.w):g}u",
        "l": f"{geo.snap(array.l):g}u",
        "b": "0",
    })


def _pads(cell):
    """The unit's Metal1 head pads, bottom first."""
    index = geo.layer(cell.layout(), "Metal1")
    pads = sorted((shape.dbox for shape in cell.shapes(index).each()), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise kit.KitError(f"rppd PCell drew {len(pads)} Metal1 pads, not 2")
    return pads


def rows(spans):
    """Track row of each net; nets whose column spans do not overlap share a row."""
    ends = []
    chosen = {}
    for net, (first, last) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        row = next((k for k, end in enumerate(ends) if end < first), len(ends))
        if row == len(ends):
            ends.append(last)
        else:
            ends[row] = last
        chosen[net] = row
    return chosen


def _side(cell, array, columns, pad, sign):
    """Bridges, risers, tracks and pins of the heads on one side.

    sign is +1 for the top heads and -1 for the bottom heads.
    """
    pitch = array.pitch
    ports = set(array.ports)
    track = array.track
    space = RULES["Mn.e"] if track > RULES["Mn.e_w"] else RULES["Mn.b"]
    enclosure = RULES["V1.c1"]
    edge = pad.top if sign > 0 else pad.bottom

    # two neighbouring heads of one link are bridged on Metal1
    tracked = {}
    for net, places in columns.items():
        if net not in ports and len(places) == 2 and places[1] - places[0] == 1:
            geo.box(cell, "Metal1", places[0] * pitch + pad.right, pad.bottom,
                    places[1] * pitch + pad.left, pad.top)
        else:
            tracked[net] = places

    # the others rise on Metal1 to a Metal2 track
    # The top side takes the rows in reverse order, so a resistor with the
    # inner track at the bottom has the outer one at the top, and the two
    # resistors get the same riser length.
    chosen = rows({net: (places[0], places[-1]) for net, places in tracked.items()})
    if sign > 0 and chosen:
        outer = max(chosen.values())
        chosen = {net: outer - row for net, row in chosen.items()}
    for net, places in tracked.items():
        near = edge + sign * (CLEAR + chosen[net] * (track + space))
        far = near + sign * track
        x1 = places[0] * pitch + pad.left
        x2 = places[-1] * pitch + pad.right
        geo.box(cell, "Metal2", x1, near, x2, far)
        low, high = min(near, far), max(near, far)
        for place in places:
            left, right = place * pitch + pad.left, place * pitch + pad.right
            if sign > 0:
                geo.box(cell, "Metal1", left, pad.bottom, right, high)
            else:
                geo.box(cell, "Metal1", left, low, right, pad.top)
            cuts = geo.cut_array(cell, "Via1", left + enclosure, low + enclosure,
                                 right - enclosure, high - enclosure, RULES["V1.a"],
                                 RULES["V1.b"], dense_space=RULES["V1.b1"])
            if array.current:
                from ..blocks import ratings
                string = array.current / array.parallel
                ratings.check_cuts(f"{array.name} {net} riser", "Via1", cuts, string)
                ratings.check_track(f"{array.name} {net} riser", "Metal1", right - left, string)
        if net in ports:
            geo.pin(cell, "Metal2", x1, low, x2, high, net)


def draw(layout, array):
    """The row of units with a dummy at each end, its wiring and its guard ring."""
    units = plan(array)
    top = layout.create_cell(array.name)
    rppd = _pcell(layout, array)
    bottom_pad, top_pad = _pads(rppd)
    pitch = array.pitch
    last = len(units) + 1
    for column in range(last + 1):
        top.insert(db.DCellInstArray(rppd.cell_index(), db.DTrans(column * pitch, 0.0)))

    # heads by net on each side
    sides = ({}, {})
    for column, unit in enumerate(units, start=1):
        for side, net in zip(sides, heads(array, unit)):
            side.setdefault(net, []).append(column)
    _side(top, array, sides[0], bottom_pad, -1)
    _side(top, array, sides[1], top_pad, +1)

    # guard ring, the dummies' heads strapped to it on Metal1
    ring, x0, y0 = guardring.surround(top)
    for pad in (bottom_pad, top_pad):
        geo.box(top, "Metal1", x0 - ring.ring / 2, pad.bottom, pad.right, pad.top)
        geo.box(top, "Metal1", last * pitch + pad.left, pad.bottom,
                x0 + ring.width + ring.ring / 2, pad.top)
    return top


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def devices(array):
    """One rppd line for every unit, dummies last."""
    size = f"w={geo.snap(array.w):g}u l={geo.snap(array.l):g}u b=0"
    units = sorted(plan(array), key=lambda unit: (unit.letter, unit.string, unit.place))
    lines = []
    counts = dict.fromkeys(LETTERS, 0)
    for unit in units:
        counts[unit.letter] += 1
        enter = node(array, unit, unit.place)
        leave = node(array, unit, unit.place + 1)
        lines.append(f"X{unit.letter}{counts[unit.letter]} {enter} {leave} vss rppd {size}")
    lines += [f"XD{k} vss vss vss rppd {size}" for k in (1, 2)]
    return lines


def subcircuit(array):
    array.check()
    lines = [
        f"* {array.name}: written by farpaircells.cells.rppdarray",
        f"* rppd w={array.w:g}u l={array.l:g}u, {array.series} in series, "
        f"{array.parallel} in parallel, row {pattern(array)}",
        f"* {array.stated():.2f} ohm stated for each resistor, {array.unit_resistance():.2f} ohm "
        f"each unit, at {SHEET:g} ohm/sq (typ)",
        f".subckt {array.name} {' '.join(array.ports)}",
        *devices(array),
        f".ends {array.name}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Test sizes
# ----------------------------------------------------------------------

SIZES = [
    RppdArray(w=2.0, l=4.36, series=1, parallel=2, label="r300"),
    RppdArray(w=2.0, l=4.36, series=1, parallel=4, label="r150"),
    RppdArray(w=2.0, l=9.375, series=4, parallel=1, label="r5k"),
]


def write(array, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice; nothing is written for bad parameters."""
    layout = geo.new_layout()
    netlist = subcircuit(array)
    cell = draw(layout, array)
    return geo.write_cell(layout, cell, netlist, gds_folder, spice_folder)
