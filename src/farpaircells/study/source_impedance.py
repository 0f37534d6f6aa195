# ----------------------------------------------------------------------
# source_impedance.py   Noise and available-gain circles of the block
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.blocks import design, lna
from farpaircells.kit import KitError, RuleError
from farpaircells.study import cgd, spice, stages
from farpaircells.study.stages import StageError

ROOT = Path(__file__).resolve().parents[3]
RUNS = ROOT / "build" / "source_impedance"
Z0 = stages.Z0                  # ohm, both ports
CENTRE = 1e9                    # Hz
SWEEP = "lin 5 0.9g 1.1g"       # 1 GHz is the middle point
POINTS = 5
NOISE_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0)     # dB over NFmin, plotted
GAIN_STEPS = (0.5, 1.0, 3.0, 6.0, 10.0)      # dB under the gain point's level, plotted
SCAN_STEP = 0.1                 # dB, available-gain levels under |S21/S12|
SCAN_SPAN = 20.0                # dB
MATCHED = "Gamma_MS"
CIRCLE = "GA circle"
NAMES = ("reference", "optimum", "gain", "midpoint")
LABELS = {"reference": "Gamma_s = 0 (100 ohm)", "optimum": "Gamma_opt",
          "gain": "gain point", "midpoint": "midpoint"}

Circle = namedtuple("Circle", "level_db centre radius")
Point = namedtuple("Point", "gamma nf_db ga_db")
Result = namedtuple("Result", "corner temp_c k delta nfmin_db rn gamma_opt kind "
                              "level_db points s network index")


# ----------------------------------------------------------------------
# Two-port formulas
# ----------------------------------------------------------------------

def parts(s):
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2):
        raise StageError(f"S of shape {s.shape}, not one two-port")
    return s[0, 0], s[0, 1], s[1, 0], s[1, 1]


def gamma_out(s, gamma_s):
    s11, s12, s21, s22 = parts(s)
    return s22 + s12 * s21 * gamma_s / (1 - s11 * gamma_s)


def gamma_in(s, gamma_l):
    s11, s12, s21, s22 = parts(s)
    return s11 + s12 * s21 * gamma_l / (1 - s22 * gamma_l)


