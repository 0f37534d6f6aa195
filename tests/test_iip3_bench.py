# ----------------------------------------------------------------------
# test_iip3_bench.py   iip3 bench post script and a cubic two-port
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from cases import ngspice
from farpaircells.benches import iip3
from farpaircells.benches.iip3 import F1, F2, BenchError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lna_iip3.sp"
STEP = 5e-12
LOW_DBM = -40.0
HIGH_DBM = -30.0

# y = A1 x + A3 x^3, intercept at an EMF of sqrt(4/3 |A1/A3|) per tone
A1 = 2.0
A3 = -20.0


def emf(dbm):
    return math.sqrt(8 * iip3.SOURCE * 1e-3 * 10 ** (dbm / 10))


def emf_at_intercept(a1, a3):
    return math.sqrt(4 / 3 * abs(a1 / a3))


def hand_iip3(a1=A1, a3=A3):
    return 10 * math.log10(emf_at_intercept(a1, a3) ** 2 / (8 * iip3.SOURCE) / 1e-3)


def hand_gain(a1=A1, a3=A3, dbm=LOW_DBM):
    """Transducer gain at F1, where the cubic adds 9/4 A3 x^3 of two tones to A1 x."""
    return 20 * math.log10(2 * (a1 + 9 / 4 * a3 * emf(dbm) ** 2))


def times(start=50e-9, stop=100e-9, step=STEP):
    return start + step * np.arange(round((stop - start) / step) + 1)


def two_tones(time, amplitude):
    return amplitude * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))


def text(time, output, source):
    return "".join(f" {t:.10e} {y:.10e} {x:.10e} \n" for t, y, x in zip(time, output, source))


def write_cubic(folder, a1=A1, a3=A3):
    time = times()
    for name, dbm in zip(iip3.FILES, (LOW_DBM, HIGH_DBM)):
        source = two_tones(time, emf(dbm))
        (folder / name).write_text(text(time, a1 * source + a3 * source ** 3, source))
    return folder


# ----------------------------------------------------------------------
# Amplitudes and intercept
# ----------------------------------------------------------------------

def test_the_dft_gives_each_tone_its_amplitude():
    """Two tones, their IM3 products at other phases and an offset, each read alone."""
    time = times()[1:]
    parts = {F1: 0.3, F2: 0.02, 2 * F1 - F2: 1e-4, 2 * F2 - F1: 3e-5}
    signal = 0.5 + sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.7 * k)
                       for k, (frequency, amplitude) in enumerate(parts.items()))
    for frequency, amplitude in parts.items():
        assert iip3.amplitude(time, signal, frequency) == pytest.approx(amplitude, rel=1e-9)


def test_the_window_is_the_last_50_ns():
    time = times(start=0.0)
    window, = iip3.window(time)
    assert len(window) == 10000
    assert window[0] == pytest.approx(50e-9 + STEP)
    assert window[-1] == pytest.approx(100e-9)


@pytest.mark.parametrize("a3", [A3, -A3])
def test_the_intercept_of_a_cubic(tmp_path, a3):
    found = iip3.figures(write_cubic(tmp_path, a3=a3))
    assert found["iip3_1g_dbm"] == pytest.approx(hand_iip3(a3=a3), abs=0.1)
    assert found["gain_1g_db"] == pytest.approx(hand_gain(a3=a3), abs=1e-3)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


def level(pin, im3):
    return {"pin": pin, "fundamental": [pin + 10.0, pin + 10.0], "im3": im3}


@pytest.mark.parametrize("side", [0, 1])
def test_the_worse_side_sets_the_intercept_and_the_slope(side):
    """The IM3 product 10 dB higher sets the intercept 5 dB lower, and its
    own rise of 29 dB over 10 dB, not the other's 31 dB, sets the slope."""
    low = [-100.0, -100.0]
    high = [-69.0, -69.0]
    low[side], high[side] = -90.0, -61.0
    found = iip3.summary(level(-40.0, low), level(-30.0, high))
    assert found["iip3_1g_dbm"] == pytest.approx(-40.0 + (-30.0 + 90.0) / 2)
    assert found["im3_slope"] == pytest.approx(2.9)
    assert found["gain_1g_db"] == pytest.approx(10.0)


