# ----------------------------------------------------------------------
# ports_bench.py   Synthetic ports bench output in ngspice's format
# ----------------------------------------------------------------------

import numpy as np

from farpaircells.benches.lna_ports import MODES

GRID = 10e6 * 10 ** (np.arange(332) / 100)
DENSITY = 2.5e-8            # V/sqrt(Hz) at the outputs
NODES = {"v(inp)": 4.4347e-3, "v(xlna.o1p)": 1.2, "v(outp)": 2.95e-1}
IDD = 1.2355e-2             # A


def balanced(differential, common):
    """Single-ended S(f) of a four-port whose two modes do not mix. Each
    mode is a two-port S(f) as sp_bench.response gives it."""
    def s(f):
        dd, cc = differential(f), common(f)
        modes = np.zeros((len(dd), 4, 4), dtype=complex)
        modes[:, 0:2, 0:2] = dd
        modes[:, 2:4, 2:4] = cc
        return MODES.T @ modes @ MODES
    return s


# ----------------------------------------------------------------------
# File text
# ----------------------------------------------------------------------

def line(words):
    return " ".join(f"{word: .8e}" for word in words) + " "


def wrdata(f, s):
    """`wrdata` of S_1_1 to S_4_4 in row order: frequency, real and
    imaginary part of each vector."""
    lines = []
    for value, matrix in zip(np.atleast_1d(f), s):
        terms = np.asarray(matrix).reshape(16)
        lines.append(line([part for term in terms for part in (value, term.real, term.imag)]))
    return "\n".join(lines) + "\n"


def noise(density=DENSITY, f=1e9):
    """`wrdata ... onoise_spectrum` at one frequency."""
    return line([f, density]) + "\n"


def printed(values):
    return "".join(f"{name} = {value:.4e}\n" for name, value in values.items())


# ----------------------------------------------------------------------
# Bench folder
# ----------------------------------------------------------------------

def bench(folder, s, density=DENSITY, grid=GRID, unblocked=None):
    """Write every file of one run of the ports bench for the four-port
    s(f). The last run, without blocks, sees unblocked(f), or s(f)."""
    unblocked = unblocked or s
    (folder / "grid.txt").write_text(wrdata(grid, s(grid)))
    (folder / "at_1g.txt").write_text(wrdata(1e9, s(1e9)))
    (folder / "noise_1g.txt").write_text(noise(density))
    (folder / "nb_nodes.txt").write_text(printed(NODES))
    (folder / "nb_supply.txt").write_text(printed({"nb_idd": IDD}))
    (folder / "nb_at_1g.txt").write_text(wrdata(1e9, unblocked(1e9)))
    return folder
