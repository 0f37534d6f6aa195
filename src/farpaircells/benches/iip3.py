# ----------------------------------------------------------------------
# iip3.py   Post script of the lna two-tone iip3 bench
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from farpaircells.benches.values import BenchError, number, report

# Tones, window and ports of benches/lna_iip3.sp
F1      = 1.00e9            # Hz
F2      = 1.02e9
WINDOW  = 50e-9             # s; whole periods of F1, F2, 2 F1 - F2 and 2 F2 - F1
SOURCE  = 100.0             # ohm, differential
LOAD    = 100.0
FILES   = ("iip3_low.txt", "iip3_high.txt")

# Checks
FLOOR   = 1e-15             # V; smaller amplitudes read as this, so a dead block gives figures
PURITY  = 0.99              # share of the source's power in the two tones
BALANCE = 0.1               # dB between the source's two tones
SPREAD  = 1e-2              # of the time step


def waveform(text):
    """Time, differential output and source voltage from wrdata with one time column."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise BenchError(f"unparsed waveform line: '{line.strip()}'")
        time = number(words[0], "time")
        if rows and time <= rows[-1][0]:
            raise BenchError(f"time does not advance at {time:g} s")
        rows.append((time, number(words[1], f"output at {time:g} s"),
                     number(words[2], f"source at {time:g} s")))
    if len(rows) < 2:
        raise BenchError("the waveform holds fewer than two points")
    return np.array(rows).T


def window(times, *signals, span=WINDOW):
    """The last span of a uniformly sampled waveform, as whole samples.

    The sample at the window's start is left out, since it repeats the
    one at its end for periodic signals.
    """
    steps = np.diff(times)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > SPREAD * step:
        raise BenchError("the time step is not uniform; linearize the waveform")
    count = round(span / step)
    if abs(count * step - span) > SPREAD * step:
        raise BenchError(f"the step of {step:g} s does not divide the {span:g} s window")
    if len(times) < count + 1:
        raise BenchError(f"the waveform spans {times[-1] - times[0]:g} s, "
                         f"short of the {span:g} s window")
    return times[-count:], *(signal[-count:] for signal in signals)


def amplitude(times, signal, frequency):
    """Peak amplitude at one frequency, by a DFT over whole periods."""
    phase = np.exp(-2j * np.pi * frequency * times)
    return float(2 * abs(np.sum(signal * phase)) / len(signal))


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def output_dbm(peak):
    return dbm(max(peak, FLOOR) ** 2 / (2 * LOAD))


def available_dbm(emf):
    return dbm(emf ** 2 / (8 * SOURCE))


def level(times, output, source):
    """Source power per tone and output powers at the tones and the IM3 products, in dBm."""
    times, output, source = window(times, output, source)
    tones = [amplitude(times, source, frequency) for frequency in (F1, F2)]
    square = float(np.mean(source ** 2))
    if square <= 0 or sum(tone ** 2 for tone in tones) / 2 < PURITY * square:
        raise BenchError(f"the source holds no two tones at {F1 / 1e9:g} and {F2 / 1e9:g} GHz")
    available = [available_dbm(tone) for tone in tones]
    difference = abs(available[0] - available[1])
    if difference > BALANCE:
        raise BenchError(f"the tones differ by {difference:.3g} dB at the source")

    def powers(*frequencies):
        return [output_dbm(amplitude(times, output, frequency)) for frequency in frequencies]

    return {"pin": available[0], "fundamental": powers(F1, F2),
            "im3": powers(2 * F1 - F2, 2 * F2 - F1)}


def intercepts(found):
    """Input intercept from each side, below from F1 and 2 F1 - F2, above from F2 and 2 F2 - F1."""
    return [found["pin"] + (fundamental - im3) / 2
            for fundamental, im3 in zip(found["fundamental"], found["im3"])]


def summary(low, high):
    """IIP3 of the worse side at the low level, the gain at F1, and the IM3 slope of that side."""
    rise = high["pin"] - low["pin"]
    if rise < 1:
        raise BenchError(f"the high level lies {rise:.3g} dB above the low one")
    sides = intercepts(low)
    side = sides.index(min(sides))
    return {
        "iip3_1g_dbm": sides[side],
        "gain_1g_db": low["fundamental"][0] - low["pin"],
        "im3_slope": (high["im3"][side] - low["im3"][side]) / rise,
    }


def figures(folder):
    folder = Path(folder)
    for name in FILES:
        if not (folder / name).is_file():
            raise BenchError(f"{name} is missing in {folder}")
    low, high = (level(*waveform((folder / name).read_text())) for name in FILES)
    return summary(low, high)


def main(argv=None):
    return report("iip3", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
