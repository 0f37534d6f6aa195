# ----------------------------------------------------------------------
# guardring.py   P+ substrate guard ring generator
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .. import geometry as geo
from .. import kit
from ..kit import RULES, RuleError

CLEARANCE = 0.60            # drawn content to the ring's inner edge


@dataclass(frozen=True)
class Ring:
    width: float            # hole, inner Activ edge to edge, x
    height: float           # hole, y
    ring: float = 0.36      # Activ and Metal1 width of each side
    pitch: float = 0.50     # contact pitch along the ring
    net: str = "vss"
    tap: str = "p"          # p: substrate tap; n: well tap, NWell over ring and hole

    def check(self):
        if self.tap not in ("p", "n"):
            raise RuleError(f"guardring: tap '{self.tap}' is neither p nor n")
        least_ring = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
        least_pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
        if self.width <= 0 or self.height <= 0:
            raise RuleError(f"guardring: hole {self.width} x {self.height} um must be positive")
        if self.ring < least_ring - 1e-9:
            raise RuleError(f"guardring: ring {self.ring} um is under Cont plus Activ "
                            f"enclosure (Cnt.a + 2 Cnt.c = {least_ring:.2f} um)")
        if self.pitch < least_pitch - 1e-9:
            raise RuleError(f"guardring: contact pitch {self.pitch} um is under "
                            f"Cnt.a + Cnt.b = {least_pitch:.2f} um")
        for name, value in (("width", self.width), ("height", self.height),
                            ("ring", self.ring), ("pitch", self.pitch)):
            if abs(geo.snap(value) - value) > 1e-9:
                raise RuleError(f"guardring: {name} {value} um is off the {kit.GRID} um grid")

    @property
    def outer(self):
        """Outer Activ box, with the hole's lower-left corner at (0, 0)."""
        return (-self.ring, -self.ring, self.width + self.ring, self.height + self.ring)


def sides(ring):
    """The four Activ bars: bottom and top span the corners."""
    x1, y1, x2, y2 = ring.outer
    return [
        (x1, y1, x2, 0.0),
        (x1, ring.height, x2, y2),
        (x1, 0.0, 0.0, ring.height),
        (ring.width, 0.0, x2, ring.height),
    ]


