# ----------------------------------------------------------------------
# guardring.py   P+ guard-ring check on a GDS
# ----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import LAYERS, STACK

GROUNDS = ("vss", "gnd", "avss", "dvss")
REACH = 1.0                 # um, tap loop to the nearest contact, max
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")
CIRCLE_POINTS = 64

# kit.STACK alternates metals and the vias between them
METALS = STACK[0::2]
VIAS = STACK[1::2]


class GuardRingInputError(RuntimeError):
    """A file, cell or layer that cannot be judged."""


@dataclass
class Result:
    path: str
    cell: str
    passed: bool
    messages: list = field(default_factory=list)


# ----------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------

def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise GuardRingInputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingInputError(f"{path}: unreadable layout ({error})") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise GuardRingInputError(f"{path}: no cell named {cell}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise GuardRingInputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise GuardRingInputError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def layer_index(layout, name):
    number, datatype = LAYERS[name]
    return layout.find_layer(db.LayerInfo(number, datatype))


def flat_region(layout, top, name, required=False):
    index = layer_index(layout, name)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if required and region.is_empty():
        number, datatype = LAYERS[name]
        raise GuardRingInputError(f"no {name} ({number}/{datatype}) shapes under cell {top.name}")
    # A corner touch carries no current, so it must not close a loop.
    region.min_coherence = True
    return region


def top_labels(layout, top, metal):
    """Labels drawn in the top cell itself on the metal's text, pin or drawing layer.

    Labels in subcells are never read, because a ring instance keeps its
    generator's own vss label after its strap to the block's ground is cut.
    """
    texts = db.Texts()
    for name in (metal + ".text", metal + ".pin", metal):
        index = layer_index(layout, name)
        if index is not None:
            texts += db.Texts(top.shapes(index))
    return texts


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def outline(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def closed(region):
    """Polygons of region with a hole, each with its outline, smallest outline first."""
    found = [(outline(polygon), db.Region(polygon))
             for polygon in region.each_merged() if polygon.holes() > 0]
    found.sort(key=lambda item: item[0].area())
    return found


def loops(region, gates):
    """Closed polygons of region whose outline holds every gate, innermost first.

    A polygon counts when it has a hole and every gate lies inside its outer
    edge. A strap across the hole splits it in two and still counts, while an
    open ring has no hole round the gates and fails.
    """
    found = []
    most = 0
    for hull, polygon in closed(region):
        most = max(most, gates.inside(hull).count())
        if (gates - hull).is_empty():
            found.append(polygon)
    return found, most


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def guarded(tap, gates):
    """Each tap loop with the gates it is the innermost loop round, and the rest."""
    rings = []
    left = gates
    for hull, polygon in closed(tap):
        held = left.inside(hull)
        if not held.is_empty():
            rings.append((hull, polygon, held))
            left = left.not_inside(hull)
    return rings, left


def stray(tap, loop, held):
    """Gates of held whose hole in the loop has more tap within its bounding box.

    A ring opened inside an outer ring leaves its tap in the outer ring's
    hole, joined to that ring or not, and its gates must not pass on the
    outer ring.
    """
    gates = db.Region()
    found = db.Region()
    for hole in (hole for polygon in loop.each() for hole in holes(polygon)):
        inside = held.inside(db.Region(hole))
        if inside.is_empty():
            continue
        extra = tap & db.Region(hole.bbox())
        if not extra.is_empty():
            gates += inside
            found += extra
    return gates, found


def trace(start, regions):
    """Pieces of every metal joined to start through metal and vias."""
    net = {name: db.Region() for name in METALS}
    net["Metal1"] = regions["Metal1"].overlapping(start)
    while True:
        before = sum(piece.count() for piece in net.values())
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            cuts = regions[via].overlapping(net[lower] + net[upper])
            for name in (lower, upper):
                net[name] = regions[name].overlapping(net[name] + cuts)
        if sum(piece.count() for piece in net.values()) == before:
            return net


def disc(radius):
    """Polygon inside a circle of the radius, so the reach is never overstated."""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def where(region, unit):
    box = region.bbox()
    return (f"({box.left * unit:.3f}, {box.bottom * unit:.3f}) to "
            f"({box.right * unit:.3f}, {box.top * unit:.3f}) um")


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def judge_ring(hull, tap_loop, gates, regions, labels, grounds, reach, unit):
    findings = []
    count = gates.count()
    contacts = regions["Cont"]
    place = f"ring at {where(tap_loop, unit)}"

    # Metal1 outside the tap loop's outline is cut away first, because two
    # straps to one ground pin can close a loop round a ring open in its own Metal1.
    candidates = (regions["Metal1"] & hull).overlapping(tap_loop)
    candidates.min_coherence = True
    metal_loops, most = loops(candidates, gates)
    if metal_loops:
        ring_metal = metal_loops[0]
    else:
        findings.append(f"{place}: Metal1 forms no closed loop round the "
                        f"{plural(count, 'gate')}, its best loop holds {most}")
        ring_metal = candidates

    # contacts along the tap loop
    on_ring = contacts.inside(tap_loop)
    if on_ring.is_empty():
        findings.append(f"{place}: no contact on the tap loop")
    else:
        reached = on_ring.minkowski_sum(disc(reach / unit))
        bare = tap_loop - reached
        if not bare.is_empty():
            findings.append(f"{place}: tap loop lies farther than {reach:g} um from a "
                            f"contact over {where(bare, unit)}")
        if metal_loops:
            uncovered = on_ring - ring_metal
            if not uncovered.is_empty():
                off = on_ring.count() - on_ring.inside(ring_metal).count()
                findings.append(f"{place}: {plural(off, 'ring contact')} not under the "
                                f"Metal1 loop, within {where(uncovered, unit)}")

    # top-cell labels on the ring's net
    net = trace(ring_metal, regions)
    names = sorted({text.string.lower()
                    for metal in METALS for text in labels[metal].interacting(net[metal]).each()})
    if not names:
        findings.append(f"{place} reaches no ground pin of the top cell")
    elif len(names) > 1:
        findings.append(f"{place} carries several names, a short between {', '.join(names)}")
    elif names[0] not in grounds:
        findings.append(f"{place} is on {names[0]}, not a ground ({', '.join(grounds)})")

    return findings, ", ".join(names)


def check(path, cell=None, grounds=GROUNDS, reach=REACH):
    """Judge every ring of one cell; input faults raise GuardRingInputError."""
    if not (math.isfinite(reach) and reach > 0):
        raise GuardRingInputError(f"reach {reach} um must be positive")
    if isinstance(grounds, str):
        grounds = grounds.split(",")
    grounds = tuple(name.strip().lower() for name in grounds if name.strip())
    if not grounds:
        raise GuardRingInputError("no ground name given")

    layout, top = load(path, cell)
    unit = layout.dbu
    try:
        regions = {name: flat_region(layout, top, name, required=name in REQUIRED)
                   for name in ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell") + STACK}
    except GuardRingInputError as error:
        raise GuardRingInputError(f"{path}: {error}") from None
    labels = {metal: top_labels(layout, top, metal) for metal in METALS}
    result = Result(str(path), top.name, True)

    # devices and tap
    drawn = (regions["GatPoly"] & regions["Activ"]).merged()
    if drawn.is_empty():
        result.passed = False
        result.messages.append("no gate (GatPoly over Activ) inside, nothing to guard")
        return result

    # A gate wholly inside NWell is taken as pmos and not judged, and p+ Activ
    # in NWell is its source or drain, not tap. A gate across the well edge is judged.
    pmos = drawn.inside(regions["NWell"])
    gates = drawn.not_inside(regions["NWell"])
    if gates.is_empty():
        result.passed = False
        result.messages.append(f"no gate (GatPoly over Activ) outside NWell, "
                               f"{plural(pmos.count(), 'pmos gate')} only, nothing to guard")
        return result
    tap = (regions["Activ"] & regions["pSD"]) - regions["nSD"] - regions["NWell"]
    tap.min_coherence = True
    rings, outside = guarded(tap, gates)

    # gates in no loop
    if not outside.is_empty():
        result.passed = False
        result.messages.append(f"p+ tap forms no closed loop round "
                               f"{plural(outside.count(), 'gate')} of {gates.count()}, "
                               f"within {where(outside, unit)}")

    # each ring round its own gates
    passes = []
    for hull, tap_loop, held in rings:
        crowded, extra = stray(tap, tap_loop, held)
        if not crowded.is_empty():
            result.passed = False
            result.messages.append(f"p+ tap inside the hole of the loop round "
                                   f"{plural(crowded.count(), 'gate')}, within "
                                   f"{where(extra, unit)}, so they have no closed ring "
                                   f"of their own")
        findings, net = judge_ring(hull, tap_loop, held, regions, labels, grounds, reach, unit)
        if findings:
            result.passed = False
            result.messages.extend(findings)
        else:
            contacts = regions["Cont"].inside(tap_loop).count()
            passes.append(f"ring on {net} round {plural(held.count(), 'gate')}, "
                          f"{plural(contacts, 'contact')}, at {where(tap_loop, unit)}")

    if not pmos.is_empty():
        passes.append(f"{plural(pmos.count(), 'gate')} inside NWell taken as pmos, not judged")
    if result.passed:
        result.messages.extend(passes)
    return result


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

class Parser(argparse.ArgumentParser):

    def error(self, message):
        raise GuardRingInputError(message)


def parse(argv):
    parser = Parser(prog="guardring", description="Judge the P+ guard ring of a GDS cell.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", help="cell to judge, default the only top cell")
    parser.add_argument("--ground", default=",".join(GROUNDS),
                        help="comma-separated ground net names")
    parser.add_argument("--reach", type=float, default=REACH,
                        help="largest distance from the tap loop to a contact, um")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        options = parse(argv)
    except GuardRingInputError as error:
        print(f"guardring: FAIL input: {error}")
        return 2

    failed = 0
    first_error = None
    for path in options.files:
        try:
            result = check(path, cell=options.cell, grounds=options.ground, reach=options.reach)
        except GuardRingInputError as error:
            print(f"input: {error}")
            first_error = first_error or str(error)
            continue
        for message in result.messages:
            print(f"{path} {result.cell}: {message}")
        if not result.passed:
            failed += 1

    total = len(options.files)
    if first_error is not None:
        print(f"guardring: FAIL input: {first_error}")
        return 2
    if failed:
        print(f"guardring: FAIL {failed} of {plural(total, 'file')}")
        return 1
    print(f"guardring: PASS {plural(total, 'file')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
