# ----------------------------------------------------------------------
# neutcap_screen.py   L9(3^4) screen of the capacitor geometry
# ----------------------------------------------------------------------

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from farpaircells.cells import neutcap
from farpaircells.cells.neutcap import FACTORS, LEVELS

REPORT = Path("build/signoff/neutcap_screen/report.json")
CONFIG = Path("signoff/neutcap_screen.toml")
BENCH = "scr"
KINDS = ("cw", "own")
COMBS = ("p", "n")

# limiting rule of each level, for the report
RULES = {
    "w":      ("Mn.a, least width of Metal2 to Metal4 (M1.a is 0.16 um)",
               "none, the middle level",
               "M1.e_w, widest Metal1 finger at the 0.21 um level (wider needs M1.e, 0.22 um)"),
    "s":      ("Mn.b, least space of Metal2 to Metal4 (M1.b is 0.18 um)",
               "none, a step of 0.07 um",
               "none, a step of 0.07 um"),
    "metals": ("M1.e_w on Metal1 sets the widest finger",
               "Mn.a and Mn.b on both metals",
               "Mn.a and Mn.b on both metals"),
    "n":      ("none, the fewest fingers of the primitives' test cells",
               "none, the middle level",
               "none, the most fingers of the primitives' test cells"),
}


class ScreenError(Exception):
    pass


# ----------------------------------------------------------------------
# Sign-off configuration
# ----------------------------------------------------------------------

CONFIG_HEAD = """\
# ----------------------------------------------------------------------
# neutcap_screen.toml   Sign-off of the capacitor screen cells
# ----------------------------------------------------------------------
# Written by farpaircells.study.neutcap_screen (config). Edit the generator.
#
# The L9(3^4) cells of the neutralization capacitor, its confirmation cell
# and its core-block geometry, each drawn alone beside a fixture nmos. The
# rows hold each cell to the capacitor rows of the primitives' test cells
# and record the own-gate coupling.

name = "neutcap_screen"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[library]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
parasitics = "rc"
"""

REASON = "the extracted wiring capacitance is the same at every corner"

# the capacitor rows of the primitives' test cells (NC_ERR, NC_MM)
STATED_BAND = 0.05
MISMATCH = 1

ABOUT = {
    "cw": "d{comb} to the far gate at 1 GHz, within 5 % of the {stated:.2f} fF stated",
    "mm": "|C(dp,gn) - C(dn,gp)| over their mean, transcapacitance at 1 GHz",
    "own": "d{comb} to its own gate g{comb} at 1 GHz, recorded",
}


def config_text(tests=None):
    tests = tests or neutcap.SCREEN
    names = ",\n".join(f'    "{test.name}"' for test in tests)
    lines = [CONFIG_HEAD.rstrip("\n"), f"cells = [\n{names},\n]", ""]
    printed = [f'"{figure(test, kind, comb)}"' for test in tests for kind, comb in
               (("mm", ""), ("own", "p"), ("own", "n"))]
    lines += ["[[bench]]", f'name = "{BENCH}"', 'deck = "benches/neutcap_screen.sp"',
              "as_printed = [", *(f"    {', '.join(printed[k:k + 3])}," for k in
                                  range(0, len(printed), 3)), "]", ""]
    for test in tests:
        stated = test.cap.stated()
        for kind, comb in (("cw", "p"), ("cw", "n"), ("mm", ""), ("own", "p"), ("own", "n")):
            lines += ["[[spec]]", f'name = "{row(test, kind, comb)}"',
                      f'figure = "{BENCH}.{figure(test, kind, comb)}"']
            if kind == "cw":
                lines += [f"min = {(1 - STATED_BAND) * stated:.3f}",
                          f"max = {(1 + STATED_BAND) * stated:.3f}", 'unit = "fF"']
            elif kind == "mm":
                lines += [f"max = {MISMATCH}", 'unit = "%"']
            else:
                lines += ["min = 0", 'unit = "fF"']
            lines += [f'cell = "{test.name}"', 'corners = ["tt"]', f'reason = "{REASON}"',
                      f'about = "{ABOUT[kind].format(comb=comb, stated=stated)}"', ""]
    return "\n".join(lines)


def figure(test, kind, comb):
    return f"{kind}_{comb}_{test.label}" if comb else f"{kind}_{test.label}"


def row(test, kind, comb):
    name = f"SCR_{test.label.upper()}_{kind.upper()}"
    return f"{name}_{comb.upper()}" if comb else name


