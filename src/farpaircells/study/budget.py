# ----------------------------------------------------------------------
# budget.py   Hand budget of gm/C and current of the core block
# ----------------------------------------------------------------------

import argparse
import math
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

from farpaircells import kit
from farpaircells.study import spice

PORT = 50.0                         # ohm per side
PRODUCT = 10 ** (14 / 20) / 2       # A1 A2 for 14 dB of differential S21 (B2)
BAND = 2e9                          # Hz, least stage-1 pole (B3)
LIMIT = 8e-3                        # A at 1.2 V, block and reference (B1)
B1_CORNER = "ss_hot_rlow"

# Measured device
LENGTH = 0.13                       # um
WIDTH = 10.0                        # um
FINGERS = 4
VDS = 0.8                           # V
GATE_START = 0.6                    # V
SETTLE = 0.01                       # servo error allowed on the density

# Sweep of stage 2
GAINS2 = tuple(round(0.30 + 0.01 * step, 2) for step in range(121))
LOADS2 = tuple(float(ohms) for ohms in range(75, 401, 5))

PARAMETERS = ("ids", "gm", "gds", "cgg", "cgd", "cgdol", "cgsol", "cjd", "vds", "vdss")


class BudgetError(Exception):
    pass


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# J is the stage-1 pair density and k the supply current at 1.2 V over
# tt, both from the dc bench, plain form, schematic. The reference and
# gate-bias replica draw REFERENCE at tt and follow k like the rest. vdd
# is the corner's own supply and enters only the drain bound.

Corner = namedtuple("Corner", "section temperature supply density factor")

CORNERS = {
    #                       MOS        C     vdd    J (A/um)    k
    "ss_hot_rlow":   Corner("mos_ss",  85,   1.14,  25.55e-6,   1.159),
    "ff_cold_rhigh": Corner("mos_ff", -40,   1.26,  19.87e-6,   0.844),
    "ss_hot":        Corner("mos_ss",  85,   1.14,  20.47e-6,   0.931),
    "tt":            Corner("mos_tt",  27,   1.20,  22.75e-6,   1.000),
}

REFERENCE = 0.26e-3                 # A at tt: 6.52 mA less the pairs, 2.55 and 3.71 mA


# ----------------------------------------------------------------------
# Budget algebra
# ----------------------------------------------------------------------
# Device figures are per um of width: g and go in S/um, cin, cgd and cd
# in F/um. Widths come out in um.

def infeasible(reason, **values):
    return dict(values, feasible=False, reason=reason)


def stage2(figures, gain2, load2):
    """gm2, W2 and the Miller input capacitance for gain2 into load2 || 50 || ro2."""
    g, go = figures["g"], figures["go"]
    loss = 1 - gain2 * go / g
    if loss <= 0:
        return infeasible(f"A2 {gain2:.3f} >= gm/gds {g / go:.3f}", gain2=gain2)
    gm2 = gain2 * (1 / load2 + 1 / PORT) / loss
    width2 = gm2 / g
    cin2 = width2 * (figures["cin"] + figures["cgd"] * gain2)
    return {"feasible": True, "gain2": gain2, "load2": load2, "gm2": gm2,
            "width2": width2, "cin2": cin2}


def stage1(figures, gain1, cin2, band=BAND):
    """W1 and RL1 that give gain1 with the stage-1 pole at band."""
    g, go, cd = figures["g"], figures["go"], figures["cd"]
    omega = 2 * math.pi * band
    drain = gain1 * omega * cd
    if g <= drain:
        return infeasible(f"gm/W {g * 1e3:.4f} mS/um <= A1 w cd {drain * 1e3:.4f} mS/um "
                          f"at A1 {gain1:.3f}", gain1=gain1)
    if gain1 * go >= g:
        return infeasible(f"A1 {gain1:.3f} >= gm/gds {g / go:.3f}", gain1=gain1)

    width1 = gain1 * omega * cin2 / (g - drain)
    c1 = cin2 + width1 * cd
    r1 = 1 / (omega * c1)
    load1 = 1 / (1 / r1 - go * width1)
    return {"feasible": True, "gain1": gain1, "width1": width1, "c1": c1, "r1": r1,
            "load1": load1, "f1": 1 / (2 * math.pi * r1 * c1)}


def design(figures, gain2, load2, band=BAND, product=PRODUCT):
    """Both stages at one choice of A2 and RL2."""
    second = stage2(figures, gain2, load2)
    if not second["feasible"]:
        return second
    first = stage1(figures, product / gain2, second["cin2"], band)
    if not first["feasible"]:
        return dict(first, gain2=gain2, load2=load2)
    return dict(second, **first)


def drains(point, density, supply):
    """DC voltage of the stage-1 and stage-2 drains under their loads."""
    return (supply - density * point["width1"] * point["load1"],
            supply - density * point["width2"] * point["load2"])


def current(point, density, factor):
    """Supply current at a corner, both pairs of both sides and the reference."""
    return 2 * density * (point["width1"] + point["width2"]) + REFERENCE * factor