def contact_centres(start, stop, pitch):
    """Centres at the pitch or a little more, from one end to the other."""
    size = RULES["Cnt.a"]
    length = stop - start
    count = int((length - size) // pitch + 1e-9) + 1
    if count == 1:
        return [geo.snap((start + stop) / 2)]
    step = int((length - size) / (count - 1) / kit.GRID + 1e-9) * kit.GRID
    first = geo.snap(start + (length - size - (count - 1) * step) / 2 + size / 2)
    return [geo.snap(first + k * step) for k in range(count)]


def draw(cell, ring, x0=0.0, y0=0.0, label=True):
    """Draw the ring into cell with its hole's lower-left corner at (x0, y0)."""
    ring.check()
    half = RULES["Cnt.a"] / 2
    inset = ring.ring / 2
    x1, y1, x2, y2 = ring.outer

    # tap and metal loops
    for bx1, by1, bx2, by2 in sides(ring):
        geo.box(cell, "Activ", x0 + bx1, y0 + by1, x0 + bx2, y0 + by2)
        geo.box(cell, "Metal1", x0 + bx1, y0 + by1, x0 + bx2, y0 + by2)

    if ring.tap == "n":
        # one NWell over the n tap and all that it rings
        enclosure = RULES["NW.e"]
        geo.box(cell, "NWell", x0 + x1 - enclosure, y0 + y1 - enclosure,
                x0 + x2 + enclosure, y0 + y2 + enclosure)
    else:
        # pSD over the tap, open over the hole
        enclosure = RULES["pSD.c1"]
        geo.box(cell, "pSD", x0 + x1 - enclosure, y0 + y1 - enclosure,
                x0 + x2 + enclosure, y0 + enclosure)
        geo.box(cell, "pSD", x0 + x1 - enclosure, y0 + ring.height - enclosure,
                x0 + x2 + enclosure, y0 + y2 + enclosure)
        geo.box(cell, "pSD", x0 + x1 - enclosure, y0, x0 + enclosure, y0 + ring.height)
        geo.box(cell, "pSD", x0 + ring.width - enclosure, y0, x0 + x2 + enclosure,
                y0 + ring.height)

    # contacts along the centre line of every side
    edge = inset - half
    for y in (y1 + inset, ring.height + inset):
        for x in contact_centres(x1 + edge, x2 - edge, ring.pitch):
            geo.contact(cell, x0 + x, y0 + y)
    gap = RULES["Cnt.b"] + half
    for x in (x1 + inset, ring.width + inset):
        for y in contact_centres(0.0 + gap - half, ring.height - gap + half, ring.pitch):
            geo.contact(cell, x0 + x, y0 + y)

    if label:
        geo.label(cell, "Metal1", x0 + x1 + inset, y0 + y1 + inset, ring.net)
    return cell


def surround(cell, clearance=CLEARANCE, **fields):
    """Draw a ring round all that the cell holds; the ring and its hole's lower-left corner."""
    content = cell.dbbox()
    ring = Ring(width=geo.snap(content.width() + 2 * clearance),
                height=geo.snap(content.height() + 2 * clearance), **fields)
    x0 = geo.snap(content.left - clearance)
    y0 = geo.snap(content.bottom - clearance)
    draw(cell, ring, x0, y0)
    return ring, x0, y0


def subcircuit(name="guardring", net="vss"):
    return (f"* {name}: P+ substrate ring, a wire to the substrate in LVS\n"
            f".subckt {name} {net}\n"
            f".ends {name}\n")


# ----------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------
# signoff's LVS refuses a schematic without a device, so every test ring
# holds one small nmos with its own terminals labelled.

FIXTURE_W = 1.0
FIXTURE_L = 0.13


@dataclass(frozen=True)
class RingCell:
    ring: Ring

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        return (f"guardring_{text(self.ring.width)}x{text(self.ring.height)}"
                f"_r{text(self.ring.ring)}")


SIZES = [
    RingCell(Ring(width=3.0, height=3.0, ring=0.36, pitch=0.50)),
    RingCell(Ring(width=8.0, height=5.0, ring=0.50, pitch=0.60)),
    RingCell(Ring(width=20.0, height=12.0, ring=1.00, pitch=0.40)),
]


def draw_fixture(top, ring, x0=0.0, y0=0.0):
    """The fixture nmos centred in the ring's hole, and the ring, at (x0, y0)."""
    import klayout.db as db

    layout = top.layout()
    library = kit.pcell_library()
    mos = layout.create_cell("nmos", library.name(), {
        "w": f"{FIXTURE_W}u", "l": f"{FIXTURE_L}u", "ng": "1"})
    extent = mos.dbbox()
    mx = geo.snap(x0 + (ring.width - extent.width()) / 2 - extent.left)
    my = geo.snap(y0 + (ring.height - FIXTURE_W) / 2)
    top.insert(db.DCellInstArray(mos.cell_index(), db.DTrans(mx, my)))

    gate = next(shape.dbox for shape in mos.shapes(geo.layer(layout, "GatPoly")).each())
    strips = sorted((shape.dbox for shape in mos.shapes(geo.layer(layout, "Metal1")).each()),
                    key=lambda b: b.left)
    centre = mx + (gate.left + gate.right) / 2
    half_pad = (RULES["Cnt.a"] + 2 * RULES["Cnt.d"]) / 2
    geo.box(top, "GatPoly", mx + gate.left, my - 0.48, mx + gate.right, my)
    geo.box(top, "GatPoly", centre - half_pad, my - 0.48, centre + half_pad, my - 0.18)
    geo.contact(top, centre, my - 0.33)
    geo.box(top, "Metal1", centre - 0.20, my - 0.475, centre + 0.20, my - 0.185)
    geo.label(top, "Metal1", centre, my - 0.33, "g")
    for strip, net in zip(strips, ("s", "d")):
        geo.label(top, "Metal1", mx + (strip.left + strip.right) / 2, my + FIXTURE_W / 2, net)
    draw(top, ring, x0, y0)
    return top


def fixture_device(net="vss"):
    return f"XM1 d g s {net} sg13_lv_nmos w={FIXTURE_W:g}u l={FIXTURE_L:g}u ng=1"


def draw_test(layout, test):
    test.ring.check()
    return draw_fixture(layout.create_cell(test.name), test.ring)


def test_subcircuit(test):
    test.ring.check()
    return (f"* {test.name}: written by farpaircells.cells.guardring\n"
            f"* fixture nmos inside the ring, bulk on the ring's net\n"
            f".subckt {test.name} d g s {test.ring.net}\n"
            f"{fixture_device(test.ring.net)}\n"
            f".ends {test.name}\n")


def write(test, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice; nothing is written for bad parameters."""
    layout = geo.new_layout()
    cell = draw_test(layout, test)
    return geo.write_cell(layout, cell, test_subcircuit(test), gds_folder, spice_folder)
