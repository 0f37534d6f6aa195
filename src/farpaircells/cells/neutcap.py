# ----------------------------------------------------------------------
# neutcap.py   Cross-coupled metal-finger neutralization capacitor
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import geometry as geo
from .. import kit
from ..kit import RULES, RuleError
from . import diffpair, guardring
from .diffpair import DiffPair

PORTS = ["dp", "dn", "gp", "gn"]

# Metal pairs of the combs: lower metal, upper metal, the via between
METAL_PAIRS = {
    "m1m2": ("Metal1", "Metal2", "Via1"),
    "m2m3": ("Metal2", "Metal3", "Via2"),
    "m3m4": ("Metal3", "Metal4", "Via3"),
}

# Typical sidewall coupling of the kit's Magic extraction rules
# (ihp-sg13g2-extract.tech), C = k L / (s + offset), k in aF/um, offset in um
SIDEWALL = {
    "Metal1": (28.735, -0.057),
    "Metal2": (40.981, -0.033),
    "Metal3": (37.679, -0.045),
    "Metal4": (49.526, 0.004),
}

SPINE = 0.30                # spine width, one via row with its end enclosure
OVERHANG = 0.40             # gate spine past the outer finger, for the gate terminal
STUB = 0.60                 # terminal stubs below the combs
TERMINAL = 0.30             # gate terminal width on Metal3
LEAST_LENGTH = 1.0          # finger overlap, so the finger ends stay a small share


@dataclass(frozen=True)
class Neutcap:
    w: float                # finger width, um
    s: float                # finger spacing, and the gap from a finger tip to a spine
    metals: str = "m2m3"
    n: int = 6              # fingers of each capacitor
    l: float = 5.0          # run of two neighbouring fingers, um

    def check(self):
        if self.metals not in METAL_PAIRS:
            raise RuleError(f"neutcap: unknown metal pair '{self.metals}' "
                            f"(known: {', '.join(METAL_PAIRS)})")
        if not isinstance(self.n, int) or self.n < 2:
            raise RuleError(f"neutcap: finger count {self.n} must be an integer of 2 or more")
        for name, value in (("width", self.w), ("spacing", self.s), ("length", self.l)):
            if value <= 0 or abs(geo.snap(value) - value) > 1e-9:
                raise RuleError(f"neutcap: {name} {value} um must be positive and on the "
                                f"{kit.GRID} um grid")
        if self.l < LEAST_LENGTH - 1e-9:
            raise RuleError(f"neutcap: length {self.l} um is under {LEAST_LENGTH} um")
        for metal in METAL_PAIRS[self.metals][:2]:
            width, space = kit.metal_rule(metal, "a"), kit.metal_rule(metal, "b")
            if self.w < RULES[width] - 1e-9:
                raise RuleError(f"neutcap: width {self.w} um is under {width} "
                                f"({RULES[width]} um) of {metal}")
            if self.s < RULES[space] - 1e-9:
                raise RuleError(f"neutcap: spacing {self.s} um is under {space} "
                                f"({RULES[space]} um) of {metal}")
            wide, wide_space = kit.metal_rule(metal, "e_w"), kit.metal_rule(metal, "e")
            if self.w > RULES[wide] + 1e-9 and self.s < RULES[wide_space] - 1e-9:
                raise RuleError(f"neutcap: spacing {self.s} um of fingers wider than "
                                f"{RULES[wide]} um is under {wide_space} ({RULES[wide_space]} um) "
                                f"of {metal}")

    @property
    def layers(self):
        return METAL_PAIRS[self.metals]

    @property
    def pitch(self):
        return geo.snap(self.w + self.s)

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        return f"neutcap_{self.metals}_w{text(self.w)}_s{text(self.s)}_n{self.n}_l{text(self.l)}"

    @property
    def run(self):
        """Facing length of the two combs at the finger spacing, um.

        n - 1 gaps of length l, n - 1 finger tips facing the other spine, and
        the inner drain finger, which runs on past the gate fingers' roots
        and the end of the gate spine.
        """
        return (self.n - 1) * (self.l + self.w) + self.s + SPINE

    def stated(self):
        """Capacitance of each capacitor in fF, from the sidewall terms alone."""
        self.check()
        return sum(k * self.run / (self.s + offset)
                   for k, offset in (SIDEWALL[metal] for metal in self.layers[:2])) / 1000.0

    @property
    def comb_width(self):
        return geo.snap(self.n * self.w + (self.n - 1) * self.s + OVERHANG)

    @property
    def comb_height(self):
        return geo.snap(2 * SPINE + 2 * self.s + self.l)

    def area(self):
        """Drawn area of one capacitor (its two spines and fingers), um2."""
        self.check()
        return self.comb_width * self.comb_height


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _comb(cell, cap, inner, sign, drain, gate):
    """One capacitor, its inner finger centred at x = sign * inner."""
    lower, upper, via = cap.layers
    end = RULES[kit.via_rule(via, "c1")]
    space = RULES[kit.via_rule(via, "b")]
    origin = inner - cap.w / 2

    def x(value):
        return sign * (origin + value)

    def both(x1, y1, x2, y2):
        for metal in (lower, upper):
            geo.box(cell, metal, x(x1), y1, x(x2), y2)

    w, s, n = cap.w, cap.s, cap.n
    fingers = [k * cap.pitch for k in range(n)]
    right = fingers[-1] + w
    top_low = SPINE + 2 * s + cap.l
    top_high = top_low + SPINE

    # spines: gate along the bottom from the first gate finger, drain along the top
    both(fingers[1], 0.0, right + OVERHANG, SPINE)
    both(0.0, top_low, right, top_high)
    size = RULES[kit.via_rule(via, "a")]
    for x1, x2, y1 in ((fingers[1], right + OVERHANG, 0.0), (0.0, right, top_low)):
        a, b = x(x1 + end), x(x2 - end)
        geo.cut_array(cell, via, min(a, b), y1 + (SPINE - size) / 2, max(a, b),
                      y1 + (SPINE + size) / 2, size, space)

    # fingers; the inner drain finger runs down past the gate spine's end.
    # The fingers carry no vias of their own: Magic's GDS reading merges
    # vias 0.22 um apart into one cut, which would join neighbouring fingers.
    for k, left in enumerate(fingers):
        if k == 0:
            y1, y2 = 0.0, top_low
        elif k % 2:
            y1, y2 = SPINE, SPINE + s + cap.l
        else:
            y1, y2 = SPINE + s, top_low
        both(left, y1, left + w, y2)

    # drain terminal on Metal2 under the inner finger
    geo.box(cell, "Metal2", x(0.0), -STUB, x(w), SPINE)
    if lower == "Metal3":
        geo.cut(cell, "Via2", x(w / 2), SPINE / 2, RULES["Vn.a"])
    geo.pin(cell, "Metal2", x(0.0), -STUB, x(w), -STUB + 0.2, drain)

    # gate terminal on Metal3 at the outer end of the gate spine
    pad = (right + OVERHANG - TERMINAL, right + OVERHANG)
    geo.box(cell, "Metal3", x(pad[0]), -STUB, x(pad[1]), SPINE)
    if lower == "Metal1":
        geo.cut(cell, "Via2", x((pad[0] + pad[1]) / 2), SPINE / 2, RULES["Vn.a"])
    geo.pin(cell, "Metal3", x(pad[0]), -STUB, x(pad[1]), -STUB + 0.2, gate)
    return sign * (origin + (pad[0] + pad[1]) / 2)


