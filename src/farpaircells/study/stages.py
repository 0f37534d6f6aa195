# ----------------------------------------------------------------------
# stages.py   Two-port decks of one stage of the block
# ----------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

from farpaircells import rf
from farpaircells.kit import RuleError
from farpaircells.benches import lna_sp
from farpaircells.benches.values import BenchError, printed
from farpaircells.blocks import design, lna
from farpaircells.cells.diffpair import DiffPair
from farpaircells.study import cgd, spice

STAGES = (1, 2)
SIZES = {1: "stage1", 2: "stage2"}
MODEL = "sg13_lv_nmos"
Z0 = 100.0                      # ohm, both ports
START, CENTRE, STOP = 10e6, 1e9, 20e9
GRID = "dec 50 10meg 20.5g"     # 50 points a decade, 1 GHz on a point


class StageError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def pair(form, index):
    try:
        sizes = design.load()[form][SIZES[index]]
        return DiffPair(w=sizes["w"], nf=sizes["nf"], rows=sizes["rows"])
    except (OSError, ValueError, KeyError, RuleError) as error:
        raise StageError(f"design.toml: {error!r}") from None


def write_stage(folder, form, index):
    """The stage's netlist, its pair finger by finger, into the run folder."""
    try:
        text = lna.stage_subcircuit(design.load(), form, index)
    except (OSError, ValueError, KeyError, RuleError) as error:
        raise StageError(f"stage {index}: {error!r}") from None
    path = Path(folder).resolve() / "stage.spice"
    path.write_text(text)
    return path


def bias_netlist(form):
    try:
        return cgd.netlists(form)[1][1]
    except cgd.CgdError as error:
        raise StageError(str(error)) from None


def header(corner_name, includes, title):
    return spice.header(cgd.CORNERS[corner_name], includes, title)


def circuit(form, index, capacitor="{cn}"):
    """Supply, reference, stage, capacitors, the lone copy and the ports.

    The copy is the stage's + device in the schematic's form, on the
    stage's gate and drain voltages through unit followers, so it takes
    its bias without loading the stage.
    """
    device = pair(form, index)
    return [
        "VDD   vdd 0 {vdd}",
        "XBIAS ibn vcn vdd 0 cgm_bias",
        f"XST   gp gn dp dn ibn vcn vdd 0 {lna.stage_name(index)}",
        f"CNP   dp gn {capacitor}",
        f"CNN   dn gp {capacitor}",
        "",
        "EGATE  cg 0 gp 0 1",
        "EDRAIN cd 0 dp 0 1",
        f"XCOPY  cd cg 0 0 {MODEL} w={device.w:g}u l={device.l:g}u ng={device.nf}",
        "",
        f"VP1   gp gn dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"VP2   dp dn dc 0 ac 0 portnum 2 z0 {Z0:g}",
    ]


def finger(index, number):
    return f"@n.xst.xs{index}.xmp{number}.n{MODEL}"


def operating_lines(form, index, name="op.txt"):
    """Cgd and ids of the + device, finger by finger and as the copy."""
    device = pair(form, index)
    lines = ["let cgd_fingers = 0", "let ids_fingers = 0"]
    for number in range(1, device.nf + 1):
        lines += [f"let cgd_fingers = cgd_fingers + {finger(index, number)}[cgd] "
                  f"+ {finger(index, number)}[cgdol]",
                  f"let ids_fingers = ids_fingers + {finger(index, number)}[ids]"]
    copy = f"@n.xcopy.n{MODEL}"
    lines += [
        f"let cgd_copy = {copy}[cgd] + {copy}[cgdol]",
        f"let ids_copy = {copy}[ids]",
        "let vgs = v(gp)",
        "let vds = v(dp)",
        f"print cgd_fingers ids_fingers cgd_copy ids_copy vgs vds > {name}",
    ]
    return lines


OPERATING = ("cgd_fingers", "ids_fingers", "cgd_copy", "ids_copy", "vgs", "vds")


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def values(path, names):
    """name = value lines of `print`, every name once."""
    try:
        return printed(path, names)
    except BenchError as error:
        raise StageError(str(error)) from None


def two_port(path, points):
    try:
        port = rf.read_touchstone(path, points)
    except rf.RFError as error:
        raise StageError(str(error)) from None
    if not math.isclose(port.z0, Z0):
        raise StageError(f"{Path(path).name} is referred to {port.z0:g} ohm, not {Z0:g}")
    return port


def noise_rows(path):
    """lna_sp.NoisePoints of `wrdata ... NF NFmin Rn SOpt`."""
    try:
        return lna_sp.noise(Path(path), Path(path).name)
    except BenchError as error:
        raise StageError(str(error)) from None


def index_of(f, frequency):
    """Index of the point at exactly frequency (to 1e-6)."""
    hits = np.flatnonzero(np.isclose(f, frequency, rtol=1e-6))
    if hits.size != 1:
        raise StageError(f"the sweep has {hits.size} points at {frequency:g} Hz")
    return int(hits[0])


def inside(port):
    """Points from 10 MHz to 20 GHz; the sweep must span them."""
    if port.f[0] > START * (1 + 1e-6) or port.f[-1] < STOP * 0.99:
        raise StageError(f"the sweep spans {port.f[0]:g} to {port.f[-1]:g} Hz")
    return (port.f >= START * (1 - 1e-6)) & (port.f <= STOP * (1 + 1e-9))


def network(port):
    """The two-port as a scikit-rf Network."""
    return skrf.Network(frequency=skrf.Frequency.from_f(port.f, unit="hz"),
                        s=port.s, z0=port.z0)


def band_figures(port):
    """Least mu and K over 10 MHz to 20 GHz, with their frequencies; K
    from scikit-rf."""
    band = inside(port)
    f, s = port.f[band], port.s[band]
    mu_min, mu_at = rf.least(f, rf.mu(s))
    k_min, k_at = rf.least(f, np.minimum(network(port).stability[band], 1e9))
    return mu_min, mu_at, k_min, k_at


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_all(jobs, work):
    """work is a list of (function, arguments); results in order. Each
    run has its own folder and one ngspice thread, so jobs is the count
    of runs at once."""
    if jobs < 1:
        raise StageError(f"{jobs} jobs")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in work]
        return [future.result() for future in futures]


def run_deck(text, folder, label, outputs):
    return spice.run(text, folder, label, StageError, outputs)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def command(prog, tag, study, report, plot, argv=None):
    """The command line of a stage study: study(form, jobs) gives the
    results, report(form, results) their lines, plot(form, results, path)
    the figure."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--form", choices=design.FORMS)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--plot", metavar="PNG")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        form = arguments.form or design.load()["form"]
        results = study(form, arguments.jobs)
    except (StageError, cgd.CgdError, rf.RFError, OSError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(form, results)))
    if arguments.plot:
        try:
            plot(form, results, arguments.plot)
        except ImportError as error:
            print(f"{tag}: no plot, {error}; install the study extra", file=sys.stderr)
            return 1
    return 0

