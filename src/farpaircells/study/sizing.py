# ----------------------------------------------------------------------
# sizing.py   Sizing study of the core block over eight corners
# ----------------------------------------------------------------------

import argparse
import copy
import csv
import math
import os
import socket
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.kit import KitError, RuleError
from farpaircells.benches import lna_dc, lna_sp
from farpaircells.benches.values import BenchError, printed
from farpaircells.blocks import cgm_bias, design, lna
from farpaircells.cells.diffpair import DiffPair
from farpaircells.study import cgd, spice

SEED = 20261222
RUNS = cgd.RUNS / "sizing"
MODEL = "sg13_lv_nmos"
Z0 = 100.0
SCALES = {"nominal": 1.0, "low": 0.8, "high": 1.2}     # Cn and its tolerance ends
GRID = "dec 20 10meg 20.5g"                             # 1 GHz on a point
SPOT = "lin 3 1g 3g"            # 1, 2 and 3 GHz; ngspice's "lin 2 1g 2g" gives one point
START, CENTRE, STOP = 10e6, 1e9, 20e9
ROWS = ("B1", "B2", "B3", "B4", "B5", "B6", "HEAD")
CONSTRAINTS = ("B3", "B4", "B5", "B6", "HEAD")
REFERENCE = (0.0, 16.0)         # dB and mA, the corner of the hypervolume

# Extraction allowance on each stage-1 drain (design review L1): a fifth
# of stage 2's input capacitance, the Metal3 drain wiring and the
# coupling capacitor's bottom plate
CIN = 1.286                     # fF/um, input capacitance at tt (lna and cgm_bias datasheet, section 3.3)
GATE_SHARE = 0.2
WIRING = 7.0                    # fF
BOTTOM_PLATE = 8.0 / 1018.0     # of the coupling capacitance


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