def draw(layout, cap, inner):
    """Both capacitors, mirror images about x = 0, inner finger centres at +-inner.

    The gate spines lie along y = 0 to SPINE and the terminals reach down
    to -STUB: dp and dn on Metal2 under the inner fingers, gp and gn on
    Metal3 at the outer ends. Returns the cell and the gate terminal x.
    """
    cap.check()
    cell = layout.create_cell(cap.name)
    gate_x = _comb(cell, cap, inner, +1, "dp", "gn")
    _comb(cell, cap, inner, -1, "dn", "gp")
    return cell, gate_x


def subcircuit(cap):
    cap.check()
    return (f"* {cap.name}: written by farpaircells.cells.neutcap, "
            f"{cap.stated():.2f} fF stated for each capacitor\n"
            f".subckt {cap.name} {' '.join(PORTS)}\n"
            f"* finger capacitance is no kit device, so it exists only in the extracted netlist\n"
            f".ends {cap.name}\n")


# ----------------------------------------------------------------------
# Test cells: the capacitor on the pair that it neutralizes
# ----------------------------------------------------------------------
# signoff's LVS refuses a schematic without a device, so every test cell
# holds the diffpair that its capacitor is sized for, in its guard ring.

ROUTE = 0.30                # Metal3 and Metal4 route width
LEVEL = 0.90                # pitch of the route levels above the ring
CLEAR = 0.60                # ring to the first route level