def least(points):
    best = None
    for point in points:
        if best is None or point["current"] < best["current"]:
            best = point
    if best is None:
        raise BudgetError("no point to choose from")
    return best


def sweep(figures, density, factor, supply, gains2=GAINS2, loads2=LOADS2, band=BAND):
    """Least-current point of a corner over the grid, or the failure nearest to feasible.

    A point must hold both drains at VDS or above, where the device
    figures were taken.
    """
    points = []
    low = []
    failures = []
    for gain2 in gains2:
        for load2 in loads2:
            point = design(figures, gain2, load2, band)
            if not point["feasible"]:
                failures.append(point)
                continue
            point["drain1"], point["drain2"] = drains(point, density, supply)
            if min(point["drain1"], point["drain2"]) < VDS:
                low.append(point)
                continue
            point["current"] = current(point, density, factor)
            point["current_tt"] = point["current"] / factor
            points.append(point)

    if points:
        return least(points)
    if low:
        best = max(low, key=lambda point: min(point["drain1"], point["drain2"]))
        drain = min(best["drain1"], best["drain2"])
        return infeasible(f"every drain under {VDS} V, highest {drain:.3f} V "
                          f"at A2 {best['gain2']:.2f} and RL2 {best['load2']:.0f} ohm",
                          gain2=best["gain2"])
    if not failures:
        raise BudgetError("empty sweep grid")
    # Stage 1 fails or passes on A1 alone, so its failure at the least A1
    # is the nearest. Stage 2 fails only at the top of the A2 grid.
    first = [point for point in failures if "gain1" in point]
    if first:
        return max(first, key=lambda point: point["gain2"])
    return min(failures, key=lambda point: point["gain2"])


def edge(point, gains2=GAINS2, loads2=LOADS2):
    """Whether a point lies on the border of the sweep grid."""
    return (point["gain2"] in (min(gains2), max(gains2))
            or point["load2"] in (min(loads2), max(loads2)))


def closing(tt_currents, factor, limit=LIMIT):
    """Largest tt current asked for, at the B1 corner, and whether it is within limit."""
    if not tt_currents:
        raise BudgetError("no corner to close the budget on")
    worst = max(tt_currents, key=tt_currents.get)
    figure = tt_currents[worst] * factor
    return figure, figure <= limit, worst


# ----------------------------------------------------------------------
# Device figures from ngspice
# ----------------------------------------------------------------------

def deck(name):
    corner = CORNERS[name]
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    bias = corner.density * WIDTH
    # The drain current is copied back onto the gate against the set
    # current, so the gate settles where ids equals it with the drain held
    # at VDS. Without the nodeset, op can land on a false solution with the
    # gate at hundreds of kV.
    return f"""* budget device at {name}
.lib {models} {corner.section}
.temp {corner.temperature}
vdrain drain 0 {VDS}
vsense drain sense 0
xm sense gate 0 0 sg13_lv_nmos l={LENGTH}u w={WIDTH}u ng={FINGERS}
iset 0 gate {bias:.6e}
fcopy gate 0 vsense 1
rgate gate 0 1g
.nodeset v(gate)={GATE_START}
.control
set num_threads=1
op
show n : {' '.join(PARAMETERS)} > ops.txt
.endc
.end
"""


def parse(text):
    """Operating point of the one device in a `show` table."""
    values = {}
    device = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.rstrip().endswith("loaded with OSDI"):
            continue
        if words[0] == "device":
            if device is not None:
                raise BudgetError(f"a second device in the operating point: '{line.strip()}'")
            device = line.strip()
            continue
        if words[0] == "model":
            continue
        if device is None or len(words) != 2 or words[0] not in PARAMETERS:
            raise BudgetError(f"unparsed operating-point line: '{line.strip()}'")
        try:
            value = float(words[1])
        except ValueError:
            raise BudgetError(f"{words[0]} is not a number: '{words[1]}'") from None
        if not math.isfinite(value):
            raise BudgetError(f"{words[0]} is {words[1]}")
        values[words[0]] = value
    if device is None:
        raise BudgetError("no device in the operating point")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BudgetError(f"operating point lacks {', '.join(missing)}")
    return values


def per_width(values, width=WIDTH):
    """Device figures per um from one operating point."""
    return {
        "density": values["ids"] / width,
        "g":   values["gm"] / width,
        "go":  values["gds"] / width,
        "cin": (values["cgg"] + values["cgsol"] + values["cgdol"]) / width,
        "cgd": (values["cgd"] + values["cgdol"]) / width,
        "cd":  (values["cjd"] + values["cgdol"]) / width,
        "vds": values["vds"],
        "vdss": values["vdss"],
    }


