# ----------------------------------------------------------------------
# lna.py   Two-stage differential common-source LNA schematic
# ----------------------------------------------------------------------

import argparse
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import kit
from ..cells.cascmirror import CascMirror
from ..cells.diffpair import DiffPair
from ..cells import cascmirror, diffpair, guardring, neutcap, rppdarray
from ..kit import KitError, RULES, RuleError
from . import cgm_bias, currents, design, ratings

NAME = "lna"
PORTS = ["inp", "inn", "outp", "outn", "ibn", "vcn", "vdd", "vss"]


class Parts:
    """Primitive subcircuits in order of first use, each written once."""

    def __init__(self):
        self.texts = {}

    def pair(self, sizes, fingers=False):
        pair = DiffPair(w=sizes["w"], nf=sizes["nf"], rows=sizes["rows"])
        if fingers:
            name = f"{pair.name}_fingers"
            self.texts.setdefault(name, finger_pair(pair, name))
            return name
        self.texts.setdefault(pair.name, diffpair.subcircuit(pair))
        return pair.name

    def resistors(self, ohms):
        array = design.resistor_pair(ohms)
        self.texts.setdefault(array.name, rppdarray.subcircuit(array))
        return array.name

    def mirror(self, finger, l, ratio, model):
        mirror = CascMirror(finger=finger, l=l, ratio=ratio, units=1, model=model)
        self.texts.setdefault(mirror.name, cascmirror.subcircuit(mirror))
        return mirror.name


def cmim(name, top, bottom, side):
    size, farads = design.cmim(side)
    return f"{name} {top} {bottom} cap_cmim {size}", farads