# ----------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------

def read_report(path, tests=None):
    """Capacitances in fF by cell label, kind and comb, from report.json."""
    tests = tests or neutcap.SCREEN
    path = Path(path)
    if not path.is_file():
        raise ScreenError(f"{path}: no sign-off report (run signoff run {CONFIG})")
    try:
        report = json.loads(path.read_text())
        figures = report["checks"]["spec"]["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ScreenError(f"{path}: not a sign-off report with spec figures ({error})")

    values = {}
    for test in tests:
        for kind in KINDS:
            for comb in COMBS:
                key = f"spec.{row(test, kind, comb)}"
                entry = figures.get(key)
                if entry is None:
                    raise ScreenError(f"{path}: {test.name} has no figure {key}")
                value = entry.get("value") if isinstance(entry, dict) else None
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise ScreenError(f"{path}: {key} of {test.name} is not a number: {value!r}")
                values.setdefault(test.label, {})[(kind, comb)] = float(value)
    return values


# ----------------------------------------------------------------------
# Taguchi arithmetic
# ----------------------------------------------------------------------

def sn_larger(values):
    """Larger-is-better signal-to-noise ratio, dB."""
    values = list(values)
    if not values:
        raise ScreenError("no response value for the signal-to-noise ratio")
    for value in values:
        if not value > 0:
            raise ScreenError(f"response {value} is not positive, so larger-is-better SN "
                              f"is undefined")
    return -10 * math.log10(sum(1 / value ** 2 for value in values) / len(values))


def check_array(array):
    width = len(array[0]) if array else 0
    if not array or any(len(levels) != width for levels in array):
        raise ScreenError("the array is empty or its rows differ in length")
    for column in range(width):
        counts = [sum(1 for levels in array if levels[column] == level) for level in range(3)]
        if len(set(counts)) != 1:
            raise ScreenError(f"column {column + 1} of the array is not balanced: "
                              f"levels appear {counts} times")


def response_table(array, sn):
    """Mean SN at each level of each column, and the grand mean."""
    check_array(array)
    if len(sn) != len(array):
        raise ScreenError(f"{len(sn)} SN values for {len(array)} runs")
    grand = sum(sn) / len(sn)
    table = []
    for column in range(len(array[0])):
        means = []
        for level in range(3):
            picked = [value for levels, value in zip(array, sn) if levels[column] == level]
            means.append(sum(picked) / len(picked))
        table.append(means)
    return table, grand


def contributions(array, sn):
    """Sum of squares of each column and its share of the total, percent."""
    table, grand = response_table(array, sn)
    total = sum((value - grand) ** 2 for value in sn)
    if total <= 0:
        raise ScreenError("every run has the same SN, so no factor contributes")
    per_level = len(array) / 3
    squares = [per_level * sum((mean - grand) ** 2 for mean in means) for means in table]
    return squares, [100 * square / total for square in squares], total


def best_levels(table):
    """Level of the largest mean SN in each column; a tie takes the lower level."""
    return tuple(max(range(3), key=lambda level: (means[level], -level)) for means in table)


def predict(table, grand, levels):
    return grand + sum(means[level] - grand for means, level in zip(table, levels))


def confirmation(array, table, grand):
    """The best-level combination, or the best predicted one outside the array."""
    best = best_levels(table)
    runs = {tuple(levels) for levels in array}
    if best not in runs:
        return best, False
    outside = [levels for levels in itertools.product(range(3), repeat=len(table))
               if levels not in runs]
    return max(outside, key=lambda levels: predict(table, grand, levels)), True


# ----------------------------------------------------------------------
# The screen
# ----------------------------------------------------------------------

@dataclass
class Run:
    test: object
    cw: dict                # fF by comb
    own: dict               # fF by comb

    @property
    def area(self):
        return self.test.cap.area()

    @property
    def y(self):
        return {comb: self.cw[comb] / self.area for comb in COMBS}

    @property
    def sn(self):
        return sn_larger(self.y.values())

    @property
    def mismatch(self):
        p, n = self.cw["p"], self.cw["n"]
        return 200 * abs(p - n) / (p + n)


def runs(values, tests=None):
    tests = tests or neutcap.SCREEN
    return {test.label: Run(test, {comb: values[test.label][("cw", comb)] for comb in COMBS},
                            {comb: values[test.label][("own", comb)] for comb in COMBS})
            for test in tests}


def screen(values):
    measured = runs(values)
    array = list(neutcap.L9)
    sn = [measured[f"r{k + 1}"].sn for k in range(len(array))]
    table, grand = response_table(array, sn)
    squares, shares, total = contributions(array, sn)
    chosen, in_array = confirmation(array, table, grand)
    if tuple(chosen) != tuple(neutcap.CONFIRM):
        raise ScreenError(f"the screen chooses levels {level_text(chosen)} for the confirmation "
                          f"cell, and neutcap.CONFIRM holds {level_text(neutcap.CONFIRM)}: "
                          f"set CONFIRM and rebuild")
    return {
        "runs": measured, "sn": sn, "table": table, "grand": grand, "squares": squares,
        "shares": shares, "total": total, "best": best_levels(table), "chosen": chosen,
        "best_in_array": in_array, "predicted": predict(table, grand, chosen),
    }


def level_text(levels):
    return ", ".join(f"{factor} {LEVELS[factor][level]}" for factor, level in zip(FACTORS, levels))


def report(result):
    measured = result["runs"]
    lines = ["neutcap screen: L9(3^4), larger-is-better SN of C per drawn area", ""]
    lines.append("factor    level 1    level 2    level 3    limiting rule of each level")
    for factor in FACTORS:
        levels = "".join(f"{str(value):<11}" for value in LEVELS[factor])
        lines.append(f"{factor:<10}{levels}{' | '.join(RULES[factor])}")

    lines += ["", "run      w      s  metals   n   area um2  Cp fF   Cn fF   stated   "
                  "yp fF/um2 yn fF/um2  SN dB   mm %   own p fF own n fF"]
    for label, run in measured.items():
        cap = run.test.cap
        lines.append(f"{label:<8}{cap.w:<7g}{cap.s:<7g}{cap.metals:<7}{cap.n:>3}"
                     f"{run.area:>11.3f}{run.cw['p']:>7.3f}{run.cw['n']:>8.3f}"
                     f"{cap.stated():>8.3f}"
                     f"{run.y['p']:>10.4f}{run.y['n']:>10.4f}{run.sn:>8.3f}"
                     f"{run.mismatch:>7.3f}{run.own['p']:>10.4f}{run.own['n']:>9.4f}")

    lines += ["", "response table, mean SN in dB", "factor    level 1   level 2   level 3   "
              "range     SS        share %"]
    for factor, means, square, share in zip(FACTORS, result["table"], result["squares"],
                                            result["shares"]):
        spread = max(means) - min(means)
        lines.append(f"{factor:<10}" + "".join(f"{mean:<10.4f}" for mean in means)
                     + f"{spread:<10.4f}{square:<10.5f}{share:.2f}")
    lines.append(f"total SS {result['total']:.5f} dB2, shares sum to "
                 f"{sum(result['shares']):.2f} %, grand mean {result['grand']:.4f} dB")

    confirm = measured["confirm"]
    lines += ["", f"best levels: {level_text(result['best'])}"]
    if result["best_in_array"]:
        lines.append("the best levels are a run of the array, so the confirmation cell takes "
                     "the best predicted combination outside it")
    lines.append(f"confirmation cell: {level_text(result['chosen'])}")
    lines.append(f"predicted SN {result['predicted']:.3f} dB, measured {confirm.sn:.3f} dB, "
                 f"difference {confirm.sn - result['predicted']:+.3f} dB")
    if "core" in measured:
        core = measured["core"]
        levels = core.test.levels
        predicted = predict(result["table"], result["grand"], levels)
        lines.append(f"core-block geometry ({level_text(levels)}): predicted SN "
                     f"{predicted:.3f} dB, measured {core.sn:.3f} dB")
        ratio = sum(core.y.values()) / sum(confirm.y.values())
        lines.append(f"area of the confirmation geometry for the same C: "
                     f"{100 * ratio:.1f} % of the core-block geometry's")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farpaircells.study.neutcap_screen")
    commands = parser.add_subparsers(dest="command", required=True)
    read = commands.add_parser("report", help="the screen from a sign-off report")
    read.add_argument("report", nargs="?", default=str(REPORT))
    write = commands.add_parser("config", help="write the sign-off configuration")
    write.add_argument("path", nargs="?", default=str(CONFIG))
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    if arguments.command == "config":
        Path(arguments.path).write_text(config_text())
        print(f"neutcap_screen: wrote {arguments.path}")
        return 0
    try:
        result = screen(read_report(arguments.report))
    except ScreenError as error:
        print(f"neutcap_screen: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
