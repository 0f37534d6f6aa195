# ----------------------------------------------------------------------
# test_lna_sp_bench.py   sp bench post script on synthetic and real runs
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from cases import ngspice, sp_bench
from cases.sp_bench import GRID, one_pole, one_zero, resonance, response
from farpaircells.blocks import design
from farpaircells import rf
from farpaircells.benches import lna_sp
from farpaircells.benches.lna_sp import BenchError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lna_sp.sp"
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"))
BOLTZMANN = 1.380649e-23
LOW_PASS = response(one_pole(2.5e9))


def run(folder, monkeypatch, capsys, temp="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    code = lna_sp.main([])
    out, err = capsys.readouterr()
    return code, out, err


def at_point(index, value, other):
    """A term that is value at one grid point and other elsewhere."""
    def term(f):
        elsewhere = other(f) if callable(other) else other
        return np.where(np.isclose(f, GRID[index], rtol=1e-12, atol=0), value, elsewhere)
    return term


def with_mu(dips):
    """S11 = 0 and S12 = 0 at each dip make mu = 1 / |S22| exactly there.
    Elsewhere mu is 0.96 / 0.2916 = 3.29."""
    s11, s22, s12 = 0.2, 0.3, 1e-3
    for index, value in dips.items():
        s11 = at_point(index, 0.0, s11)
        s22 = at_point(index, 1 / value, s22)
        s12 = at_point(index, 0.0, s12)
    return response(3.0, s11=s11, s22=s22, s12=s12)


# ----------------------------------------------------------------------
# Figures of a synthetic run
# ----------------------------------------------------------------------

def test_the_figures_of_a_one_pole_block_by_hand(tmp_path, monkeypatch, capsys):
    """S21 = 3 / (1 + j f / 2.5 GHz) is 3 / sqrt(1.16) = 8.898 dB at 1 GHz.
    S12 = 1e-3 is -60 dB, S22 = 0.3 is -10.458 dB and S11 = 0.2 is
    -13.979 dB everywhere, so the first point of the span (0.3 GHz)
    holds the greatest S11."""
    sp_bench.bench(tmp_path, LOW_PASS)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert len(printed) == 15
    assert float(printed["s21_1g_db"]) == pytest.approx(20 * math.log10(3 / math.sqrt(1.16)),
                                                        abs=1e-4)
    assert float(printed["s12_2g_db"]) == pytest.approx(-60.0)
    assert float(printed["s22_1g_db"]) == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert float(printed["s11_max_db"]) == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert float(printed["s11_max_ghz"]) == 0.3
    assert float(printed["nf_1g_db"]) == pytest.approx(rf.nf_290(sp_bench.NF_DB, 27), abs=1e-4)
    assert float(printed["nfmin_1g_db"]) == pytest.approx(rf.nf_290(sp_bench.NFMIN_DB, 27),
                                                          abs=1e-4)
    one = LOW_PASS(1e9)
    assert float(printed["gmax_1g_db"]) == pytest.approx(10 * np.log10(rf.max_gain(one))[0],
                                                         abs=1e-4)


def test_named_figures_come_from_the_named_runs(tmp_path):
    sp_bench.bench(tmp_path, LOW_PASS)
    (tmp_path / "at_1g.s2p").write_text(sp_bench.touchstone([1e9], response(2.0)(1e9)))
    (tmp_path / "at_2g.s2p").write_text(
        sp_bench.touchstone([2e9], response(2.0, s12=0.01, s11=0.5)(2e9)))
    found = lna_sp.figures(tmp_path, 27)
    assert found["s21_1g_db"] == pytest.approx(20 * math.log10(2.0))
    assert found["s12_2g_db"] == pytest.approx(-40.0)
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.5))
    assert found["s11_max_ghz"] == 2.0


def test_the_noise_figure_is_referred_to_290_k(tmp_path):
    sp_bench.bench(tmp_path, LOW_PASS)
    (tmp_path / "at_1g_noise.txt").write_text(sp_bench.noise(nf_db=3.0103))
    assert lna_sp.figures(tmp_path, 85)["nf_1g_db"] == pytest.approx(3.49, abs=0.005)
    assert lna_sp.figures(tmp_path, -40)["nf_1g_db"] == pytest.approx(2.56, abs=0.005)


# ----------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, passes", [(0.999, False), (1.001, True), (1.0, False)])
def test_one_grid_point_decides_mu(tmp_path, monkeypatch, capsys, value, passes):
    """mu is 3.29 everywhere but at grid point 270 (5.012 GHz). A failing
    design still prints its figures and exits 0."""
    sp_bench.bench(tmp_path, with_mu({270: value}))
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    found = lna_sp.figures(tmp_path, 27)
    assert found["mu_min"] == pytest.approx(value, abs=1e-6)
    assert found["mu_min_ghz"] == pytest.approx(GRID[270] / 1e9, rel=1e-6)
    assert rf.stable([found["mu_min"]]) is passes
    assert f"mu_min = {value:.6g}\n" in out


