# ----------------------------------------------------------------------
# sp_bench.py   Synthetic sp bench output in ngspice's format
# ----------------------------------------------------------------------

import numpy as np

GRID = 10e6 * 10 ** (np.arange(332) / 100)
NAMED = {"0p3g": 0.3e9, "1g": 1e9, "2g": 2e9, "20g": 20e9}
NF_DB = 4.9150918276
NFMIN_DB = 1.2533932750


def response(s21, s11=0.2, s22=0.3, s12=1e-3):
    """S(f) as an (n, 2, 2) array; each term is a number or a function of f."""
    def s(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        matrix = np.empty((f.size, 2, 2), dtype=complex)
        for (row, column), term in (((0, 0), s11), ((1, 0), s21), ((0, 1), s12), ((1, 1), s22)):
            matrix[:, row, column] = term(f) if callable(term) else term
        return matrix
    return s


def one_pole(pole, gain=3.0):
    return lambda f: gain / (1 + 1j * f / pole)


def one_zero(corner, gain=3.0):
    return lambda f: gain * (1j * f / corner) / (1 + 1j * f / corner)


def resonance(centre, q, gain=3.0):
    return lambda f: gain / (1 + 1j * q * (f / centre - centre / f))


# ----------------------------------------------------------------------
# File text
# ----------------------------------------------------------------------

def touchstone(f, s, z0=100, unit="Hz"):
    lines = ["!2-port S-parameter file", "!Title: * synthetic sp bench",
             f"# {unit} S RI R {z0:g}",
             "!freq           ReS11          ImS11          ReS21          ImS21"
             "          ReS12          ImS12          ReS22          ImS22"]
    for value, matrix in zip(f, s):
        terms = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        words = [value] + [part for term in terms for part in (term.real, term.imag)]
        lines.append(" " + "   ".join(f"{word:e}" for word in words) + "  ")
    return "\n".join(lines) + "\n"


def noise(f=1e9, nf_db=NF_DB, nfmin_db=NFMIN_DB):
    """One line of `wrdata ... NF NFmin Rn SOpt`."""
    words = [f, nf_db, 0, f, nfmin_db, 0, f, 204.65, 0, f, 0.866, 0.040]
    return " " + "  ".join(f"{word:.10e}" for word in words) + " \n"


# ----------------------------------------------------------------------
# Bench folder
# ----------------------------------------------------------------------

def rounded(value):
    """A frequency as the deck hands it to sp, with 6 significant digits."""
    return float(f"{value:.5e}")


def brackets(gain_db):
    """Grid index pairs around the band's edges, found as the deck finds
    them; None where the band runs to the grid's end."""
    level = max(gain_db[:331]) - 3
    low = 200
    while low > 0 and gain_db[low - 1] >= level:
        low -= 1
    high = 200
    while high < 330 and gain_db[high + 1] >= level:
        high += 1
    return ((low - 1, low) if low > 0 else None,
            (high, high + 1) if high < 330 else None)


def bench(folder, s, z0=100, edges=True):
    """Write every file of one run of the sp bench for the response s."""
    grid = s(GRID)
    (folder / "grid.s2p").write_text(touchstone(GRID, grid, z0))
    for key, value in NAMED.items():
        (folder / f"at_{key}.s2p").write_text(touchstone([value], s(value), z0))
    (folder / "at_1g_noise.txt").write_text(noise())

    low, high = brackets(20 * np.log10(abs(grid[:, 1, 0])))
    for name, pair in (("edge_lo.s2p", low), ("edge_hi.s2p", high)):
        if edges and pair is not None:
            dense = np.linspace(rounded(GRID[pair[0]]), rounded(GRID[pair[1]]), 41)
            (folder / name).write_text(touchstone(dense, s(dense), z0))
    return folder
