# ----------------------------------------------------------------------
# neutralization.py   Cn sweep of each stage against K, mu and Gmax
# ----------------------------------------------------------------------

import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.study import cgd
from farpaircells.study.stages import StageError
from farpaircells.study import stages

RUNS = Path(__file__).resolve().parents[3] / "build" / "neutralization"
RATIOS = tuple(round(0.05 * step, 2) for step in range(41))    # Cn/Cgd, 0 to 2
TOLERANCE = 1.2                 # Cn at +20 %, where mu must stay above 1
DOUBLED = 2.0                   # the doubled-capacitor fault
TYPICAL = "tt"

Figures = namedtuple("Figures", "mu_min mu_ghz k_min k_ghz gmax_db gmax_formula_db "
                                "nfmin_db s12_db cgd_y12")


def grid(ratios=RATIOS):
    """Every ratio that the choice reads: the steps, each at +20 %, and
    each doubled, rounded to 1e-6."""
    points = set()
    for ratio in ratios:
        points.update(round(ratio * factor, 6) for factor in (1.0, TOLERANCE, DOUBLED))
    return tuple(sorted(points))


def tag(index):
    return f"cn_{index:03d}"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def operating_deck(form, index, corner, stage_file):
    lines = stages.header(corner, [stage_file, stages.bias_netlist(form).resolve()],
                          f"lna stage {index} at {corner}: operating point")
    lines += [".param cn=0", *stages.circuit(form, index), "",
              ".control", "set num_threads=1", "set width=400", "set numdgt=10", "op",
              *stages.operating_lines(form, index), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(form, index, corner, stage_file, capacitances):
    lines = stages.header(corner, [stage_file, stages.bias_netlist(form).resolve()],
                          f"lna stage {index} at {corner}: Cn stepped")
    lines += [".param cn=0", *stages.circuit(form, index), "",
              ".control", "set num_threads=1", "set width=400", "set numdgt=10",
              "let Rbase = 100", "op", *stages.operating_lines(form, index)]
    for number, farads in enumerate(capacitances):
        lines += [f"alterparam cn = {farads:.6e}", "reset", f"sp {stages.GRID} 1",
                  f"wrs2p {tag(number)}.s2p", f"wrdata {tag(number)}_noise.txt NF NFmin Rn SOpt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------

def y12(s, z0=stages.Z0):
    """Y12 of one two-port from its S at reference z0."""
    unit = np.eye(2)
    return ((unit - s) @ np.linalg.inv(unit + s))[0, 1] / z0


def point_figures(port, noise, temp_c):
    """Figures of one Cn: the band from the grid, the rest at 1 GHz."""
    mu_min, mu_at, k_min, k_at = stages.band_figures(port)
    centre = stages.index_of(port.f, stages.CENTRE)
    network = stages.network(port)
    rows = [row for row in noise if math.isclose(row.f, stages.CENTRE, rel_tol=1e-6)]
    if len(rows) != 1:
        raise StageError(f"the noise data has {len(rows)} points at 1 GHz")
    one = port.s[centre]
    omega = 2 * math.pi * port.f[centre]
    return Figures(
        mu_min=mu_min, mu_ghz=mu_at / 1e9, k_min=k_min, k_ghz=k_at / 1e9,
        gmax_db=float(10 * np.log10(network.max_gain[centre])),
        gmax_formula_db=float(10 * np.log10(rf.max_gain(one))),
        nfmin_db=rf.nf_290(rows[0].nfmin_db, temp_c),
        s12_db=float(rf.db20(one[0, 1])),
        cgd_y12=float(-2 * y12(one).imag / omega),
    )


def read_sweep(folder, count, temp_c):
    folder = Path(folder)
    found = []
    for number in range(count):
        port = stages.two_port(folder / f"{tag(number)}.s2p", points=100)
        noise = stages.noise_rows(folder / f"{tag(number)}_noise.txt")
        found.append(point_figures(port, noise, temp_c))
    return found


# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

def choose(table, ratios=RATIOS):
    """The ratio with the largest worst-corner Gmax at 1 GHz among those
    whose +20 % keeps mu above 1 at every corner; the smaller ratio wins
    a tie. table[corner][ratio] holds Figures. None if no ratio holds."""
    best = None
    for ratio in ratios:
        high = round(ratio * TOLERANCE, 6)
        if not rf.stable([table[corner][high].mu_min for corner in table]):
            continue
        worst = min(table[corner][ratio].gmax_db for corner in table)
        if best is None or worst > best[1]:
            best = (ratio, worst)
    return best


def doubled(table, ratio):
    """Corners where mu falls to 1 or under at twice the ratio, worst first."""
    twice = round(ratio * DOUBLED, 6)
    found = [(table[corner][twice].mu_min, corner) for corner in table
             if table[corner][twice].mu_min <= 1]
    return [corner for _, corner in sorted(found)]


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def study(form, jobs, runs=None, corners=None):
    corners = corners or list(cgd.CORNERS)
    runs = Path(runs or RUNS) / form
    results = {}
    for index in stages.STAGES:
        folder = runs / f"stage{index}" / "op"
        folder.mkdir(parents=True, exist_ok=True)
        stage_file = stages.write_stage(folder, form, index)
        stages.run_deck(operating_deck(form, index, TYPICAL, stage_file), folder,
                        f"stage {index} {TYPICAL}", ["op.txt"])
        operating = stages.values(folder / "op.txt", stages.OPERATING)
        results[index] = {"cgd": operating["cgd_fingers"], "op": {}, "table": {}}

    ratios = grid()
    work = []
    for index in stages.STAGES:
        capacitances = [ratio * results[index]["cgd"] for ratio in ratios]
        for corner in corners:
            folder = runs / f"stage{index}" / corner
            folder.mkdir(parents=True, exist_ok=True)
            stage_file = stages.write_stage(folder, form, index)
            deck = sweep_deck(form, index, corner, stage_file, capacitances)
            outputs = ["op.txt", f"{tag(len(ratios) - 1)}.s2p"]
            work.append((stages.run_deck, (deck, folder, f"stage {index} {corner}", outputs)))
    stages.run_all(jobs, work)

    for index in stages.STAGES:
        for corner in corners:
            folder = runs / f"stage{index}" / corner
            temp_c = cgd.CORNERS[corner].temperature
            try:
                results[index]["op"][corner] = stages.values(folder / "op.txt", stages.OPERATING)
                figures = read_sweep(folder, len(ratios), temp_c)
            except (StageError, rf.RFError) as error:
                raise StageError(f"stage {index} {corner}: {error}") from None
            results[index]["table"][corner] = dict(zip(ratios, figures))
        results[index]["choice"] = choose(results[index]["table"])
        if results[index]["choice"] is not None:
            results[index]["doubled"] = doubled(results[index]["table"],
                                                results[index]["choice"][0])
    return results


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(form, results):
    lines = [f"lna, {form} form. Each stage with its loads, gate bias and replica, between "
             "100 ohm differential ports. Cn/Cgd against Cgd of the + device at tt as the "
             "extraction writes it (every finger at pre_layout=0). Band figures over 10 MHz "
             "to 20 GHz at 50 points a decade, the rest at 1 GHz, NFmin at 290 K."]
    for index, result in results.items():
        cgd_tt = result["cgd"]
        copy_tt = result["op"][TYPICAL]["cgd_copy"]
        lines += ["", f"stage {index}: Cgd at tt {cgd_tt * 1e15:.3f} fF finger by finger, "
                      f"{copy_tt * 1e15:.3f} fF as the schematic's single device"]
        lines += ["", f"{'corner':<14} {'Cgd fing':>8} {'Cgd copy':>8} {'Y12 Cgd':>8} "
                      f"{'vgs':>6} {'ids':>6}",
                  f"{'':<14} {'fF':>8} {'fF':>8} {'fF':>8} {'V':>6} {'mA':>6}"]
        for corner, operating in result["op"].items():
            zero = result["table"][corner][0.0]
            lines.append(f"{corner:<14} {operating['cgd_fingers'] * 1e15:8.3f} "
                         f"{operating['cgd_copy'] * 1e15:8.3f} {zero.cgd_y12 * 1e15:8.3f} "
                         f"{operating['vgs']:6.3f} {operating['ids_fingers'] * 1e3:6.3f}")
        lines += ["", "ratio  worst mu  at        worst K   Gmax 1G   corner of    NFmin 1G  S12 1G",
                      "       (corner)            (corner)  worst dB  worst Gmax   worst dB  worst dB"]
        table = result["table"]
        for ratio in RATIOS:
            rows = {corner: table[corner][ratio] for corner in table}
            mu_corner, mu_value = rf.worst({c: f.mu_min for c, f in rows.items()}, "min")
            k_corner, k_value = rf.worst({c: f.k_min for c, f in rows.items()}, "min")
            g_corner, g_value = rf.worst({c: f.gmax_db for c, f in rows.items()}, "min")
            _, nf_value = rf.worst({c: f.nfmin_db for c, f in rows.items()}, "max")
            _, s12_value = rf.worst({c: f.s12_db for c, f in rows.items()}, "max")
            lines.append(f"{ratio:5.2f} {mu_value:8.3f}  {mu_corner:<9} {k_value:8.3f}  "
                         f"{g_value:8.2f}  {g_corner:<11} {nf_value:8.3f}  {s12_value:8.2f}")
        choice = result["choice"]
        if choice is None:
            lines += ["", f"stage {index}: no ratio keeps mu above 1 at +20 % at every corner"]
            continue
        ratio, gain = choice
        high = round(ratio * TOLERANCE, 6)
        twice = round(ratio * DOUBLED, 6)
        at_high = rf.worst({c: table[c][high].mu_min for c in table}, "min")
        at_twice = rf.worst({c: table[c][twice].mu_min for c in table}, "min")
        lines += ["", f"stage {index}: chosen Cn/Cgd {ratio:.2f}, Cn {ratio * cgd_tt * 1e15:.2f} fF, "
                      f"worst Gmax at 1 GHz {gain:.2f} dB",
                  f"  at +20 % (Cn/Cgd {high:.2f}) least mu {at_high[1]:.3f} at {at_high[0]}",
                  f"  at twice (Cn/Cgd {twice:.2f}) least mu {at_twice[1]:.3f} at {at_twice[0]}"]
        below = result["doubled"]
        if below:
            lines.append(f"  mu falls to 1 or under at twice Cn at {', '.join(below)}")
        else:
            lines.append("  mu stays above 1 at twice Cn at every corner")
    return lines


def plot(form, results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(9, 6.5), sharex=True)
    for column, (index, result) in enumerate(results.items()):
        table = result["table"]
        ratios = grid()
        for corner in table:
            style = {"color": "black", "linewidth": 1.8} if corner == TYPICAL else \
                    {"linewidth": 0.9, "alpha": 0.8}
            k = [min(table[corner][ratio].k_min, 100) for ratio in ratios]
            gain = [table[corner][ratio].gmax_db for ratio in ratios]
            axes[0][column].semilogy(ratios, k, label=corner, **style)
            axes[1][column].plot(ratios, gain, label=corner, **style)
        axes[0][column].axhline(1, color="grey", linestyle="--", linewidth=0.8)
        if result["choice"] is not None:
            for row in axes:
                row[column].axvline(result["choice"][0], color="red", linestyle=":",
                                    linewidth=1.0)
        axes[0][column].set_title(f"stage {index}, Cgd {result['cgd'] * 1e15:.1f} fF at tt")
        axes[0][column].set_ylabel("least K, 10 MHz to 20 GHz")
        axes[1][column].set_ylabel("Gmax at 1 GHz (dB)")
        axes[1][column].set_xlabel("Cn / Cgd")
        for row in axes:
            row[column].grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"lna {form} form: neutralization sweep (farpaircells.study.neutralization)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "farpaircells.study.neutralization"})
    pyplot.close(figure)


def main(argv=None):
    return stages.command("python -m farpaircells.study.neutralization", "neutralization",
                          study, report, plot, argv)


if __name__ == "__main__":
    sys.exit(main())
