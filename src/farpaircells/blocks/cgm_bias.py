# ----------------------------------------------------------------------
# cgm_bias.py   Cascoded constant-gm bias reference
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import geometry as geo
from .. import kit
from ..cells import fingers, guardring, rppdarray
from ..cells.fingers import BUS_WIDTH, GATE_BUS, GATE_PAD, STRAP_SPACE, STRAP_WIDTH
from ..cells.rppdarray import RppdArray
from ..kit import RULES, RuleError
from . import design

NAME = "cgm_bias"
PORTS = ["ibn", "vcn", "vdd", "vss"]

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CORE_L = 0.13               # the pairs' length, so that gm follows 1/rs
START_W, START_L = 0.15, 40.0   # start-up pull-up, always on, a few hundred nA
RPPD_W = 1.0                # reference resistors
# Wide pmos fingers keep the extracted reference near a hundred devices,
# which every bench of the block simulates finger by finger.
PMOS_FINGER = 10.0          # pmos mirror fingers, um
PMOS_ROWS = 2               # rows of the pmos mirror array


def mos(name, drain, gate, source, bulk, model, w, l, fingers=1):
    return (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"w={geo.snap(w):g}u l={geo.snap(l):g}u ng={fingers}")


def finger_count(w, finger=2.5):
    """Finger count that keeps fingers near the width given."""
    return max(1, round(w / finger))


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def bulk(self):
        return "vdd" if self.model == PMOS else "vss"

    @property
    def finger(self):
        return geo.snap(self.w / self.fingers)

    def line(self):
        return mos(self.name, self.drain, self.gate, self.source, self.bulk, self.model,
                   self.w, self.l, self.fingers)


def mirror_devices(reference):
    """The pmos mirror on pg: core, cascode gate branch and the feed."""
    wp, lp = reference["wp"], reference["lp"]
    feed = reference["feed"] * wp
    core, fed = finger_count(wp, PMOS_FINGER), finger_count(feed, PMOS_FINGER)
    return [
        Device("XP1", "n1", "pg", "vdd", PMOS, wp, lp, core),
        Device("XP2", "pg", "pg", "vdd", PMOS, wp, lp, core),
        Device("XP3", "vcn", "pg", "vdd", PMOS, wp, lp, core),
        Device("XP4", "ibn", "pg", "vdd", PMOS, feed, lp, fed),
    ]


def core_devices(reference):
    """The nmos devices, in the order of their rows from the top."""
    wn, k = reference["wn"], reference["k"]
    wc = reference["cascode"] * wn
    return [
        Device("XC2", "pg", "vcn", "x2", NMOS, k * wc, CORE_L, finger_count(k * wc)),
        Device("XN2", "x2", "n1", "s2", NMOS, k * wn, CORE_L, finger_count(k * wn)),
        Device("XN1", "x1", "n1", "vss", NMOS, wn, CORE_L, 1),
        Device("XC1", "n1", "vcn", "x1", NMOS, wc, CORE_L, finger_count(wc)),
        Device("XN3", "vcn", "vcn", "r3", NMOS, wc, CORE_L, finger_count(wc)),
        Device("XS3", "st", "vcn", "vss", NMOS, 1.0, CORE_L, 1),
        Device("XS1", "pg", "st", "vss", NMOS, 1.0, CORE_L, 1),
    ]


def start_device():
    return Device("XS2", "st", "vss", "vdd", PMOS, START_W, START_L, 1)


def resistor_arrays(reference):
    """rs, and rcas as a string of units of rs's length where it is a whole multiple."""
    rs, rcas = reference["rs"], reference["rcas"]
    series = max(1, round(rcas / rs))
    return (RppdArray(w=RPPD_W, l=design.rppd_length(rs, w=RPPD_W), resistors=1),
            RppdArray(w=RPPD_W, l=design.rppd_length(rcas, w=RPPD_W, series=series),
                      series=series, resistors=1))


def by_name(reference):
    devices = mirror_devices(reference) + core_devices(reference) + [start_device()]
    return {device.name: device for device in devices}