@dataclass(frozen=True)
class NeutcapCell:
    cap: Neutcap
    pair: DiffPair
    label: str              # nominal capacitance, for the cell name

    @property
    def name(self):
        text = f"{self.pair.w:g}".replace(".", "p")
        return f"neutcap_{self.label}_w{text}"

    def check(self):
        self.cap.check()
        self.pair.check()


def strap_pins(cell):
    """Metal3 pin boxes of the pair's straps by net."""
    layout = cell.layout()
    texts = {shape.text_string: db.DPoint(shape.dtext.x, shape.dtext.y)
             for shape in cell.shapes(geo.layer(layout, "Metal3.text")).each() if shape.is_text()}
    pins = {}
    for shape in cell.shapes(geo.layer(layout, "Metal3.pin")).each():
        found = [net for net, point in texts.items() if shape.dbox.contains(point)]
        if len(found) == 1:
            pins[found[0]] = shape.dbox
    missing = {"gp", "dp", "tail", "dn", "gn"} - set(pins)
    if missing:
        raise kit.KitError(f"neutcap: the pair has no strap pin for {', '.join(sorted(missing))}")
    return pins


def draw_test(layout, test):
    test.check()
    top = diffpair.draw(layout, test.pair)
    top.name = test.name
    pins = strap_pins(top)
    axis = geo.snap(pins["tail"].center().x)
    pitch = pins["dn"].center().x - axis
    ring_top = top.dbbox().top
    half = ROUTE / 2

    # route levels above the ring: gates, dp, dn
    level_gate = ring_top + CLEAR
    level_dp = level_gate + LEVEL
    level_dn = level_dp + LEVEL
    bottom = level_dn + LEVEL + STUB
    inner = geo.snap(pitch + 0.6)

    cap_cell, gate_x = draw(layout, test.cap, inner)
    top.insert(db.DCellInstArray(cap_cell.cell_index(), db.DTrans(axis, bottom)))

    def xs(net):
        return pins[net].center().x

    # gates: up over the ring, out to the gate terminals
    for net, sign in (("gn", +1), ("gp", -1)):
        x0, x1 = xs(net), axis + sign * gate_x
        geo.box(top, "Metal3", x0 - half, pins[net].top, x0 + half, level_gate + ROUTE)
        geo.box(top, "Metal3", x0, level_gate, x1, level_gate + ROUTE)
        geo.box(top, "Metal3", x1 - half, level_gate, x1 + half, bottom - STUB + 0.2)

    # drains: each crosses to the far capacitor on Metal4, then rises on Metal2.
    # Only dp's Metal4 passes over the other drain's strap, so the crossing
    # couples dp to dn and neither drain to a gate.
    w = test.cap.w
    for net, sign, level in (("dp", +1, level_dp), ("dn", -1, level_dn)):
        x0, x1 = xs(net), axis + sign * inner
        geo.box(top, "Metal3", x0 - half, pins[net].top, x0 + half, level + ROUTE)
        geo.via_stack(top, "Metal3", "Metal4", x0 - half, level, x0 + half, level + ROUTE)
        geo.box(top, "Metal4", x0, level, x1, level + ROUTE)
        geo.via_stack(top, "Metal2", "Metal4", x1 - half, level, x1 + half, level + ROUTE)
        geo.box(top, "Metal2", x1 - w / 2, level, x1 + w / 2, bottom - STUB + 0.2)
    return top


def test_subcircuit(test):
    test.check()
    lines = [
        f"* {test.name}: written by farpaircells.cells.neutcap",
        f"* {test.cap.name} on {test.pair.name}, {test.cap.stated():.2f} fF stated "
        f"for each capacitor, {test.cap.area():.2f} um2 drawn for each",
        f".subckt {test.name} {' '.join(diffpair.PORTS)}",
        *diffpair.devices(test.pair),
        "* finger capacitance is no kit device, so it exists only in the extracted netlist",
        f".ends {test.name}",
    ]
    return "\n".join(lines) + "\n"


SIZES = [
    NeutcapCell(Neutcap(w=0.2, s=0.21, metals="m2m3", n=6, l=4.2),
                DiffPair(w=30.0, nf=12, rows=2), "c11"),
    NeutcapCell(Neutcap(w=0.2, s=0.21, metals="m2m3", n=9, l=5.4),
                DiffPair(w=60.0, nf=24, rows=4), "c22"),
    NeutcapCell(Neutcap(w=0.2, s=0.21, metals="m2m3", n=10, l=6.6),
                DiffPair(w=80.0, nf=32, rows=4), "c30"),
    NeutcapCell(Neutcap(w=0.2, s=0.21, metals="m2m3", n=14, l=9.4),
                DiffPair(w=160.0, nf=64, rows=4), "c60"),
]


