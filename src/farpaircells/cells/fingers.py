# ----------------------------------------------------------------------
# fingers.py   Gate contacts and buses of kit MOS finger rows
# ----------------------------------------------------------------------

from .. import geometry as geo
from .. import kit
from ..kit import RULES

# Poly contact row, measured outward from the Activ edge
CONT_OFFSET = 0.25
GATE_BUS = (0.185, 0.475)           # Metal1 gate bus, inner and outer edge
POLY_PAD = (0.18, 0.48)
GATE_PAD = 0.13                     # Metal1 half width over a poly contact
BUS_WIDTH = 0.20                    # Metal2 buses along a row
STRAP_WIDTH = 0.30                  # Metal3 straps over the rows
STRAP_SPACE = 0.40


def pcell_boxes(cell, name):
    """Distinct boxes of one layer, left to right; the pmos PCell draws some twice."""
    index = geo.layer(cell.layout(), name)
    boxes = {(box.left, box.bottom, box.right, box.top): box
             for box in (shape.dbox for shape in cell.shapes(index).each())}
    return sorted(boxes.values(), key=lambda b: b.left)


def mos_row(layout, pcell, model, finger, l, gates):
    """One kit MOS PCell row of ng = gates; the cell, its gates and its strips."""
    library = kit.pcell_library()
    mos = layout.create_cell(pcell, library.name(), {
        "model": model,
        "w": f"{geo.snap(finger * gates):.4f}u",
        "l": f"{l:.3f}u",
        "ng": str(gates),
    })
    return (mos, *row_boxes(mos, gates))


def row_boxes(mos, gates):
    """Gates and source/drain strips of a PCell row of ng = gates."""
    poly = pcell_boxes(mos, "GatPoly")
    strips = pcell_boxes(mos, "Metal1")
    if len(poly) != gates or len(strips) != gates + 1:
        raise kit.KitError(f"{mos.name} PCell drew {len(poly)} gates and {len(strips)} "
                           f"strips for ng={gates}")
    return poly, strips


def bus_space(widths):
    """Mn.b between buses, Mn.e where either is wide."""
    wide = RULES["Mn.e_w"]
    return [RULES["Mn.e"] if max(a, b) > wide + 1e-9 else RULES["Mn.b"]
            for a, b in zip(widths, widths[1:])]


def bus_span(nets, widths=None):
    sizes = [(widths or {}).get(net, BUS_WIDTH) for net in nets]
    return sum(sizes) + sum(bus_space(sizes))


def bus_rows(nets, finger, widths=None):
    """Lower edge of each Metal2 bus, centred over a finger, bottom to top.

    widths gives a bus of its own width by net, BUS_WIDTH otherwise.
    """
    sizes = [(widths or {}).get(net, BUS_WIDTH) for net in nets]
    first = geo.snap((finger - bus_span(nets, widths)) / 2)
    rows = {}
    y = first
    for net, size, space in zip(nets, sizes, bus_space(sizes) + [0.0]):
        rows[net] = geo.snap(y)
        y += size + space
    return rows


def gate_contact(cell, gate, y0, finger, above):
    """Poly pad and contact of one gate, below or above its row."""
    centre = (gate.left + gate.right) / 2
    half_pad = (RULES["Cnt.a"] + 2 * RULES["Cnt.d"]) / 2
    half_cont = RULES["Cnt.a"] / 2
    if above:
        py1, py2 = y0 + finger + POLY_PAD[0], y0 + finger + POLY_PAD[1]
        geo.box(cell, "GatPoly", gate.left, y0 + finger, gate.right, py2)
        cy = y0 + finger + CONT_OFFSET + half_cont
    else:
        py1, py2 = y0 - POLY_PAD[1], y0 - POLY_PAD[0]
        geo.box(cell, "GatPoly", gate.left, py1, gate.right, y0)
        cy = y0 - CONT_OFFSET - half_cont
    geo.box(cell, "GatPoly", centre - half_pad, py1, centre + half_pad, py2)
    geo.contact(cell, centre, cy)


def dummy_pad(cell, gate, y0):
    """Metal1 over the contact of a dummy gate, below its row."""
    centre = (gate.left + gate.right) / 2
    geo.box(cell, "Metal1", centre - GATE_PAD, y0 - GATE_BUS[1], centre + GATE_PAD,
            y0 - GATE_BUS[0])


def gate_buses(cell, poly, y0, finger):
    """Metal1 buses below and above a row, over every gate but the end dummies."""
    bus_lo = (poly[1].left + poly[1].right) / 2 - GATE_PAD
    bus_hi = (poly[-2].left + poly[-2].right) / 2 + GATE_PAD
    geo.box(cell, "Metal1", bus_lo, y0 - GATE_BUS[1], bus_hi, y0 - GATE_BUS[0])
    geo.box(cell, "Metal1", bus_lo, y0 + finger + GATE_BUS[0], bus_hi, y0 + finger + GATE_BUS[1])


def buses(cell, strips, y0, rows, widths=None):
    """Metal2 buses along a row at the lower edges of bus_rows."""
    for net, y in rows.items():
        size = (widths or {}).get(net, BUS_WIDTH)
        geo.box(cell, "Metal2", strips[0].left - 0.10, y0 + y, strips[-1].right + 0.10,
                y0 + y + size)


def strip_via(cell, strip, y):
    """Metal1 landing and Via1 from a strip to the bus whose lower edge is y."""
    centre = (strip.left + strip.right) / 2
    geo.box(cell, "Metal1", centre - 0.105, y - 0.045, centre + 0.105, y + BUS_WIDTH + 0.045)
    geo.box(cell, "Via1", centre - 0.095, y + 0.005, centre + 0.095, y + 0.195)


def strap_via(cell, x, y, width=STRAP_WIDTH, bus=BUS_WIDTH):
    """Via2 from a Metal3 strap whose left edge is x to the bus whose lower edge is y;
    a wider strap or bus takes a row or array of cuts. Returns the cut count."""
    if width == STRAP_WIDTH and bus == BUS_WIDTH:
        geo.box(cell, "Via2", x + 0.055, y + 0.005, x + 0.245, y + 0.195)
        return 1
    return geo.cut_array(cell, "Via2", x + RULES["Vn.c1"], y + RULES["Vn.c"],
                         x + width - RULES["Vn.c1"], y + bus - RULES["Vn.c"],
                         RULES["Vn.a"], RULES["Vn.b"], dense_space=RULES["Vn.b1"])


def dummy_ties(cell, poly, y0, left, right):
    """Metal1 from the end dummies' contacts out to x = left and x = right."""
    geo.box(cell, "Metal1", left, y0 - GATE_BUS[1], (poly[0].left + poly[0].right) / 2,
            y0 - GATE_BUS[0])
    geo.box(cell, "Metal1", (poly[-1].left + poly[-1].right) / 2, y0 - GATE_BUS[1], right,
            y0 - GATE_BUS[0])
