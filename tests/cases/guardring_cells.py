# ----------------------------------------------------------------------
# guardring_cells.py   Blocks of ringed pairs for the ring check
# ----------------------------------------------------------------------

import klayout.db as db

from farpaircells import geometry as geo
from farpaircells import kit
from farpaircells.cells import cascmirror, diffpair, guardring
from farpaircells.cells.diffpair import DiffPair

PAIR = DiffPair(w=8.0, nf=4, rows=1)
SPACE = 2.0                 # um, ring to ring
STRAP = 0.60                # um, Metal1 strap width
DROP = 1.50                 # um, ring's outer edge to the pin bar
BAR = 0.60                  # um, pin bar height
GAP = 1                     # database units, every cut
OPENINGS = ("Activ", "pSD", "Metal1")
PMOS = {"model": "sg13_lv_pmos", "w": "2.0u", "l": "0.13u", "ng": "2"}


def ring_box(cell):
    """Outer edge of the pair's own ring, in database units."""
    return cell.bbox(geo.layer(cell.layout(), "Activ"))


def cut(cell, name, box):
    shapes = cell.shapes(geo.layer(cell.layout(), name))
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)


def open_ring(cell, name):
    """One cut of one unit across a side, placed as the planted fault places it."""
    box = ring_box(cell)
    width = geo.dbu(PAIR.ring)
    margin = geo.dbu(0.1)
    middle_x, middle_y = box.center().x, box.center().y
    cuts = {
        "Activ":  db.Box(box.right - width - margin, middle_y, box.right + margin, middle_y + GAP),
        "pSD":    db.Box(box.left - margin, middle_y, box.left + width + margin, middle_y + GAP),
        "Metal1": db.Box(middle_x, box.top - width - margin, middle_x + GAP, box.top + margin),
    }
    cut(cell, name, cuts[name])


def tie(block, box, outer, x0, y0):
    """A p+ tap strap from the top side of a pair's ring up to the outer ring."""
    unit = block.layout().dbu
    centre = box.center().x * unit
    half = STRAP / 2
    enclosure = kit.RULES["pSD.c1"]
    top = y0 + outer.height
    geo.box(block, "Activ", centre - half, box.top * unit - PAIR.ring, centre + half, top)
    geo.box(block, "pSD", centre - half - enclosure, box.top * unit - PAIR.ring,
            centre + half + enclosure, top)


def well(layout):
    """The kit's pmos in an n+ ring on vdd, with NWell over both."""
    library = kit.pcell_library()
    mos = layout.create_cell("pmos", library.name(), PMOS)
    cell = layout.create_cell("well")
    cell.insert(db.CellInstArray(mos.cell_index(), db.Trans()))
    ring, _, _ = guardring.surround(cell, net="vdd", tap="n")
    return cell, ring


def place_well(block, left, middle):
    """The well with its left edge at left, centred on middle (database units), and a vdd pin."""
    cell, ring = well(block.layout())
    extent = cell.bbox()
    shift = db.Trans(db.Point(left - extent.left, middle - extent.center().y))
    block.insert(db.CellInstArray(cell.cell_index(), shift))

    unit = block.layout().dbu
    corner = ring_box(cell).transformed(shift)
    x, y = corner.left * unit, corner.bottom * unit
    geo.pin(block, "Metal1", x, y, x + ring.ring, y + ring.ring, "vdd")


def well_alone():
    """The well by itself, so the block holds pmos gates only."""
    layout = geo.new_layout()
    block = layout.create_cell("block")
    place_well(block, 0, 0)
    return layout, block


def pairs(count=2, opened=(), strap_cut=False, which=0, outer=False, tied=False, pmos=False):
    """A block of ringed pairs side by side and a Metal1 vss pin below them.

    The pair at position which, 0 on the left, gets its ring opened in the
    layers named by opened, or its strap to the pin cut. pmos places the
    well to the right of the last pair. outer draws one more closed ring
    round the whole block, and tied joins the opened pair's ring to it with
    a p+ tap strap.
    """
    if isinstance(opened, str):
        opened = (opened,)
    layout = geo.new_layout()
    pair = diffpair.draw(layout, PAIR)
    edited = pair.dup() if opened else pair
    for name in opened:
        open_ring(edited, name)
    block = layout.create_cell("block")

    # pairs side by side
    box = ring_box(pair)
    step = box.width() + geo.dbu(SPACE)
    cells = [edited if position == which else pair for position in range(count)]
    for position, cell in enumerate(cells):
        block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(position * step, 0))))
    if pair not in cells:
        layout.delete_cell(pair.cell_index())

    # pin bar and straps
    unit = layout.dbu
    left, bottom = box.left * unit, box.bottom * unit
    right = (box.right + (count - 1) * step) * unit
    bar_top = bottom - DROP
    geo.box(block, "Metal1", left, bar_top - BAR, right, bar_top)
    geo.pin(block, "Metal1", left, bar_top - BAR, left + BAR, bar_top, "vss")
    half = STRAP / 2
    for position in range(count):
        centre = (box.center().x + position * step) * unit
        geo.box(block, "Metal1", centre - half, bar_top - BAR / 2, centre + half,
                bottom + PAIR.ring / 2)
    if strap_cut:
        centre = box.center().x + which * step
        middle = geo.dbu(bottom - DROP / 2)
        cut(block, "Metal1", db.Box(centre - geo.dbu(STRAP), middle,
                                    centre + geo.dbu(STRAP), middle + GAP))

    # pmos beside the pairs
    if pmos:
        place_well(block, box.right + (count - 1) * step + geo.dbu(SPACE), box.center().y)

    # outer ring round everything
    if outer:
        ring, x0, y0 = guardring.surround(block)
        if tied:
            tie(block, box.moved(which * step, 0), ring, x0, y0)
    return layout, block


def mirrors(outer=False):
    """The first nmos and first pmos cascmirror test cells side by side.

    The check reads the labels of the top cell only, so each ring's own
    label is copied up into the block.
    """
    layout = geo.new_layout()
    block = layout.create_cell("block")
    text = geo.layer(layout, "Metal1.text")
    left = 0
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        mirror = next(size for size in cascmirror.SIZES if size.model == model)
        cell = cascmirror.draw(layout, mirror)
        extent = cell.bbox()
        shift = db.Trans(db.Point(left - extent.left, -extent.bottom))
        block.insert(db.CellInstArray(cell.cell_index(), shift))
        for label in cell.shapes(text).each():
            block.shapes(text).insert(label.text.transformed(shift))
        left += extent.width() + geo.dbu(SPACE)

    if outer:
        guardring.surround(block)
    return layout, block