def finger_pair(pair, name):
    """The pair with every finger a device of its own at pre_layout=0, as
    the extraction writes it. The model gives each lone finger its own
    outer fringe, so Cgd comes out higher than with ng set (design
    review N2)."""
    pair.check()
    lines = [
        f"* {name}: written by farpaircells.blocks.lna, {pair.name} finger by finger",
        f".subckt {name} {' '.join(diffpair.PORTS)}",
    ]
    size = f"w={pair.finger:g}u l={pair.l:g}u ng=1 pre_layout=0"
    for half, drain, gate in (("P", "dp", "gp"), ("N", "dn", "gn")):
        lines += [f"XM{half}{index} {drain} {gate} tail vss {pair.model} {size}"
                  for index in range(1, pair.nf + 1)]
    lines += [f"XMD{index} tail vss tail vss {pair.model} {size}"
              for index in range(1, 2 * pair.rows + 1)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


REPLICA_UNITS = 3          # the 1:2 replica's input and output units


def replica_node(sizes):
    """The replica's diode node: ibn itself, or the foot of the shift
    resistor where stage 2 is degenerated."""
    return "ibr" if "degeneration" in sizes else "ibn"


def shift(sizes):
    """Resistor from ibn down to the replica, in ohm. The feed through it
    drops what a stage-2 side's current drops on its degeneration, so
    that both carry one density: Rs W2 over the replica's width."""
    replica = CascMirror(finger=sizes["replica"]["finger"], l=sizes["replica"]["l"], ratio=2)
    width = REPLICA_UNITS * replica.unit_w
    return sizes["degeneration"]["rs"] * sizes["stage2"]["w"] / width


def replica_lines(sizes, parts):
    replica = sizes["replica"]
    node = replica_node(sizes)
    lines = [
        "* gate-bias replica: an nmos cascmirror 1:2 at the pairs' length, its",
        f"* output tied to its input, so that all three units are one diode on {node}",
        f"XM {node} {node} vcn vss {parts.mirror(replica['finger'], replica['l'], 2, 'sg13_lv_nmos')}",
    ]
    if node != "ibn":
        lines += [
            "* stage 2's gates sit on ibn, one degeneration drop over the replica;",
            "* both resistors of the pair in parallel",
            f"XRSH ibn ibr ibn ibr vss {parts.resistors(2 * shift(sizes))}",
        ]
    return lines


def stage1_lines(sizes, parts, fingers=False):
    stage1 = sizes["stage1"]
    node = replica_node(sizes)
    return [
        "* stage 1, grounded sources",
        f"XS1 o1p o1n inp inn vss vss {parts.pair(stage1, fingers)}",
        f"XL1 vdd o1p vdd o1n vss {parts.resistors(stage1['load'])}",
        f"XB1 {node} inp {node} inn vss {parts.resistors(stage1['bias'])}",
    ]


def stage2_lines(sizes, parts, fingers=False):
    stage2 = sizes["stage2"]
    if "degeneration" in sizes:
        return degenerated_lines(sizes, parts, fingers)
    return [
        "* stage 2, grounded sources",
        f"XB2 ibn g2p ibn g2n vss {parts.resistors(stage2['bias'])}",
        f"XS2 outp outn g2p g2n vss vss {parts.pair(stage2, fingers)}",
        f"XL2 vdd outp vdd outn vss {parts.resistors(stage2['load'])}",
    ]


def degenerated_pair(stage2):
    """Each side of a degenerated stage 2: one diffpair with both halves
    in parallel, so half the side's width and fingers, in two rows."""
    return {"w": stage2["w"] / 2, "nf": stage2["nf"] // 2, "rows": 2}


def degenerated_lines(sizes, parts, fingers=False):
    stage2, degeneration = sizes["stage2"], sizes["degeneration"]
    side = parts.pair(degenerated_pair(stage2), fingers)
    half, farads = design.cmim_half(degeneration["side"])
    return [
        "* stage 2, sources apart on rppd to vss, joined by cap_cmim",
        f"XB2 ibn g2p ibn g2n vss {parts.resistors(stage2['bias'])}",
        f"XS2P outp outp g2p g2p s2p vss {side}",
        f"XS2N outn outn g2n g2n s2n vss {side}",
        f"XR2 s2p vss s2n vss vss {parts.resistors(degeneration['rs'])}",
        f"* {2 * farads:.0f} fF between the sources in two halves, anti-parallel, so",
        "* that each source carries one bottom plate (Metal5, the second terminal)",
        f"XCDN s2p s2n cap_cmim {half}",
        f"XCDP s2n s2p cap_cmim {half}",
        f"XL2 vdd outp vdd outn vss {parts.resistors(stage2['load'])}",
    ]


def plain_lines(sizes, parts, fingers=False):
    couple_p, cc = cmim("XK1", "g2p", "o1p", sizes["coupling"]["side"])
    couple_n, _ = cmim("XK2", "g2n", "o1n", sizes["coupling"]["side"])
    return [
        *replica_lines(sizes, parts),
        "",
        *stage1_lines(sizes, parts, fingers),
        "",
        f"* coupling, {cc:.0f} fF each side, the bottom plate (second terminal)",
        "* on the stage-1 drain, where the extraction allowance counts it",
        couple_p,
        couple_n,
        "",
        *stage2_lines(sizes, parts, fingers),
    ]


def ncap_lines(sizes, parts):
    pair = sizes["pair"]
    cross_p, cg = cmim("XG1", "o1n", "gxp", pair["gate"])
    cross_n, _ = cmim("XG2", "o1p", "gxn", pair["gate"])
    sources, cx = cmim("XCX", "sxp", "sxn", pair["cx"])
    sink = parts.mirror(pair["finger"], pair["l"], pair["ratio"], "sg13_lv_nmos")
    return [
        "",
        "* negative-capacitance pair, each device both halves of one diffpair",
        f"XX1 o1p o1p gxp gxp sxp vss {parts.pair(pair)}",
        f"XX2 o1n o1n gxn gxn sxn vss {parts.pair(pair)}",
        f"* gates from the opposite load node through {cg:.0f} fF, biased from vdd",
        cross_p,
        cross_n,
        f"XBX vdd gxp vdd gxn vss {parts.resistors(pair['bias'])}",
        f"* {cx:.0f} fF between the sources",
        sources,
        "",
        "* source sinks, their inputs on the replica's node",
        f"XMX1 ibn sxp vcn vss {sink}",
        f"XMX2 ibn sxn vcn vss {sink}",
    ]


def subcircuit(design_data, form):
    sizes = design_data[form]
    parts = Parts()
    body = plain_lines(sizes, parts)
    if form == "ncap":
        body += ncap_lines(sizes, parts)
    lines = [
        f"* {NAME}: written by farpaircells.blocks.lna from design.toml, {form} form",
        "* The neutralization capacitors are coupling capacitance of the layout",
        "* and have no element here.",
        "",
        *(text.rstrip("\n") + "\n" for text in parts.texts.values()),
        f".subckt {NAME} {' '.join(PORTS)}",
        *body,
        f".ends {NAME}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Study netlists
# ----------------------------------------------------------------------
# Ideal capacitors stand in for the finger capacitors here, so these
# netlists go to build/ and never to cells/.

ROOT = Path(__file__).resolve().parents[3]
STUDY_ROOT = ROOT / "build"


def neutralization(design_data, form):
    """Cn of each stage in fF, as design.toml gives it."""
    try:
        chosen = design_data[form]["neutralization"]
        return float(chosen["cn1"]), float(chosen["cn2"])
    except (KeyError, TypeError, ValueError) as error:
        raise RuleError(f"design: no neutralization of the {form} form ({error!r})") from None


def capacitor_lines(cn, scale=None):
    """The cross-coupled capacitors; scale names a deck parameter that
    multiplies both, or a pair of names, one for each stage, so that one
    deck can step Cn."""
    cn1, cn2 = cn
    for value in cn:
        if not value >= 0:
            raise RuleError(f"lna: Cn of {value} fF is not a capacitance")
    scales = (scale, scale) if scale is None or isinstance(scale, str) else tuple(scale)
    if len(scales) != 2:
        raise RuleError(f"lna: {len(scales)} scale parameters, not one for each stage")

    def value(farads, name):
        return f"{farads:.4f}f" if name is None else f"{{{farads:.4f}e-15*{name}}}"

    return [
        f"* neutralization, {cn1:.3f} and {cn2:.3f} fF, drain to the opposite gate",
        f"CN1P o1p inn {value(cn1, scales[0])}",
        f"CN1N o1n inp {value(cn1, scales[0])}",
        f"CN2P outp g2n {value(cn2, scales[1])}",
        f"CN2N outn g2p {value(cn2, scales[1])}",
    ]


def study_subcircuit(design_data, form, cn, fingers=True, scale=None, extra=()):
    """The block with explicit cross-coupled capacitors of cn = (Cn1, Cn2)
    in fF, and with its pairs finger by finger unless fingers is False.
    scale goes to capacitor_lines, and extra lines end the body."""
    sizes = design_data[form]
    parts = Parts()
    body = plain_lines(sizes, parts, fingers)
    if form == "ncap":
        body += ncap_lines(sizes, parts)
    body += ["", *capacitor_lines(cn, scale), *extra]
    devices = "pairs finger by finger" if fingers else "pairs as in the schematic"
    lines = [
        f"* {NAME}: study netlist written by farpaircells.blocks.lna, {form} form,",
        f"* {devices}. Never a signed-off view.",
        "",
        *(text.rstrip("\n") + "\n" for text in parts.texts.values()),
        f".subckt {NAME} {' '.join(PORTS)}",
        *body,
        f".ends {NAME}",
    ]
    return "\n".join(lines) + "\n"


STAGE_PORTS = {1: ["inp", "inn", "o1p", "o1n"], 2: ["g2p", "g2n", "outp", "outn"]}


def stage_name(index):
    return f"{NAME}_stage{index}"


def stage_subcircuit(design_data, form, index, fingers=True):
    """One stage of the block with its loads, its gate bias and the
    replica, on the ports gate+, gate-, drain+, drain-, ibn, vcn, vdd,
    vss. The capacitors are left to the deck."""
    sizes = design_data[form]
    parts = Parts()
    body = replica_lines(sizes, parts) + [""]
    if index == 1:
        body += stage1_lines(sizes, parts, fingers)
        if form == "ncap":
            body += ncap_lines(sizes, parts)
    elif index == 2:
        body += stage2_lines(sizes, parts, fingers)
    else:
        raise RuleError(f"lna: no stage {index}")
    name = stage_name(index)
    lines = [
        f"* {name}: study netlist written by farpaircells.blocks.lna, {form} form.",
        "* Never a signed-off view.",
        "",
        *(text.rstrip("\n") + "\n" for text in parts.texts.values()),
        f".subckt {name} {' '.join(STAGE_PORTS[index])} ibn vcn vdd vss",
        *body,
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def study_folder(folder):
    """folder, refused where it lies in the repository outside build/."""
    folder = Path(folder).resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and not (folder == STUDY_ROOT or STUDY_ROOT in folder.parents):
        raise RuleError(f"lna: study netlists go to build/, not to {folder}")
    return folder


def write_study(folder, cn=None, scale=1.0, form=None, fingers=True, path=design.DESIGN):
    """folder/lna.spice with Cn at scale times cn, design.toml's by
    default, and folder/cgm_bias.spice of the same form."""
    folder = study_folder(folder)
    data = design.load(path)
    form = form or data["form"]
    if form not in design.FORMS:
        raise RuleError(f"lna: form '{form}' is none of {', '.join(design.FORMS)}")
    cn = neutralization(data, form) if cn is None else tuple(float(value) for value in cn)
    if len(cn) != 2:
        raise RuleError(f"lna: {len(cn)} capacitances given, not one for each stage")
    cn = tuple(value * scale for value in cn)
    folder.mkdir(parents=True, exist_ok=True)
    block = folder / f"{NAME}.spice"
    block.write_text(study_subcircuit(data, form, cn, fingers))
    bias = folder / f"{cgm_bias.NAME}.spice"
    bias.write_text(cgm_bias.subcircuit(data, form))
    return [block, bias]


def write(spice_folder, path=design.DESIGN):
    """cells/lna.spice and cells/cgm_bias.spice of the selected form, and
    cells/lna_FORM.spice and cells/cgm_bias_FORM.spice of each other form."""
    data = design.load(path)
    folder = Path(spice_folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    forms = [(data["form"], "")] + [(form, f"_{form}") for form in design.others(data["form"])]
    texts = {}
    for form, suffix in forms:
        texts[f"{NAME}{suffix}.spice"] = subcircuit(data, form)
        texts[f"{cgm_bias.NAME}{suffix}.spice"] = cgm_bias.subcircuit(data, form)
    for name, text in texts.items():
        target = folder / name
        target.write_text(text)
        written.append(target)
    return written


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# The signal runs left to right and every p net lies above the centre
# line y = 0, its n twin mirrored below. Metal3 runs along x and Metal4
# along y; Metal5 and TopMetal1 serve the cap_cmim plates and the ibn
# feed. The rails run along the top and bottom edges, vdd outside vss.

MARGIN = 1.10               # the table holds the schematic reference and no crossing
ROUTE = 0.30                # tracks that carry no DC
GAP = 2.0                   # cell to cell, and cell to a spine
RAIL = 5.0                  # rail width
RAIL_SPACE = 1.0
SPINE_SPACE = 1.0
COMB_FINGERS = 10
MIM_CLEAR = 0.60            # MIM.c, MIM.e
TM1_WIDTH = 1.64            # TM1.a
TV1 = (0.42, 0.42, 0.10, 0.42)      # TopVia1 size, space, Metal5 and TopMetal1 enclosure
SIGNAL = 2.0                # input, output and source tracks, for their resistance
GATE = 1.0                  # stage-2 gate tracks
DROPS = 9.0                 # stage-2 ring to the degeneration capacitors' bottom plates
MIM_GAP = 3.0               # between the two degeneration capacitors

CHECKED = []                # (what, layer, width or cuts, current, rating) of the last draw

ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
        "Metal5": "TopVia1"}


def branch_currents(path=None):
    """The highest current of each branch over the corners, with MARGIN, mA."""
    table = currents.load() if path is None else currents.load(path)
    return {branch: MARGIN * currents.highest(table, branch)[0] for branch in currents.BRANCHES}


def comb(cn):
    """The core block's capacitor of cn fF: 0.2 um fingers at 0.21 um on
    Metal2 and Metal3 (Capacitor geometry screen, section 6), the length
    from the sidewall statement."""
    unit = neutcap.Neutcap(w=0.2, s=0.21, metals="m2m3", n=COMB_FINGERS, l=1.0)
    per_um = unit.stated() / unit.run
    run = cn / per_um
    l = geo.snap((run - unit.s - neutcap.SPINE) / (unit.n - 1) - unit.w)
    cap = neutcap.Neutcap(w=0.2, s=0.21, metals="m2m3", n=COMB_FINGERS, l=l)
    cap.check()
    return cap


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

def cut_rules(cut):
    """Size, space, dense space and enclosure of a cut."""
    if cut == "TopVia1":
        size, space, enclosure, upper_enclosure = TV1
        return size, space, space, max(enclosure, upper_enclosure)
    return RULES["Vn.a"], RULES["Vn.b"], RULES["Vn.b1"], RULES["Vn.c1"]


def cut_count(cut, x1, y1, x2, y2):
    size, space, dense, enclosure = cut_rules(cut)
    xs, ys = geo.cut_grid(x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure,
                          size, space, dense_space=dense)
    return len(xs) * len(ys)


def stack(top, lower, upper, x1, y1, x2, y2, current=0.0, name="stack", grow="y"):
    """Landings and cut arrays from metal lower to metal upper in the box,
    with as many cuts at every level as current asks; a box too small for
    them grows along grow."""
    low, high = ORDER.index(lower), ORDER.index(upper)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if current:
        for index in range(low, high):
            cut = CUTS[ORDER[index]]
            needed = ratings.least_cuts(cut, current)
            for _ in range(200):
                if cut_count(cut, x1, y1, x2, y2) >= needed:
                    break
                if grow == "y":
                    y1, y2 = geo.snap(y1 - 0.05), geo.snap(y2 + 0.05)
                else:
                    x1, x2 = geo.snap(x1 - 0.05), geo.snap(x2 + 0.05)
    least = max(TV1[0] + 2 * TV1[3] if CUTS[ORDER[index]] == "TopVia1"
                else RULES["Vn.a"] + 2 * RULES["Vn.c1"] for index in range(low, high))
    if x2 - x1 < least:
        x1, x2 = (x1 + x2 - least) / 2, (x1 + x2 + least) / 2
    if y2 - y1 < least:
        y1, y2 = (y1 + y2 - least) / 2, (y1 + y2 + least) / 2
    for index in range(low, high):
        cut = CUTS[ORDER[index]]
        size, space, dense, enclosure = cut_rules(cut)
        count = geo.cut_array(top, cut, x1 + enclosure, y1 + enclosure, x2 - enclosure,
                              y2 - enclosure, size, space, dense_space=dense)
        if count == 0:
            raise RuleError(f"lna: no {cut} fits the {name} stack")
        if current:
            rating = ratings.check_cuts(f"{name} {cut}", cut, count, current)
            CHECKED.append((name, cut, count, current, rating))
    for metal in ORDER[low:high + 1]:
        least = TM1_WIDTH if metal == "TopMetal1" else 0.0
        bx1, by1, bx2, by2 = x1, y1, x2, y2
        if bx2 - bx1 < least:
            bx1, bx2 = (bx1 + bx2 - least) / 2, (bx1 + bx2 + least) / 2
        if by2 - by1 < least:
            by1, by2 = (by1 + by2 - least) / 2, (by1 + by2 + least) / 2
        area = kit.metal_area(metal) if metal in kit.METALS else RULES["Mn.d"]
        if (bx2 - bx1) * (by2 - by1) < area:
            if bx2 - bx1 >= by2 - by1:
                extra = (area / (bx2 - bx1) - (by2 - by1)) / 2 + kit.GRID
                by1, by2 = by1 - extra, by2 + extra
            else:
                extra = (area / (by2 - by1) - (bx2 - bx1)) / 2 + kit.GRID
                bx1, bx2 = bx1 - extra, bx2 + extra
        geo.box(top, metal, bx1, by1, bx2, by2)


def track(top, metal, x1, y1, x2, y2, current=0.0, name="track"):
    """A straight track; one carrying DC is checked against its rating."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if current:
        width = geo.snap(min(x2 - x1, y2 - y1))
        rating = ratings.check_track(name, metal, width, current)
        CHECKED.append((name, metal, width, current, rating))
    geo.box(top, metal, x1, y1, x2, y2)
    return db.DBox(x1, y1, x2, y2)


def hline(top, metal, x1, x2, y, width, current=0.0, name="track"):
    return track(top, metal, x1, y - width / 2, x2, y + width / 2, current, name)


def vline(top, metal, x, y1, y2, width, current=0.0, name="track"):
    return track(top, metal, x - width / 2, y1, x + width / 2, y2, current, name)


def width_for(metal, current):
    return geo.snap(max(ROUTE, ratings.least_width(metal, current)))


@dataclass
class Placed:
    cell: object
    trans: object
    pins: dict              # net: (metal, box) in the block's frame

    @property
    def box(self):
        return self.cell.dbbox().transformed(self.trans)

    def ring(self):
        """Outer edge of the instance's guard ring: its Activ extent."""
        return self.cell.dbbox_per_layer(geo.layer(self.cell.layout(), "Activ")).transformed(
            self.trans)

    def pin(self, net):
        return self.pins[net][1]


def put(top, cell, rotation, left=None, centre_y=0.0, x=None, y=None):
    """Insert cell under rotation, its extent's left edge at left and its
    centre at centre_y, or its origin at (x, y)."""
    if left is not None:
        extent = cell.dbbox().transformed(rotation)
        x = left - extent.left
        y = centre_y - extent.center().y
    trans = db.DTrans(geo.snap(x), geo.snap(y)) * rotation
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    found = {net: (metal, box.transformed(trans))
             for net, (metal, box) in cgm_bias.terminals(cell).items()}
    return Placed(cell, trans, found)


def strap(placed, net):
    """The whole Metal3 strap under a pin of a pair, in the block's frame."""
    metal, pin = placed.pins[net]
    inverse = placed.trans.inverted()
    local = pin.transformed(inverse)
    index = geo.layer(placed.cell.layout(), metal)
    for shape in placed.cell.shapes(index).each():
        if shape.dbox.contains(local.center()) and shape.dbox.width() + 1e-6 >= local.width():
            return shape.dbox.transformed(placed.trans)
    raise kit.KitError(f"lna: no strap under pin {net} of {placed.cell.name}")


def ring_tap(top, placed, side, at):
    """A Metal1 to Metal3 stack on one side of a placed cell's ring, centred at at."""
    ring = placed.ring()
    width = guardring.Ring(1.0, 1.0).ring
    half = 0.5
    if side == "left":
        box = (ring.left, at - half, ring.left + width, at + half)
    elif side == "right":
        box = (ring.right - width, at - half, ring.right, at + half)
    elif side == "top":
        box = (at - half, ring.top - width, at + half, ring.top)
    else:
        box = (at - half, ring.bottom, at + half, ring.bottom + width)
    stack(top, "Metal1", "Metal3", *box)
    return db.DBox(*box)


# ----------------------------------------------------------------------
# Block layout
# ----------------------------------------------------------------------

class Block:
    """The top cell and the net geometry shared between the drawing steps."""

    def __init__(self, layout, design_data, form):
        if form != "cdeg":
            raise RuleError(f"lna: the layout draws the cdeg form, not {form}")
        self.layout = layout
        self.sizes = design_data[form]
        self.amps = branch_currents()
        self.cn = neutralization(design_data, form)
        self.top = layout.create_cell(NAME)
        self.spines = []        # (net, x, width, current) of the Metal4 spines between the rails
        self.rings = []         # (x, y, upward) of the Metal4 ring straps to a vss rail

    def array(self, ohms, current=0.0):
        array = dataclasses.replace(design.resistor_pair(ohms), current=current)
        return rppdarray.draw(self.layout, array)


def anchored(top, cell, rotation, left, net):
    """Place a pair cell so that its strap net lies on y = 0."""
    extent = cell.dbbox().transformed(rotation)
    pins = cgm_bias.terminals(cell)
    centre = pins[net][1].transformed(rotation).center()
    return put(top, cell, rotation, x=left - extent.left, y=-centre.y)


def tap_to_rail(block, x, y, upward):
    """A ring stack at (x, y) that a Metal4 strap takes to the vss rail."""
    block.rings.append((x, y, upward))


def draw_bias(block, left):
    """The shift resistors, the replica and the stage-1 gate bias; the
    column's right edge and the nets it leaves for the rest."""
    top, amps = block.top, block.amps
    sizes = block.sizes

    shift_cell = block.array(2 * shift(sizes), amps["replica"] / 2)
    shift_array = put(top, shift_cell, db.DTrans.R270, left=left)
    replica = block.sizes["replica"]
    mirror_cell = cascmirror.draw(block.layout, CascMirror(finger=replica["finger"],
                                                           l=replica["l"], ratio=2))
    mirror = put(top, mirror_cell, db.DTrans.R0, left=shift_array.box.right + GAP)
    bias_cell = block.array(sizes["stage1"]["bias"])
    # Every port of a two-unit string lies in one column; under R90 it is
    # the right side, a2 on top, then b2, b1 and a1.
    bias = put(top, bias_cell, db.DTrans.R90, left=mirror.box.right + 3 * GAP)

    # ibr: the replica's straps up to one Metal3 line over both arrays
    ring = mirror.ring()
    y_ibr = geo.snap(ring.top + 1.5)
    for net in ("iref", "iout"):
        box = strap(mirror, net)
        track(top, "Metal3", box.left, box.top, box.right, y_ibr + ROUTE / 2)
    tracks = [shift_array.pin("a2"), shift_array.pin("b2")]
    x_join = geo.snap(bias.box.left - 1.0)
    # b2 spans the inner units only, so both tracks meet on the centre line
    hline(top, "Metal3", min(box.left for box in tracks), max(box.right for box in tracks), 0.0,
          ROUTE)
    for box in tracks:
        stack(top, "Metal2", "Metal3", box.left, -ROUTE / 2, box.right, ROUTE / 2)
    outer = tracks[0]
    hline(top, "Metal3", outer.left, x_join + ROUTE / 2, y_ibr, ROUTE, amps["replica"], "ibr")
    stack(top, "Metal2", "Metal3", outer.left, y_ibr - ROUTE / 2, outer.right, y_ibr + ROUTE / 2)
    # the gate-bias array's ibr ports back over the array to a Metal4 join
    ends = [bias.pin("a1"), bias.pin("b1")]
    low = min(box.center().y for box in ends)
    vline(top, "Metal4", x_join, min(low, y_ibr) - ROUTE / 2, max(y_ibr, low) + ROUTE / 2, ROUTE)
    for y in [y_ibr] + [box.center().y for box in ends]:
        stack(top, "Metal3", "Metal4", x_join - ROUTE / 2, y - ROUTE / 2, x_join + ROUTE / 2,
              y + ROUTE / 2)
    for box in ends:
        y = box.center().y
        hline(top, "Metal3", x_join - ROUTE / 2, box.right, y, ROUTE)
        stack(top, "Metal2", "Metal3", box.left, y - ROUTE / 2, box.right, y + ROUTE / 2)

    # vss: the replica's rail strap, the one that reaches the ring, down to a Metal4 strap
    index = geo.layer(block.layout, "Metal3")
    box = max((shape.dbox for shape in mirror_cell.shapes(index).each()),
              key=lambda box: box.height()).transformed(mirror.trans)
    y_rail = geo.snap(ring.bottom - 1.0)
    track(top, "Metal3", box.left, y_rail - 0.5, box.right, box.bottom)
    tap_to_rail(block, box.center().x, y_rail, False)

    # vcn: the cascode strap down and out to the left edge
    box = strap(mirror, "vcas")
    y_vcn = geo.snap(y_rail - 1.5)
    track(top, "Metal3", box.left, y_vcn - ROUTE / 2, box.right, box.bottom)
    hline(top, "Metal3", 0.0, box.right, y_vcn, ROUTE)
    geo.pin(top, "Metal3", 0.0, y_vcn - ROUTE / 2, 1.0, y_vcn + ROUTE / 2, "vcn")

    # ibn: from the left edge over the shift array's ibn tracks, then on Metal5
    ibn = [shift_array.pin("a1"), shift_array.pin("b1")]
    hline(top, "Metal3", 0.0, max(box.right for box in ibn), 0.0, ROUTE, amps["replica"], "ibn")
    for box in ibn:
        stack(top, "Metal2", "Metal3", box.left, -ROUTE / 2, box.right, ROUTE / 2)
    geo.pin(top, "Metal3", 0.0, -ROUTE / 2, 1.0, ROUTE / 2, "ibn")
    last = max(ibn, key=lambda box: box.right)
    stack(top, "Metal3", "Metal5", last.left, -0.25, last.right, 0.25)

    # rings of the arrays up to the vss rail
    for placed in (shift_array, bias):
        ring = placed.ring()
        at = ring.center().x
        ring_tap(top, placed, "top", at)
        tap_to_rail(block, at, ring.top - 0.18, True)
    return bias, last.center().x


def draw_stage1(block, left, bias):
    """Stage 1 in its ring with both capacitors, its vss spine and load."""
    top, amps = block.top, block.amps
    stage1 = block.sizes["stage1"]
    pair = DiffPair(w=stage1["w"], nf=stage1["nf"], rows=stage1["rows"],
                    current=amps["stage1"])
    test = neutcap.NeutcapCell(comb(block.cn[0]), pair, "s1")
    cell = neutcap.draw_test(block.layout, test)
    # combs to the left, strap ends to the right, gp on top
    stage = anchored(top, cell, db.DTrans.M135, left, "tail")
    ring = stage.ring()
    exit_x = geo.snap(ring.right + 1.0)
    y_input = geo.snap(max(stage.box.top, bias.box.top) + 1.0 + SIGNAL / 2)

    # gates: out to the right, up on Metal4 to the input lines
    inputs = {}
    for net, sign in (("gp", 1), ("gn", -1)):
        box = strap(stage, net)
        track(top, "Metal3", box.right, box.bottom, exit_x + SIGNAL, box.top)
        y = box.center().y
        stack(top, "Metal3", "Metal4", exit_x, box.bottom, exit_x + SIGNAL, box.top)
        vline(top, "Metal4", exit_x + SIGNAL / 2, y - sign * ROUTE / 2,
              sign * (y_input + SIGNAL / 2), SIGNAL)
        inputs[net] = exit_x + SIGNAL / 2
    x_in = inputs["gp"]
    for net, sign, name in (("a2", 1, "inp"), ("b2", -1, "inn")):
        y = sign * y_input
        hline(top, "Metal3", 0.0, x_in + SIGNAL / 2, y, SIGNAL)
        stack(top, "Metal3", "Metal4", x_in - SIGNAL / 2, y - SIGNAL / 2, x_in + SIGNAL / 2,
              y + SIGNAL / 2)
        geo.pin(top, "Metal3", 0.0, y - SIGNAL / 2, 1.0, y + SIGNAL / 2, name)
        # the gate-bias array's input port rises to its line
        box = bias.pin(net)
        end = box.center().y
        stack(top, "Metal2", "Metal4", box.left, end - 0.3, box.right, end + 0.3)
        vline(top, "Metal4", box.center().x, end, y, ROUTE)
        stack(top, "Metal3", "Metal4", box.center().x - ROUTE / 2, y - ROUTE / 2,
              box.center().x + ROUTE / 2, y + ROUTE / 2)

    # tail: across the ring, which it taps, to the vss spine
    tail = strap(stage, "tail")
    spine_w = width_for("Metal4", amps["tail1"])
    x_spine = geo.snap(x_in + SIGNAL / 2 + SPINE_SPACE + spine_w / 2)
    track(top, "Metal3", tail.right, tail.bottom, x_spine + spine_w / 2, tail.top,
          amps["tail1"], "stage-1 tail")
    stack(top, "Metal1", "Metal3", ring.right - 0.36, tail.bottom, ring.right, tail.top)
    stack(top, "Metal3", "Metal4", x_spine - spine_w / 2, tail.bottom, x_spine + spine_w / 2,
          tail.top, amps["tail1"], "stage-1 tail")
    block.spines.append(("vss", x_spine, spine_w, amps["tail1"]))

    # load: drains on the left tracks, vdd on the right
    load_cell = block.array(stage1["load"], amps["stage1"])
    load = put(top, load_cell, db.DTrans.R90, left=x_spine + spine_w / 2 + GAP)
    drains = {}
    for net, port in (("dp", "a2"), ("dn", "b2")):
        box = strap(stage, net)
        target = load.pin(port)
        drains[net] = box
        track(top, "Metal3", box.right, box.bottom, target.right, box.top, amps["stage1"],
              f"stage-1 {net}")
        stack(top, "Metal2", "Metal3", target.left, box.bottom, target.right, box.top,
              amps["stage1"], f"stage-1 load {port}")
    supply = [load.pin("a1"), load.pin("b1")]
    vdd_w = width_for("Metal3", 2 * amps["stage1"])
    spine_vdd = width_for("Metal4", 2 * amps["stage1"])
    x_vdd = geo.snap(load.box.right + GAP + spine_vdd / 2)
    hline(top, "Metal3", min(b.left for b in supply), x_vdd + spine_vdd / 2, 0.0, vdd_w,
          2 * amps["stage1"], "stage-1 vdd")
    for box in supply:
        stack(top, "Metal2", "Metal3", box.left, -vdd_w / 2, box.right, vdd_w / 2,
              amps["stage1"], "stage-1 load vdd")
    stack(top, "Metal3", "Metal4", x_vdd - spine_vdd / 2, -vdd_w / 2, x_vdd + spine_vdd / 2,
          vdd_w / 2, 2 * amps["stage1"], "stage-1 vdd")
    block.spines.append(("vdd", x_vdd, spine_vdd, 2 * amps["stage1"]))

    # the load's ring to the vss spine
    tap = ring_tap(top, load, "left", 0.0)
    hline(top, "Metal3", x_spine, tap.right, 0.0, 1.0)
    return load, drains, x_vdd + spine_vdd / 2


def mim_tab(top, plate, side, y, current=0.0):
    """A Metal5 tab from a cap_cmim's bottom plate out to one side, with a
    Metal3 landing under its end; returns the landing's x."""
    length = 2.0
    if side == "left":
        x1, x2 = plate.left - length, plate.left
        end = (x1, x1 + 1.0)
    else:
        x1, x2 = plate.right, plate.right + length
        end = (x2 - 1.0, x2)
    geo.box(top, "Metal5", x1, y - 0.5, x2, y + 0.5)
    stack(top, "Metal3", "Metal5", end[0], y - 0.5, end[1], y + 0.5, current, "mim tab")
    return (end[0] + end[1]) / 2


def mim_top(top, mim_box, side, y, further=0.0):
    """A TopMetal1 tab from a cap_cmim's top plate out past its bottom
    plate, down to Metal4; returns the Metal4 landing's centre x."""
    reach = MIM_CLEAR + 0.9 + further
    half = TM1_WIDTH / 2
    if side == "left":
        x2 = mim_box.left - reach
        x1 = x2 - TM1_WIDTH
        geo.box(top, "TopMetal1", x1, y - half, mim_box.left + 1.0, y + half)
    else:
        x1 = mim_box.right + reach
        x2 = x1 + TM1_WIDTH
        geo.box(top, "TopMetal1", mim_box.right - 1.0, y - half, x2, y + half)
    stack(top, "Metal4", "TopMetal1", x1, y - half, x2, y + half)
    return (x1 + x2) / 2


def draw_coupling(block, left, load, drains, x_ibn):
    """The coupling capacitors above and below the stage-2 gate bias."""
    top, layout = block.top, block.layout
    length = geo.snap(block.sizes["coupling"]["side"])
    cell = kit.cmim(layout, length, length)
    bias_cell = block.array(block.sizes["stage2"]["bias"])
    bias_box = bias_cell.dbbox().transformed(db.DTrans.R90)
    y_mim = geo.snap(bias_box.height() / 2 + 1.0 + MIM_CLEAR)
    x_mim = geo.snap(left + MIM_CLEAR + 2.0)
    upper = put(top, cell, db.DTrans.R0, x=x_mim, y=y_mim)
    lower = put(top, cell, db.DTrans.M0, x=x_mim, y=-y_mim)
    bias = put(top, bias_cell, db.DTrans.R90, left=x_mim + 1.5)

    # bottom plates on the stage-1 drains
    tops = {}
    for placed, net, sign in ((upper, "dp", 1), (lower, "dn", -1)):
        mim = placed.cell.dbbox_per_layer(geo.layer(layout, "MIM")).transformed(placed.trans)
        plate = placed.box
        y = drains[net].center().y
        edge = plate.bottom if sign > 0 else plate.top
        geo.box(top, "Metal5", plate.left, min(edge, y - 0.6), plate.left + 1.5,
                max(edge, y + 0.6))
        stack(top, "Metal3", "Metal5", plate.left, y - 0.6, plate.left + 1.5, y + 0.6)
        hline(top, "Metal3", load.pin("a2" if sign > 0 else "b2").left, plate.left + 1.5, y,
              drains[net].height())
        tops[net] = mim

    # ibn along the centre line on Metal5, down onto the array's ibn ports,
    # which lie under the centre line on its right side
    feed = [bias.pin("b1"), bias.pin("a1")]
    x = feed[0].center().x
    hline(top, "Metal5", x_ibn - 0.25, x + 0.25, 0.0, 0.5, block.amps["replica"], "ibn feed")
    vline(top, "Metal5", x, 0.25, feed[0].center().y, 0.5)
    stack(top, "Metal2", "Metal5", feed[0].left, feed[0].center().y - 0.3, feed[0].right,
          feed[0].center().y + 0.3)
    vline(top, "Metal2", x, feed[0].center().y, feed[1].center().y, 1.0)

    ring = bias.ring()
    at = ring.center().x
    ring_tap(top, bias, "top", at)
    tap_to_rail(block, at, ring.top - 0.18, True)
    return tops, bias


def draw_stage2(block, left, bias, tops):
    """Both stage-2 sides in their rings, the capacitors between them and
    the source resistors; the output lines and the column's right edge."""
    top, layout, amps = block.top, block.layout, block.amps
    stage2 = block.sizes["stage2"]
    side = degenerated_pair(stage2)
    pair = DiffPair(w=side["w"], nf=side["nf"], rows=side["rows"], current=amps["stage2"] / 2)
    pair_cell = diffpair.draw(layout, pair)
    cap = comb(block.cn[1])
    inner = 1.0
    comb_cell, _ = neutcap.draw(layout, cap, inner)

    # the gate lines leave the array's right ports for the capacitor's gate terminals
    x_gate = {"g2p": geo.snap(bias.box.right + 1.5), "g2n": geo.snap(bias.box.right + 3.0)}
    x_out = {"outp": geo.snap(x_gate["g2n"] + 1.5), "outn": geo.snap(x_gate["g2n"] + 2.5)}
    comb_left = geo.snap(x_out["outn"] + 2.5)
    capacitor = put(top, comb_cell, db.DTrans.R270, left=comb_left)
    box = capacitor.box
    pair_box = pair_cell.dbbox()
    y_bridge = geo.snap(box.top + 0.5 + GATE / 2)
    y_pair = geo.snap(y_bridge + GATE / 2 + 1.0 - pair_cell.dbbox_per_layer(
        geo.layer(layout, "Activ")).bottom)
    x_pair = geo.snap(box.right + GAP - pair_box.left)
    upper = put(top, pair_cell, db.DTrans.R0, x=x_pair, y=y_pair)
    lower = put(top, pair_cell, db.DTrans.M0, x=x_pair, y=-y_pair)

    y_drain = {}
    y_tail = {}
    for placed, sign, gate, out, source, gate_port, drain_port in (
            (upper, 1, "a2", "outp", "s2p", "gp", "dp"),
            (lower, -1, "b2", "outn", "s2n", "gn", "dn")):
        ring = placed.ring()
        far = ring.top if sign > 0 else ring.bottom

        # gates: both straps out towards the centre, bridged on Metal4
        y_b = sign * y_bridge
        ends = []
        for net in ("gp", "gn"):
            s = strap(placed, net)
            track(top, "Metal3", s.left, y_b - GATE / 2 * sign, s.right,
                  s.bottom if sign > 0 else s.top)
            stack(top, "Metal3", "Metal4", s.left, y_b - GATE / 2, s.right, y_b + GATE / 2)
            ends.append(s)
        hline(top, "Metal4", ends[0].left, ends[1].right, y_b, GATE)
        net = "g2p" if sign > 0 else "g2n"
        xg = x_gate[net]
        hline(top, "Metal3", xg - GATE / 2, ends[0].right, y_b, GATE)

        # the coupling capacitor's top plate and the array's port on one
        # Metal3 line, a Metal4 riser to the bridge and the gate terminal
        port = bias.pin(gate)
        y_port = port.center().y
        mim = tops["dp" if sign > 0 else "dn"]
        y_plate = mim.bottom + 1.5 if sign > 0 else mim.top - 1.5
        x_top = mim_top(top, mim, "right", y_plate)
        vline(top, "Metal4", x_top, y_plate, y_port, GATE)
        hline(top, "Metal3", x_top - GATE / 2, xg + GATE / 2, y_port, GATE)
        stack(top, "Metal2", "Metal3", port.left, y_port - GATE / 2, port.right,
              y_port + GATE / 2)
        terminal = capacitor.pin(gate_port)
        y_g = terminal.center().y
        hline(top, "Metal3", xg - ROUTE / 2, terminal.right, y_g, ROUTE)
        vline(top, "Metal3", xg, min(y_port, y_g) - ROUTE / 2, max(y_port, y_g) + ROUTE / 2, GATE)
        vline(top, "Metal4", xg, min(y_port, y_g, y_b) - GATE / 2,
              max(y_port, y_g, y_b) + GATE / 2, GATE)
        for y, width in ((y_port, GATE), (y_g, ROUTE), (y_b, GATE)):
            stack(top, "Metal3", "Metal4", xg - GATE / 2, y - width / 2, xg + GATE / 2,
                  y + width / 2)
        stack(top, "Metal3", "Metal4", x_top - GATE / 2, y_port - GATE / 2, x_top + GATE / 2,
              y_port + GATE / 2)

        # drains: both straps out away from the centre, joined on Metal3
        current = amps["stage2"]
        width = SIGNAL
        y_d = geo.snap(far + sign * (1.0 + width / 2))
        drains = [strap(placed, net) for net in ("dp", "dn")]
        for s in drains:
            track(top, "Metal3", s.left, s.top if sign > 0 else s.bottom, s.right,
                  y_d + sign * width / 2, current / 2, f"{out} strap")
        y_drain[out] = y_d

        # the drain down to the capacitor's drain terminal across the centre
        x = x_out[out]
        hline(top, "Metal3", x - ROUTE / 2, max(d.right for d in drains), y_d, width)
        drain_pin = capacitor.pin(drain_port)
        y_c = drain_pin.center().y
        stack(top, "Metal3", "Metal4", x - ROUTE / 2, y_d - width / 2, x + ROUTE / 2, y_d + width / 2)
        vline(top, "Metal4", x, y_d, y_c, ROUTE)
        stack(top, "Metal2", "Metal4", x - ROUTE / 2, y_c - 0.1, x + ROUTE / 2, y_c + 0.1)
        hline(top, "Metal2", x, drain_pin.right, y_c, 0.2)

        # the ring up to the rail
        at = ring.center().x
        ring_tap(top, placed, "top" if sign > 0 else "bottom", at)
        tap_to_rail(block, at, far - sign * 0.18, sign > 0)

        # tail towards the centre, then right
        s = strap(placed, "tail")
        t_width = SIGNAL
        y_t = geo.snap(y_b - sign * (GATE / 2 + 0.6 + t_width / 2))
        track(top, "Metal3", s.left, y_t - sign * t_width / 2, s.right,
              s.bottom if sign > 0 else s.top, current, f"{source} strap")
        y_tail[source] = y_t
    return upper, y_drain, y_tail


def draw_sources(block, upper, y_tail, y_drain):
    """The degeneration capacitors beside the stage-2 cells, the source
    resistors to vss and the stage-2 load to vdd; the outputs end at the
    right edge."""
    top, layout, amps = block.top, block.layout, block.amps
    degeneration = block.sizes["degeneration"]
    current = amps["degeneration"]
    load_current = amps["stage2"]
    ring = upper.ring()

    # degeneration capacitors, the upper one's bottom plate on s2p
    design.cmim_half(degeneration["side"])
    w = geo.snap(degeneration["side"])
    l = geo.snap(degeneration["side"] / 2)
    cell = kit.cmim(layout, w, l)
    x_mim = geo.snap(ring.right + DROPS + MIM_CLEAR)
    cdp = put(top, cell, db.DTrans.R0, x=x_mim, y=MIM_GAP / 2)
    cdn = put(top, cell, db.DTrans.M0, x=x_mim, y=-MIM_GAP / 2)
    mims = [placed.cell.dbbox_per_layer(geo.layer(layout, "MIM")).transformed(placed.trans)
            for placed in (cdp, cdn)]
    for placed, source in ((cdp, "s2p"), (cdn, "s2n")):
        mim_tab(top, placed.box, "left", y_tail[source])
    # top plates across the centre line on Metal4
    for mim, source, sign, further in ((mims[0], "s2n", 1, 2.0), (mims[1], "s2p", -1, 4.5)):
        y = mim.bottom + 12.0 if sign > 0 else mim.top - 12.0
        x = mim_top(top, mim, "left", y, further)
        y_source = y_tail[source]
        vline(top, "Metal4", x, y, y_source, SIGNAL)
        stack(top, "Metal3", "Metal4", x - SIGNAL / 2, y_source - SIGNAL / 2, x + SIGNAL / 2,
              y_source + SIGNAL / 2)

    # source resistors right of the capacitors, the source lines under
    # the bottom plates that they belong to
    resistor_cell = block.array(degeneration["rs"], current)
    resistors = put(top, resistor_cell, db.DTrans.R270, left=cdp.box.right + GAP)
    for source, port in (("s2p", "a1"), ("s2n", "b1")):
        y = y_tail[source]
        box = resistors.pin(port)
        hline(top, "Metal3", ring.left, box.right, y, SIGNAL, current, f"{source}")
        stack(top, "Metal2", "Metal3", box.left, y - SIGNAL / 2, box.right, y + SIGNAL / 2,
              current, f"{source} resistor")

    # vss out of the right tracks, over the ring, to a spine
    sink = [resistors.pin("a2"), resistors.pin("b2")]
    spine_w = width_for("Metal4", 2 * current)
    width = width_for("Metal3", 2 * current)
    r_ring = resistors.ring()
    x_spine = geo.snap(r_ring.right + GAP + spine_w / 2)
    hline(top, "Metal3", min(b.left for b in sink), x_spine + spine_w / 2, 0.0, width,
          2 * current, "degeneration vss")
    for box in sink:
        stack(top, "Metal2", "Metal3", box.left, -width / 2, box.right, width / 2, current,
              "degeneration vss")
    stack(top, "Metal1", "Metal3", r_ring.right - 0.36, -width / 2, r_ring.right, width / 2)
    stack(top, "Metal3", "Metal4", x_spine - spine_w / 2, -width / 2, x_spine + spine_w / 2,
          width / 2, 2 * current, "degeneration vss")
    block.spines.append(("vss", x_spine, spine_w, 2 * current))

    # stage-2 load, vdd to a spine on its right
    load_cell = block.array(block.sizes["stage2"]["load"], load_current)
    load = put(top, load_cell, db.DTrans.R90, left=x_spine + spine_w / 2 + GAP)
    supply = [load.pin("a1"), load.pin("b1")]
    vdd_w = width_for("Metal3", 2 * load_current)
    spine_vdd = width_for("Metal4", 2 * load_current)
    x_vdd = geo.snap(load.box.right + GAP + spine_vdd / 2)
    hline(top, "Metal3", min(b.left for b in supply), x_vdd + spine_vdd / 2, 0.0, vdd_w,
          2 * load_current, "stage-2 vdd")
    for box in supply:
        stack(top, "Metal2", "Metal3", box.left, -vdd_w / 2, box.right, vdd_w / 2, load_current,
              "stage-2 load vdd")
    stack(top, "Metal3", "Metal4", x_vdd - spine_vdd / 2, -vdd_w / 2, x_vdd + spine_vdd / 2,
          vdd_w / 2, 2 * load_current, "stage-2 vdd")
    block.spines.append(("vdd", x_vdd, spine_vdd, 2 * load_current))
    tap = ring_tap(top, load, "left", 0.0)
    hline(top, "Metal3", x_spine, tap.right, 0.0, 1.0)

    # outputs: up beside the stage-2 cell, over the capacitors to the load and the right edge
    right = geo.snap(x_vdd + spine_vdd / 2 + GAP + 1.0)
    y_out = geo.snap(cdp.box.top + 1.0 + SIGNAL / 2)
    x_rise = geo.snap(ring.right + 1.0 + SIGNAL / 2)
    for out, port, sign in (("outp", "a2", 1), ("outn", "b2", -1)):
        y = y_drain[out]
        level = sign * y_out
        hline(top, "Metal3", ring.left, x_rise + SIGNAL / 2, y, SIGNAL, load_current, out)
        vline(top, "Metal4", x_rise, y, level, SIGNAL, load_current, f"{out} riser")
        for at in (y, level):
            stack(top, "Metal3", "Metal4", x_rise - SIGNAL / 2, at - SIGNAL / 2,
                  x_rise + SIGNAL / 2, at + SIGNAL / 2, load_current, f"{out} riser")
        hline(top, "Metal3", x_rise - SIGNAL / 2, right, level, SIGNAL, load_current, out)
        geo.pin(top, "Metal3", right - 1.0, level - SIGNAL / 2, right, level + SIGNAL / 2, out)
        # down onto the load's port, between the source line and the vdd line
        box = load.pin(port)
        end = sign * 2.5
        stack(top, "Metal2", "Metal4", box.left, end - 0.5, box.right, end + 0.5,
              load_current, f"{out} load")
        vline(top, "Metal4", box.center().x, end, level, box.width(), load_current,
              f"{out} load riser")
        stack(top, "Metal3", "Metal4", box.left, level - SIGNAL / 2, box.right,
              level + SIGNAL / 2, load_current, f"{out} load riser")
    return right


def draw_rails(block, right):
    """vss and vdd rails along both edges, the spines and ring straps."""
    top = block.top
    extent = top.dbbox()
    reach = geo.snap(max(extent.top, -extent.bottom) + RAIL_SPACE)
    total = block.amps["block"]
    width = max(RAIL, width_for("Metal3", total))
    rails = {"vss": reach + width / 2, "vdd": reach + width + RAIL_SPACE + width / 2}
    for net, y in rails.items():
        for sign in (1, -1):
            hline(top, "Metal3", 0.0, right, sign * y, width, total, f"{net} rail")
    for net, x, spine_w, current in block.spines:
        y = rails[net]
        vline(top, "Metal4", x, -y - width / 2, y + width / 2, spine_w, current, f"{net} spine")
        for sign in (1, -1):
            stack(top, "Metal3", "Metal4", x - spine_w / 2, sign * y - width / 2, x + spine_w / 2,
                  sign * y + width / 2, current, f"{net} spine")
    for x, y, upward in block.rings:
        end = rails["vss"] if upward else -rails["vss"]
        stack(top, "Metal3", "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        vline(top, "Metal4", x, y, end, 1.0)
        stack(top, "Metal3", "Metal4", x - 0.5, end - width / 2, x + 0.5, end + width / 2)
    for net, y in rails.items():
        geo.pin(top, "Metal3", 0.0, y - width / 2, 2.0, y + width / 2, net)


def write_layout(gds_folder, path=design.DESIGN):
    """build/gds/lna.gds of the selected form."""
    data = design.load(path)
    layout = geo.new_layout()
    draw(layout, data, data["form"])
    return geo.write_gds(layout, gds_folder, NAME)


def draw(layout, design_data, form):
    CHECKED.clear()
    block = Block(layout, design_data, form)
    bias, x_ibn = draw_bias(block, 2.0)
    load, drains, right = draw_stage1(block, bias.box.right + GAP, bias)
    tops, bias2 = draw_coupling(block, right + GAP, load, drains, x_ibn)
    pair, y_drain, y_tail = draw_stage2(block, bias2.box.right, bias2, tops)
    right = draw_sources(block, pair, y_tail, y_drain)
    draw_rails(block, right)
    cgm_bias.clear_labels(layout, block.top)
    return block.top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpaircells.blocks.lna")
    parser.add_argument("--spice", default="cells")
    parser.add_argument("--design", default=str(design.DESIGN))
    parser.add_argument("--study", metavar="FOLDER",
                        help="write a study netlist with explicit Cn into FOLDER under build/")
    parser.add_argument("--cn", nargs=2, type=float, metavar=("CN1", "CN2"),
                        help="Cn of each stage in fF, design.toml's by default")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on both Cn")
    parser.add_argument("--form", choices=design.FORMS)
    parser.add_argument("--schematic-devices", action="store_true",
                        help="pairs as in the schematic, not finger by finger")
    parser.add_argument("--tracks", action="store_true",
                        help="draw the layout in memory and list every DC track and cut checked")
    options = parser.parse_args(argv)
    try:
        if options.tracks:
            data = design.load(options.design)
            draw(geo.new_layout(), data, data["form"])
            print(f"{'track':28s} {'layer':9s} {'width or cuts':>14s} {'mA':>7s} {'rating mA':>10s}")
            for name, layer, size, current, rating in CHECKED:
                print(f"{name:28s} {layer:9s} {size:>14g} {current:7.3f} {rating:10.3f}")
            return 0
        if options.study:
            targets = write_study(options.study, options.cn, options.scale, options.form,
                                  not options.schematic_devices, options.design)
        else:
            targets = write(options.spice, options.design)
        for target in targets:
            print(f"lna: {target}")
    except (RuleError, KitError, KeyError, OSError) as error:
        print(f"lna: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
