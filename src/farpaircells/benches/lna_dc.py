# ----------------------------------------------------------------------
# lna_dc.py   Post script of the lna dc bench
# ----------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from farpaircells.benches.balance import NetlistError, net
from farpaircells.benches.values import BenchError

FLOOR = 1e-6                # A; devices under it are off (dummies, start-up)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NODE = re.compile(rf"^\s*(v\([\w.]+\))\s*=\s*({NUMBER})\s*$")

# Devices read for gm RL, as instance paths in the schematic
STAGE1 = "xlna.xs1.xmp"
STAGE2 = "xlna.xs2.xmp"
DEGENERATED = ("xlna.xs2p.xmp", "xlna.xs2p.xmn")    # both halves of the + side
PAIR = ("xlna.xx1.xmp", "xlna.xx1.xmn")

# Extracted fingers of the + side of each stage: gate net, drain and source nets
FINGERS = {
    "stage1": ("inp", frozenset(("o1p", "vss"))),
    "stage2": ("g2p", frozenset(("outp", "s2p"))),
}


def path(name):
    """Instance path of a device name as `show` prints it, such as
    n.xlna.xs1.xmp.nsg13_ for xlna.xs1.xmp. Long names are cut at 21
    characters, so the path may lose its tail; it is then returned with
    a trailing '~'."""
    parts = name.split(".")
    if parts[0] != "n" or len(parts) < 2:
        raise BenchError(f"device name '{name}' is not an n. instance")
    inner = []
    for part in parts[1:]:
        if part.startswith("n"):
            return ".".join(inner)
        if part:
            inner.append(part)
    return ".".join(inner) + "~"


def devices(text):
    """Operating points from `show n : ids vds vdss gm`, by path.

    `show` prints a block for each OSDI model; only the PSP103 blocks
    hold MOS devices, and the resistors' blocks are passed over.
    """
    table = {}
    names = None
    mos = None
    for line in text.splitlines():
        words = line.split()
        if line.rstrip().endswith("loaded with OSDI"):
            mos = words[0] == "PSP103VA:"
            names = None
            continue
        if words and mos is None:
            raise BenchError(f"line before any model block: '{line.strip()}'")
        if not words or not mos or words[0] == "model":
            continue
        if words[0] == "device":
            names = [path(name) for name in words[1:]]
            for key in names:
                table.setdefault(key, {})
            continue
        if names is None:
            raise BenchError(f"operating-point line before any device line: '{line.strip()}'")
        if words[0] not in ("ids", "vds", "vdss", "gm"):
            raise BenchError(f"unexpected operating-point line: '{line.strip()}'")
        if len(words) != len(names) + 1:
            raise BenchError(f"{words[0]} has {len(words) - 1} values for {len(names)} devices")
        for key, word in zip(names, words[1:]):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{words[0]} of {key} is not a number: '{word}'") from None
            if not math.isfinite(value):
                raise BenchError(f"{words[0]} of {key} is {word}")
            table[key][words[0]] = value
    if not table:
        raise BenchError("no device in the operating points")
    for key, values in table.items():
        missing = {"ids", "vds", "vdss", "gm"} - set(values)
        if missing:
            raise BenchError(f"{key} lacks {', '.join(sorted(missing))}")
    return table


