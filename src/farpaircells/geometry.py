# ----------------------------------------------------------------------
# geometry.py   Shared drawing helpers on klayout.db
# ----------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

from . import kit
from .kit import RULES


def snap(value, grid=kit.GRID):
    """Round um to the manufacturing grid; truncation leaves off-grid edges."""
    return round(round(value / grid) * grid, 6)


def dbu(value):
    return int(round(value / kit.DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    layout.technology_name = kit.TECHNOLOGY
    return layout


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    if x2 < x1:
        x1, x2 = x2, x1
    if y2 < y1:
        y1, y2 = y2, y1
    shape = db.Box(dbu(snap(x1)), dbu(snap(y1)), dbu(snap(x2)), dbu(snap(y2)))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, metal, x, y, text):
    """Port label on the metal's text layer, as the LVS extraction reads it."""
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(
        db.Text(text, db.Trans(dbu(snap(x)), dbu(snap(y)))))


def pin(cell, metal, x1, y1, x2, y2, text):
    """Pin shape on the metal's pin layer with its label at the centre."""
    box(cell, metal + ".pin", x1, y1, x2, y2)
    label(cell, metal, (x1 + x2) / 2, (y1 + y2) / 2, text)


# ----------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------

def cut_positions(start, stop, size, space):
    """Centres of the most cuts of one size that fit in [start, stop]."""
    length = stop - start
    count = int(math.floor((length + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (length - used) / 2 + size / 2)
    return [snap(first + k * (size + space)) for k in range(count)]


def cut_grid(x1, y1, x2, y2, size, space, dense_space=None, dense_after=3):
    """Centres along x and y of the cuts that cut_array puts in the box."""
    xs = cut_positions(x1, x2, size, space)
    ys = cut_positions(y1, y2, size, space)
    if dense_space and len(xs) > dense_after and len(ys) > dense_after:
        xs = cut_positions(x1, x2, size, dense_space)
        ys = cut_positions(y1, y2, size, dense_space)
    return xs, ys


def cut_array(cell, name, x1, y1, x2, y2, size, space, dense_space=None, dense_after=3):
    """Square cuts centred in the box, at the dense spacing past dense_after squared."""
    xs, ys = cut_grid(x1, y1, x2, y2, size, space, dense_space, dense_after)
    half = size / 2
    for x in xs:
        for y in ys:
            box(cell, name, x - half, y - half, x + half, y + half)
    return len(xs) * len(ys)


def cut(cell, name, x, y, size):
    """One square cut centred at (x, y)."""
    half = size / 2
    return box(cell, name, x - half, y - half, x + half, y + half)


def contact(cell, x, y):
    return cut(cell, "Cont", x, y, RULES["Cnt.a"])


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Vias and landing pads from metal bottom to metal top inside a box.

    Every metal gets the end enclosure on all four sides, and the box is
    grown where needed to the least cut count and the metal's least area.
    """
    order = kit.METALS
    low, high = order.index(bottom), order.index(top)
    if high <= low:
        raise kit.RuleError(f"via_stack: {top} is not above {bottom}")
    enclosure = RULES["V1.c1"]
    size = RULES["V1.a"]
    least = size + 2 * enclosure
    if x2 - x1 < least:
        centre = (x1 + x2) / 2
        x1, x2 = centre - least / 2, centre + least / 2
    if y2 - y1 < least:
        centre = (y1 + y2) / 2
        y1, y2 = centre - least / 2, centre + least / 2
    for index in range(low, high + 1):
        metal = order[index]
        area = kit.metal_area(metal)
        mx1, my1, mx2, my2 = x1, y1, x2, y2
        if (mx2 - mx1) * (my2 - my1) < area:
            grow = area / (mx2 - mx1) - (my2 - my1)
            my1, my2 = my1 - grow / 2 - kit.GRID, my2 + grow / 2 + kit.GRID
        box(cell, metal, mx1, my1, mx2, my2)
        if index < high:
            via = kit.VIAS[metal]
            cut_array(cell, via, x1 + enclosure, y1 + enclosure, x2 - enclosure,
                      y2 - enclosure, size, RULES[kit.via_rule(via, "b")],
                      dense_space=RULES[kit.via_rule(via, "b1")], dense_after=3)
    return x1, y1, x2, y2


def write_gds(layout, gds_folder, name):
    """Write gds_folder/name.gds and return its path."""
    folder = Path(gds_folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.gds"
    layout.write(str(target))
    return target


def write_cell(layout, cell, netlist, gds_folder, spice_folder):
    """Write CELL.gds and CELL.spice into their folders."""
    Path(gds_folder).mkdir(parents=True, exist_ok=True)
    Path(spice_folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(Path(gds_folder) / f"{cell.name}.gds"))
    (Path(spice_folder) / f"{cell.name}.spice").write_text(netlist)
    return cell
