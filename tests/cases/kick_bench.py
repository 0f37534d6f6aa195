# ----------------------------------------------------------------------
# kick_bench.py   Synthetic kick bench output in ngspice's format
# ----------------------------------------------------------------------

import math

import numpy as np

from farpaircells.benches.lna_kick import INDUCTANCES, KICK

TIME = np.linspace(0, 41e-9, 4101)      # 10 ps steps


def ringing(amplitude, tau, frequency=2e9, level=0.0):
    """level + amplitude exp(-t/tau) sin(2 pi f t), t counted from the kick."""
    def v(t):
        after = np.maximum(t - KICK, 0.0)
        wave = amplitude * np.exp(-after / tau) * np.sin(2 * math.pi * frequency * after)
        return level + np.where(t >= KICK, wave, 0.0)
    return v


def blips(values, level=0.0):
    """level everywhere but at the given sample times, {time: deviation}."""
    def v(t):
        wave = np.full(t.shape, level)
        for time, value in values.items():
            wave[np.isclose(t, time, rtol=0, atol=1e-15)] += value
        return wave
    return v


def swings(early, late, settle=35e-9, level=0.0):
    """Peak-to-peak early in the first window and late in the last, the
    last deviation at settle."""
    return blips({2e-9: early / 2, 3e-9: -early / 2,
                  settle - 1e-9: late / 2, settle: -late / 2}, level)


# ----------------------------------------------------------------------
# File text
# ----------------------------------------------------------------------

def wrdata(t, out, into):
    """`wrdata ... cm_out cm_in`: time and value of each vector."""
    lines = [" ".join(f"{word: .8e}" for word in (time, a, time, b)) + " "
             for time, a, b in zip(t, out, into)]
    return "\n".join(lines) + "\n"


def taps(ltin, ltout=None):
    ltout = ltin if ltout is None else ltout
    return f"@ltin[inductance] = {ltin:.10e}\n@ltout[inductance] = {ltout:.10e}\n"


# ----------------------------------------------------------------------
# Bench folder
# ----------------------------------------------------------------------

QUIET = (swings(2e-3, 0.1e-3), swings(2e-3, 0.1e-3))


def bench(folder, runs=None, t=TIME):
    """Write kick_N.txt and kick_N_l.txt of every run. runs maps a run
    index to (cm_out, cm_in) functions of time, and the others are QUIET."""
    runs = runs or {}
    for index, value in enumerate(INDUCTANCES):
        out, into = runs.get(index, QUIET)
        (folder / f"kick_{index}.txt").write_text(wrdata(t, out(t), into(t)))
        (folder / f"kick_{index}_l.txt").write_text(taps(value))
    return folder
