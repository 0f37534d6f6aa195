# ----------------------------------------------------------------------
# lna_kick.py   Post script of the lna kick bench
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from farpaircells.benches.values import BenchError, number, printed, report

INDUCTANCES = (0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9)    # H, as the deck sweeps them
KICK = 1e-9                 # s, start of the pulse
EARLY = (1e-9, 11e-9)       # s, first window after the kick
LATE = (31e-9, 41e-9)       # s, last window of the run
FINAL = 40e-9               # s, the settled level is the mean from here on
SETTLED = 0.01              # of the first window's peak
SIDES = ("out", "in")       # column pairs of kick_N.txt: cm_out, cm_in

TAPS = ("@ltin[inductance]", "@ltout[inductance]")


def waveforms(path):
    """Time and the mean of each pin pair, from `wrdata ... cm_out cm_in`."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise BenchError(f"{path.name}: unparsed line '{line.strip()}'")
        values = [number(word, path.name) for word in words]
        if values[0] != values[2]:
            raise BenchError(f"{path.name}: the vectors disagree on the time at {values[0]:g}")
        rows.append((values[0], values[1], values[3]))
    if not rows:
        raise BenchError(f"{path.name} holds no point")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name}: time does not rise")
    if data[0, 0] > 0 or data[-1, 0] < LATE[1] * (1 - 1e-6):
        raise BenchError(f"{path.name} spans {data[0, 0]:g} to {data[-1, 0]:g} s")
    return data[:, 0], {"out": data[:, 1], "in": data[:, 2]}


def inductance(path):
    """The inductance of both centre taps in one run, which must agree."""
    found = printed(path, TAPS)
    if not math.isclose(*found.values()):
        raise BenchError(f"{Path(path).name}: the two centre taps are {found}")
    return found[TAPS[0]]


def ring(t, v):
    """Figures of one waveform: the first window's peak deviation from
    the level before the kick, the peak-to-peak of the first and the last
    window, and the time after the kick until it stays within 1 % of that
    peak of its settled level."""
    before = t < KICK
    if not before.any():
        raise BenchError("no point before the kick")
    level = v[before][-1]
    early = (t >= EARLY[0]) & (t <= EARLY[1])
    late = (t >= LATE[0]) & (t <= LATE[1])
    final = t >= FINAL
    if not (early.any() and late.any() and final.any()):
        raise BenchError("a window holds no point")
    peak = float(np.max(abs(v[early] - level)))
    if peak == 0 or np.ptp(v[early]) == 0:
        raise BenchError("the kick does not reach the pins")
    settled = float(np.mean(v[final]))
    away = np.flatnonzero((t > KICK) & (abs(v - settled) > SETTLED * peak))
    settle = (t[away[-1]] - KICK) if away.size else 0.0
    return {
        "peak": peak,
        "early": float(np.ptp(v[early])),
        "late": float(np.ptp(v[late])),
        "settle": float(settle),
    }


def greatest(runs, key):
    """The run with the greatest key(figures); the first given wins a
    tie. runs holds (inductance, side, figures)."""
    if not runs:
        raise BenchError("no run")
    pick = None
    for item in runs:
        value = key(item[2])
        if pick is None or value > pick[0]:
            pick = (value, item)
    return pick


def swing(found):
    return found["late"] / found["early"]


def figures(folder):
    folder = Path(folder)
    runs = []
    for index, expected in enumerate(INDUCTANCES):
        value = inductance(folder / f"kick_{index}_l.txt")
        if not math.isclose(value, expected, rel_tol=1e-6):
            raise BenchError(f"kick_{index}.txt ran at {value:g} H, not {expected:g}")
        t, means = waveforms(folder / f"kick_{index}.txt")
        for side in SIDES:
            runs.append((value, side, ring(t, means[side])))
    if (folder / f"kick_{len(INDUCTANCES)}.txt").exists():
        raise BenchError(f"more runs than the {len(INDUCTANCES)} inductances")
    ratio, _ = greatest(runs, swing)
    settle, (value, _, found) = greatest(runs, lambda figures: figures["settle"])
    return {
        "kick_ratio": ratio,
        "kick_settle_ns": settle * 1e9,
        "kick_worst_nh": value * 1e9,
        "kick_peak_mv": found["peak"] * 1e3,
    }


def main(argv=None):
    return report("lna_kick", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
