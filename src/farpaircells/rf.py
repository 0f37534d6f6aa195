# ----------------------------------------------------------------------
# rf.py   Two-port figures: stability, gain, band and noise
# ----------------------------------------------------------------------

import math
import numbers
import re
from pathlib import Path

import numpy as np

T0 = 290.0                  # K, reference temperature of the noise figure
KELVIN = 273.15


class RFError(Exception):
    pass


# ----------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------

class TwoPort:
    """Frequencies in Hz, S as an (n, 2, 2) array, and the reference
    resistance of the file."""

    def __init__(self, f, s, z0):
        self.f = np.asarray(f, dtype=float)
        self.s = np.asarray(s, dtype=complex)
        self.z0 = float(z0)

    def __len__(self):
        return len(self.f)


OPTION = re.compile(r"^#\s*(\w+)\s+S\s+(RI|MA|DB)\s+R\s+(\S+)\s*$", re.IGNORECASE)
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def finite(word, what):
    try:
        value = float(word)
    except ValueError:
        raise RFError(f"{what} is not a number: '{word}'") from None
    if not math.isfinite(value):
        raise RFError(f"{what} is {word}")
    return value


def parse_touchstone(text, where="touchstone", points=1):
    """A two-port Touchstone 1 text as ngspice's wrs2p writes it.

    S12 and S21 stand in the file's order S11 S21 S12 S22. The file must
    hold at least `points` rising frequencies, each with eight finite
    numbers.
    """
    option = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split("!", 1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            if option is not None:
                raise RFError(f"{where} line {number}: a second option line")
            match = OPTION.match(stripped)
            if not match or match.group(1).lower() not in UNITS:
                raise RFError(f"{where} line {number}: unparsed option line '{stripped}'")
            option = match
            continue
        if option is None:
            raise RFError(f"{where} line {number}: data before the option line")
        words = stripped.split()
        if len(words) != 9:
            raise RFError(f"{where} line {number}: {len(words)} numbers, not 9")
        rows.append([finite(word, f"{where} line {number}") for word in words])
    if option is None:
        raise RFError(f"{where}: no option line")
    if len(rows) < points:
        raise RFError(f"{where}: {len(rows)} frequencies, fewer than {points}")

    data = np.array(rows)
    f = data[:, 0] * UNITS[option.group(1).lower()]
    if np.any(np.diff(f) <= 0):
        raise RFError(f"{where}: frequencies do not rise")
    first, second = data[:, 1::2], data[:, 2::2]
    form = option.group(2).upper()
    if form == "RI":
        values = first + 1j * second
    elif form == "MA":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return TwoPort(f, s, finite(option.group(3), f"{where} reference resistance"))


def read_touchstone(path, points=1):
    path = Path(path)
    if not path.is_file():
        raise RFError(f"{path} is missing")
    return parse_touchstone(path.read_text(), str(path), points)


# ----------------------------------------------------------------------
# Stability and gain
# ----------------------------------------------------------------------

def determinant(s):
    s = np.asarray(s, dtype=complex)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def mu(s):
    """Edwards-Sinsky mu of the input side; above 1 is unconditional
    stability, and a larger value is a larger margin."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return (1 - abs(s11) ** 2) / (abs(s22 - determinant(s) * np.conj(s11)) + abs(s12 * s21))


def rollett(s):
    """Rollett's K; infinite where S12 S21 is zero."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    top = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant(s)) ** 2
    bottom = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(bottom > 0, top / np.where(bottom > 0, bottom, 1), np.inf)


def max_gain(s):
    """Maximum available gain where K > 1, else the maximum stable gain
    |S21/S12|, as a power ratio."""
    s = np.asarray(s, dtype=complex)
    stable = abs(s[..., 1, 0]) / abs(s[..., 0, 1])
    k = np.maximum(rollett(s), 1.0)
    return stable / (k + np.sqrt(k * k - 1))


def stable(values):
    """True when every value lies strictly above 1."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RFError("no finite values to judge")
    return bool(np.all(values > 1))


def least(f, values):
    """The least value and its frequency; the first one on a tie."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.size == 0 or f.shape != values.shape:
        raise RFError("no values, or not one for each frequency")
    if not np.all(np.isfinite(values)):
        raise RFError("a value is not finite")
    index = int(np.argmin(values))
    return float(values[index]), float(f[index])


def greatest(f, values):
    value, where = least(f, -np.asarray(values, dtype=float))
    return -value, where


def db20(values):
    return 20 * np.log10(np.abs(values))


# ----------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------

def crossing(f, gain_db, level):
    """Frequency between two neighbouring points where gain_db crosses
    level, interpolated in log f; the two points must straddle it."""
    (fa, fb), (ga, gb) = f, gain_db
    if (ga - level) * (gb - level) > 0 or ga == gb:
        raise RFError(f"{ga:.4f} and {gb:.4f} dB do not straddle {level:.4f} dB")
    share = (level - ga) / (gb - ga)
    return math.exp(math.log(fa) + share * (math.log(fb) - math.log(fa)))


def band(f, gain_db, centre, start, stop, refine=None, drop=3.0):
    """The band holding centre where gain_db stays within drop of its
    peak over start to stop: (low end, high end, peak), in Hz and dB.

    f must rise and hold start, centre and stop. A band that does not
    hold centre gives (centre, centre, peak), so its width is zero. A
    band that runs off start or stop ends there. refine(fa, fb) may give
    denser (f, gain_db) between the two grid points that straddle an
    edge, or None, and the edge is then found in those.
    """
    f = np.asarray(f, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if f.shape != gain_db.shape or f.size < 3:
        raise RFError("the band needs at least three points, one gain each")
    if not np.all(np.isfinite(gain_db)):
        raise RFError("a gain is not finite")
    if np.any(np.diff(f) <= 0):
        raise RFError("frequencies do not rise")
    inside = (f >= start * (1 - 1e-9)) & (f <= stop * (1 + 1e-9))
    for name, value in (("start", start), ("centre", centre), ("stop", stop)):
        if not np.any(np.isclose(f, value, rtol=1e-9)):
            raise RFError(f"the {name} {value:g} Hz is no point of the sweep")
    peak = float(np.max(gain_db[inside]))
    level = peak - drop
    middle = int(np.argmin(abs(f - centre)))
    if gain_db[middle] < level:
        return centre, centre, peak

    def edge(index, step):
        while 0 <= index + step < f.size and inside[index + step]:
            after = index + step
            if gain_db[after] < level:
                pair = sorted((index, after))
                bracket = f[pair]
                if refine is not None:
                    dense = refine(*bracket)
                    if dense is not None:
                        return edge_in(bracket, gain_db[pair], dense, level, step)
                return crossing(bracket, gain_db[pair], level)
            index = after
        return float(f[index])

    return edge(middle, -1), edge(middle, 1), peak


def edge_in(bracket, ends_db, dense, level, step):
    """The crossing of level between two points that straddle it, found
    in a dense sweep (f, gain_db) that spans them; the first crossing
    seen from the band's side."""
    fine, fine_db = (np.asarray(values, dtype=float) for values in dense)
    if fine.shape != fine_db.shape or not np.all(np.isfinite(fine_db)):
        raise RFError("the dense sweep is uneven or not finite")
    if np.any(np.diff(fine) <= 0):
        raise RFError("the dense sweep's frequencies do not rise")
    within = (fine > bracket[0]) & (fine < bracket[1])
    f = np.concatenate(([bracket[0]], fine[within], [bracket[1]]))
    gain_db = np.concatenate(([ends_db[0]], fine_db[within], [ends_db[1]]))
    order = range(f.size - 1) if step > 0 else range(f.size - 1, 0, -1)
    for index in order:
        far = index + (1 if step > 0 else -1)
        if gain_db[index] >= level > gain_db[far]:
            pair = sorted((index, far))
            return crossing(f[pair], gain_db[pair], level)
    raise RFError("the dense sweep does not cross the band's edge")


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def nf_290(nf_db, temp_c):
    """Noise figure referred to 290 K from one that ngspice refers to
    the circuit temperature: F290 = 1 + (F - 1) T / 290."""
    if not math.isfinite(nf_db) or not math.isfinite(temp_c):
        raise RFError(f"noise figure {nf_db} dB at {temp_c} C is not finite")
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise RFError(f"{temp_c} C is below absolute zero")
    factor = 1 + (10 ** (nf_db / 10) - 1) * kelvin / T0
    return 10 * math.log10(factor)


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def worst(figures, sense):
    """The corner and figure that are worst for a row with a lower bound
    (sense "min", the least figure) or an upper one ("max", the greatest).
    The first corner given wins a tie."""
    if sense not in ("min", "max"):
        raise RFError(f"sense is 'min' or 'max', not '{sense}'")
    if not figures:
        raise RFError("no corner")
    pick = None
    for corner, value in figures.items():
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value)):
            raise RFError(f"{corner}: figure {value!r} is not a finite number")
        if pick is None or (value < pick[1] if sense == "min" else value > pick[1]):
            pick = (corner, float(value))
    return pick