@pytest.mark.parametrize("low, high, where", [(1.2, 1.1, 300), (1.1, 1.2, 50)])
def test_the_least_mu_in_either_order(tmp_path, low, high, where):
    sp_bench.bench(tmp_path, with_mu({50: low, 300: high}))
    found = lna_sp.figures(tmp_path, 27)
    assert found["mu_min"] == pytest.approx(1.1, abs=1e-6)
    assert found["mu_min_ghz"] == pytest.approx(GRID[where] / 1e9, rel=1e-6)


def test_k_min_of_a_unilateral_point_stays_finite(tmp_path):
    sp_bench.bench(tmp_path, with_mu({270: 2.0}))
    assert math.isfinite(lna_sp.figures(tmp_path, 27)["k_min"])


# ----------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slope, ghz", [(1, 2.0), (-1, 0.3)])
def test_the_greatest_s11_in_the_span_in_either_order(tmp_path, slope, ghz):
    """S11 runs from 0.2 to 0.7 over 0 to 20 GHz or back, so the greatest
    one of the whole sweep lies outside 0.3 to 2 GHz and is left out."""
    def s11(f):
        share = f / 20e9
        return 0.2 + 0.5 * (share if slope > 0 else 1 - share)

    sp_bench.bench(tmp_path, response(one_pole(2.5e9), s11=s11))
    found = lna_sp.figures(tmp_path, 27)
    assert found["s11_max_ghz"] == ghz
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(s11(ghz * 1e9)), abs=1e-5)


# ----------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------

def test_a_flat_low_end_runs_off_the_sweep_start(tmp_path):
    """One pole at 2.5 GHz, peak at 10 MHz: the -3 dB point lies where
    1 + (f/fp)^2 = (1 + (10 MHz/fp)^2) 10^0.3, between grid points 239
    and 240, and is found in the dense sweep to 1e-6."""
    pole = 2.5e9
    edge = pole * math.sqrt((1 + (10e6 / pole) ** 2) * 10 ** 0.3 - 1)
    assert GRID[239] < edge < GRID[240]
    sp_bench.bench(tmp_path, LOW_PASS)
    found = lna_sp.figures(tmp_path, 27)
    assert found["band_lo_ghz"] == 0.01
    assert found["band_hi_ghz"] * 1e9 == pytest.approx(edge, rel=1e-6)
    assert found["bw3db_ghz"] == pytest.approx(found["band_hi_ghz"] - 0.01, rel=1e-12)


def test_a_band_runs_off_20_ghz(tmp_path):
    """One zero at 100 MHz, peak at 20 GHz (x = 200): the low edge lies
    at x^2 / (1 + x^2) = 10^-0.3 40000 / 40001."""
    share = 10 ** -0.3 * 40000 / 40001
    edge = 100e6 * math.sqrt(share / (1 - share))
    sp_bench.bench(tmp_path, response(one_zero(100e6)))
    found = lna_sp.figures(tmp_path, 27)
    assert found["band_hi_ghz"] == 20.0
    assert found["band_lo_ghz"] * 1e9 == pytest.approx(edge, rel=1e-6)


def test_a_band_without_1_ghz_prints_0(tmp_path, monkeypatch, capsys):
    sp_bench.bench(tmp_path, response(resonance(5e9, 5)))
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert "bw3db_ghz = 0\n" in out
    assert "band_lo_ghz = 1\n" in out
    assert "band_hi_ghz = 1\n" in out


def test_without_dense_sweeps_the_edge_is_interpolated_on_the_grid(tmp_path):
    sp_bench.bench(tmp_path, LOW_PASS, edges=False)
    found = lna_sp.figures(tmp_path, 27)
    grid = rf.read_touchstone(tmp_path / "grid.s2p")
    gain = rf.db20(grid.s[:, 1, 0])
    bracket = [239, 240]
    edge = rf.crossing(grid.f[bracket], gain[bracket], found["s21_peak_db"] - 3)
    assert found["band_hi_ghz"] * 1e9 == pytest.approx(edge, rel=1e-12)


def test_a_dense_sweep_short_of_the_bracket_is_left_out(tmp_path):
    sp_bench.bench(tmp_path, LOW_PASS, edges=False)
    interpolated = lna_sp.figures(tmp_path, 27)["band_hi_ghz"]
    half = np.linspace(GRID[239], (GRID[239] + GRID[240]) / 2, 41)
    (tmp_path / "edge_hi.s2p").write_text(sp_bench.touchstone(half, LOW_PASS(half)))
    assert lna_sp.figures(tmp_path, 27)["band_hi_ghz"] == interpolated


