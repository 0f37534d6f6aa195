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
    options = parser.parse_args(argv)
    try:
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
