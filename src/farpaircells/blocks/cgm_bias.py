# ----------------------------------------------------------------------
# cgm_bias.py   Cascoded constant-gm bias reference
# ----------------------------------------------------------------------

from .. import geometry as geo
from . import design

NAME = "cgm_bias"
PORTS = ["ibn", "vcn", "vdd", "vss"]

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CORE_L = 0.13               # the pairs' length, so that gm follows 1/rs
START_W, START_L = 0.15, 40.0   # start-up pull-up, always on, a few hundred nA


def mos(name, drain, gate, source, bulk, model, w, l, fingers=1):
    return (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"w={geo.snap(w):g}u l={geo.snap(l):g}u ng={fingers}")


def fingers(w, finger=2.5):
    """Finger count that keeps fingers near 2.5 um."""
    return max(1, round(w / finger))


def devices(reference):
    """Device lines of the reference, on the port names."""
    wn, k = reference["wn"], reference["k"]
    wc = reference["cascode"] * wn
    wp, lp = reference["wp"], reference["lp"]
    feed = reference["feed"] * wp
    return [
        "* core: XN1 diode through its cascode, XN2 k times wider over rs",
        mos("XP1", "n1", "pg", "vdd", "vdd", PMOS, wp, lp, fingers(wp)),
        mos("XP2", "pg", "pg", "vdd", "vdd", PMOS, wp, lp, fingers(wp)),
        mos("XC1", "n1", "vcn", "x1", "vss", NMOS, wc, CORE_L, fingers(wc)),
        mos("XN1", "x1", "n1", "vss", "vss", NMOS, wn, CORE_L),
        mos("XC2", "pg", "vcn", "x2", "vss", NMOS, k * wc, CORE_L, fingers(k * wc)),
        mos("XN2", "x2", "n1", "s2", "vss", NMOS, k * wn, CORE_L, fingers(k * wn)),
        f"XRS s2 vss vss rppd {design.rppd(reference['rs'])}",
        "",
        "* nmos cascode gate: one diode over a resistor drop",
        mos("XP3", "vcn", "pg", "vdd", "vdd", PMOS, wp, lp, fingers(wp)),
        mos("XN3", "vcn", "vcn", "r3", "vss", NMOS, wc, CORE_L, fingers(wc)),
        f"XR3 r3 vss vss rppd {design.rppd(reference['rcas'])}",
        "",
        "* feed of the block's replica and sink mirrors",
        mos("XP4", "ibn", "pg", "vdd", "vdd", PMOS, feed, lp, fingers(feed)),
        "",
        "* start-up: XS1 pulls pg down until XS3 sees vcn rise",
        "* XS1 sinks to vss and not into n1, because with the cascodes off",
        "* n1 takes no current. XS3 senses vcn, not n1, because n1 drifts up",
        "* to 0.4 V during a ramp and would release the start-up too early.",
        mos("XS1", "pg", "st", "vss", "vss", NMOS, 1.0, CORE_L),
        mos("XS2", "st", "vss", "vdd", "vdd", PMOS, START_W, START_L),
        mos("XS3", "st", "vcn", "vss", "vss", NMOS, 1.0, CORE_L),
    ]


def subcircuit(design_data, form):
    reference = design_data[form]["reference"]
    lines = [
        f"* {NAME}: written by farpaircells.blocks.cgm_bias from design.toml, {form} form",
        f"* rs {reference['rs']:g} ohm, k = {reference['k']}",
        f".subckt {NAME} {' '.join(PORTS)}",
        *devices(reference),
        f".ends {NAME}",
    ]
    return "\n".join(lines) + "\n"
