# ----------------------------------------------------------------------
# currents.py   Branch currents of the lna at every corner
# ----------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import kit
from ..benches.balance import NetlistError
from ..benches.values import BenchError, printed
from ..study import cgd, spice
from .ratings import RatingError

ROOT = Path(__file__).resolve().parents[3]
TABLE = Path(__file__).resolve().parents[1] / "currents.toml"
LNA = ROOT / "cells" / "lna.spice"
BIAS = ROOT / "cells" / "cgm_bias.spice"
BENCH = ROOT / "benches" / "lna_dc.sp"
RUNS = ROOT / "build" / "currents"
OUTPUT = "currents.txt"

SUPPLY = 1.26               # V, top of the supply range, at every corner
COMMAND = "python -m farpaircells.blocks.currents"

BRANCHES = {
    "stage1":       "drain current of one stage-1 side, the larger",
    "tail1":        "stage-1 source return, both sides",
    "stage2":       "one stage-2 side, both devices of its pair, the larger",
    "degeneration": "one stage-2 source resistor, the larger",
    "replica":      "current into the lna's ibn pin",
    "block":        "lna supply current from its vdd pin",
    "reference":    "cgm_bias supply current",
}


class CurrentError(RatingError):
    pass


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CurrentError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise CurrentError(f"{where} is {value!r}, not a finite non-negative current")
    return float(value)


def rows(data, source):
    """Branch currents by corner, every corner and branch exactly once."""
    unknown = [name for name in data if name not in cgd.CORNERS]
    if unknown:
        raise CurrentError(f"{source}: unknown corner {', '.join(unknown)}")
    table = {}
    for corner in cgd.CORNERS:
        row = data.get(corner)
        if not isinstance(row, dict):
            raise CurrentError(f"{source}: no table of corner {corner}")
        strays = [name for name in row if name not in BRANCHES]
        if strays:
            raise CurrentError(f"{source}: unknown branch {', '.join(strays)} at {corner}")
        missing = [name for name in BRANCHES if name not in row]
        if missing:
            raise CurrentError(f"{source}: no {', '.join(missing)} at {corner}")
        table[corner] = {name: number(row[name], f"{source}: {name} at {corner}")
                         for name in BRANCHES}
    return table


