# ----------------------------------------------------------------------
# design.py   Reads design.toml and sizes the kit passives
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

from .. import geometry as geo
from ..cells import rppdarray
from ..kit import GRID, RULES, RuleError

DESIGN = Path(__file__).resolve().parents[1] / "design.toml"
FORMS = ("plain", "ncap", "cdeg")

RPPD_WIDTH = 2.0            # um, as the primitive's test cells
CMIM_AREA = 1.5             # fF/um2, cap_carea of the kit at typ
CMIM_PERIMETER = 0.04       # fF/um, cjsw of the kit


def load(path=DESIGN):
    """The design file, with the selected form checked."""
    with open(path, "rb") as handle:
        design = tomllib.load(handle)
    form = design.get("form")
    if form not in FORMS:
        raise RuleError(f"design: form '{form}' is none of {', '.join(FORMS)}")
    for name in FORMS:
        if name not in design:
            raise RuleError(f"design: no sizes for the {name} form")
    return design


def others(form):
    return [name for name in FORMS if name != form]


def rppd_length(ohms, w=RPPD_WIDTH, series=1, parallel=1):
    """Unit length that gives ohms for each resistor of the array, at typ."""
    unit = ohms * parallel / series
    body = unit - 2 * rppdarray.HEAD_RESISTANCE / w
    l = geo.snap(body * (w + rppdarray.WIDTH_OFFSET) / rppdarray.SHEET)
    if l < RULES["Rppd.e"]:
        raise RuleError(f"design: {ohms:g} ohm needs an rppd body of {l:.3f} um, under "
                        f"Rppd.e ({RULES['Rppd.e']} um); use fewer strings in parallel")
    return l


def resistor_pair(ohms):
    """A matched two-resistor rppdarray of ohms each, with few units.

    Loads take two or four strings in parallel, so that each resistor
    carries its current on several heads.
    """
    parallel = 4 if ohms < 200 else 2 if ohms < 1000 else 1
    series = 1 if ohms < 3000 else 2
    if series * parallel % 2:
        series *= 2
    l = rppd_length(ohms, series=series, parallel=parallel)
    return rppdarray.RppdArray(w=RPPD_WIDTH, l=l, series=series, parallel=parallel)


def rppd(ohms, w=1.0):
    """Size text of one kit rppd resistor of ohms at typ."""
    return f"w={w:g}u l={rppd_length(ohms, w=w):g}u b=0"


def cmim(side):
    """cap_cmim size text and its capacitance at typ, fF."""
    side = geo.snap(side)
    return f"w={side:g}u l={side:g}u", CMIM_AREA * side * side + CMIM_PERIMETER * 4 * side


def cmim_half(side):
    """cap_cmim size text and capacitance at typ (fF) of one half of a
    square of side um: side wide and side / 2 long, so that two halves
    hold the square's area exactly."""
    side = float(side)
    half = side / 2
    if geo.snap(side) != round(side, 6) or geo.snap(half) != round(half, 6):
        raise RuleError(f"design: a cap_cmim of {side:g} um has no half on the "
                        f"{GRID:g} um grid; its side must be a multiple of {2 * GRID:g} um")
    if half < RULES["Mim.a"]:
        raise RuleError(f"design: half of a {side:g} um cap_cmim is {half:g} um long, "
                        f"under Mim.a ({RULES['Mim.a']} um)")
    if side * half > RULES["Mim.g"]:
        raise RuleError(f"design: half of a {side:g} um cap_cmim holds {side * half:g} um2, "
                        f"over Mim.g ({RULES['Mim.g']:g} um2)")
    size = f"w={side:g}u l={half:g}u"
    return size, CMIM_AREA * side * half + CMIM_PERIMETER * 2 * (side + half)
