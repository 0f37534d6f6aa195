# ----------------------------------------------------------------------
# cliff.py   Cn ratio where the block's least mu falls under 1
# ----------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.kit import KitError, RuleError
from farpaircells.blocks import cgm_bias, design, lna
from farpaircells.study import cgd, neutralization, sizing, spice, stages
from farpaircells.study.stages import StageError

RUNS = cgd.RUNS / "cliff"
STEPS = neutralization.RATIOS           # Cn/Cgd, 0 to 2 in steps of 0.05
FINE = 0.01                             # of Cgd, between two steps
MARGIN = 1.3                            # the fall lies past this many times the chosen Cn
Z0 = 100.0
GRID = "dec 100 10meg 20.5g"            # as the sp bench
START, STOP = 10e6, 20e9

# Cn/Cgd of each case's scaled stages; the others keep the chosen ratio
CASES = {"stage1": (True, False), "stage2": (False, True), "block": (True, True)}

Cliff = namedtuple("Cliff", "stable fallen mu ghz")
Cliff.__doc__ = """stable: the last ratio under the fall whose least mu lies
above 1, None where the first one falls; fallen: the first ratio whose
least mu is 1 or under, None past the range; mu and ghz: the least mu at
fallen and its frequency, None past the range."""


# ----------------------------------------------------------------------
# Cliff of one sweep
# ----------------------------------------------------------------------

def first_fall(points):
    """(last stable ratio, first fallen ratio) of {ratio: least mu}, in
    the order of the ratios; a ratio whose mu is 1 or under has fallen."""
    if not points:
        raise StageError("no Cn step to judge")
    stable = None
    for ratio in sorted(points):
        value = points[ratio]
        if not np.isfinite(value):
            raise StageError(f"least mu at Cn/Cgd {ratio:g} is {value!r}")
        if value <= 1:
            return stable, ratio
        stable = ratio
    return stable, None


def between(stable, fallen, step=FINE):
    """The ratios on the fine step strictly between two steps."""
    if stable is None or fallen is None:
        return []
    count = int(round((fallen - stable) / step))
    return [round(stable + index * step, 6) for index in range(1, count)]


def cliff(coarse, fine, where):
    """The cliff of the steps and the fine points between them; coarse
    and fine map a ratio to (least mu, its frequency in Hz)."""
    stable, fallen = first_fall({ratio: value[0] for ratio, value in coarse.items()})
    wanted = between(stable, fallen)
    missing = [ratio for ratio in wanted if ratio not in fine]
    if missing:
        raise StageError(f"{where}: no fine point at Cn/Cgd {', '.join(f'{r:g}' for r in missing)}")
    points = {**coarse, **{ratio: fine[ratio] for ratio in wanted}}
    stable, fallen = first_fall({ratio: value[0] for ratio, value in points.items()})
    if fallen is None:
        return Cliff(stable, None, None, None)
    mu, at = points[fallen]
    return Cliff(stable, fallen, mu, at / 1e9)


def lowest(cliffs):
    """The corner whose cliff lies lowest, a fall before none; the first
    corner given wins a tie."""
    if not cliffs:
        raise StageError("no corner")
    pick = None
    for corner, found in cliffs.items():
        key = np.inf if found.fallen is None else found.fallen
        if pick is None or key < pick[1]:
            pick = (corner, key)
    return pick[0]


def holds(found, chosen, margin=MARGIN):
    """True where mu stays above 1 up to margin times the chosen ratio,
    so the fall lies past it."""
    return found.fallen is None or round(found.fallen, 6) > round(margin * chosen, 6)


def text(found, last=STEPS[-1]):
    if found.fallen is None:
        return f"past {last:.2f}"
    if found.stable is None:
        return f"{found.fallen:.2f} or under"
    return f"{found.fallen:.2f}"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def chosen(data, form):
    """The chosen Cn/Cgd of the form and Cgd of each stage at tt, fF,
    as design.toml gives them."""
    cn = lna.neutralization(data, form)
    try:
        ratio = sizing.ratio_of(data, form)
    except sizing.SizingError as error:
        raise StageError(str(error)) from None
    if not ratio > 0:
        raise StageError(f"design.toml: the {form} form's ratio {ratio!r} is not positive")
    return ratio, tuple(value / ratio for value in cn)


def tag(ratio):
    return f"r{round(ratio * 1000):04d}"


def write_netlists(folder, data, form):
    """The study netlist with each stage's Cn as Cgd times the deck
    parameters r1 and r2, and the reference."""
    _, cgds = chosen(data, form)
    folder = lna.study_folder(folder)
    folder.mkdir(parents=True, exist_ok=True)
    block = folder / "lna.spice"
    block.write_text(lna.study_subcircuit(data, form, cgds, scale=("r1", "r2")))
    bias = folder / "cgm_bias.spice"
    bias.write_text(cgm_bias.subcircuit(data, form))
    return [block, bias]