def load(path=TABLE):
    """The current table in mA by corner and branch."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"{path} is missing; {COMMAND} writes it")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CurrentError(f"{path.name} is not readable TOML: {error}") from None
    return rows(data, path.name)


def highest(table, branch):
    """Largest current of branch over the corners of table, and its corner."""
    if branch not in BRANCHES:
        raise CurrentError(f"unknown branch '{branch}'; the branches are {', '.join(BRANCHES)}")
    if not table:
        raise CurrentError("the current table has no corner")
    best = None
    for corner, row in table.items():
        if branch not in row:
            raise CurrentError(f"no {branch} at {corner}")
        current = number(row[branch], f"{branch} at {corner}")
        if best is None or current > best[0]:
            best = (current, corner)
    return best


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
# The dc bench's own elements, with the supply split so that each cell
# draws from its own source and the feed into ibn read on an ammeter.

REWIRED = {
    ("VDD", "vdd", "0", "{vdd}"): [
        "VLNA  vdd     0 {vdd}",
        "VBIAS vddbias 0 {vdd}",
    ],
    ("XBIAS", "ibn", "vcn", "vdd", "0", "cgm_bias"): [
        "VFEED feed ibn 0",
        "XBIAS feed vcn vddbias 0 cgm_bias",
    ],
}

STAGE1 = ("xlna.xs1.xmp", "xlna.xs1.xmn")
STAGE2 = (("xlna.xs2p.xmp", "xlna.xs2p.xmn"), ("xlna.xs2n.xmp", "xlna.xs2n.xmn"))
DEGENERATION = "XR2"


def drain(path):
    return f"@n.{path}.nsg13_lv_nmos[ids]"


def body(path):
    return f"@n.{path}.nr1[ibody]"


def strings(netlist=LNA, instance=DEGENERATION):
    """Rppd strings leaving the first terminal of each resistor of an
    rppdarray instance of the lna, as instance paths. Strings in series
    carry the same current, so only the first of each is read."""
    from ..benches import reference
    try:
        definitions = reference.subcircuits(Path(netlist).read_text())
    except (OSError, BenchError, NetlistError) as error:
        raise CurrentError(f"{Path(netlist).name}: {error}") from None
    if "lna" not in definitions:
        raise CurrentError(f"{Path(netlist).name} holds no subcircuit lna")
    found = [reference.element(number, line) for number, line in definitions["lna"][1]
             if line.split()[0].lower() == instance.lower()]
    if not found:
        raise CurrentError(f"{Path(netlist).name} has no {instance} in the lna")
    array = found[0][2]
    if array not in definitions:
        raise CurrentError(f"{Path(netlist).name} has no subcircuit {array} for {instance}")

    sides = {"a1": [], "b1": []}
    for number, line in definitions[array][1]:
        name, nodes, _, _ = reference.element(number, line)
        if nodes and nodes[0] in sides:
            sides[nodes[0]].append(f"xlna.{instance.lower()}.{name}")
    if not all(sides.values()):
        raise CurrentError(f"{instance} ({array}) has no strings on both a1 and b1")
    return list(sides.values())


def vectors(resistors):
    names = [drain(path) for path in STAGE1]
    names += [drain(path) for side in STAGE2 for path in side]
    names += [body(path) for side in resistors for path in side]
    return names + ["i(vlna)", "i(vbias)", "i(vfeed)"]


def block_lines(bench=BENCH):
    try:
        lines = cgd.bench_lines(bench)
    except cgd.CgdError as error:
        raise CurrentError(str(error)) from None
    rewired = []
    for line in lines:
        words = tuple(line.split())
        if words[0] in ("VDD", "XBIAS"):
            if words not in REWIRED:
                raise CurrentError(f"{Path(bench).name} connects {words[0]} otherwise: '{line}'")
            rewired += REWIRED[words]
        else:
            rewired.append(line)
    return rewired


def deck(corner_name, resistors, bench=BENCH):
    corner = cgd.CORNERS[corner_name]._replace(supply=SUPPLY)
    lines = [
        *spice.header(corner, [LNA, BIAS], f"branch currents of the lna at {corner_name}"),
        "",
        "* dc bench, each cell on its own supply",
        *block_lines(bench),
        "",
        ".control",
        "set num_threads=1",
        "set width=400",
        "set numdgt=10",
        "op",
        f"print {' '.join(vectors(resistors))} > {OUTPUT}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def branches(values, resistors):
    """Branch currents in mA from the printed vectors in A."""
    stage1 = [values[drain(path)] for path in STAGE1]
    stage2 = [sum(values[drain(path)] for path in side) for side in STAGE2]
    # ibody of the kit's r3_cmc resistor is negative for a current from
    # the stage-2 source down to vss, so its magnitude is taken.
    sources = [abs(sum(values[body(path)] for path in side)) for side in resistors]
    amperes = {
        "stage1":       max(stage1),
        "tail1":        sum(stage1),
        "stage2":       max(stage2),
        "degeneration": max(sources),
        "replica":      values["i(vfeed)"],
        "block":        -values["i(vlna)"],
        "reference":    -values["i(vbias)"],
    }
    return {name: number(value * 1e3, name) for name, value in amperes.items()}


def measure(corner_name, folder=None):
    """Branch currents in mA at a corner, from one ngspice operating point."""
    if corner_name not in cgd.CORNERS:
        raise CurrentError(f"no corner {corner_name}")
    for path in (LNA, BIAS):
        if not path.is_file():
            raise CurrentError(f"{path} is missing")
    resistors = strings()
    try:
        source = deck(corner_name, resistors)
    except kit.KitError as error:
        raise CurrentError(str(error)) from None

    folder = Path(folder) if folder else RUNS / corner_name
    spice.run(source, folder, corner_name, CurrentError, [OUTPUT])
    try:
        values = printed(folder / OUTPUT, vectors(resistors))
        return branches(values, resistors)
    except (BenchError, CurrentError) as error:
        raise CurrentError(f"{corner_name}: {error}") from None


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                                timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CurrentError(f"git {arguments[0]} did not run: {error}") from None
    if result.returncode != 0:
        raise CurrentError(f"git {arguments[0]} exited with {result.returncode}: "
                           f"{result.stderr.strip()}")
    return result.stdout.strip()


def provenance():
    """Commit of the tree, with a note when cells/ differs from it."""
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "cells/"):
        return f"{commit} with local changes"
    return commit


def invocation(argv):
    interpreter = Path(sys.executable)
    if interpreter.is_relative_to(ROOT):
        interpreter = interpreter.relative_to(ROOT)
    prefix = f"PYTHONPATH={os.environ['PYTHONPATH']} " if os.environ.get("PYTHONPATH") else ""
    return " ".join([f"{prefix}{interpreter}", "-m", "farpaircells.blocks.currents", *argv])


def document(table, commit, command):
    width = max(len(name) for name in BRANCHES)
    lines = [
        f"# Generated by {COMMAND}",
        f"# from commit {commit}, with the command",
        f"#   {command}",
        f"# Currents in mA from ngspice operating points at {SUPPLY} V, every",
        "# corner at the top of the supply range.",
        "#",
    ]
    lines += [f"# {name:<{width}}  {about}" for name, about in BRANCHES.items()]
    for corner, row in table.items():
        lines += ["", f"[{corner}]"]
        lines += [f"{name:<{width}} = {row[name]:.4f}" for name in BRANCHES]
    return "\n".join(lines) + "\n"


def summary(table):
    width = max(len(name) for name in BRANCHES)
    lines = [" ".join([f"{'corner':<14}", *(f"{name:>{width}}" for name in BRANCHES)])]
    for corner, row in table.items():
        lines.append(" ".join([f"{corner:<14}", *(f"{row[name]:>{width}.4f}" for name in BRANCHES)]))
    tops = [highest(table, name) for name in BRANCHES]
    lines.append(" ".join([f"{'highest':<14}", *(f"{current:>{width}.4f}" for current, _ in tops)]))
    lines.append(" ".join([f"{'at':<14}", *(f"{corner:>{width}}" for _, corner in tops)]))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    argparse.ArgumentParser(prog=COMMAND, description=f"Measure the branch currents of the lna "
                            f"at every corner at {SUPPLY} V and write {TABLE.name}.").parse_args(argv)
    try:
        table = {name: measure(name) for name in cgd.CORNERS}
        text = document(table, provenance(), invocation(argv))
        rows(tomllib.loads(text), "written table")
    except RatingError as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    TABLE.write_text(text)
    print("\n".join(summary(table)))
    print(f"written to {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
