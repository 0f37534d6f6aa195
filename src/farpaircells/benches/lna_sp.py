# ----------------------------------------------------------------------
# lna_sp.py   Post script of the lna sp bench
# ----------------------------------------------------------------------

import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.benches.values import BenchError, number, report
from farpaircells.rf import RFError

START = 10e6                # Hz, band and mu from here
CENTRE = 1e9
STOP = 20e9
MATCH = (0.3e9, 2e9)        # Hz, span of the S11 figure
NAMED = {"0p3g": 0.3e9, "1g": 1e9, "2g": 2e9, "20g": 20e9}
GRID = 332                  # points of 100 a decade from 10 MHz to 20.4 GHz
SPAN = 1e-5                 # relative slack on a dense sweep's ends


NoisePoint = namedtuple("NoisePoint", "f nf_db nfmin_db rn sopt")


def noise(path, what):
    """NoisePoints by frequency, from `wrdata ... NF NFmin Rn SOpt`; Rn in
    ohm and both figures at the circuit temperature, as ngspice gives them."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 12:
            raise BenchError(f"{what}: unparsed line '{line.strip()}'")
        values = [number(word, what) for word in words]
        if len({values[0], values[3], values[6], values[9]}) != 1:
            raise BenchError(f"{what}: the vectors disagree on the frequency at {values[0]:g}")
        rows.append(NoisePoint(values[0], values[1], values[4], values[7],
                               complex(values[10], values[11])))
    if not rows:
        raise BenchError(f"{what} holds no point")
    return rows


def two_port(folder, name, points=1):
    try:
        return rf.read_touchstone(folder / name, points)
    except RFError as error:
        raise BenchError(str(error)) from None


def at(folder, key):
    """The run at exactly one named frequency."""
    port = two_port(folder, f"at_{key}.s2p")
    if len(port) != 1 or not math.isclose(port.f[0], NAMED[key], rel_tol=1e-9):
        raise BenchError(f"at_{key}.s2p does not hold exactly {NAMED[key]:g} Hz")
    return port


def merged(grid, exact):
    """Grid points up to STOP and the named runs, in order; a named run
    replaces a grid point at its frequency."""
    f = [value for value in grid.f if value <= STOP * (1 + 1e-9)]
    s = list(grid.s[:len(f)])
    for port in exact:
        for index, value in enumerate(f):
            if math.isclose(value, port.f[0], rel_tol=1e-9):
                s[index] = port.s[0]
                break
        else:
            index = int(np.searchsorted(f, port.f[0]))
            f.insert(index, float(port.f[0]))
            s.insert(index, port.s[0])
    return np.array(f), np.array(s)


def dense(folder):
    """refine() for rf.band: the 41-point sweep that the deck ran over
    the grid bracket holding an edge, if it ran and spans the bracket.

    The deck passes the bracket to sp through a string variable, which
    keeps 6 significant digits, so the sweep's ends may lie up to 5e-6
    inside the grid points and are matched to within SPAN.
    """
    def refine(low, high):
        name = "edge_lo.s2p" if high <= CENTRE else "edge_hi.s2p"
        if not (folder / name).is_file():
            return None
        port = two_port(folder, name, points=2)
        if port.f[0] > low * (1 + SPAN) or port.f[-1] < high * (1 - SPAN):
            return None
        return port.f, rf.db20(port.s[:, 1, 0])
    return refine


def figures(folder, temp_c):
    grid = two_port(folder, "grid.s2p", points=GRID)
    if not math.isclose(grid.f[0], START, rel_tol=1e-9) or grid.f[-1] < STOP:
        raise BenchError(f"grid.s2p spans {grid.f[0]:g} to {grid.f[-1]:g} Hz, "
                         f"not {START:g} to past {STOP:g}")
    named = {key: at(folder, key) for key in NAMED}
    for name, port in [("grid", grid)] + list(named.items()):
        if not math.isclose(port.z0, 100.0):
            raise BenchError(f"{name} is referred to {port.z0:g} ohm, not 100")
    f, s = merged(grid, named.values())

    low, high, peak = rf.band(f, rf.db20(s[:, 1, 0]), CENTRE, START, STOP, refine=dense(folder))
    stability = rf.mu(s)
    mu_min, mu_at = rf.least(f, stability)
    k_min, _ = rf.least(f, np.minimum(rf.rollett(s), 1e9))
    span = (f >= MATCH[0] * (1 - 1e-9)) & (f <= MATCH[1] * (1 + 1e-9))
    s11_max, s11_at = rf.greatest(f[span], rf.db20(s[span, 0, 0]))

    points = noise(folder / "at_1g_noise.txt", "at_1g_noise.txt")
    if len(points) != 1 or not math.isclose(points[0][0], CENTRE, rel_tol=1e-9):
        raise BenchError("at_1g_noise.txt does not hold exactly 1 GHz")
    one = named["1g"].s[0]
    try:
        nf = rf.nf_290(points[0][1], temp_c)
        nf_min = rf.nf_290(points[0][2], temp_c)
    except RFError as error:
        raise BenchError(str(error)) from None
    return {
        "s21_1g_db": float(rf.db20(one[1, 0])),
        "s21_peak_db": peak,
        "bw3db_ghz": (high - low) / 1e9,
        "band_lo_ghz": low / 1e9,
        "band_hi_ghz": high / 1e9,
        "nf_1g_db": nf,
        "nfmin_1g_db": nf_min,
        "mu_min": mu_min,
        "mu_min_ghz": mu_at / 1e9,
        "k_min": k_min,
        "gmax_1g_db": float(10 * np.log10(rf.max_gain(one))),
        "s12_2g_db": float(rf.db20(named["2g"].s[0, 0, 1])),
        "s11_max_db": s11_max,
        "s11_max_ghz": s11_at / 1e9,
        "s22_1g_db": float(rf.db20(one[1, 1])),
    }


def measured(folder):
    """figures() at the corner temperature that signoff sets."""
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        return figures(Path(folder), rf.finite(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))
    except RFError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    return report("lna_sp", measured, argv)


if __name__ == "__main__":
    sys.exit(main())