def write(test, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice; nothing is written for bad parameters."""
    layout = geo.new_layout()
    cell = draw_test(layout, test)
    return geo.write_cell(layout, cell, test_subcircuit(test), gds_folder, spice_folder)


# ----------------------------------------------------------------------
# Screen cells: the L9(3^4) array of the capacitor geometry
# ----------------------------------------------------------------------
# Each screen cell holds the capacitor alone. signoff's LVS still needs a
# device, so the guard ring's fixture nmos sits beside it on nets of its
# own, far enough away that it adds nothing to the combs' capacitance.

SCREEN_LENGTH = 6.0         # finger run, fixed over the screen
SCREEN_GAP = 1.0            # inner drain fingers, edge to edge
FIXTURE_GAP = 3.0           # capacitor to the fixture's ring
FIXTURE = guardring.SIZES[0].ring   # the smallest ring test cell

FACTORS = ("w", "s", "metals", "n")

LEVELS = {
    "w":      (0.20, 0.25, 0.30),
    "s":      (0.21, 0.28, 0.35),
    "metals": ("m1m2", "m2m3", "m3m4"),
    "n":      (6, 10, 14),
}

# standard L9(3^4), levels counted from 0
L9 = (
    (0, 0, 0, 0),
    (0, 1, 1, 1),
    (0, 2, 2, 2),
    (1, 0, 1, 2),
    (1, 1, 2, 0),
    (1, 2, 0, 1),
    (2, 0, 2, 1),
    (2, 1, 0, 2),
    (2, 2, 1, 0),
)

# best levels of the nine runs' SN, or the next best combination outside
# the array; farpaircells.study.neutcap_screen refuses any other
CONFIRM = (0, 0, 2, 2)

# the geometry of the primitives' test cells, planned for the core block
CORE = (0, 0, 1, 1)


def screen_cap(levels):
    values = {factor: LEVELS[factor][level] for factor, level in zip(FACTORS, levels)}
    return Neutcap(w=values["w"], s=values["s"], metals=values["metals"], n=values["n"],
                   l=SCREEN_LENGTH)


@dataclass(frozen=True)
class ScreenCell:
    levels: tuple
    label: str              # r1 to r9, confirm or core

    @property
    def cap(self):
        return screen_cap(self.levels)

    @property
    def name(self):
        return f"neutcap_l9_{self.label}"

    def check(self):
        if len(self.levels) != len(FACTORS) or any(level not in (0, 1, 2) for level in self.levels):
            raise RuleError(f"neutcap: screen levels {self.levels} are not four of 0, 1 and 2")
        self.cap.check()


SCREEN = [ScreenCell(levels, f"r{k + 1}") for k, levels in enumerate(L9)]
SCREEN.append(ScreenCell(CONFIRM, "confirm"))
SCREEN.append(ScreenCell(CORE, "core"))


def draw_screen(layout, test):
    test.check()
    cap = test.cap
    top = layout.create_cell(test.name)
    cap_cell, _ = draw(layout, cap, geo.snap((SCREEN_GAP + cap.w) / 2))
    top.insert(db.DCellInstArray(cap_cell.cell_index(), db.DTrans()))
    extent = top.dbbox()

    # fixture to the left, its ring's outer edge FIXTURE_GAP from the capacitor
    x0 = geo.snap(extent.left - FIXTURE_GAP - FIXTURE.ring - FIXTURE.width)
    y0 = geo.snap(extent.bottom + FIXTURE.ring)
    guardring.draw_fixture(top, FIXTURE, x0, y0)
    top.flatten(-1, True)
    return top


def screen_subcircuit(test):
    test.check()
    cap = test.cap
    lines = [
        f"* {test.name}: written by farpaircells.cells.neutcap",
        f"* {cap.name} alone, {cap.stated():.2f} fF stated for each capacitor, "
        f"{cap.area():.2f} um2 drawn for each",
        f".subckt {test.name} {' '.join(PORTS)} d g s vss",
        "* fixture nmos of the guard ring's test cells, apart from the capacitor",
        guardring.fixture_device(),
        "* finger capacitance is no kit device, so it exists only in the extracted netlist",
        f".ends {test.name}",
    ]
    return "\n".join(lines) + "\n"


def write_screen(test, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice of one screen cell."""
    layout = geo.new_layout()
    cell = draw_screen(layout, test)
    return geo.write_cell(layout, cell, screen_subcircuit(test), gds_folder, spice_folder)
