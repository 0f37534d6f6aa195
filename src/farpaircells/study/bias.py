# ----------------------------------------------------------------------
# bias.py   Gate-bias sweep of each stage against Gmax and NFmin
# ----------------------------------------------------------------------

import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.kit import RuleError
from farpaircells.blocks import design, lna
from farpaircells.study import cgd, stages
from farpaircells.study.stages import StageError

RUNS = Path(__file__).resolve().parents[3] / "build" / "bias"
GATES = tuple(round(0.45 + 0.025 * step, 3) for step in range(15))    # V, 0.45 to 0.80
NOMINAL = "nominal"

Point = namedtuple("Point", "vgs ids density gmax_db nfmin_db")


def tag(index):
    return f"vg_{index:03d}"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
# The gate bias is forced on ibn through RGATE, which stays open for the
# first run, so that run is the reference's own operating point.

def one_point(form, index, name):
    return [*stages.operating_lines(form, index, f"{name}_op.txt"),
            "sp lin 1 1g 1g 1",
            f"wrs2p {name}.s2p",
            f"wrdata {name}_noise.txt NF NFmin Rn SOpt"]


def deck(form, index, corner, stage_file, cn, gates=GATES):
    lines = stages.header(corner, [stage_file, stages.bias_netlist(form).resolve()],
                          f"lna stage {index} at {corner}: gate bias stepped, Cn {cn:.3f} fF")
    lines += [*stages.circuit(form, index, f"{cn:.4f}f"),
              "",
              "VGATE vgate 0 0.6",
              "RGATE vgate ibn 1e12",
              "",
              ".control", "set num_threads=1", "set width=400", "set numdgt=10",
              "let Rbase = 100",
              "op",
              *one_point(form, index, NOMINAL),
              "alter RGATE = 1e-3"]
    for number, volts in enumerate(gates):
        lines += [f"alter VGATE dc = {volts:.4f}", "op", *one_point(form, index, tag(number))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def read_point(folder, name, width, temp_c):
    folder = Path(folder)
    operating = stages.values(folder / f"{name}_op.txt", stages.OPERATING)
    port = stages.two_port(folder / f"{name}.s2p", points=1)
    if len(port) != 1 or not math.isclose(port.f[0], stages.CENTRE, rel_tol=1e-9):
        raise StageError(f"{name}.s2p does not hold exactly 1 GHz")
    noise = stages.noise_rows(folder / f"{name}_noise.txt")
    if len(noise) != 1 or not math.isclose(noise[0][0], stages.CENTRE, rel_tol=1e-9):
        raise StageError(f"{name}_noise.txt does not hold exactly 1 GHz")
    gain = stages.network(port).max_gain[0]
    return Point(vgs=operating["vgs"], ids=operating["ids_fingers"],
                 density=operating["ids_fingers"] / width * 1e6,
                 gmax_db=float(10 * np.log10(gain)),
                 nfmin_db=rf.nf_290(noise[0][2], temp_c))


def best(points, key, sense):
    """The point with the least (sense "min") or greatest ("max") key;
    the first one on a tie."""
    if not points:
        raise StageError("no points")
    pick = points[0]
    for point in points[1:]:
        value = getattr(point, key)
        if (value < getattr(pick, key)) if sense == "min" else (value > getattr(pick, key)):
            pick = point
    return pick


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def study(form, jobs, runs=None, corners=None):
    corners = corners or list(cgd.CORNERS)
    data = design.load()
    try:
        chosen = lna.neutralization(data, form)
    except RuleError as error:
        raise StageError(str(error)) from None
    runs = Path(runs or RUNS) / form
    work, places = [], []
    for index in stages.STAGES:
        for corner in corners:
            folder = runs / f"stage{index}" / corner
            folder.mkdir(parents=True, exist_ok=True)
            stage_file = stages.write_stage(folder, form, index)
            text = deck(form, index, corner, stage_file, chosen[index - 1])
            outputs = [f"{NOMINAL}.s2p", f"{tag(len(GATES) - 1)}_noise.txt"]
            work.append((stages.run_deck, (text, folder, f"stage {index} {corner}", outputs)))
            places.append((index, corner, folder))
    stages.run_all(jobs, work)

    results = {index: {"cn": chosen[index - 1], "nominal": {}, "sweep": {}}
               for index in stages.STAGES}
    for index, corner, folder in places:
        width = stages.pair(form, index).w
        temp_c = cgd.CORNERS[corner].temperature
        try:
            results[index]["nominal"][corner] = read_point(folder, NOMINAL, width, temp_c)
            results[index]["sweep"][corner] = [read_point(folder, tag(number), width, temp_c)
                                               for number in range(len(GATES))]
        except (StageError, rf.RFError) as error:
            raise StageError(f"stage {index} {corner}: {error}") from None
    return results


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(form, results):
    lines = [f"lna, {form} form. Each stage with its loads, gate bias, replica and Cn from "
             "design.toml, between 100 ohm differential ports, with its gate voltage forced. "
             "Gmax and NFmin at 1 GHz, NFmin at 290 K. Current of the + device."]
    for index, result in results.items():
        lines += ["", f"stage {index}, Cn {result['cn']:.2f} fF",
                  "", f"{'vg':>6} " + " ".join(f"{corner:>14}" for corner in result["sweep"]),
                  f"{'V':>6} " + " ".join(f"{'uA/um Gmax NFmin':>14}"
                                         for _ in result["sweep"])]
        for number, volts in enumerate(GATES):
            cells = []
            for corner, points in result["sweep"].items():
                point = points[number]
                cells.append(f"{point.density:5.1f} {point.gmax_db:4.1f} {point.nfmin_db:4.2f}")
            lines.append(f"{volts:6.3f} " + " ".join(f"{cell:>14}" for cell in cells))
        lines += ["", "reference's own bias:",
                  f"{'corner':<14} {'vgs V':>6} {'ids mA':>7} {'uA/um':>6} {'Gmax dB':>8} "
                  f"{'NFmin dB':>8} {'least NFmin':>12} {'at uA/um':>9}"]
        for corner, point in result["nominal"].items():
            low = best(result["sweep"][corner], "nfmin_db", "min")
            lines.append(f"{corner:<14} {point.vgs:6.3f} {point.ids * 1e3:7.3f} "
                         f"{point.density:6.1f} {point.gmax_db:8.2f} {point.nfmin_db:8.3f} "
                         f"{low.nfmin_db:12.3f} {low.density:9.1f}")
    return lines


def plot(form, results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(9, 6.5), sharex="col")
    for column, (index, result) in enumerate(results.items()):
        for corner, points in result["sweep"].items():
            style = {"color": "black", "linewidth": 1.8} if corner == "tt" else \
                    {"linewidth": 0.9, "alpha": 0.8}
            density = [point.density for point in points]
            line, = axes[0][column].plot(density, [point.gmax_db for point in points],
                                         label=corner, **style)
            axes[1][column].plot(density, [point.nfmin_db for point in points], **style)
            nominal = result["nominal"][corner]
            axes[0][column].plot(nominal.density, nominal.gmax_db, "o", markersize=4,
                                 color=line.get_color())
            axes[1][column].plot(nominal.density, nominal.nfmin_db, "o", markersize=4,
                                 color=line.get_color())
        axes[0][column].set_title(f"stage {index}, Cn {result['cn']:.1f} fF")
        axes[0][column].set_ylabel("Gmax at 1 GHz (dB)")
        axes[1][column].set_ylabel("NFmin at 1 GHz, 290 K (dB)")
        axes[1][column].set_xlabel("drain current density (uA/um)")
        for row in axes:
            row[column].grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"lna {form} form: gate-bias sweep, dots at the reference's bias "
                    "(farpaircells.study.bias)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "farpaircells.study.bias"})
    pyplot.close(figure)


def main(argv=None):
    return stages.command("python -m farpaircells.study.bias", "bias", study, report, plot,
                          argv)


if __name__ == "__main__":
    sys.exit(main())