def test_a_dead_block_still_prints_figures(tmp_path, capsys):
    time = times()
    for name, dbm in zip(iip3.FILES, (LOW_DBM, HIGH_DBM)):
        (tmp_path / name).write_text(text(time, 0 * time, two_tones(time, emf(dbm))))
    assert iip3.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "iip3_1g_dbm = -40\n" in out
    assert "im3_slope = 0\n" in out


# ----------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", iip3.FILES)
def test_a_missing_file_fails(tmp_path, capsys, name):
    write_cubic(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match=name):
        iip3.figures(tmp_path)
    assert iip3.main([str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


def test_a_short_waveform_fails(tmp_path):
    write_cubic(tmp_path)
    time = times(start=60e-9)
    source = two_tones(time, emf(LOW_DBM))
    (tmp_path / iip3.FILES[0]).write_text(text(time, source, source))
    with pytest.raises(BenchError, match="short of"):
        iip3.figures(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda words: [words[0], "nan", words[2]], "nan"),
    (lambda words: words[:2], "unparsed"),
    (lambda words: [words[0], "1.2.3", words[2]], "not a number"),
    (lambda words: [words[0], words[1]] + words[2:] + ["0"], "unparsed"),
])
def test_a_garbled_line_fails(tmp_path, edit, message):
    write_cubic(tmp_path)
    path = tmp_path / iip3.FILES[1]
    lines = path.read_text().splitlines()
    lines[5000] = " ".join(edit(lines[5000].split()))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=message):
        iip3.figures(tmp_path)


def test_a_waveform_left_on_the_solver_steps_fails():
    time = times()
    time[1::2] += STEP / 3
    source = two_tones(time, emf(LOW_DBM))
    with pytest.raises(BenchError, match="not uniform"):
        iip3.level(time, source, source)


def test_other_tones_at_the_source_fail():
    time = times()
    source = emf(LOW_DBM) * (np.sin(2 * np.pi * 0.9e9 * time) + np.sin(2 * np.pi * 1.1e9 * time))
    with pytest.raises(BenchError, match="no two tones"):
        iip3.level(time, source, source)


# ----------------------------------------------------------------------
# The bench on a cubic two-port
# ----------------------------------------------------------------------

# Stand-ins with the ports of both cells, so that the run needs no models
CUBIC = f"""
.subckt lna inp inn outp outn ibn vcn vdd vss
RIP  inp vss 1g
RIN  inn vss 1g
BOUT outp outn v = {A1:g} * v(inp, inn) + ({A3:g}) * v(inp, inn) * v(inp, inn) * v(inp, inn)
ROUT outn vss 1g
RIB  ibn vss 10k
RVC  vcn vss 10k
.ends lna

.subckt cgm_bias ibn vcn vdd vss
RIB  vdd ibn 10k
RVC  vdd vcn 10k
.ends cgm_bias
"""


def test_the_bench_on_a_cubic_gives_the_hand_intercept(tmp_path, capsys):
    """The second calculation of the figure: the deck itself, with 1 Gohm
    of input load that the hand value leaves out (0.000 dB)."""
    result, _ = ngspice.run(tmp_path, "lna iip3 on a cubic", CUBIC, ngspice.body(BENCH),
                            libraries=())
    assert result.returncode == 0, result.stdout + result.stderr
    assert iip3.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_1g_dbm"]) == pytest.approx(hand_iip3(), abs=0.1)
    assert float(printed["gain_1g_db"]) == pytest.approx(hand_gain(), abs=0.05)
    assert float(printed["im3_slope"]) == pytest.approx(3.0, abs=0.05)