def nodes(text):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = NODE.match(line)
        if not match:
            raise BenchError(f"unparsed node line: '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    return values


def headroom(table, floor=FLOOR):
    """Least vds - vdss over the devices that carry at least floor, and its device."""
    worst = None
    for key, values in table.items():
        if abs(values["ids"]) < floor:
            continue
        margin = values["vds"] - values["vdss"]
        if worst is None or margin < worst[0]:
            worst = (margin, key)
    if worst is None:
        raise BenchError("no device carries current")
    return worst


def need(table, key):
    if key not in table:
        raise BenchError(f"device {key} is not in the operating points")
    return table[key]


def extracted_fingers(text):
    """Instance paths of the extracted fingers of each stage's + side, by
    stage, from the lna subcircuit of the run's netlist."""
    from farpaircells.benches import reference
    try:
        definitions = reference.subcircuits(text)
    except NetlistError as error:
        raise BenchError(f"cells.spice: {error}") from None
    if "lna" not in definitions:
        raise BenchError("cells.spice holds no subcircuit lna")
    found = {stage: [] for stage in FINGERS}
    for number, line in definitions["lna"][1]:
        if line[0].lower() != "x":
            continue
        name, nodes, model, _ = reference.element(number, line)
        if not model.startswith("sg13_lv_nmos") or len(nodes) != 4:
            continue
        drain, gate, source = (net(node) for node in nodes[:3])
        for stage, (wanted, ends) in FINGERS.items():
            if gate == wanted and frozenset((drain, source)) == ends:
                found[stage].append(f"xlna.{name}")
    for stage, names in found.items():
        if not names:
            raise BenchError(f"cells.spice holds no finger of the {stage} + side")
    return found


def combined(table, keys):
    """Drain current and gm of fingers in parallel, with the first one's vds."""
    parts = [need(table, key) for key in keys]
    return {"ids": sum(part["ids"] for part in parts), "gm": sum(part["gm"] for part in parts),
            "vds": parts[0]["vds"]}


def gain(table, volts, fingers=None):
    """gm RL of stage 1, stage 2 and, where present, the pair on the stage-1 loads.

    fingers gives the extracted fingers of each stage where the schematic's
    devices are absent. Stage 1's drain voltage is the vds of its device,
    whose source is on vss, so no internal node is read.
    """
    vdd = volts["v(vdd)"]
    if fingers is not None:
        stage1 = combined(table, fingers["stage1"])
        stage2 = combined(table, fingers["stage2"])
    else:
        stage1 = need(table, STAGE1)
        if STAGE2 in table:
            stage2 = need(table, STAGE2)
        else:
            stage2 = combined(table, DEGENERATED)
    pair = [table[key] for key in PAIR if key in table]
    load1 = (vdd - stage1["vds"]) / (stage1["ids"] + sum(half["ids"] for half in pair))
    load2 = (vdd - volts["v(outp)"]) / stage2["ids"]
    figures = {"gmrl1": stage1["gm"] * load1, "gmrl2": stage2["gm"] * load2,
               "rl1_ohm": load1, "rl2_ohm": load2}
    if pair:
        if len(pair) != len(PAIR):
            raise BenchError("the stage-1 pair has one half only")
        figures["gmrlx"] = sum(half["gm"] for half in pair) * load1
    return figures


def figures(folder):
    folder = Path(folder)
    for name in ("ops.txt", "nodes.txt"):
        if not (folder / name).is_file():
            raise BenchError(f"{name} is missing in {folder}")
    table = devices((folder / "ops.txt").read_text())
    volts = nodes((folder / "nodes.txt").read_text())
    for key in ("v(vdd)", "v(inp)", "v(outp)", "v(ibn)", "v(vcn)"):
        if key not in volts:
            raise BenchError(f"{key} is missing in nodes.txt")
    margin, device = headroom(table)
    result = {"headroom_mv": margin * 1e3}
    fingers = None
    if STAGE1 not in table:
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise BenchError(f"device {STAGE1} is not in the operating points, and "
                             f"{folder} holds no cells.spice to find the extracted fingers in")
        fingers = extracted_fingers(netlist.read_text(errors="replace"))
    result.update(gain(table, volts, fingers))
    result.update({"in_v": volts["v(inp)"], "out_v": volts["v(outp)"],
                   "ibn_v": volts["v(ibn)"], "vcn_v": volts["v(vcn)"]})
    return result, device


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result, device = figures(folder)
    except (BenchError, OSError) as error:
        print(f"lna_dc: {error}", file=sys.stderr)
        return 1
    print(f"least headroom on {device}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