def limits(path=cgd.LIMITS):
    """(sense, bound) of each row that the study judges, from the lock."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: no spec table ({error})") from None
    table = {}
    for name in ROWS:
        row = rows.get(name)
        if row is None:
            raise SizingError(f"{path}: no row {name}")
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1:
            raise SizingError(f"{path}: row {name} has no single bound")
        table[name] = (senses[0], float(row[senses[0]]))
    return table


# ----------------------------------------------------------------------
# Variables
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float

    def values(self):
        count = int(round((self.high - self.low) / self.step))
        return [self.low + index * self.step for index in range(count + 1)]


SPACE = {
    "plain": (
        Variable("nf1", 12, 64, 4),         # stage-1 fingers of 2.0 um in 2 rows
        Variable("nf2", 16, 56, 8),         # stage-2 fingers of 3.0 um in 4 rows
        Variable("load1", 200, 900, 5),
        Variable("load2", 80, 400, 5),
        Variable("feed", 6, 16, 1),         # reference to replica, in wp
        Variable("rs", 4000, 7000, 250),
        Variable("side", 12, 40, 0.5),      # coupling cap_cmim
    ),
    "ncap": (
        Variable("nf1", 8, 48, 4),          # fingers of 2.5 um in 2 rows
        Variable("nf2", 16, 56, 8),
        Variable("load1", 200, 900, 5),
        Variable("load2", 80, 400, 5),
        Variable("feed", 10, 27, 1),        # replica and the sinks' inputs
        Variable("rs", 4000, 7000, 250),
        Variable("side", 12, 40, 0.5),
    ),
}
# The third lever: the plain form with stage 2's sources apart on rppd
# and joined by a cap_cmim, with the ranges widened where the first run's
# best points sat at a bound
SPACE["cdeg"] = (
    Variable("nf1", 12, 96, 4),
    Variable("nf2", 16, 72, 8),
    Variable("load1", 200, 900, 5),
    Variable("load2", 80, 600, 5),
    Variable("feed", 6, 16, 1),
    Variable("rs", 4000, 7000, 250),
    Variable("side", 12, 50, 0.5),
    Variable("rs2", 30, 400, 5),            # each source to vss
    Variable("dside", 10, 60, 0.5),         # cap_cmim between the sources
)
INTEGERS = ("nf1", "nf2", "feed")


def finger(sizes):
    return sizes["w"] / sizes["nf"]


def point_of(data, form):
    """The study's variables of design.toml's sizes."""
    sizes = data[form]
    point = {"nf1": sizes["stage1"]["nf"], "nf2": sizes["stage2"]["nf"],
             "load1": sizes["stage1"]["load"], "load2": sizes["stage2"]["load"],
             "feed": sizes["reference"]["feed"], "rs": sizes["reference"]["rs"],
             "side": sizes["coupling"]["side"]}
    if "degeneration" in sizes:
        point.update({"rs2": sizes["degeneration"]["rs"], "dside": sizes["degeneration"]["side"]})
    return point


def apply(data, form, point):
    """design.toml's data with the point's sizes in the form, each
    checked by the generator that will draw it. Finger widths and rows
    stay as design.toml has them."""
    missing = {variable.name for variable in SPACE[form]} - set(point)
    if missing:
        raise SizingError(f"the point lacks {', '.join(sorted(missing))}")
    result = copy.deepcopy(data)
    sizes = result[form]
    for stage, count in (("stage1", "nf1"), ("stage2", "nf2")):
        width = finger(sizes[stage]) * int(point[count])
        sizes[stage]["w"] = round(width, 3)
        sizes[stage]["nf"] = int(point[count])
    sizes["stage1"]["load"] = float(point["load1"])
    sizes["stage2"]["load"] = float(point["load2"])
    sizes["reference"]["feed"] = int(point["feed"])
    sizes["reference"]["rs"] = float(point["rs"])
    sizes["coupling"]["side"] = float(point["side"])
    if "degeneration" in sizes:
        sizes["degeneration"] = {"rs": float(point["rs2"]), "side": float(point["dside"])}
    try:
        for stage in ("stage1", "stage2"):
            DiffPair(w=sizes[stage]["w"], nf=sizes[stage]["nf"], rows=sizes[stage]["rows"]).check()
            design.resistor_pair(sizes[stage]["load"])
            design.resistor_pair(sizes[stage]["bias"])
        design.rppd(sizes["reference"]["rs"])
        design.cmim(sizes["coupling"]["side"])
        if "degeneration" in sizes:
            side = lna.degenerated_pair(sizes["stage2"])
            DiffPair(w=side["w"], nf=side["nf"], rows=side["rows"]).check()
            design.resistor_pair(sizes["degeneration"]["rs"])
            design.resistor_pair(2 * lna.shift(sizes))
            design.cmim_half(sizes["degeneration"]["side"])
    except RuleError as error:
        raise SizingError(f"{point}: {error}") from None
    return result


def allowance(sizes):
    """Extraction allowance on each stage-1 drain, fF."""
    _, coupling = design.cmim(sizes["coupling"]["side"])
    return GATE_SHARE * CIN * sizes["stage2"]["w"] + WIRING + BOTTOM_PLATE * coupling


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def cgd_deck(sizes, includes):
    """tt operating point: Cgd of each stage's + half, finger by finger."""
    lines = spice.header(cgd.CORNERS["tt"], includes, "sizing: Cgd at tt")
    lines += [
        *spice.block_lines(Z0),
        ".control",
        "set num_threads=1",
        "op",
    ]
    for stage in (1, 2):
        lines.append(f"let cgd{stage} = 0")
        for device in plus_fingers(sizes, stage):
            lines.append(f"let cgd{stage} = cgd{stage} + {device}[cgd] + {device}[cgdol]")
    lines += ["print cgd1 cgd2 > cgd.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plus_fingers(sizes, stage):
    """The devices of a stage's + side, finger by finger. A degenerated
    stage 2 has both halves of XS2P on its + side."""
    if stage == 2 and "degeneration" in sizes:
        count = lna.degenerated_pair(sizes["stage2"])["nf"]
        return [f"@n.xlna.xs2p.xm{half}{number}.n{MODEL}"
                for half in ("p", "n") for number in range(1, count + 1)]
    count = sizes[f"stage{stage}"]["nf"]
    return [f"@n.xlna.xs{stage}.xmp{number}.n{MODEL}" for number in range(1, count + 1)]


def corner_deck(name, includes):
    """Supply current at 1.2 V, then at the corner's supply the operating
    points and three S-parameter sweeps, Cn at nominal and both ends."""
    corner = cgd.CORNERS[name]
    lines = spice.header(corner, includes, f"sizing at {name}")
    lines += [
        ".param cnscale=1",
        *spice.block_lines(Z0),
        ".control",
        "set num_threads=1",
        "set width=400",
        f"let Rbase = {Z0:g}",
        "",
        "* B1 is taken at 1.2 V at every corner",
        "alter VDD dc=1.2",
        "op",
        "let idd_ma = -i(vdd) * 1e3",
        "print idd_ma > supply.txt",
        f"alter VDD dc={corner.supply}",
        "op",
        "show n : ids vds vdss gm > ops.txt",
    ]
    for tag, scale in SCALES.items():
        lines += [
            "",
            f"alterparam cnscale={scale}",
            "reset",
            f"sp {GRID} 0",
            f"wrs2p {tag}.s2p",
            f"sp {SPOT} 1" if tag == "nominal" else f"sp {SPOT} 0",
            f"wrs2p {tag}_spot.s2p",
        ]
        if tag == "nominal":
            lines.append("wrdata noise.txt NF NFmin Rn SOpt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


OUTPUTS = ("supply.txt", "ops.txt", "noise.txt",
           *(f"{tag}{end}.s2p" for tag in SCALES for end in ("", "_spot")))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def sweep_figures(folder, tag):
    """S21 at 1 GHz, band, least mu and S12 at 2 GHz of one sweep. The
    grid's last point under 20 GHz, 19.95 GHz, ends the band and mu."""
    try:
        grid = rf.read_touchstone(folder / f"{tag}.s2p", 60)
        spot = rf.read_touchstone(folder / f"{tag}_spot.s2p", 3)
    except rf.RFError as error:
        raise SizingError(f"{folder.name}: {error}") from None
    for port in (grid, spot):
        if not math.isclose(port.z0, Z0):
            raise SizingError(f"{folder.name}: {tag} is referred to {port.z0:g} ohm")
    if not (math.isclose(spot.f[0], 1e9) and math.isclose(spot.f[1], 2e9)):
        raise SizingError(f"{folder.name}: {tag}_spot.s2p is not at 1 and 2 GHz")
    keep = grid.f <= STOP * (1 + 1e-9)
    f, s = grid.f[keep], grid.s[keep]
    try:
        low, high, _ = rf.band(f, rf.db20(s[:, 1, 0]), CENTRE, START, f[-1])
        mu_min, _ = rf.least(f, rf.mu(s))
    except rf.RFError as error:
        raise SizingError(f"{folder.name}: {tag}: {error}") from None
    return {"s21": float(rf.db20(spot.s[0, 1, 0])), "band": (high - low) / 1e9,
            "mu": float(min(mu_min, np.min(rf.mu(spot.s)))), "s12": float(rf.db20(spot.s[1, 0, 1]))}


def corner_figures(folder, name):
    folder = Path(folder)
    try:
        supply = printed(folder / "supply.txt", ["idd_ma"])["idd_ma"]
        table = lna_dc.devices((folder / "ops.txt").read_text())
        margin, device = lna_dc.headroom(table)
        rows = lna_sp.noise(folder / "noise.txt", "noise.txt")
    except (BenchError, OSError) as error:
        raise SizingError(f"{name}: {error}") from None
    if len(rows) != 3 or not math.isclose(rows[0].f, 1e9):
        raise SizingError(f"{name}: noise.txt does not hold 1, 2 and 3 GHz")
    figures = {"idd_ma": supply, "head_mv": margin * 1e3, "head_device": device,
               "nf": rf.nf_290(rows[0].nf_db, cgd.CORNERS[name].temperature)}
    for tag in SCALES:
        for key, value in sweep_figures(folder, tag).items():
            figures[f"{key}_{tag}"] = value
    return figures


def worst(per_corner, key, sense):
    corner, value = rf.worst({name: figures[key] for name, figures in per_corner.items()}, sense)
    return value, corner


def summary(per_corner, table):
    """Worst figure of each row over the corners, and over the Cn ends
    for B3, B5 and B6; constraint values, feasible at or under zero."""
    def over(prefix, sense):
        picks = [worst(per_corner, f"{prefix}_{tag}", sense) for tag in SCALES]
        return min(picks) if sense == "min" else max(picks)

    figures = {
        "B1": worst(per_corner, "idd_ma", "max"),
        "B2": worst(per_corner, "s21_nominal", "min"),
        "B3": over("band", "min"),
        "B4": worst(per_corner, "nf", "max"),
        "B5": over("mu", "min"),
        "B6": over("s12", "max"),
        "HEAD": worst(per_corner, "head_mv", "min"),
    }
    constraints = {}
    for row in CONSTRAINTS:
        sense, bound = table[row]
        value = figures[row][0]
        constraints[row] = bound - value if sense == "min" else value - bound
    return figures, constraints


# ----------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------

def run_deck(text, folder, label, outputs):
    return spice.run(text, folder, label, SizingError, outputs)


def evaluate(data, form, point, folder, table, corners=None):
    """The point at the corners, every corner by default; (per-corner
    figures, worst figures, constraint values, Cn and Cgd in fF)."""
    sized = apply(data, form, point)
    sizes = sized[form]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bias = folder / "cgm_bias.spice"
    bias.write_text(cgm_bias.subcircuit(sized, form))

    # Cgd at tt, then Cn at the chosen ratio
    block = folder / "lna.spice"
    block.write_text(lna.study_subcircuit(sized, form, (0.0, 0.0)))
    run_deck(cgd_deck(sizes, [block, bias]), folder / "cgd", "Cgd at tt", ["cgd.txt"])
    try:
        cgds = printed(folder / "cgd" / "cgd.txt", ["cgd1", "cgd2"])
    except BenchError as error:
        raise SizingError(str(error)) from None
    ratio = ratio_of(data, form)
    cn = tuple(ratio * cgds[key] * 1e15 for key in ("cgd1", "cgd2"))
    extra = allowance(sizes)
    block.write_text(lna.study_subcircuit(sized, form, cn, scale="cnscale", extra=[
        f"* extraction allowance, {extra:.2f} fF on each stage-1 drain",
        f"CXP o1p vss {extra:.4f}f",
        f"CXN o1n vss {extra:.4f}f",
    ]))

    per_corner = {}
    for name in corners or cgd.CORNERS:
        run_deck(corner_deck(name, [block, bias]), folder / name, name, OUTPUTS)
        per_corner[name] = corner_figures(folder / name, name)
    figures, constraints = summary(per_corner, table)
    capacitors = {"cn1": cn[0], "cn2": cn[1], "cgd1": cgds["cgd1"] * 1e15,
                  "cgd2": cgds["cgd2"] * 1e15, "allowance": extra}
    return per_corner, figures, constraints, capacitors


def ratio_of(data, form):
    """Cn over Cgd of the form; the ncap form has no table of its own and
    takes the ratio that the neutralization sweep chose on the plain form."""
    table = data.get(form, {}).get("neutralization") or data.get("plain", {}).get("neutralization")
    try:
        return float(table["ratio"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"design.toml: no neutralization ratio of the {form} form "
                          f"({error!r})") from None


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def sampler(kind, seed):
    import optuna
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SizingError(f"sampler '{kind}' is neither tpe nor random")


def suggest(trial, form):
    point = {}
    for variable in SPACE[form]:
        if variable.name in INTEGERS:
            point[variable.name] = trial.suggest_int(variable.name, int(variable.low),
                                                     int(variable.high), step=int(variable.step))
        else:
            point[variable.name] = trial.suggest_float(variable.name, variable.low,
                                                       variable.high, step=variable.step)
    return point


def objective(form, folder, data, table, worker):
    def run(trial):
        point = suggest(trial, form)
        trial.set_user_attr("worker", worker)
        per_corner, figures, constraints, capacitors = evaluate(
            data, form, point, Path(folder) / f"trial_{trial.number:04d}", table)
        trial.set_user_attr("constraints", constraints)
        for row in CONSTRAINTS:
            trial.set_constraint(row, constraints[row])
        trial.set_user_attr("figures", {row: list(value) for row, value in figures.items()})
        trial.set_user_attr("capacitors", capacitors)
        trial.set_user_attr("corners", per_corner)
        return figures["B2"][0], figures["B1"][0]
    return run


def storage(journal):
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend
    Path(journal).parent.mkdir(parents=True, exist_ok=True)
    return JournalStorage(JournalFileBackend(str(journal)))


def work(journal, name, kind, trials, jobs, run, worker=0, seed=SEED):
    """Join or start the study name in the journal, and run trials until
    the study holds trials of them, counted over every worker. Each
    worker's sampler takes its own seed, seed + worker, so that two
    workers never draw the same points."""
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=name, storage=storage(journal),
                                sampler=sampler(kind, seed + worker),
                                directions=["maximize", "minimize"], load_if_exists=True)
    done = len(study.get_trials(deepcopy=False))
    if done >= trials:
        return study
    study.optimize(run, n_trials=trials - done, n_jobs=jobs, catch=(SizingError,),
                   callbacks=[optuna.study.MaxTrialsCallback(trials, states=None)])
    return study


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass
class Record:
    number: int
    point: dict
    s21: float
    idd: float
    constraints: dict
    figures: dict
    capacitors: dict
    worker: int
    seconds: float
    corners: dict

    @property
    def feasible(self):
        return all(value <= 0 for value in self.constraints.values())


def records(study):
    """Completed trials in the order of their numbers."""
    import optuna
    result = []
    for trial in sorted(study.get_trials(deepcopy=False), key=lambda item: item.number):
        if trial.state != optuna.trial.TrialState.COMPLETE:
            continue
        seconds = (trial.datetime_complete - trial.datetime_start).total_seconds()
        result.append(Record(trial.number, dict(trial.params), trial.values[0], trial.values[1],
                             trial.user_attrs["constraints"], trial.user_attrs["figures"],
                             trial.user_attrs["capacitors"], trial.user_attrs["worker"], seconds,
                             trial.user_attrs["corners"]))
    return result


def front(items):
    """Records on the Pareto front of S21 (up) and supply current (down),
    ordered by current."""
    chosen = []
    for item in items:
        beaten = any((other.s21 >= item.s21 and other.idd <= item.idd)
                     and (other.s21 > item.s21 or other.idd < item.idd) for other in items)
        if not beaten:
            chosen.append(item)
    return sorted(chosen, key=lambda item: (item.idd, -item.s21))


def hypervolume(points, reference=REFERENCE):
    """Area dominated by (S21, current) points and bounded by the
    reference point (least S21, greatest current)."""
    floor, ceiling = reference
    inside = sorted((idd, s21) for s21, idd in points if s21 > floor and idd < ceiling)
    area, best = 0.0, floor
    for index, (idd, s21) in enumerate(inside):
        if s21 <= best:
            continue
        area += (s21 - best) * (ceiling - idd)
        best = s21
    return area


def first_meeting(items, table, with_b1=False):
    """Trial count up to the first record that meets every constraint
    (and B1 where with_b1), or None."""
    bound = table["B1"][1]
    for item in items:
        if item.feasible and (not with_b1 or item.idd <= bound):
            return item.number + 1
    return None


def choose(items, table):
    """The rule of the study: among feasible records meeting B1 and B2
    the least current, else among those meeting B1 the highest S21.
    (record, rule) or (None, reason)."""
    b1, b2 = table["B1"][1], table["B2"][1]
    feasible = [item for item in items if item.feasible]
    both = [item for item in feasible if item.idd <= b1 and item.s21 >= b2]
    if both:
        return min(both, key=lambda item: (item.idd, -item.s21)), "meets B1 and B2, least current"
    current = [item for item in feasible if item.idd <= b1]
    if current:
        return max(current, key=lambda item: (item.s21, -item.idd)), "meets B1, highest S21; B2 missed"
    return None, "no trial meets B3 to B6, the headroom and B1"


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def load(journal, name):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if not Path(journal).is_file():
        raise SizingError(f"{journal} is missing")
    try:
        return optuna.load_study(study_name=name, storage=storage(journal))
    except KeyError as error:
        raise SizingError(f"{journal}: no study {name} ({error})") from None


def states(study):
    counts = {}
    for trial in study.get_trials(deepcopy=False):
        counts[trial.state.name] = counts.get(trial.state.name, 0) + 1
    return counts


def wall_seconds(study):
    trials = [trial for trial in study.get_trials(deepcopy=False) if trial.datetime_complete]
    if not trials:
        return 0.0
    begin = min(trial.datetime_start for trial in trials)
    end = max(trial.datetime_complete for trial in trials)
    return (end - begin).total_seconds()


def study_lines(name, study, items, table):
    counts = states(study)
    feasible = [item for item in items if item.feasible]
    picked, rule = choose(items, table)
    seconds = sorted(item.seconds for item in items)
    others = [f"{count} {state.lower()}" for state, count in sorted(counts.items())
              if state != "COMPLETE"]
    lines = [
        f"study {name}: " + ", ".join([f"{len(items)} complete", *others]),
        f"  wall {wall_seconds(study) / 60:.1f} min, median trial {seconds[len(seconds) // 2]:.1f} s"
        if seconds else "  no trial completed",
        f"  feasible {len(feasible)}; first feasible at trial count "
        f"{first_meeting(items, table)}, first also meeting B1 at {first_meeting(items, table, True)}",
        f"  hypervolume {hypervolume([(item.s21, item.idd) for item in feasible]):.3f} dB mA "
        f"to ({REFERENCE[0]:g} dB, {REFERENCE[1]:g} mA)",
        f"  chosen: {rule}",
    ]
    if picked is not None:
        lines += [f"    trial {picked.number}: S21 {picked.s21:.2f} dB, supply {picked.idd:.2f} mA, "
                  + ", ".join(f"{key} {value:g}" for key, value in picked.point.items())]
        lines += ["    " + ", ".join(f"{row} {value:.3g} at {corner}"
                                    for row, (value, corner) in picked.figures.items())]
        capacitors = picked.capacitors
        lines += [f"    Cn {capacitors['cn1']:.2f} and {capacitors['cn2']:.2f} fF against Cgd "
                  f"{capacitors['cgd1']:.2f} and {capacitors['cgd2']:.2f} fF at tt, allowance "
                  f"{capacitors['allowance']:.2f} fF"]
        lines += ["    corner          S21    band   NF     mu     S12     supply  headroom"]
        lines += [f"    {name:14s} {values['s21_nominal']:6.2f} {values['band_nominal']:6.3f} "
                  f"{values['nf']:5.2f} {values['mu_nominal']:6.3f} {values['s12_nominal']:7.1f} "
                  f"{values['idd_ma']:6.2f} {values['head_mv']:7.1f}"
                  for name, values in picked.corners.items()]
    lines.append("  front (S21 dB, supply mA, trial):")
    lines += [f"    {item.s21:7.2f} {item.idd:7.2f} {item.number:5d}" for item in front(feasible)]
    return lines


def plot(results, table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]
    for colour, (name, items) in zip(colours, results.items()):
        feasible = [item for item in items if item.feasible]
        axes.scatter([item.idd for item in feasible], [item.s21 for item in feasible],
                     s=8, color=colour, alpha=0.3)
        edge = front(feasible)
        axes.step([item.idd for item in edge], [item.s21 for item in edge], where="post", marker="o", markersize=3,
                  color=colour, label=f"{name} ({len(feasible)} feasible)")
    axes.axvline(table["B1"][1], color="black", linestyle="--", linewidth=1)
    axes.axhline(table["B2"][1], color="black", linestyle=":", linewidth=1)
    axes.text(table["B1"][1], axes.get_ylim()[0], " B1", va="bottom")
    axes.text(axes.get_xlim()[0], table["B2"][1], " B2", va="bottom")
    axes.set_xlabel("worst-corner supply current at 1.2 V (mA)")
    axes.set_ylabel("worst-corner S21 at 1 GHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def convergence(items):
    """Hypervolume of the feasible points among the first n trials, for
    n from 1 to the last trial's number + 1."""
    if not items:
        return []
    points, curve = [], []
    by_number = {item.number: item for item in items}
    for number in range(max(by_number) + 1):
        item = by_number.get(number)
        if item is not None and item.feasible:
            points.append((item.s21, item.idd))
        curve.append(hypervolume(points))
    return curve


def plot_convergence(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    for name, items in results.items():
        curve = convergence(items)
        axes.plot(range(1, len(curve) + 1), curve, label=name)
    axes.set_xlabel("trials")
    axes.set_ylabel(f"hypervolume to ({REFERENCE[0]:g} dB, {REFERENCE[1]:g} mA) (dB mA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def write_csv(results, path):
    """The fronts, one row a point; a variable that a study lacks is left empty."""
    rows = [{"study": name, "trial": item.number, "s21_db": round(item.s21, 3),
             "idd_ma": round(item.idd, 3), **item.point}
            for name, items in results.items() for item in front([item for item in items
                                                                 if item.feasible])]
    fields = list(dict.fromkeys(key for row in rows for key in row))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpaircells.study.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run or join a study")
    run.add_argument("--form", choices=design.FORMS, required=True)
    run.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    run.add_argument("--trials", type=int, required=True, help="trials of the whole study")
    run.add_argument("--jobs", type=int, default=2, help="trials at once in this worker")
    run.add_argument("--journal", help="journal file, build/sizing/NAME.journal by default")
    run.add_argument("--name", help="study name, FORM_SAMPLER by default")
    run.add_argument("--worker", type=int, default=0, help="worker index, added to the seed")
    run.add_argument("--folder", help="run folders, build/sizing/NAME by default")
    run.add_argument("--design", default=str(design.DESIGN))
    report = commands.add_parser("report", help="report studies from their journals")
    report.add_argument("studies", nargs="+", metavar="JOURNAL:NAME")
    report.add_argument("--plot", metavar="PNG")
    report.add_argument("--csv", metavar="CSV")
    report.add_argument("--convergence", metavar="PNG", help="hypervolume against trial count")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        table = limits()
        if options.command == "run":
            name = options.name or f"{options.form}_{options.sampler}"
            journal = Path(options.journal or RUNS / f"{name}.journal")
            folder = lna.study_folder(Path(options.folder or RUNS / name) / f"worker_{options.worker}")
            if options.trials < 1 or options.jobs < 1:
                raise SizingError("trials and jobs must be at least 1")
            data = design.load(options.design)
            worker = f"{socket.gethostname()}:{os.getpid()}:{options.worker}"
            study = work(journal, name, options.sampler, options.trials, options.jobs,
                         objective(options.form, folder, data, table, worker), options.worker)
            items = records(study)
            if not items:
                raise SizingError(f"study {name}: no trial completed ({states(study)})")
            print("\n".join(study_lines(name, study, items, table)))
            return 0

        results = {}
        for entry in options.studies:
            journal, _, name = entry.rpartition(":")
            if not journal:
                raise SizingError(f"'{entry}' is not JOURNAL:NAME")
            study = load(journal, name)
            items = records(study)
            if not items:
                raise SizingError(f"study {name}: no trial completed ({states(study)})")
            results[name] = items
            print("\n".join(study_lines(name, study, items, table)))
        if options.csv:
            write_csv(results, options.csv)
        if options.plot:
            plot(results, table, options.plot)
        if options.convergence:
            plot_convergence(results, options.convergence)
    except (SizingError, RuleError, KitError, rf.RFError, OSError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