def devices(reference):
    """Device lines of the reference, on the port names."""
    found = by_name(reference)
    rs, rcas = resistor_arrays(reference)
    array = pmos_array(reference)
    dummy = mirror_devices(reference)[0]
    dummies = 2 * array.rows
    return [
        "* core: XN1 diode through its cascode, XN2 k times wider over rs",
        found["XP1"].line(),
        found["XP2"].line(),
        found["XC1"].line(),
        found["XN1"].line(),
        found["XC2"].line(),
        found["XN2"].line(),
        f"XRS s2 vss vss {rs.name}",
        "",
        "* nmos cascode gate: one diode over a resistor drop",
        found["XP3"].line(),
        found["XN3"].line(),
        f"XR3 r3 vss vss {rcas.name}",
        "",
        "* feed of the block's replica and sink mirrors",
        found["XP4"].line(),
        "",
        "* dummy gates at both ends of every row of the pmos array",
        mos("XPD", "vdd", "vdd", "vdd", "vdd", PMOS, dummies * dummy.finger, dummy.l, dummies),
        "",
        "* start-up: XS1 pulls pg down until XS3 sees vcn rise",
        "* XS1 sinks to vss and not into n1, because with the cascodes off",
        "* n1 takes no current. XS3 senses vcn, not n1, because n1 drifts up",
        "* to 0.4 V during a ramp and would release the start-up too early.",
        found["XS1"].line(),
        found["XS2"].line(),
        found["XS3"].line(),
    ]