def measure(name, folder=None):
    """Device figures per um at a corner, from one ngspice run in its own folder."""
    try:
        text = deck(name)
    except kit.KitError as error:
        raise BudgetError(str(error)) from None
    with tempfile.TemporaryDirectory(prefix=f"budget-{name}-", dir=folder) as run:
        run = Path(run)
        spice.run(text, run, name, BudgetError, outputs=("ops.txt",))
        try:
            figures = per_width(parse((run / "ops.txt").read_text()))
        except BudgetError as error:
            raise BudgetError(f"{name}: {error}") from None

    target = CORNERS[name].density
    if abs(figures["density"] / target - 1) > SETTLE:
        raise BudgetError(f"{name}: device settled at {figures['density'] * 1e6:.2f} uA/um, "
                          f"not {target * 1e6:.2f} uA/um")
    if abs(figures["vds"] - VDS) > 1e-3:
        raise BudgetError(f"{name}: vds is {figures['vds']:.4f} V, not {VDS} V")
    return figures


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

DEVICE_COLUMNS = (
    # title     unit       key        scale  format
    ("J",       "uA/um",   "density", 1e6,   "{:8.2f}"),
    ("gm/W",    "mS/um",   "g",       1e3,   "{:8.4f}"),
    ("gds/W",   "uS/um",   "go",      1e6,   "{:8.2f}"),
    ("cin/W",   "fF/um",   "cin",     1e15,  "{:8.4f}"),
    ("cgd/W",   "fF/um",   "cgd",     1e15,  "{:8.4f}"),
    ("cd/W",    "fF/um",   "cd",      1e15,  "{:8.4f}"),
    ("vdsat",   "V",       "vdss",    1,     "{:8.3f}"),
)

BUDGET_COLUMNS = (
    ("vdd",     "V",       "supply",     1,     "{:6.2f}"),
    ("A1",      "",        "gain1",      1,     "{:6.3f}"),
    ("A2",      "",        "gain2",      1,     "{:6.2f}"),
    ("RL1",     "ohm",     "load1",      1,     "{:6.1f}"),
    ("RL2",     "ohm",     "load2",      1,     "{:6.0f}"),
    ("W1",      "um",      "width1",     1,     "{:6.1f}"),
    ("W2",      "um",      "width2",     1,     "{:6.1f}"),
    ("Cin2",    "fF",      "cin2",       1e15,  "{:6.1f}"),
    ("C1",      "fF",      "c1",         1e15,  "{:6.1f}"),
    ("f1",      "GHz",     "f1",         1e-9,  "{:6.3f}"),
    ("vd1",     "V",       "drain1",     1,     "{:6.3f}"),
    ("vd2",     "V",       "drain2",     1,     "{:6.3f}"),
    ("I",       "mA",      "current",    1e3,   "{:6.3f}"),
    ("I_tt",    "mA",      "current_tt", 1e3,   "{:6.3f}"),
)


def table(rows, columns):
    """Aligned lines of (corner, values) rows."""
    lines = []
    for field in (0, 1):
        cells = [f"{'corner' if field == 0 else '':<14}"]
        cells += [f"{column[field]:>{len(column[4].format(0))}}" for column in columns]
        lines.append(" ".join(cells).rstrip())
    for name, values in rows:
        if not values.get("feasible", True):
            lines.append(f"{name:<14} infeasible: {values['reason']}")
            continue
        cells = [f"{name:<14}"]
        cells += [form.format(values[key] * scale) for _, _, key, scale, form in columns]
        lines.append(" ".join(cells))
    return lines


def budget(devices, supply=None):
    """Budget lines of every corner and the closing line.

    supply, where given, replaces the corners' own supplies in the drain bound.
    """
    rows = []
    tt_currents = {}
    for name, corner in CORNERS.items():
        volts = corner.supply if supply is None else supply
        point = sweep(devices[name], corner.density, corner.factor, volts)
        point["supply"] = volts
        rows.append((name, point))
        if point["feasible"]:
            tt_currents[name] = point["current_tt"]
    lines = table(rows, BUDGET_COLUMNS)

    failed = [name for name, point in rows if not point["feasible"]]
    edges = [name for name, point in rows if point["feasible"] and edge(point)]
    factor = CORNERS[B1_CORNER].factor
    if edges:
        lines.append(f"least current on the border of the grid at {', '.join(edges)}")
    if failed:
        lines.append(f"does not close: no feasible point at {', '.join(failed)}")
    else:
        figure, within, worst = closing(tt_currents, factor)
        verdict = "closes" if within else "does not close"
        lines.append(f"{verdict}: largest I_tt {tt_currents[worst] * 1e3:.3f} mA ({worst}) "
                     f"x k({B1_CORNER}) {factor:.3f} = {figure * 1e3:.3f} mA "
                     f"against {LIMIT * 1e3:.0f} mA")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farpaircells.study.budget")
    parser.add_argument("--devices", action="store_true",
                        help="print the device figures per um instead of the budget")
    parser.add_argument("--supply", type=float, metavar="VOLTS",
                        help="one supply for the drain bound at every corner")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        devices = {name: measure(name) for name in CORNERS}
        if arguments.devices:
            lines = table(devices.items(), DEVICE_COLUMNS)
        else:
            lines = budget(devices, arguments.supply)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
