# ----------------------------------------------------------------------
# guardring.py   P+ guard-ring check on a GDS
# ----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import LAYERS

SUPPLIES = ("vss", "vdd", "gnd", "avss", "avdd", "dvss", "dvdd")
REACH = 1.0                 # um, tap loop to the nearest contact, max
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")
CIRCLE_POINTS = 64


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


def flat_texts(layout, top, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def loops(region, gates):
    """Closed polygons of region whose outline holds every gate, innermost first.

    A polygon counts when it has a hole and every gate lies inside its outer
    edge. A strap across the hole splits it in two and still counts, while an
    open ring has no hole round the gates and fails.
    """
    found = []
    most = 0
    for polygon in region.each_merged():
        if polygon.holes() == 0:
            continue
        outline = db.Region(db.Polygon(list(polygon.each_point_hull())))
        most = max(most, gates.inside(outline).count())
        if (gates - outline).is_empty():
            found.append((outline.area(), db.Region(polygon)))
    found.sort(key=lambda item: item[0])
    return [loop for _, loop in found], most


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

def judge_ring(tap_loop, metal, contacts, texts, gates, supplies, reach, unit):
    findings = []
    count = gates.count()

    # metal loop
    candidates = metal.overlapping(tap_loop) if tap_loop is not None else metal
    candidates.min_coherence = True
    metal_loops, most = loops(candidates, gates)
    if metal_loops:
        ring_metal = metal_loops[0]
    else:
        findings.append(f"Metal1 forms no closed loop round the {plural(count, 'gate')}, "
                        f"its best loop holds {most}")
        ring_metal = candidates if tap_loop is not None else None

    # contacts along the tap loop
    if tap_loop is not None:
        on_ring = contacts.inside(tap_loop)
        if on_ring.is_empty():
            findings.append("no contact on the tap loop")
        else:
            reached = on_ring.minkowski_sum(disc(reach / unit))
            bare = tap_loop - reached
            if not bare.is_empty():
                findings.append(f"tap loop lies farther than {reach:g} um from a contact "
                                f"over {where(bare, unit)}")
            if metal_loops:
                uncovered = on_ring - ring_metal
                if not uncovered.is_empty():
                    off = on_ring.count() - on_ring.inside(ring_metal).count()
                    findings.append(f"{plural(off, 'ring contact')} not under the Metal1 loop, "
                                    f"within {where(uncovered, unit)}")

    # net label
    names = []
    if ring_metal is not None and not ring_metal.is_empty():
        names = sorted({text.string.lower() for text in texts.interacting(ring_metal).each()})
        if not names:
            findings.append("no Metal1 label on the ring")
        elif len(names) > 1:
            findings.append(f"ring carries several names: {', '.join(names)}")
        elif names[0] not in supplies:
            findings.append(f"ring is on {names[0]}, not a supply ({', '.join(supplies)})")

    return findings, ", ".join(names)


def check(path, cell=None, supplies=SUPPLIES, reach=REACH):
    """Judge the ring of one cell; input faults raise GuardRingInputError."""
    if not (math.isfinite(reach) and reach > 0):
        raise GuardRingInputError(f"reach {reach} um must be positive")
    if isinstance(supplies, str):
        supplies = supplies.split(",")
    supplies = tuple(name.strip().lower() for name in supplies if name.strip())
    if not supplies:
        raise GuardRingInputError("no supply name given")

    layout, top = load(path, cell)
    unit = layout.dbu
    try:
        regions = {name: flat_region(layout, top, name, required=name in REQUIRED)
                   for name in ("Activ", "GatPoly", "Cont", "nSD", "Metal1", "pSD")}
    except GuardRingInputError as error:
        raise GuardRingInputError(f"{path}: {error}") from None
    texts = flat_texts(layout, top, "Metal1.text")
    result = Result(str(path), top.name, False)

    # devices and tap
    gates = (regions["GatPoly"] & regions["Activ"]).merged()
    if gates.is_empty():
        result.messages.append("no gate (GatPoly over Activ) inside, nothing to guard")
        return result
    tap = (regions["Activ"] & regions["pSD"]) - regions["nSD"]
    tap.min_coherence = True
    tap_loops, most = loops(tap, gates)

    # each tap loop in turn
    judged = []
    for tap_loop in tap_loops or [None]:
        findings, net = judge_ring(tap_loop, regions["Metal1"], regions["Cont"], texts, gates,
                                   supplies, reach, unit)
        if tap_loop is not None and not findings:
            result.passed = True
            contacts = regions["Cont"].inside(tap_loop).count()
            result.messages.append(f"ring on {net} round {plural(gates.count(), 'gate')}, "
                                   f"{plural(contacts, 'contact')}")
            return result
        judged.append(findings)

    if not tap_loops:
        result.messages.append(f"p+ tap forms no closed loop round the "
                               f"{plural(gates.count(), 'gate')}, its best loop holds {most}")
    result.messages.extend(judged[0])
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
    parser.add_argument("--supply", default=",".join(SUPPLIES),
                        help="comma-separated supply net names")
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
    supplies = options.supply.split(",")

    failed = 0
    first_error = None
    for path in options.files:
        try:
            result = check(path, cell=options.cell, supplies=supplies, reach=options.reach)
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
