# ----------------------------------------------------------------------
# cgd.py   Cgd of the stage input devices at every corner
# ----------------------------------------------------------------------

import argparse
import cmath
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

from farpaircells import kit
from farpaircells.kit import RuleError
from farpaircells.blocks import design
from farpaircells.cells.diffpair import DiffPair
from farpaircells.study import spice

ROOT = Path(__file__).resolve().parents[3]
CELLS = ROOT / "cells"
BENCH = ROOT / "benches" / "lna_dc.sp"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build"

STAGES = ("XS1", "XS2")
MODEL = "sg13_lv_nmos"
FREQUENCIES = {"1g": 1e9, "100meg": 1e8}    # Hz, file tag and frequency
PARAMETERS = ("ids", "vgs", "vds", "cgd", "cgdol")
AGREEMENT = 1e-3                            # ids of the copy against the block's
VOLTAGE_MATCH = 1e-3                        # V, vgs and vds of the copy

# NMOS Miller capacitance CMILLERN, SG13G2 process specification, section 2.1
MILLER = (0.32e-15, 0.40e-15)               # F/um, min and max

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINT_LINE = re.compile(rf"^(\S+) = ({NUMBER}),({NUMBER})$")


class CgdError(Exception):
    pass


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

Corner = namedtuple("Corner", "mos res cap temperature supply")