def subcircuit(design_data, form):
    reference = design_data[form]["reference"]
    arrays = resistor_arrays(reference)
    lines = [
        f"* {NAME}: written by farpaircells.blocks.cgm_bias from design.toml, {form} form",
        f"* rs {reference['rs']:g} ohm, k = {reference['k']}",
        "",
        *(rppdarray.subcircuit(array).rstrip("\n") + "\n" for array in arrays),
        f".subckt {NAME} {' '.join(PORTS)}",
        *devices(reference),
        f".ends {NAME}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Pmos array
# ----------------------------------------------------------------------
# The four mirror devices share gate and source, so the array is rows of
# two-finger units round one drain each, with a dummy gate at both row
# ends. The three core branches take the same number of units in every
# row, spread among the feed's units and mirrored about the row's middle.

@dataclass(frozen=True)
class PmosArray:
    names: tuple            # devices, feed last
    drains: tuple           # drain net of each device
    units: tuple            # two-finger units of each device
    finger: float
    l: float
    rows: int = PMOS_ROWS

    def check(self):
        for name, units in zip(self.names, self.units):
            if units % (2 * self.rows):
                raise RuleError(f"cgm_bias: {name} has {units} units, which {self.rows} rows "
                                f"cannot hold in mirrored halves")

    def half(self, row):
        """One half row of device indices, left to right."""
        small = [index for index in range(len(self.names) - 1)]
        turn = row % len(small)
        small = small[turn:] + small[:turn]
        per_half = [units // (2 * self.rows) for units in self.units]
        pieces = [index for index in small for _ in range(per_half[index])]
        size = sum(per_half)
        slots = [int((k + 0.5) * size / len(pieces)) for k in range(len(pieces))]
        row_units = [len(self.names) - 1] * size
        for slot, index in zip(slots, pieces):
            row_units[slot] = index
        return row_units

    def pattern(self, row):
        half = self.half(row)
        return half + half[::-1]


def pmos_array(reference):
    mirror = mirror_devices(reference)
    fingers_of = [device.fingers for device in mirror]
    if any(count % 2 for count in fingers_of):
        raise RuleError("cgm_bias: a pmos mirror device has an odd finger count")
    array = PmosArray(names=tuple(device.name for device in mirror),
                      drains=tuple(device.drain for device in mirror),
                      units=tuple(count // 2 for count in fingers_of),
                      finger=mirror[0].finger, l=mirror[0].l)
    array.check()
    return array


# ----------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------

VIA_PAD = 0.29              # half width of a gate via landing
ROW_GAP = geo.snap(2 * GATE_BUS[1] + RULES["Gat.b"] + 0.10)
BUS_MARGIN = 0.10           # bus end past the outer strip


@dataclass(frozen=True)
class Row:
    model: str
    finger: float
    l: float
    strips: tuple           # net of every source/drain strip, left to right
    gates: tuple            # net of every gate; "dummy" at the row ends

    @property
    def gate_net(self):
        nets = {net for net in self.gates if net != "dummy"}
        if len(nets) != 1:
            raise RuleError(f"cgm_bias: a row holds gates of {len(nets)} nets, not one")
        return nets.pop()

    @property
    def bus_nets(self):
        return list(dict.fromkeys(self.strips))


def device_row(device):
    """One device: sources on the even strips, drains on the odd."""
    strips = tuple(device.source if index % 2 == 0 else device.drain
                   for index in range(device.fingers + 1))
    return Row(device.model, device.finger, device.l, strips, (device.gate,) * device.fingers)


def pmos_rows(array):
    rows = []
    for row in range(array.rows):
        strips = ["vdd", "vdd"]
        for index in array.pattern(row):
            strips += [array.drains[index], "vdd"]
        strips.append("vdd")
        gates = ("dummy",) + ("pg",) * (len(strips) - 3) + ("dummy",)
        rows.append(Row(PMOS, array.finger, array.l, tuple(strips), gates))
    return rows


def strap_positions(nets, start=0.0):
    pitch = STRAP_WIDTH + STRAP_SPACE
    return {net: geo.snap(start + k * pitch) for k, net in enumerate(nets)}


def draw_row(cell, row, y0, strap_x):
    """A kit PCell row at y0 with its gate bus below and its Metal2 buses,
    each reaching the Metal3 strap of its net."""
    layout = cell.layout()
    pcell = "pmos" if row.model == PMOS else "nmos"
    mos, poly, strips = fingers.mos_row(layout, pcell, row.model, row.finger, row.l,
                                        len(row.gates))
    cell.insert(db.DCellInstArray(mos.cell_index(), db.DTrans(0, y0)))

    # gate contacts below the row
    for gate, net in zip(poly, row.gates):
        fingers.gate_contact(cell, gate, y0, row.finger, above=False)
        if net == "dummy":
            fingers.dummy_pad(cell, gate, y0)

    # gate bus out to its strap
    net = row.gate_net
    centres = [(gate.left + gate.right) / 2 for gate, name in zip(poly, row.gates)
               if name != "dummy"]
    x = strap_x[net] + STRAP_WIDTH / 2
    low = min(min(centres) - GATE_PAD, x - VIA_PAD)
    high = max(max(centres) + GATE_PAD, x + VIA_PAD)
    geo.box(cell, "Metal1", low, y0 - GATE_BUS[1], high, y0 - GATE_BUS[0])
    geo.via_stack(cell, "Metal1", "Metal3", x - VIA_PAD, y0 - GATE_BUS[1], x + VIA_PAD,
                  y0 - GATE_BUS[0])

    # source and drain buses out to their straps
    bus_y = fingers.bus_rows(row.bus_nets, row.finger)
    reach = [strap_x[name] for name in row.bus_nets]
    left = min(strips[0].left - BUS_MARGIN, min(reach))
    right = max(strips[-1].right + BUS_MARGIN, max(reach) + STRAP_WIDTH)
    for name, y in bus_y.items():
        geo.box(cell, "Metal2", left, y0 + y, right, y0 + y + BUS_WIDTH)
        fingers.strap_via(cell, strap_x[name], y0 + y)
    for strip, name in zip(strips, row.strips):
        fingers.strip_via(cell, strip, y0 + bus_y[name])
    return poly, strips


def rail_plates(cell, poly, strips, row, y0, left, right):
    """Dummy gates and the end strips joined to the ring at both row ends."""
    fingers.dummy_ties(cell, poly, y0, left, right)
    inset = 0.05
    geo.box(cell, "Metal1", left, y0 + inset, strips[0].right, y0 + row.finger - inset)
    geo.box(cell, "Metal1", strips[-1].left, y0 + inset, right, y0 + row.finger - inset)


def ring_taps(cell, ring, x0, y0, x):
    """The rail strap at x joined to the ring's bottom and top sides."""
    low, high = y0 - ring.ring, y0 + ring.height + ring.ring
    geo.via_stack(cell, "Metal1", "Metal3", x, low, x + STRAP_WIDTH, y0)
    geo.via_stack(cell, "Metal1", "Metal3", x, y0 + ring.height, x + STRAP_WIDTH, high)


@dataclass
class Region:
    cell: object
    straps: dict            # net: left edge of its Metal3 strap
    bottom: float           # Metal3 strap ends, the ring's outer edges
    top: float


def centre(box):
    return (box.left + box.right) / 2


def straps_over(cell, strap_x, bottom, top):
    for x in strap_x.values():
        geo.box(cell, "Metal3", x, bottom, x + STRAP_WIDTH, top)


# ----------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------

def draw_pmos(layout, reference):
    """The mirror array and the start-up pull-up in an n+ ring on vdd."""
    array = pmos_array(reference)
    cell = layout.create_cell(f"{NAME}_pmos")
    rows = pmos_rows(array)

    # the pull-up's strips and gate fix three straps
    start = start_device()
    pull, pull_poly, pull_strips = fingers.mos_row(layout, "pmos", PMOS, start.finger,
                                                    start.l, 1)
    pitch = geo.snap(array.finger + ROW_GAP)
    _, _, sample_strips = fingers.mos_row(layout, "pmos", PMOS, array.finger, array.l,
                                          len(rows[0].gates))
    offset = geo.snap((sample_strips[-1].right - pull_strips[-1].right) / 2)
    strap_x = {
        "vdd": geo.snap(offset + centre(pull_strips[0]) - STRAP_WIDTH / 2),
        "vss": geo.snap(offset + centre(pull_poly[0]) - STRAP_WIDTH / 2),
        "st": geo.snap(offset + centre(pull_strips[1]) - STRAP_WIDTH / 2),
    }
    strap_x.update(strap_positions(["n1", "pg", "vcn", "ibn"],
                                   strap_x["vdd"] + STRAP_WIDTH + STRAP_SPACE))

    # pull-up at the bottom, its strips and gate straight onto the straps
    y_pull = 0.0
    cell.insert(db.DCellInstArray(pull.cell_index(), db.DTrans(offset, y_pull)))
    for net, strip in (("vdd", pull_strips[0]), ("st", pull_strips[1])):
        geo.via_stack(cell, "Metal1", "Metal3", strap_x[net], y_pull + strip.bottom,
                      strap_x[net] + STRAP_WIDTH, y_pull + strip.top)
    gate = db.DBox(pull_poly[0].left + offset, pull_poly[0].bottom, pull_poly[0].right + offset,
                   pull_poly[0].top)
    fingers.gate_contact(cell, gate, y_pull, start.finger, above=False)
    x = strap_x["vss"] + STRAP_WIDTH / 2
    geo.via_stack(cell, "Metal1", "Metal3", x - VIA_PAD, y_pull - GATE_BUS[1], x + VIA_PAD,
                  y_pull - GATE_BUS[0])

    # mirror rows above it
    placed = []
    y0 = geo.snap(y_pull + 0.30 + ROW_GAP)
    for index, row in enumerate(rows):
        y = geo.snap(y0 + index * pitch)
        placed.append((row, y, *draw_row(cell, row, y, strap_x)))

    # ring, dummy ties, rail plates and straps
    ring, x0, y_ring = guardring.surround(cell, net="vdd", tap="n")
    left, right = x0 - ring.ring / 2, x0 + ring.width + ring.ring / 2
    for row, y, poly, strips in placed:
        rail_plates(cell, poly, strips, row, y, left, right)
    bottom, top = y_ring - ring.ring, y_ring + ring.height + ring.ring
    straps_over(cell, strap_x, bottom, top)
    ring_taps(cell, ring, x0, y_ring, strap_x["vdd"])
    return Region(cell, strap_x, bottom, top)


def draw_nmos(layout, reference):
    """The core, the cascode gate diode and the start-up devices in a p+ ring."""
    cell = layout.create_cell(f"{NAME}_nmos")
    rows = [device_row(device) for device in core_devices(reference)]
    strap_x = strap_positions(["vss", "x1", "n1", "x2", "pg", "s2", "vcn", "r3", "st"])

    # rows from the top down
    y = 0.0
    for row in rows:
        y = geo.snap(y - row.finger)
        draw_row(cell, row, y, strap_x)
        y = geo.snap(y - ROW_GAP)

    ring, x0, y_ring = guardring.surround(cell)
    bottom, top = y_ring - ring.ring, y_ring + ring.height + ring.ring
    straps_over(cell, strap_x, bottom, top)
    ring_taps(cell, ring, x0, y_ring, strap_x["vss"])
    return Region(cell, strap_x, bottom, top)


def terminals(cell):
    """Pin boxes of a primitive's top cell by label, before its labels go."""
    layout = cell.layout()
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        texts = cell.shapes(geo.layer(layout, metal + ".text"))
        pins = [shape.dbox for shape in cell.shapes(geo.layer(layout, metal + ".pin")).each()]
        for text in texts.each():
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for box in pins:
                if box.contains(point):
                    found[text.dtext.string] = (metal, box)
    return found


def draw_resistor(layout, array):
    """One rppdarray; a1 leaves at the bottom, a2 is tied to the array's ring."""
    cell = rppdarray.draw(layout, array)
    pins = terminals(cell)
    for name in ("a1", "a2"):
        if name not in pins or pins[name][0] != "Metal2":
            raise kit.KitError(f"cgm_bias: {array.name} has no Metal2 pin {name}")
    ring = cell.dbbox_per_layer(geo.layer(layout, "Activ"))
    _, a1 = pins["a1"]
    _, a2 = pins["a2"]
    if a1.bottom > a2.bottom:
        raise kit.KitError(f"cgm_bias: {array.name} has a1 above a2")

    # a2 out to the ring's left side, down through Via1
    side = guardring.Ring(1.0, 1.0).ring
    geo.box(cell, "Metal2", ring.left, a2.bottom, a2.right, a2.top)
    enclosure = RULES["V1.c1"]
    geo.cut_array(cell, "Via1", ring.left + enclosure, a2.bottom + enclosure,
                  ring.left + side - enclosure, a2.top - enclosure, RULES["V1.a"],
                  RULES["V1.b"])

    # a1 up to Metal3, and the ring's bottom side to Metal3
    x = geo.snap((a1.left + a1.right) / 2 - STRAP_WIDTH / 2)
    geo.via_stack(cell, "Metal2", "Metal3", x, a1.bottom, x + STRAP_WIDTH, a1.top)
    geo.box(cell, "Metal3", x, ring.bottom, x + STRAP_WIDTH, a1.top)
    tap = geo.snap(x - 2 * (STRAP_WIDTH + STRAP_SPACE))
    if tap < ring.left + side:
        tap = geo.snap(x + 2 * (STRAP_WIDTH + STRAP_SPACE))
    geo.via_stack(cell, "Metal1", "Metal3", tap, ring.bottom, tap + STRAP_WIDTH,
                  ring.bottom + side)
    return Region(cell, {"a1": x, "vss": tap}, ring.bottom, ring.top)


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

TRACK = 0.50                # Metal4 channel tracks
TRACK_PITCH = 1.00
CHANNEL_MARGIN = 1.00       # ring edge to the nearest track


def clear_labels(layout, top):
    """Labels below the top cell go, so that only the block's own name its nets."""
    texts = [geo.layer(layout, metal + ".text") for metal in kit.METALS]
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in texts:
                cell.shapes(index).clear()


def clear_offset(fixed, straps, start, step=0.05, limit=400):
    """First x offset from start at which no strap comes within a pitch of a fixed one."""
    pitch = STRAP_WIDTH + STRAP_SPACE
    for k in range(limit):
        dx = geo.snap(start + k * step)
        if all(abs(x + dx - other) >= pitch - 1e-9 for x in straps for other in fixed):
            return dx
    raise RuleError("cgm_bias: no strap offset clears the channel")


def channel(top, net, ends, y):
    """A Metal4 track at y joining Metal3 straps; ends holds (x, y_end) of each strap."""
    half = TRACK / 2
    xs = [x for x, _ in ends]
    right = geo.snap(max(xs) + STRAP_WIDTH + 0.10)
    geo.box(top, "Metal4", min(xs) - 0.10, y - half, right, y + half)
    for x, end in ends:
        geo.box(top, "Metal3", x, min(end, y - half), x + STRAP_WIDTH, max(end, y + half))
        geo.cut(top, "Via3", x + STRAP_WIDTH / 2, y, RULES["Vn.a"])
    return right


def place(top, region, dx, dy):
    top.insert(db.DCellInstArray(region.cell.cell_index(), db.DTrans(dx, dy)))
    return {net: geo.snap(x + dx) for net, x in region.straps.items()}


def draw(layout, design_data, form):
    reference = design_data[form]["reference"]
    top = layout.create_cell(NAME)
    pmos = draw_pmos(layout, reference)
    nmos = draw_nmos(layout, reference)
    rs_array, rcas_array = resistor_arrays(reference)
    rs = draw_resistor(layout, rs_array)
    rcas = draw_resistor(layout, rcas_array)

    # pmos on top, the upper channel under it
    upper = ["n1", "pg", "vcn", "st", "vss"]
    p_straps = place(top, pmos, 0.0, 0.0)
    track = {net: geo.snap(pmos.bottom - CHANNEL_MARGIN - k * TRACK_PITCH)
             for k, net in enumerate(upper)}

    # nmos under the channel, its straps clear of the pmos straps
    n_top = geo.snap(track[upper[-1]] - CHANNEL_MARGIN)
    dx = clear_offset([p_straps[net] for net in upper], list(nmos.straps.values()), 0.0)
    n_straps = place(top, nmos, dx, n_top - nmos.top)
    n_bottom = geo.snap(n_top - nmos.top + nmos.bottom)

    # resistors to the right of the nmos ring, tops level with it
    x = geo.snap(dx + nmos.cell.dbbox().right + 2.0)
    rs_straps = place(top, rs, x - rs.cell.dbbox().left, n_top - rs.top)
    x = geo.snap(x + rs.cell.dbbox().width() + 2.0)
    rcas_straps = place(top, rcas, x - rcas.cell.dbbox().left, n_top - rcas.top)
    low = min(n_bottom, n_top - rs.top + rs.bottom, n_top - rcas.top + rcas.bottom)

    # upper channel
    ends = {}
    for net in upper:
        ends[net] = channel(top, net, [(p_straps[net], pmos.bottom), (n_straps[net], n_top)],
                            track[net])

    # lower channel: the resistors and every ring on vss
    lower = {net: geo.snap(low - CHANNEL_MARGIN - k * TRACK_PITCH)
             for k, net in enumerate(["s2", "r3", "vss"])}
    rs_bottom = n_top - rs.top + rs.bottom
    rcas_bottom = n_top - rcas.top + rcas.bottom
    channel(top, "s2", [(n_straps["s2"], n_bottom), (rs_straps["a1"], rs_bottom)], lower["s2"])
    channel(top, "r3", [(n_straps["r3"], n_bottom), (rcas_straps["a1"], rcas_bottom)],
            lower["r3"])
    ends["lower vss"] = channel(top, "vss", [(n_straps["vss"], n_bottom), (rs_straps["vss"], rs_bottom),
                         (rcas_straps["vss"], rcas_bottom)], lower["vss"])

    # pins
    clear_labels(layout, top)
    for net in ("vdd", "ibn"):
        x = p_straps[net]
        geo.box(top, "Metal3", x, pmos.top, x + STRAP_WIDTH, pmos.top + 1.0)
        geo.pin(top, "Metal3", x, pmos.top + 0.5, x + STRAP_WIDTH, pmos.top + 1.0, net)
    half = TRACK / 2
    for net, y, x in (("vcn", track["vcn"], ends["vcn"]),
                      ("vss", lower["vss"], ends["lower vss"])):
        geo.pin(top, "Metal4", x - 0.5, y - half, x, y + half, net)
    return top


def write_layout(gds_folder, path=design.DESIGN):
    """build/gds/cgm_bias.gds of the selected form."""
    data = design.load(path)
    layout = geo.new_layout()
    draw(layout, data, data["form"])
    return geo.write_gds(layout, gds_folder, NAME)