def deck(case, corner, includes, ratios, chosen_ratio):
    scaled = CASES[case]
    lines = spice.header(cgd.CORNERS[corner], includes, f"lna Cn cliff, {case} at {corner}")
    lines += [
        f".param r1={chosen_ratio:g} r2={chosen_ratio:g}",
        *spice.block_lines(Z0),
        ".control",
        "set num_threads=1",
        f"let Rbase = {Z0:g}",
    ]
    for ratio in ratios:
        for name, on in zip(("r1", "r2"), scaled):
            if on:
                lines.append(f"alterparam {name} = {ratio:g}")
        lines += ["reset", f"sp {GRID} 0", f"wrs2p {tag(ratio)}.s2p",
                  "sp lin 1 20g 20g 0", f"wrs2p {tag(ratio)}_20g.s2p"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def least_mu(folder, ratio):
    """(least mu, its frequency) over 10 MHz to 20 GHz of one step: the
    grid under 20 GHz and 20 GHz itself."""
    grid = stages.two_port(Path(folder) / f"{tag(ratio)}.s2p", points=300)
    top = stages.two_port(Path(folder) / f"{tag(ratio)}_20g.s2p", points=1)
    if not np.isclose(top.f[0], STOP, rtol=1e-9):
        raise StageError(f"{tag(ratio)}_20g.s2p is at {top.f[0]:g} Hz, not 20 GHz")
    band = stages.inside(grid) & (grid.f < STOP * (1 - 1e-9))
    f = np.concatenate([grid.f[band], top.f])
    s = np.concatenate([grid.s[band], top.s])
    try:
        return rf.least(f, rf.mu(s))
    except rf.RFError as error:
        raise StageError(f"{tag(ratio)}: {error}") from None


def sweep(folder, case, corner, includes, ratios, chosen_ratio):
    outputs = [f"{tag(ratio)}{end}.s2p" for ratio in ratios for end in ("", "_20g")]
    stages.run_deck(deck(case, corner, includes, ratios, chosen_ratio), folder,
                    f"{case} {corner}", outputs)
    return {ratio: least_mu(folder, ratio) for ratio in ratios}


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def study(form, jobs, runs=None, corners=None):
    """Every case at every corner: the steps, then the fine points
    between the two steps that hold each fall."""
    data = design.load()
    corners = corners or list(cgd.CORNERS)
    runs = Path(runs or RUNS) / form
    ratio, cgds = chosen(data, form)
    includes = write_netlists(runs / "netlist", data, form)
    keys = [(case, corner) for case in CASES for corner in corners]

    def runs_of(ratios, end):
        wanted = [key for key in keys if ratios[key]]
        work = [(sweep, (runs / case / corner / end, case, corner, includes,
                         ratios[(case, corner)], ratio)) for case, corner in wanted]
        return dict(zip(wanted, stages.run_all(jobs, work)))

    coarse = runs_of({key: list(STEPS) for key in keys}, "steps")
    fine = runs_of({key: between(*first_fall({r: value[0] for r, value in coarse[key].items()}))
                    for key in keys}, "fine")
    results = {"ratio": ratio, "cgd": cgds, "coarse": {}, "cliff": {}}
    for case in CASES:
        results["coarse"][case] = {corner: coarse[(case, corner)] for corner in corners}
        results["cliff"][case] = {corner: cliff(coarse[(case, corner)],
                                                fine.get((case, corner), {}), f"{case} {corner}")
                                  for corner in corners}
    return results


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

LABELS = {"stage1": "stage 1 alone", "stage2": "stage 2 alone", "block": "both stages"}


def report(form, results):
    ratio = results["ratio"]
    cgd1, cgd2 = results["cgd"]
    lines = [
        f"lna, {form} form, study netlist with its pairs finger by finger, between 100 ohm "
        "differential ports. Cn/Cgd against design.toml's Cgd at tt "
        f"({cgd1:.2f} and {cgd2:.2f} fF); the stage that is not stepped keeps the chosen "
        f"{ratio:.2f}. Least mu over 10 MHz to 20 GHz at 100 points a decade and 20 GHz, "
        f"steps of {STEPS[1] - STEPS[0]:.2f} from {STEPS[0]:.2f} to {STEPS[-1]:.2f} and "
        f"{FINE:.2f} between the two steps that hold the fall.",
        "",
        f"Cn/Cgd where the least mu first falls to 1 or under; it must lie past "
        f"{MARGIN:g} x {ratio:.2f} = {MARGIN * ratio:.3f}",
        "",
        f"{'corner':<14}" + "".join(f"{LABELS[case]:>26}" for case in CASES),
    ]
    cliffs = results["cliff"]
    corners = list(next(iter(cliffs.values())))
    for corner in corners:
        cells = []
        for case in CASES:
            found = cliffs[case][corner]
            where = "" if found.fallen is None else f" ({found.mu:.2f} at {found.ghz:.2f} GHz)"
            cells.append(f"{text(found) + where:>26}")
        lines.append(f"{corner:<14}" + "".join(cells))
    lines.append("")
    for case in CASES:
        corner = lowest(cliffs[case])
        found = cliffs[case][corner]
        verdict = "holds" if all(holds(item, ratio) for item in cliffs[case].values()) else "fails"
        where = (f"{text(found)} at every corner" if found.fallen is None else
                 f"lowest at {corner}, {text(found)}, {found.fallen / ratio:.3f} x the chosen Cn")
        lines.append(f"{LABELS[case]}: {where}; the {MARGIN:g} x rule {verdict}")
    lines += ["", "least mu over the corners at each step (corner)",
              f"{'Cn/Cgd':>7}" + "".join(f"{LABELS[case]:>26}" for case in CASES)]
    coarse = results["coarse"]
    for step in STEPS:
        cells = []
        for case in CASES:
            corner, value = rf.worst({c: coarse[case][c][step][0] for c in coarse[case]}, "min")
            cells.append(f"{f'{value:.3f} ({corner})':>26}")
        lines.append(f"{step:7.2f}" + "".join(cells))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farpaircells.study.cliff")
    parser.add_argument("--form", choices=design.FORMS)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        form = arguments.form or design.load()["form"]
        results = study(form, arguments.jobs)
    except (StageError, cgd.CgdError, rf.RFError, RuleError, KitError, OSError) as error:
        print(f"cliff: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(form, results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