def corners(path=LIMITS):
    """The corners of the locked specification, as model library sections."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["corner"]
        return {row["name"]: Corner(f"mos_{row['process']}", f"res_{row.get('res', 'typ')}",
                                    f"cap_{row.get('cap', 'typ')}", row["temp"], row["vdd"])
                for row in rows}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CgdError(f"{path}: no corner table ({error})") from None


CORNERS = corners()


# ----------------------------------------------------------------------
# Netlists of a form
# ----------------------------------------------------------------------

Device = namedtuple("Device", "stage width length fingers")


def netlists(form=None, cells=CELLS):
    """The lna and cgm_bias netlists of a form, the selected one by default."""
    try:
        selected = design.load()["form"]
    except (OSError, ValueError) as error:
        raise CgdError(f"design.toml: {error}") from None
    form = form or selected
    if form not in design.FORMS:
        raise CgdError(f"form '{form}' is none of {', '.join(design.FORMS)}")
    suffix = "" if form == selected else f"_{form}"
    files = (Path(cells) / f"lna{suffix}.spice", Path(cells) / f"cgm_bias{suffix}.spice")
    for path in files:
        if not path.is_file():
            raise CgdError(f"{path} is missing")
        title = path.read_text().splitlines()[:1]
        if not title or not title[0].rstrip().endswith(f"{form} form"):
            raise CgdError(f"{path.name} is not written for the {form} form")
    return form, files


def devices(form):
    """Input device of each stage, as design.toml sizes its pair. The run
    checks the copy's current against the block's, so a netlist that is
    not written from these sizes fails there."""
    try:
        sizes = design.load()[form]
        pairs = [DiffPair(w=sizes[key]["w"], nf=sizes[key]["nf"], rows=sizes[key]["rows"])
                 for key in ("stage1", "stage2")]
    except (OSError, ValueError, KeyError, RuleError) as error:
        raise CgdError(f"design.toml: {error!r}") from None
    if "degeneration" in sizes:
        raise CgdError(f"stage 2 of the {form} form has its sources apart, where a grounded "
                       f"copy cannot take its bias; the sizing study sums its Cgd finger by finger")
    return [Device(stage, pair.w, pair.l, pair.nf) for stage, pair in zip(STAGES, pairs)]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
# The copies sit beside the block on their own nodes, so the block's
# operating point is the same in both op runs.

def names(stage):
    """Instance of the block's device, and the copy's instance, gate and drain source."""
    index = stage[-1]
    return (f"n.xlna.{stage.lower()}.xmp.nsg13_lv_nmos", f"n.xcopy{index}.nsg13_lv_nmos",
            f"vgate{index}", f"vdrain{index}")


def bench_lines(bench=BENCH):
    """Element lines of the dc bench, without its title, comments and control block."""
    if not Path(bench).is_file():
        raise CgdError(f"{bench} is missing")
    lines = []
    for line in Path(bench).read_text().splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".control":
            break
        lines.append(line.rstrip())
    else:
        raise CgdError(f"{bench} has no control block")
    for name in ("VDD", "XBIAS", "XLNA"):
        if not any(line.split()[0] == name for line in lines):
            raise CgdError(f"{bench} has no {name}")
    return lines


def deck(corner_name, files, devices, bench=BENCH):
    corner = CORNERS[corner_name]
    lna, bias = files

    copies = []
    alters = []
    shown = []
    prints = []
    for item in devices:
        block, copy, gate, drain = names(item.stage)
        index = item.stage[-1]
        copies += [
            f"{gate.upper()} gate{index} 0 0.6",
            f"{drain.upper()} drain{index} 0 0.6 ac 1",
            f"XCOPY{index} drain{index} gate{index} 0 0 {MODEL} "
            f"w={item.width:g}u l={item.length:g}u ng={item.fingers}",
        ]
        alters += [
            f"let vgs{index} = @{block}[vgs]",
            f"let vds{index} = @{block}[vds]",
            f"alter {gate} dc = vgs{index}",
            f"alter {drain} dc = vds{index}",
        ]
        shown += [block, copy]
        prints += [f"i({gate})", f"v(drain{index})"]

    sweeps = []
    for tag, frequency in FREQUENCIES.items():
        sweeps += [f"ac lin 1 {frequency:g} {frequency:g}",
                   f"print frequency {' '.join(prints)} > ac_{tag}.txt"]

    lines = [
        *spice.header(corner, [lna, bias], f"cgd of the stage devices at {corner_name}"),
        "",
        "* block as in the dc bench",
        *bench_lines(bench),
        "",
        "* lone copies of the stage devices, their bias set by alter after the first op",
        *copies,
        "",
        ".control",
        "set num_threads=1",
        "set width=400",
        "set numdgt=10",
        "op",
        *alters,
        "op",
        f"show {' '.join(shown)} : {' '.join(PARAMETERS)} > ops.txt",
        *sweeps,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------

def parse_show(text, devices):
    """Operating points of `show`, by full device name.

    `show` cuts device names to a fixed width, so each column is matched
    to the one expected name that it begins.
    """
    table = {name: {} for name in devices}
    columns = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "model" or line.rstrip().endswith("loaded with OSDI"):
            continue
        if words[0] == "device":
            columns = []
            for column in words[1:]:
                matches = [name for name in devices if name.startswith(column)]
                if len(matches) != 1:
                    raise CgdError(f"device column '{column}' matches {len(matches)} devices")
                columns.append(matches[0])
            continue
        if columns is None:
            raise CgdError(f"operating-point line before any device line: '{line.strip()}'")
        if words[0] not in PARAMETERS:
            raise CgdError(f"unexpected operating-point line: '{line.strip()}'")
        if len(words) != len(columns) + 1:
            raise CgdError(f"{words[0]} has {len(words) - 1} values for {len(columns)} devices")
        for name, word in zip(columns, words[1:]):
            try:
                number = float(word)
            except ValueError:
                raise CgdError(f"{words[0]} of {name} is not a number: '{word}'") from None
            if not math.isfinite(number):
                raise CgdError(f"{words[0]} of {name} is {word}")
            table[name][words[0]] = number
    for name, values in table.items():
        if not values:
            raise CgdError(f"{name} is not in the operating points")
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise CgdError(f"{name} lacks {', '.join(missing)}")
    return table


def parse_print(text, vectors):
    """Complex values of `print` lines, one per vector."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PRINT_LINE.match(line.strip())
        if not match:
            raise CgdError(f"unparsed ac line: '{line.strip()}'")
        name = match.group(1)
        if name not in vectors:
            raise CgdError(f"unexpected vector {name}")
        if name in values:
            raise CgdError(f"{name} is printed twice")
        number = complex(float(match.group(2)), float(match.group(3)))
        if not cmath.isfinite(number):
            raise CgdError(f"{name} is {number}")
        values[name] = number
    missing = [name for name in vectors if name not in values]
    if missing:
        raise CgdError(f"ac values lack {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def miller(gate_current, drain_voltage, frequency):
    """Cgd = -Im(Y12) / w, Y12 the current into the gate over the drain voltage.

    gate_current is i() of the gate source, which ngspice counts positive
    into its positive terminal and so out of the gate.
    """
    if drain_voltage == 0:
        raise CgdError("drain ac voltage is zero")
    y12 = -gate_current / drain_voltage
    return -y12.imag / (2 * math.pi * frequency)


def deviation(block, copy):
    """Relative ids of the copy against the block's device."""
    if block == 0:
        raise CgdError("block device carries no current")
    return copy / block - 1


def check_agreement(stage, block, copy, limit=AGREEMENT):
    off = deviation(block["ids"], copy["ids"])
    if abs(off) > limit:
        raise CgdError(f"{stage}: copy carries {off * 100:+.4f} % of the block's ids, "
                       f"over {limit * 100:g} %")
    for key in ("vgs", "vds"):
        if abs(copy[key] - block[key]) > VOLTAGE_MATCH:
            raise CgdError(f"{stage}: copy {key} {copy[key]:.6f} V, block {block[key]:.6f} V")
    return off


def verdict(per_width, band=MILLER):
    low, high = band
    if per_width < low:
        return "below"
    if per_width > high:
        return "above"
    return "within"


def figures(item, block, copy, currents):
    """One table row of a stage: op and two-port Cgd of its device."""
    off = check_agreement(item.stage, block, copy)
    operating = block["cgd"] + block["cgdol"]
    row = {
        "vgs": block["vgs"], "vds": block["vds"], "ids": block["ids"], "offset": off,
        "op": operating,
    }
    for tag, frequency in FREQUENCIES.items():
        row[tag] = miller(*currents[tag], frequency)
    if row["1g"] <= 0:
        raise CgdError(f"{item.stage}: -Im(Y12)/w is {row['1g']:.4e} F at 1 GHz")
    row["ratio"] = operating / row["1g"]
    row["width"] = operating / item.width
    row["verdict"] = verdict(row["width"])
    return row


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def run(corner_name, form=None, folder=None):
    """Table rows of both stages at a corner, by stage, from one ngspice run."""
    if corner_name not in CORNERS:
        raise CgdError(f"no corner {corner_name}")
    form, files = netlists(form)
    items = devices(form)
    try:
        source = deck(corner_name, files, items)
    except kit.KitError as error:
        raise CgdError(str(error)) from None

    folder = Path(folder) if folder else RUNS / f"cgd_{form}" / corner_name
    outputs = ["ops.txt"] + [f"ac_{tag}.txt" for tag in FREQUENCIES]
    spice.run(source, folder, corner_name, CgdError, outputs)

    try:
        shown = [name for item in items for name in names(item.stage)[:2]]
        ops = parse_show((folder / "ops.txt").read_text(), shown)
        vectors = ["frequency"]
        for item in items:
            _, _, gate, _ = names(item.stage)
            vectors += [f"i({gate})", f"v(drain{item.stage[-1]})"]
        sweeps = {tag: parse_print((folder / f"ac_{tag}.txt").read_text(), vectors)
                  for tag in FREQUENCIES}
        rows = {}
        for item in items:
            block, copy, gate, _ = names(item.stage)
            currents = {}
            for tag, frequency in FREQUENCIES.items():
                values = sweeps[tag]
                if abs(values["frequency"] - frequency) > 1e-6 * frequency:
                    raise CgdError(f"ac_{tag}.txt is at {values['frequency'].real:g} Hz")
                currents[tag] = (values[f"i({gate})"], values[f"v(drain{item.stage[-1]})"])
            rows[item.stage] = figures(item, ops[block], ops[copy], currents)
    except CgdError as error:
        raise CgdError(f"{corner_name}: {error}") from None
    return form, items, rows


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

COLUMNS = (
    # title       unit       key        scale  format
    ("vgs",       "V",       "vgs",     1,     "{:7.4f}"),
    ("vds",       "V",       "vds",     1,     "{:7.4f}"),
    ("ids",       "mA",      "ids",     1e3,   "{:7.4f}"),
    ("ids copy",  "%",       "offset",  1e2,   "{:+8.4f}"),
    ("Cgd op",    "fF",      "op",      1e15,  "{:8.3f}"),
    ("Y12 1G",    "fF",      "1g",      1e15,  "{:8.3f}"),
    ("Y12 100M",  "fF",      "100meg",  1e15,  "{:8.3f}"),
    ("op/Y12",    "",        "ratio",   1,     "{:8.6f}"),
    ("Cgd/W",     "fF/um",   "width",   1e15,  "{:7.4f}"),
)


def table(rows):
    """Aligned lines of (corner, row) pairs."""
    lines = []
    for field in (0, 1):
        cells = [f"{'corner' if field == 0 else '':<14}"]
        cells += [f"{column[field]:>{len(column[4].format(0))}}" for column in COLUMNS]
        cells.append("CMILLERN" if field == 0 else "")
        lines.append(" ".join(cells).rstrip())
    for name, row in rows:
        cells = [f"{name:<14}"]
        cells += [form.format(row[key] * scale) for _, _, key, scale, form in COLUMNS]
        cells.append(row["verdict"])
        lines.append(" ".join(cells))
    return lines


def report(form, devices, results):
    """Lines of one table per stage, from the rows of every corner by stage."""
    low, high = (limit * 1e15 for limit in MILLER)
    lines = [f"lna, {form} form. Cgd is cgd + cgdol of the block's device, and Y12 gives "
             "-Im(Y12)/w of its lone copy.",
             f"CMILLERN {low:.2f} to {high:.2f} fF/um, SG13G2 process specification, section 2.1."]
    for item in devices:
        lines += ["", f"{item.stage}.XMP  w={item.width:g} um  l={item.length:g} um  "
                      f"ng={item.fingers}"]
        lines += table([(name, rows[item.stage]) for name, rows in results.items()])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farpaircells.study.cgd")
    parser.add_argument("--form", choices=design.FORMS,
                        help="form of the block, the one design.toml selects by default")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        results = {}
        form = arguments.form
        for name in CORNERS:
            form, items, results[name] = run(name, form)
    except CgdError as error:
        print(f"cgd: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(form, items, results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