def test_dense_sweep_ends_rounded_as_the_deck_rounds_them_are_used(tmp_path):
    """The deck hands the bracket to sp with 6 significant digits, so the
    dense sweep starts at 2.45471 GHz, 4.4e-7 above grid point 239
    (2.454709 GHz), and must still count as spanning the bracket."""
    sp_bench.bench(tmp_path, LOW_PASS)
    dense = rf.read_touchstone(tmp_path / "edge_hi.s2p")
    assert dense.f[0] == 2.45471e9 > GRID[239]
    assert dense.f[-1] == 2.51189e9
    grid_only = tmp_path / "grid_only"
    grid_only.mkdir()
    sp_bench.bench(grid_only, LOW_PASS, edges=False)
    assert lna_sp.figures(tmp_path, 27)["band_hi_ghz"] != lna_sp.figures(grid_only, 27)["band_hi_ghz"]


def test_the_band_is_the_lobe_that_holds_1_ghz(tmp_path):
    """A second lobe as high as the first, at 8 GHz or at 125 MHz, lies
    past a notch, so the band ends on both sides of the 1 GHz lobe. The
    two cases mirror about 1 GHz."""
    found = {}
    for second in (8e9, 125e6):
        folder = tmp_path / f"{second:g}"
        folder.mkdir()
        main, other = resonance(1e9, 2), resonance(second, 10)
        sp_bench.bench(folder, response(lambda f: main(f) + other(f)))
        found[second] = lna_sp.figures(folder, 27)
        assert 0.7 < found[second]["band_lo_ghz"] < 0.8
        assert 1.25 < found[second]["band_hi_ghz"] < 1.3

    high, low = found[8e9], found[125e6]
    assert high["band_lo_ghz"] * low["band_hi_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert high["band_hi_ghz"] * low["band_lo_ghz"] == pytest.approx(1.0, rel=1e-4)


# ----------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------

def edit(name, change):
    def apply(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")
    return apply


def words(index, change):
    """Change the words of one data line, counted from 0."""
    def change_row(lines):
        row = 4 + index
        lines[row] = " ".join(change(lines[row].split()))
        return lines
    return change_row


def remove(name):
    return lambda folder: (folder / name).unlink()


def write(name, text):
    return lambda folder: (folder / name).write_text(text)


def swapped(lines):
    lines[10], lines[11] = lines[11], lines[10]
    return lines


@pytest.mark.parametrize("damage, message", [
    (remove("grid.s2p"), "grid.s2p is missing"),
    (remove("at_2g.s2p"), "at_2g.s2p is missing"),
    (edit("grid.s2p", lambda lines: lines[:204]), "200 frequencies, fewer than 332"),
    (edit("grid.s2p", lambda lines: lines[:4] + lines[5:] + [lines[-1].replace("2.04", "2.09")]),
     "spans 1.02329e\\+07"),
    (edit("grid.s2p", words(7, lambda row: row[:3] + ["nan"] + row[4:])), "nan"),
    (edit("grid.s2p", words(7, lambda row: row[:3] + ["1.2.3e-01"] + row[4:])), "not a number"),
    (edit("grid.s2p", words(7, lambda row: row[:8])), "8 numbers, not 9"),
    (edit("grid.s2p", lambda lines: [line for line in lines if not line.startswith("#")]),
     "before the option line"),
    (edit("grid.s2p", swapped), "do not rise"),
    (edit("at_2g.s2p", words(0, lambda row: ["2.100000e+09"] + row[1:])), "exactly 2e\\+09 Hz"),
    (edit("at_2g.s2p", lambda lines: lines + [lines[-1].replace("2.000000e+09", "2.100000e+09")]),
     "exactly 2e\\+09 Hz"),
    (edit("at_1g.s2p", lambda lines: [line.replace("R 100", "R 50") for line in lines]),
     "referred to 50 ohm"),
    (edit("edge_hi.s2p", words(3, lambda row: row[:3] + ["abc"] + row[4:])), "not a number"),
    (remove("at_1g_noise.txt"), "at_1g_noise.txt is missing"),
    (write("at_1g_noise.txt", sp_bench.noise().rsplit(None, 1)[0] + "\n"), "unparsed line"),
    (write("at_1g_noise.txt", sp_bench.noise().replace("4.9150918276e+00", "abc")), "not a number"),
    (write("at_1g_noise.txt", sp_bench.noise().replace("4.9150918276e+00", "nan")), "nan"),
    (write("at_1g_noise.txt", sp_bench.noise().replace("1.0000000000e+09", "2.0000000000e+09", 1)),
     "disagree"),
    (write("at_1g_noise.txt", sp_bench.noise(f=2e9)), "exactly 1 GHz"),
    (write("at_1g_noise.txt", "\n"), "no point"),
])
def test_broken_input_exits_1(tmp_path, monkeypatch, capsys, damage, message):
    sp_bench.bench(tmp_path, LOW_PASS)
    damage(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("lna_sp: ")
    assert len(err.splitlines()) == 1
    with pytest.raises(BenchError, match=message):
        lna_sp.figures(tmp_path, 27)


@pytest.mark.parametrize("temp, message", [(None, "SIGNOFF_TEMP is not set"),
                                           ("hot", "not a number"), ("nan", "nan")])
def test_a_missing_or_garbled_temperature_exits_1(tmp_path, monkeypatch, capsys, temp, message):
    sp_bench.bench(tmp_path, LOW_PASS)
    code, out, err = run(tmp_path, monkeypatch, capsys, temp=temp)
    assert code == 1
    assert out == ""
    assert message in err


# ----------------------------------------------------------------------
# Noise figure of a series resistor
# ----------------------------------------------------------------------

RESISTOR = """
VP1   in 0 dc 0 ac 1 portnum 1 z0 100
RS    in out 100
VP2   out 0 dc 0 ac 0 portnum 2 z0 100

.control
set num_threads=1
let Rbase = 100
sp lin 1 1g 1g 1
wrdata nf.txt NF NFmin Rn SOpt
.endc
.end
"""


def test_a_series_resistor_at_85_c_reads_3_49_db(tmp_path):
    """F = 1 + 100/100 at the circuit temperature, so ngspice prints
    3.01 dB, and 1 + 358.15/290 = 3.49 dB at 290 K."""
    result, _ = ngspice.run(tmp_path, "series resistor between 100 ohm ports", "", RESISTOR,
                            libraries=(), temp=85)
    assert result.returncode == 0, result.stdout + result.stderr
    [(f, nf_db, _, _, _)] = lna_sp.noise(tmp_path / "nf.txt", "nf.txt")
    assert f == 1e9
    assert nf_db == pytest.approx(3.01, abs=0.005)
    assert rf.nf_290(nf_db, 85) == pytest.approx(3.49, abs=0.01)


# ----------------------------------------------------------------------
# The bench at tt
# ----------------------------------------------------------------------

def cells():
    """The plain form's netlists, whose figures the tests below hold."""
    suffix = "" if design.load()["form"] == "plain" else "_plain"
    return "".join((ROOT / "cells" / f"{name}{suffix}.spice").read_text()
                   for name in ("lna", "cgm_bias"))


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp_tt")
    result, _ = ngspice.run(folder, "lna sp bench", cells(), ngspice.body(BENCH), LIBRARIES)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_the_bench_at_tt(bench_tt, monkeypatch, capsys):
    code, out, err = run(bench_tt, monkeypatch, capsys)
    assert code == 0, err
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in out.splitlines())}
    assert len(printed) == 15
    assert all(math.isfinite(value) for value in printed.values())
    assert printed["s21_1g_db"] == pytest.approx(10.73, abs=0.05)
    assert printed["bw3db_ghz"] == pytest.approx(4.18, abs=0.05)
    assert printed["mu_min"] > 1
    for name in ("edge_lo.s2p", "edge_hi.s2p"):
        assert (bench_tt / name).is_file()


NOISE = """
VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna
RSRC  inp src 100
VSRC  src inn dc 0 ac 1
RLOAD outp outn 100 noisy=0

.control
set num_threads=1
noise v(outp,outn) VSRC lin 1 1g 1g
setplot noise1
print inoise_spectrum
.endc
.end
"""


def test_the_sp_noise_figure_agrees_with_a_noise_run(bench_tt, tmp_path):
    """F = inoise^2 / (4 k T 100) with T = 300.15 K, referred to 290 K
    as the post script does.

    The load is noiseless because the noise figure of a two-port leaves
    out the noise of its termination. With a noisy 100 ohm load the
    .noise figure reads about 0.24 dB higher.
    """
    sp = lna_sp.figures(bench_tt, 27)["nf_1g_db"]
    result, figures = ngspice.run(tmp_path, "lna noise at 1 GHz", cells(), NOISE, LIBRARIES)
    assert result.returncode == 0, result.stdout + result.stderr
    spectrum = figures["inoise_spectrum"]
    factor = spectrum ** 2 / (4 * BOLTZMANN * (27 + rf.KELVIN) * 100)
    assert rf.nf_290(10 * math.log10(factor), 27) == pytest.approx(sp, abs=0.1)
