# ----------------------------------------------------------------------
# balance.py   Drain-to-gate coupling balance of an extracted pair
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

OWN = (("dp", "gp"), ("dn", "gn"))
CROSS = (("dp", "gn"), ("dn", "gp"))

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(RuntimeError):
    """A netlist that cannot be read to the end."""


def value(text):
    match = NUMBER.match(text.lower())
    if match is None:
        raise NetlistError(f"'{text}' is no SPICE number")
    number = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"'{text}' is no finite number")
    return number


def net(node):
    """Net of a node; Magic's rc extraction names a net's pieces NET__*."""
    return node.split("__", 1)[0].lower()


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def couplings(text, cell):
    """Capacitance between every pair of nets of one subcircuit, in farad."""
    table = {}
    inside = found = False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor with {len(words) - 1} fields")
        try:
            farad = value(words[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        if farad < 0:
            raise NetlistError(f"line {number}: negative capacitance {words[3]}")
        first, second = net(words[1]), net(words[2])
        if first != second:
            key = tuple(sorted((first, second)))
            table[key] = table.get(key, 0.0) + farad
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return table


def between(table, first, second):
    return table.get(tuple(sorted((first, second))), 0.0)


def imbalance(table, pairs):
    """|C1 - C2| over the mean of the two, in percent."""
    (a, b), (c, d) = pairs
    one, other = between(table, a, b), between(table, c, d)
    if one <= 0 and other <= 0:
        raise NetlistError(f"no coupling between {a} and {b} nor between {c} and {d}")
    return 100.0 * abs(one - other) / ((one + other) / 2)


def figures(text, cell):
    table = couplings(text, cell)
    result = {"own_pct": imbalance(table, OWN), "cross_pct": imbalance(table, CROSS)}
    for pair in OWN + CROSS:
        result[f"c_{pair[0]}_{pair[1]}_ff"] = between(table, *pair) * 1e15
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="balance",
                                     description="Print the drain-to-gate coupling balance.")
    parser.add_argument("cell", help="subcircuit of the pair")
    parser.add_argument("netlist", nargs="?", help="default $SIGNOFF_NETLIST")
    options = parser.parse_args(argv)
    path = options.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
        if not Path(path).is_file():
            raise NetlistError(f"{path}: no such file")
        result = figures(Path(path).read_text(errors="replace"), options.cell)
    except NetlistError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
