# ----------------------------------------------------------------------
# lna.py   Two-stage differential common-source LNA schematic
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..cells.cascmirror import CascMirror
from ..cells.diffpair import DiffPair
from ..cells import cascmirror, diffpair, rppdarray
from ..kit import KitError, RuleError
from . import cgm_bias, design

NAME = "lna"
PORTS = ["inp", "inn", "outp", "outn", "ibn", "vcn", "vdd", "vss"]


class Parts:
    """Primitive subcircuits in order of first use, each written once."""

    def __init__(self):
        self.texts = {}

    def pair(self, sizes):
        pair = DiffPair(w=sizes["w"], nf=sizes["nf"], rows=sizes["rows"])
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


def plain_lines(sizes, parts):
    stage1, stage2 = sizes["stage1"], sizes["stage2"]
    replica, coupling = sizes["replica"], sizes["coupling"]
    couple_p, cc = cmim("XK1", "o1p", "g2p", coupling["side"])
    couple_n, _ = cmim("XK2", "o1n", "g2n", coupling["side"])
    return [
        "* gate-bias replica: an nmos cascmirror 1:2 at the pairs' length, its",
        "* output tied to its input, so that all three units are one diode on ibn",
        f"XM ibn ibn vcn vss {parts.mirror(replica['finger'], replica['l'], 2, 'sg13_lv_nmos')}",
        "",
        "* stage 1, grounded sources",
        f"XS1 o1p o1n inp inn vss vss {parts.pair(stage1)}",
        f"XL1 vdd o1p vdd o1n vss {parts.resistors(stage1['load'])}",
        f"XB1 ibn inp ibn inn vss {parts.resistors(stage1['bias'])}",
        "",
        f"* coupling, {cc:.0f} fF each side",
        couple_p,
        couple_n,
        "",
        "* stage 2, grounded sources",
        f"XB2 ibn g2p ibn g2n vss {parts.resistors(stage2['bias'])}",
        f"XS2 outp outn g2p g2n vss vss {parts.pair(stage2)}",
        f"XL2 vdd outp vdd outn vss {parts.resistors(stage2['load'])}",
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


def write(spice_folder, path=design.DESIGN):
    """cells/lna.spice and cells/cgm_bias.spice of the selected form, and
    cells/lna_FORM.spice and cells/cgm_bias_FORM.spice of the other."""
    data = design.load(path)
    folder = Path(spice_folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for form, suffix in ((data["form"], ""), (design.other(data["form"]), "_" + design.other(data["form"]))):
        for name, text in ((NAME, subcircuit(data, form)), (cgm_bias.NAME, cgm_bias.subcircuit(data, form))):
            target = folder / f"{name}{suffix}.spice"
            target.write_text(text)
            written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpaircells.blocks.lna")
    parser.add_argument("--spice", default="cells")
    parser.add_argument("--design", default=str(design.DESIGN))
    options = parser.parse_args(argv)
    try:
        for target in write(options.spice, options.design):
            print(f"lna: {target}")
    except (RuleError, KitError, KeyError) as error:
        print(f"lna: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
