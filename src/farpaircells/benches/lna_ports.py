# ----------------------------------------------------------------------
# lna_ports.py   Post script of the lna ports bench
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from farpaircells import rf
from farpaircells.benches.values import BenchError, number, printed, report
from farpaircells.rf import RFError

Z0 = 50.0                   # ohm, each single-ended port
START, CENTRE, STOP = 10e6, 1e9, 20e9
GRID = 332                  # points of 100 a decade from 10 MHz to 20.4 GHz
BOLTZMANN = 1.380649e-23

# Single-ended ports 1 to 4 (inp, inn, outp, outn) to the modes d1, d2,
# c1, c2; the matrix is orthogonal.
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / math.sqrt(2)

# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def four_port(path, points=1):
    """Frequencies and S as an (n, 4, 4) array, from `wrdata` of the 16
    vectors S_1_1 to S_4_4 in row order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    f, s = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 48:
            raise BenchError(f"{path.name}: unparsed line '{line.strip()[:60]}'")
        values = [number(word, path.name) for word in words]
        if len(set(values[0::3])) != 1:
            raise BenchError(f"{path.name}: the vectors disagree on the frequency at {values[0]:g}")
        f.append(values[0])
        s.append(np.array([complex(values[3 * k + 1], values[3 * k + 2])
                           for k in range(16)]).reshape(4, 4))
    if len(f) < points:
        raise BenchError(f"{path.name} holds {len(f)} points, not {points}")
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"{path.name}: frequencies do not rise")
    return np.array(f), np.array(s)


def spectrum(path):
    """(frequency, onoise) of `wrdata ... onoise_spectrum`, one point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise BenchError(f"{path.name} does not hold one point of one vector")
    frequency, density = (number(word, path.name) for word in rows[0])
    if density < 0:
        raise BenchError(f"{path.name}: negative noise density {density:g}")
    return frequency, density


# ----------------------------------------------------------------------
# Modes and noise
# ----------------------------------------------------------------------

def mixed(s):
    """Mixed-mode S (dd, dc / cd, cc) of single-ended S, ports ordered
    inp, inn, outp, outn; the dd block refers to 100 ohm and the cc block
    to 25 ohm."""
    s = np.asarray(s, dtype=complex)
    return MODES @ s @ MODES.T


def differential(s):
    return mixed(s)[..., 0:2, 0:2]


def common(s):
    return mixed(s)[..., 2:4, 2:4]


def noise_figure(s, density, z0=Z0):
    """Noise figure at 290 K of the differential two-port from its
    single-ended S and the block's own noise density at the outputs
    (V/sqrt(Hz)). Each input port resistor, at 290 K, would give
    4 k T0 z0 |H|^2 there, H being the transfer from its source to
    v(outp) - v(outn): (S31 - S41) / 2 for port 1, (S32 - S42) / 2 for 2."""
    s = np.asarray(s, dtype=complex)
    through = [(s[2, 0] - s[3, 0]) / 2, (s[2, 1] - s[3, 1]) / 2]
    source = 4 * BOLTZMANN * rf.T0 * z0 * sum(abs(value) ** 2 for value in through)
    if source <= 0:
        raise BenchError("the inputs do not reach the outputs")
    return 10 * math.log10(1 + density ** 2 / source)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def at_1g(folder, name):
    f, s = four_port(folder / name)
    if len(f) != 1 or not math.isclose(f[0], CENTRE, rel_tol=1e-9):
        raise BenchError(f"{name} does not hold exactly 1 GHz")
    return s[0]


def figures(folder):
    folder = Path(folder)
    f, s = four_port(folder / "grid.txt", GRID)
    if not math.isclose(f[0], START, rel_tol=1e-9) or f[-1] < STOP:
        raise BenchError(f"grid.txt spans {f[0]:g} to {f[-1]:g} Hz, not {START:g} to past {STOP:g}")
    band = f <= STOP * (1 + 1e-9)
    f, s = f[band], s[band]
    one = at_1g(folder, "at_1g.txt")
    frequency, density = spectrum(folder / "noise_1g.txt")
    if not math.isclose(frequency, CENTRE, rel_tol=1e-9):
        raise BenchError("noise_1g.txt does not hold exactly 1 GHz")
    try:
        mu_min, mu_at = rf.least(f, rf.mu(differential(s)))
        cm_mu_min, cm_mu_at = rf.least(f, rf.mu(common(s)))
    except RFError as error:
        raise BenchError(str(error)) from None

    blocked = differential(one)
    nodes = printed(folder / "nb_nodes.txt", ["v(inp)", "v(xlna.o1p)", "v(outp)"])
    supply = printed(folder / "nb_supply.txt", ["nb_idd"])
    open_ports = differential(at_1g(folder, "nb_at_1g.txt"))
    return {
        "s21_1g_db": float(rf.db20(blocked[1, 0])),
        "nf_1g_db": noise_figure(one, density),
        "mu_min": mu_min,
        "mu_min_ghz": mu_at / 1e9,
        "s12_1g_db": float(rf.db20(blocked[0, 1])),
        "cm_mu_min": cm_mu_min,
        "cm_mu_min_ghz": cm_mu_at / 1e9,
        "cm_s21_1g_db": float(rf.db20(common(one)[1, 0])),
        "nb_s21_1g_db": float(rf.db20(open_ports[1, 0])),
        "nb_idd_ma": supply["nb_idd"] * 1e3,
        "nb_inp_v": nodes["v(inp)"],
        "nb_o1p_v": nodes["v(xlna.o1p)"],
        "nb_outp_v": nodes["v(outp)"],
    }


def main(argv=None):
    return report("lna_ports", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