def available_gain(s, gamma_s):
    """GA as a power ratio, negative where the source leaves the output
    unstable."""
    s11, _, s21, _ = parts(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (abs(s21) ** 2 * (1 - abs(gamma_s) ** 2)
                / (abs(1 - s11 * gamma_s) ** 2 * (1 - abs(gamma_out(s, gamma_s)) ** 2)))


def available_gain_db(s, gamma_s):
    """GA in dB, or None outside the chart or where the output is not stable."""
    if not abs(gamma_s) < 1 or not abs(gamma_out(s, gamma_s)) < 1:
        return None
    return float(10 * np.log10(available_gain(s, gamma_s)))


def matched_source(s):
    """Gamma_MS of the simultaneous conjugate match (Pozar, Microwave
    Engineering, section 12.2), for K > 1 and |Delta| < 1.

    The root is taken in its rationalized form 2 C1* / (B1 + sqrt(B1^2 -
    4 |C1|^2)), because the textbook form loses its digits as C1 goes to
    zero with S12.
    """
    s11, _, _, s22 = parts(s)
    delta = rf.determinant(s)
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    c1 = s11 - delta * np.conj(s22)
    return complex(2 * np.conj(c1) / (b1 + math.sqrt(b1 * b1 - 4 * abs(c1) ** 2)))


# ----------------------------------------------------------------------
# Circles
# ----------------------------------------------------------------------

def noise_circle(nf_db, nfmin_db, gamma_opt, rn, z0=Z0):
    """The source circle of one noise figure (Pozar, section 12.3). rn in
    ohm and both figures referred to one temperature."""
    if nf_db < nfmin_db:
        raise StageError(f"no noise circle of {nf_db:.3f} dB under NFmin {nfmin_db:.3f} dB")
    excess = ((10 ** (nf_db / 10) - 10 ** (nfmin_db / 10)) * abs(1 + gamma_opt) ** 2
              / (4 * rn / z0))
    centre = gamma_opt / (excess + 1)
    radius = math.sqrt(excess * (excess + 1 - abs(gamma_opt) ** 2)) / (excess + 1)
    return Circle(float(nf_db), complex(centre), float(radius))


def gain_circle(s, level_db):
    """The source circle of one available gain (Pozar, section 12.2, with
    the ports swapped), or None where no source gives that gain.

    ga = GA / |S21|^2, D = |S11|^2 - |Delta|^2, C1 = S11 - Delta S22*:
    centre ga C1* / (1 + ga D), radius sqrt(1 - 2 K |S12 S21| ga +
    |S12 S21|^2 ga^2) / |1 + ga D|, with 2 K |S12 S21| written out so
    that S12 = 0 needs no K.
    """
    s11, s12, s21, s22 = parts(s)
    delta = rf.determinant(s)
    ga = 10 ** (level_db / 10) / abs(s21) ** 2
    scale = 1 + ga * (abs(s11) ** 2 - abs(delta) ** 2)
    spread = 1 - ga * (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) \
        + (abs(s12 * s21) * ga) ** 2
    if spread < 0 or scale == 0:
        return None
    centre = ga * np.conj(s11 - delta * np.conj(s22)) / scale
    return Circle(float(level_db), complex(centre), float(math.sqrt(spread) / abs(scale)))


def usable(s, circle):
    """True when the circle's inside is its high-gain side and its centre
    is a source that the two-port can take: inside the chart, with
    |Gamma_out| < 1, and with |Gamma_in| < 1 once the output is
    conjugately matched.

    The circles of a two-port with K < 1 run off the chart where the
    source stability circle crosses it, so only the centre is judged.
    """
    s11, _, s21, _ = parts(s)
    ga = 10 ** (circle.level_db / 10) / abs(s21) ** 2
    if 1 + ga * (abs(s11) ** 2 - abs(rf.determinant(s)) ** 2) <= 0:
        return False
    if not abs(circle.centre) < 1:
        return False
    out = gamma_out(s, circle.centre)
    return bool(abs(out) < 1 and abs(gamma_in(s, np.conj(out))) < 1)


def highest(circles, test):
    """The circle of the highest level among those that pass test; the
    first one on a tie, None if none passes."""
    best = None
    for circle in circles:
        if circle is not None and test(circle) and (best is None
                                                    or circle.level_db > best.level_db):
            best = circle
    return best


def gain_point(s):
    """(Gamma_s, kind, level in dB) of the source for the most gain.

    Gamma_MS where K > 1 and |Delta| < 1. Elsewhere the centre of the
    highest available-gain circle whose centre is usable, scanned in
    steps of SCAN_STEP from |S21/S12| down over SCAN_SPAN. The level is
    GA at Gamma_MS, or else the circle's level, which lies under the GA
    of its own centre.
    """
    _, s12, s21, _ = parts(s)
    k = float(rf.rollett(s))
    if k > 1 and abs(rf.determinant(s)) < 1:
        gamma = matched_source(s)
        gain_db = available_gain_db(s, gamma)
        if gain_db is None:
            raise StageError(f"Gamma_MS {gamma:.4f} leaves the output unstable")
        return gamma, MATCHED, gain_db

    if abs(s12) == 0:
        raise StageError("S12 is zero, so there is no |S21/S12| to scan from")
    top = 10 * math.log10(abs(s21 / s12))
    steps = int(round(SCAN_SPAN / SCAN_STEP))
    circles = [gain_circle(s, top - SCAN_STEP * step) for step in range(steps + 1)]
    best = highest(circles, lambda circle: usable(s, circle))
    if best is None:
        raise StageError(f"K = {k:.3f}, and no available-gain circle from {top:.2f} dB "
                         f"down to {top - SCAN_SPAN:.2f} dB has a usable centre")
    return best.centre, CIRCLE, best.level_db


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(corner, includes, title):
    lines = stages.header(corner, includes, title)
    lines += [
        *spice.block_lines(Z0),
        "",
        ".control",
        "set num_threads=1",
        f"let Rbase = {Z0:g}",
        f"sp {SWEEP} 1",
        "wrs2p sweep.s2p",
        "wrdata noise.txt NF NFmin Rn SOpt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def noise_table(path):
    """lna_sp.NoisePoints of `wrdata ... NF NFmin Rn SOpt`, each checked
    for a positive Rn, |SOpt| under 1 and NF over NFmin."""
    path = Path(path)
    table = stages.noise_rows(path)
    for f, nf_db, nfmin_db, rn, sopt in table:
        if not rn > 0:
            raise StageError(f"{path.name}: Rn of {rn:g} ohm at {f:g} Hz")
        if not abs(sopt) < 1:
            raise StageError(f"{path.name}: |SOpt| of {abs(sopt):g} at {f:g} Hz")
        if nf_db < nfmin_db - 1e-6:
            raise StageError(f"{path.name}: NF {nf_db:g} dB under NFmin {nfmin_db:g} dB "
                             f"at {f:g} Hz")
    return table


def noisy_network(port, noise, temp_c):
    """The two-port as a scikit-rf Network with its noise referred to 290 K."""
    f = np.array([row.f for row in noise])
    if f.shape != port.f.shape or not np.allclose(f, port.f, rtol=1e-6, atol=0):
        raise StageError("the noise data and the two-port hold different frequencies")
    network = stages.network(port)

    # ngspice gives SOpt as (Zopt - z0) / (Zopt + z0) at port 1's z0 and
    # Rn in ohm, both at the circuit temperature like NF. Rn is scaled by
    # T / 290 as F - 1 is, and Gamma_opt does not move.
    kelvin = temp_c + rf.KELVIN
    network.set_noise_a(noise_freq=network.frequency,
                        nfmin_db=np.array([rf.nf_290(row.nfmin_db, temp_c) for row in noise]),
                        gamma_opt=np.array([row.sopt for row in noise]),
                        rn=np.array([row.rn * kelvin / rf.T0 for row in noise]))
    return network


def impedance(gamma, z0=Z0):
    return z0 * (1 + gamma) / (1 - gamma)


def noise_figure_db(network, index, gamma):
    """NF at 290 K from scikit-rf for the source gamma."""
    z0 = float(np.real(network.z0[index, 0]))
    return float(10 * np.log10(np.real(network.nf(impedance(gamma, z0))[index])))


# ----------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------

def corner_figures(folder, corner):
    folder = Path(folder)
    temp_c = cgd.CORNERS[corner].temperature
    try:
        port = stages.two_port(folder / "sweep.s2p", POINTS)
        network = noisy_network(port, noise_table(folder / "noise.txt"), temp_c)
        index = stages.index_of(port.f, CENTRE)
        s = port.s[index]
        gamma_opt = complex(network.g_opt[index])
        gain, kind, level_db = gain_point(s)
    except (StageError, rf.RFError, ValueError) as error:
        raise StageError(f"{corner}: {error}") from None

    sources = {"reference": 0j, "optimum": gamma_opt, "gain": gain,
               "midpoint": (gamma_opt + gain) / 2}
    points = {name: Point(gamma, noise_figure_db(network, index, gamma),
                          available_gain_db(s, gamma))
              for name, gamma in sources.items()}
    return Result(corner=corner, temp_c=temp_c, k=float(rf.rollett(s)),
                  delta=float(abs(rf.determinant(s))),
                  nfmin_db=float(network.nfmin_db[index]), rn=float(network.rn[index]),
                  gamma_opt=gamma_opt, kind=kind, level_db=level_db, points=points, s=s,
                  network=network, index=index)


def circles(result):
    """Noise circles over NFmin and available-gain circles under the
    gain point's level, as plotted."""
    noise = [noise_circle(result.nfmin_db + step, result.nfmin_db, result.gamma_opt,
                          result.rn, float(np.real(result.network.z0[result.index, 0])))
             for step in NOISE_STEPS]
    gain = [gain_circle(result.s, result.level_db - step) for step in GAIN_STEPS]
    if result.kind == CIRCLE:
        gain.insert(0, gain_circle(result.s, result.level_db))
    return noise, [circle for circle in gain if circle is not None]


def worst_midpoint(results):
    """((corner, NF dB), (corner, GA dB or None)) at the midpoint: the
    greatest NF and the least GA, a corner whose output is unstable there
    counting as least. The first corner given wins a tie."""
    nf = rf.worst({corner: result.points["midpoint"].nf_db
                   for corner, result in results.items()}, "max")
    unstable = [corner for corner, result in results.items()
                if result.points["midpoint"].ga_db is None]
    if unstable:
        return nf, (unstable[0], None)
    return nf, rf.worst({corner: result.points["midpoint"].ga_db
                         for corner, result in results.items()}, "min")


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def selected_form(form, path):
    try:
        return form or design.load(path)["form"]
    except (OSError, ValueError, RuleError) as error:
        raise StageError(f"{path}: {error}") from None


def study(form, jobs, corners=None, runs=None, path=design.DESIGN):
    form = selected_form(form, path)
    corners = list(corners or cgd.CORNERS)
    unknown = [corner for corner in corners if corner not in cgd.CORNERS]
    if unknown:
        raise StageError(f"no corner {', '.join(unknown)}")
    runs = Path(runs or RUNS) / form

    work = []
    for corner in corners:
        folder = runs / corner
        try:
            block, bias = lna.write_study(folder, form=form, path=path)
            text = deck(corner, [block, bias],
                        f"lna source-impedance study, {form} form, at {corner}")
        except (RuleError, KitError, KeyError, OSError, ValueError) as error:
            raise StageError(f"{corner}: {error}") from None
        work.append((stages.run_deck, (text, folder, corner, ["sweep.s2p", "noise.txt"])))
    stages.run_all(jobs, work)
    return {corner: corner_figures(runs / corner, corner) for corner in corners}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def polar(gamma):
    return f"{abs(gamma):5.3f} {math.degrees(np.angle(gamma)):+7.2f}"


def rectangular(z):
    return f"{z.real:7.1f}{z.imag:+8.1f}j"


def gain_text(value):
    return "unstable" if value is None else f"{value:.2f}"


def kind_text(result):
    if result.kind == MATCHED:
        return MATCHED
    return f"{CIRCLE} {result.level_db:.1f} dB"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def report(form, path, results):
    lines = [f"lna source-impedance study, {form} form, design {shown(path)}",
             f"Block with the design's Cn, pairs finger by finger, between {Z0:g} ohm "
             "differential ports, at 1 GHz.",
             "NF, NFmin and Rn referred to 290 K. Gamma referred to 100 ohm, magnitude "
             "and angle in degrees.",
             "Gain point: Gamma_MS where K > 1 and |Delta| < 1, else the centre of the "
             "highest GA circle whose centre is usable.",
             "",
             f"{'corner':<14} {'K':>9} {'|Delta|':>7} {'NFmin':>6} {'Rn':>6}  "
             f"{'Gamma_opt':<13}  {'gain point':<13}  {'midpoint':<13}  kind",
             f"{'':<14} {'':>9} {'':>7} {'dB':>6} {'ohm':>6}"]
    for corner, result in results.items():
        lines.append(f"{corner:<14} {result.k:9.2f} {result.delta:7.3f} "
                     f"{result.nfmin_db:6.3f} {result.rn:6.1f}  "
                     f"{polar(result.gamma_opt)}  {polar(result.points['gain'].gamma)}  "
                     f"{polar(result.points['midpoint'].gamma)}  {kind_text(result)}")

    lines += ["", f"{'corner':<14} {'Zopt':>17}  {'Z gain point':>17}  {'Z midpoint':>17}",
              f"{'':<14} {'ohm':>17}  {'ohm':>17}  {'ohm':>17}"]
    for corner, result in results.items():
        lines.append(f"{corner:<14} {rectangular(impedance(result.gamma_opt))}  "
                     f"{rectangular(impedance(result.points['gain'].gamma))}  "
                     f"{rectangular(impedance(result.points['midpoint'].gamma))}")

    lines += ["", f"{'corner':<14} " + "  ".join(f"{LABELS[name]:>21}" for name in NAMES),
              f"{'':<14} " + "  ".join(f"{'NF dB / GA dB':>21}" for _ in NAMES)]
    for corner, result in results.items():
        cells = [f"{result.points[name].nf_db:.3f} / {gain_text(result.points[name].ga_db)}"
                 for name in NAMES]
        lines.append(f"{corner:<14} " + "  ".join(f"{cell:>21}" for cell in cells))

    (nf_corner, nf_db), (ga_corner, ga_db) = worst_midpoint(results)
    lines += ["", f"midpoint: greatest NF {nf_db:.3f} dB at {nf_corner}, least GA "
                  f"{gain_text(ga_db)} dB at {ga_corner}"]
    for kind in (MATCHED, CIRCLE):
        found = [corner for corner, result in results.items() if result.kind == kind]
        if found:
            where = "every corner" if len(found) == len(results) else ", ".join(found)
            lines.append(f"gain point is {kind} at {where}")
    return lines


def write_csv(results, path):
    names = ["corner", "temp_c", "k", "delta", "nfmin_db", "rn_ohm", "kind", "gain_level_db"]
    for name in NAMES:
        names += [f"{name}_gamma_re", f"{name}_gamma_im", f"{name}_nf_db", f"{name}_ga_db"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for corner, result in results.items():
            row = [corner, result.temp_c, f"{result.k:.6g}", f"{result.delta:.6g}",
                   f"{result.nfmin_db:.6f}", f"{result.rn:.6g}", result.kind,
                   f"{result.level_db:.6f}"]
            for name in NAMES:
                point = result.points[name]
                row += [f"{point.gamma.real:.6f}", f"{point.gamma.imag:.6f}",
                        f"{point.nf_db:.6f}",
                        "unstable" if point.ga_db is None else f"{point.ga_db:.6f}"]
            writer.writerow(row)


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

MARKERS = {"reference": ("s", "black"), "optimum": ("o", "tab:blue"),
           "gain": ("^", "tab:red"), "midpoint": ("D", "tab:green")}


def trace(axes, circle, **style):
    angles = np.linspace(0, 2 * np.pi, 721)
    points = circle.centre + circle.radius * np.exp(1j * angles)
    axes.plot(points.real, points.imag, **style)


def window(result):
    """Square limits around Gamma_opt, the gain point and the midpoint."""
    gammas = [result.points[name].gamma for name in ("optimum", "gain", "midpoint")]
    real = [gamma.real for gamma in gammas]
    imag = [gamma.imag for gamma in gammas]
    middle = complex((max(real) + min(real)) / 2, (max(imag) + min(imag)) / 2)
    half = max(0.12, 1.5 * max(max(real) - min(real), max(imag) - min(imag)))
    return (middle.real - half, middle.real + half), (middle.imag - half, middle.imag + half)


def chart(axes, result, zoom):
    import skrf

    lines, patches = len(axes.lines), len(axes.patches)
    skrf.plotting.smith(ax=axes, draw_labels=False, chart_type="z")
    for item in axes.lines[lines:] + axes.patches[patches:]:
        item.set_alpha(0.3)
    noise, gain = circles(result)
    for number, circle in enumerate(noise):
        label = "NF, NFmin + " + ", ".join(f"{step:g}" for step in NOISE_STEPS) + " dB"
        trace(axes, circle, color="tab:blue", linewidth=0.9, label=None if number else label)
    for number, circle in enumerate(gain):
        label = "GA, gain point - " + ", ".join(f"{step:g}" for step in GAIN_STEPS) + " dB"
        trace(axes, circle, color="tab:red", linewidth=0.9, linestyle="--",
              label=None if number else label)
    for name in NAMES:
        marker, colour = MARKERS[name]
        gamma = result.points[name].gamma
        axes.plot(gamma.real, gamma.imag, marker=marker, color=colour, markersize=6,
                  linestyle="none", label=LABELS[name])
    if zoom:
        real, imag = window(result)
        axes.set_xlim(*real)
        axes.set_ylim(*imag)
        axes.set_title(f"{result.corner}: {kind_text(result)}, "
                       f"GA {gain_text(result.points['gain'].ga_db)} dB, "
                       f"NFmin {result.nfmin_db:.2f} dB", fontsize=8)
    else:
        axes.set_title(f"{result.corner}, whole chart", fontsize=8)


def plot(form, results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = len(results) + 1
    columns = min(3, panels)
    rows = math.ceil(panels / columns)
    figure, grid = pyplot.subplots(rows, columns, figsize=(4.4 * columns, 4.5 * rows),
                                   squeeze=False)
    for axes in grid.flat[panels:]:
        axes.set_visible(False)
    first = next(iter(results.values()))
    chart(grid.flat[0], first, zoom=False)
    grid.flat[0].legend(fontsize=6, loc="lower left")
    for axes, result in zip(grid.flat[1:], results.values()):
        chart(axes, result, zoom=True)
    figure.suptitle(f"lna {form} form at 1 GHz, source plane at 100 ohm, NF at 290 K "
                    "(farpaircells.study.source_impedance)", fontsize=10)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(path, dpi=60, metadata={"Software": "farpaircells.study.source_impedance"})
    pyplot.close(figure)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farpaircells.study.source_impedance")
    parser.add_argument("--form", choices=design.FORMS)
    parser.add_argument("--design", default=str(design.DESIGN), metavar="PATH")
    parser.add_argument("--corners", nargs="+", choices=list(cgd.CORNERS),
                        default=list(cgd.CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--plot", metavar="PNG")
    parser.add_argument("--csv", metavar="CSV")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        form = selected_form(arguments.form, arguments.design)
        results = study(form, arguments.jobs, arguments.corners, path=arguments.design)
    except (StageError, rf.RFError, OSError) as error:
        print(f"source_impedance: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(form, arguments.design, results)))
    try:
        if arguments.csv:
            write_csv(results, arguments.csv)
        if arguments.plot:
            plot(form, results, arguments.plot)
    except ImportError as error:
        print(f"source_impedance: no plot, {error}; install the study extra", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"source_impedance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
