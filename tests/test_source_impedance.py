# ----------------------------------------------------------------------
# test_source_impedance.py   Circles, gain point and the block at tt
# ----------------------------------------------------------------------

import math
import shutil
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

from farpaircells import rf
from farpaircells.blocks import design
from farpaircells.study import source_impedance as si
from farpaircells.study import spice, stages
from farpaircells.study.stages import StageError

BOLTZMANN = 1.380649e-23
FREQUENCIES = (0.9e9, 0.95e9, 1e9, 1.05e9, 1.1e9)

# K > 1 and |Delta| < 1
STABLE = np.array([[0.5j, 0.1], [2.0, 0.5]])
# K < 1
POTENTIAL = np.array([[0.5j, 0.3], [2.0, 0.5]])


def on_circle(circle, count=12):
    return circle.centre + circle.radius * np.exp(2j * np.pi * np.arange(count) / count)


def noisy(s, nfmin_db, gamma_opt, rn):
    """A one-frequency Network of s with noise, at 100 ohm."""
    port = rf.TwoPort([1e9], [s], 100.0)
    network = stages.network(port)
    network.set_noise_a(noise_freq=network.frequency, nfmin_db=nfmin_db,
                        gamma_opt=gamma_opt, rn=rn)
    return network


# ----------------------------------------------------------------------
# Circles against a hand calculation
# ----------------------------------------------------------------------

def test_a_noise_circle_by_hand():
    """Fmin 1.25, F 1.5, Gopt 0.3 + j0.4, Rn 25 ohm at Z0 100 ohm.

    4 Rn / Z0 = 1, |1 + Gopt|^2 = 1.3^2 + 0.4^2 = 1.85
    N = (1.5 - 1.25) 1.85 / 1 = 0.4625, N + 1 = 1.4625
    centre = (0.3 + j0.4) / 1.4625 = 0.205128 + j0.273504
    radius = sqrt(0.4625 (1.4625 - 0.25)) / 1.4625
           = sqrt(0.560781) / 1.4625 = 0.748853 / 1.4625 = 0.512036
    """
    fmin_db, f_db = 10 * math.log10(1.25), 10 * math.log10(1.5)
    circle = si.noise_circle(f_db, fmin_db, 0.3 + 0.4j, 25.0, 100.0)
    assert circle.centre.real == pytest.approx(0.205128, abs=2e-6)
    assert circle.centre.imag == pytest.approx(0.273504, abs=2e-6)
    assert circle.radius == pytest.approx(0.512036, abs=2e-6)

    network = noisy(STABLE, fmin_db, 0.3 + 0.4j, 25.0)
    for gamma in on_circle(circle):
        assert np.real(network.nf(si.impedance(gamma))[0]) == pytest.approx(1.5, abs=1e-9)
    assert np.real(network.nf(si.impedance(circle.centre))[0]) < 1.5


def test_an_available_gain_circle_by_hand():
    """STABLE at GA = 4 (6.0206 dB), so ga = GA / |S21|^2 = 1.

    Delta = 0.5j 0.5 - 0.1 2 = -0.2 + j0.25, |Delta|^2 = 0.1025
    K = (1 - 0.25 - 0.25 + 0.1025) / (2 0.2) = 1.50625
    C1 = S11 - Delta S22* = 0.5j + 0.1 - 0.125j = 0.1 + j0.375
    1 + ga (|S11|^2 - |Delta|^2) = 1 + 0.25 - 0.1025 = 1.1475
    centre = ga C1* / 1.1475 = 0.087146 - j0.326797
    radius = sqrt(1 - 2 K 0.2 + 0.2^2) / 1.1475
           = sqrt(0.4375) / 1.1475 = 0.661438 / 1.1475 = 0.576416
    """
    circle = si.gain_circle(STABLE, 10 * math.log10(4))
    assert circle.centre.real == pytest.approx(0.087146, abs=2e-6)
    assert circle.centre.imag == pytest.approx(-0.326797, abs=2e-6)
    assert circle.radius == pytest.approx(0.576416, abs=2e-6)

    for gamma in on_circle(circle):
        assert si.available_gain(STABLE, gamma) == pytest.approx(4.0, rel=1e-9)
    assert si.available_gain(STABLE, circle.centre) > 4.0


def test_no_gain_circle_above_the_maximum_available_gain():
    top = 10 * math.log10(rf.max_gain(STABLE))
    assert si.gain_circle(STABLE, top - 0.01) is not None
    assert si.gain_circle(STABLE, top + 0.01) is None


def test_a_noise_circle_under_nfmin_fails():
    with pytest.raises(StageError, match="under NFmin"):
        si.noise_circle(1.0, 1.2, 0.5, 50.0)


# ----------------------------------------------------------------------
# Gain point
# ----------------------------------------------------------------------

def test_k_over_1_gives_gamma_ms_by_hand():
    """B1 = 1 + 0.25 - 0.25 - 0.1025 = 0.8975, |C1|^2 = 0.150625,
    sqrt(B1^2 - 4 |C1|^2) = sqrt(0.203006) = 0.450562
    Gamma_MS = (0.8975 - 0.450562) / (2 (0.1 + j0.375))
             = 0.446938 (0.2 - j0.75) / 0.6025 = 0.148361 - j0.556354
    MAG = |S21/S12| (K - sqrt(K^2 - 1)) = 20 (1.50625 - 1.126405) = 7.59689
    """
    gamma, kind, level_db = si.gain_point(STABLE)
    assert kind == si.MATCHED
    assert gamma.real == pytest.approx(0.148361, abs=2e-6)
    assert gamma.imag == pytest.approx(-0.556354, abs=2e-6)
    assert level_db == pytest.approx(10 * math.log10(7.59689), abs=1e-5)
    output = si.gamma_out(STABLE, gamma)
    assert si.gamma_in(STABLE, np.conj(output)) == pytest.approx(np.conj(gamma), abs=1e-12)


def test_k_under_1_gives_the_highest_usable_circle():
    """POTENTIAL has K = (1 - 0.5 + 0.4225) / 1.2 = 0.76875, so the gain
    point is the centre of a circle; one step higher has no usable
    centre, and the centre gives more than the circle's level."""
    assert rf.rollett(POTENTIAL) == pytest.approx(0.76875)
    gamma, kind, level_db = si.gain_point(POTENTIAL)
    assert kind == si.CIRCLE
    circle = si.gain_circle(POTENTIAL, level_db)
    assert gamma == circle.centre
    assert si.usable(POTENTIAL, circle)
    assert not si.usable(POTENTIAL, si.gain_circle(POTENTIAL, level_db + si.SCAN_STEP))
    top = 10 * math.log10(2.0 / 0.3)
    assert round((top - level_db) / si.SCAN_STEP, 9) % 1 == 0
    assert si.available_gain_db(POTENTIAL, gamma) > level_db
    assert abs(si.gamma_out(POTENTIAL, gamma)) < 1
    for point in on_circle(circle):
        if abs(point) < 1:
            assert si.available_gain(POTENTIAL, point) == pytest.approx(
                10 ** (level_db / 10), rel=1e-9)


def test_k_over_1_with_delta_over_1_takes_the_circle_branch():
    """S11 = S22 = 0 and S12 S21 = 2 give K = (1 + 4) / 4 = 1.25 and
    |Delta| = 2. C1 = 0 puts every centre at 0, and 1 + ga D = 1 - 4 ga
    stays positive for ga < 1/4, that is GA < 1, so the highest level
    of the scan under 0 dB is 10 log10(2) - 3.1 = -0.0897 dB."""
    s = np.array([[0.0, 1.0], [2.0, 0.0]])
    assert rf.rollett(s) == pytest.approx(1.25)
    gamma, kind, level_db = si.gain_point(s)
    assert (gamma, kind) == (0j, si.CIRCLE)
    assert level_db == pytest.approx(-0.0897, abs=1e-4)


def test_no_usable_centre_fails():
    """|S22| = 1.5 and a small S12 keep |Gamma_out| over 1 everywhere."""
    s = np.array([[0.5, 0.01], [2.0, 1.5]])
    assert rf.rollett(s) < 1
    with pytest.raises(StageError, match="usable centre"):
        si.gain_point(s)


Fake = namedtuple("Fake", "level_db centre radius")


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_the_highest_circle_in_either_order(order):
    found = [Fake(level, 0j, 0.1) for level in order]
    assert si.highest(found, lambda circle: True).level_db == 5.0
    assert si.highest(found, lambda circle: circle.level_db < 4).level_db == 3.0
    assert si.highest(found, lambda circle: False) is None


def test_a_tie_goes_to_the_first_circle():
    first, second = Fake(2.0, 0.1j, 0.1), Fake(2.0, 0.2j, 0.1)
    assert si.highest([None, first, second], lambda circle: True) is first


def midpoint_result(corner, nf_db, ga_db):
    point = si.Point(0j, nf_db, ga_db)
    return si.Result(corner=corner, temp_c=27, k=2.0, delta=0.5, nfmin_db=1.0, rn=50.0,
                     gamma_opt=0j, kind=si.MATCHED, level_db=20.0,
                     points={name: point for name in si.NAMES}, s=STABLE, network=None,
                     index=0)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_worst_midpoint_corner_in_either_order(order):
    figures = {"tt": (1.4, 23.0), "ss_hot": (1.7, 22.0)}
    results = {corner: midpoint_result(corner, *figures[corner]) for corner in order}
    assert si.worst_midpoint(results) == (("ss_hot", 1.7), ("ss_hot", 22.0))
    figures["tt"] = (1.4, None)
    results = {corner: midpoint_result(corner, *figures[corner]) for corner in order}
    assert si.worst_midpoint(results)[1] == ("tt", None)


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def ngspice_nf(fmin, rn, gamma_opt, z0=100.0):
    """NF at the port's z0 as ngspice works it out: Fmin + Rn/Y0 |Y0 - Yopt|^2."""
    y0 = 1 / z0
    y_opt = y0 * (1 - gamma_opt) / (1 + gamma_opt)
    return fmin + rn / y0 * abs(y0 - y_opt) ** 2


def write_run(folder, s=STABLE, fmin=1.4, rn=80.0, gamma_opt=0.4 + 0.3j,
              frequencies=FREQUENCIES, noise_frequencies=FREQUENCIES):
    """sweep.s2p and noise.txt as wrs2p and wrdata write them, the noise
    at the circuit temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["!2-port S-parameter file", "# Hz S RI R 100"]
    for f in frequencies:
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{f:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}"
                                             for v in np.asarray(values, dtype=complex)))
    (folder / "sweep.s2p").write_text("\n".join(lines) + "\n")
    nf_db = 10 * math.log10(ngspice_nf(fmin, rn, gamma_opt))
    rows = [f"{f:.8e} {nf_db:.8e} 0 {f:.8e} {10 * math.log10(fmin):.8e} 0 "
            f"{f:.8e} {rn:.8e} 0 {f:.8e} {gamma_opt.real:.8e} {gamma_opt.imag:.8e}"
            for f in noise_frequencies]
    (folder / "noise.txt").write_text("\n".join(rows) + "\n")
    return nf_db


def test_the_noise_conventions_at_85_c(tmp_path):
    """ngspice's NF at 100 ohm, referred to 290 K, must come back from
    scikit-rf's nf once Rn is scaled with the temperature; SOpt is the
    network's g_opt."""
    nf_db = write_run(tmp_path / "run")
    result = si.corner_figures(tmp_path / "run", "ss_hot")
    assert result.temp_c == 85
    assert result.rn == pytest.approx(80.0 * (85 + rf.KELVIN) / rf.T0, rel=1e-8)
    assert result.gamma_opt == pytest.approx(0.4 + 0.3j, abs=1e-8)
    assert result.nfmin_db == pytest.approx(rf.nf_290(10 * math.log10(1.4), 85), abs=1e-7)
    assert result.points["reference"].nf_db == pytest.approx(rf.nf_290(nf_db, 85), abs=1e-6)
    assert result.points["optimum"].nf_db == pytest.approx(result.nfmin_db, abs=1e-7)
    assert result.kind == si.MATCHED
    assert result.points["midpoint"].gamma == pytest.approx(
        (result.gamma_opt + result.points["gain"].gamma) / 2)
    assert result.points["reference"].ga_db == pytest.approx(
        10 * math.log10(4 / (1 - 0.25)), abs=1e-9)


@pytest.mark.parametrize("name, text, message", [
    ("noise.txt", None, "noise.txt is missing"),
    ("noise.txt", "1e9 1 0 1e9 2 0 1e9 3 0\n", "unparsed"),
    ("noise.txt", "1e9 1 0 1e9 2 0 1e9 3 0 1e9 x 0\n", "not a number"),
    ("noise.txt", "", "holds no point"),
    ("sweep.s2p", None, "sweep.s2p is missing"),
    ("sweep.s2p", "# Hz S RI R 100\n1e9 1 2 3 4 5 6 7\n", "8 numbers, not 9"),
    ("sweep.s2p", "# Hz S RI R 50\n" + "1e9 0 0 0 0 0 0 0 0\n", "fewer than 5"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, name, text, message):
    write_run(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(StageError, match=message):
        si.corner_figures(tmp_path, "tt")


@pytest.mark.parametrize("changes, message", [
    ({"rn": -5.0}, "Rn of -5 ohm"),
    ({"gamma_opt": 1.2 + 0j}, r"\|SOpt\| of 1.2"),
    ({"noise_frequencies": (0.9e9, 0.95e9, 1e9, 1.05e9, 1.2e9)}, "different frequencies"),
    ({"frequencies": (0.8e9, 0.9e9, 1.1e9, 1.2e9, 1.3e9),
      "noise_frequencies": (0.8e9, 0.9e9, 1.1e9, 1.2e9, 1.3e9)}, "0 points at 1e"),
])
def test_implausible_noise_data_fails(tmp_path, changes, message):
    write_run(tmp_path, **changes)
    with pytest.raises(StageError, match=message):
        si.corner_figures(tmp_path, "tt")


def test_nf_under_nfmin_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "noise.txt").read_text().splitlines()
    words = text[0].split()
    words[1] = "0.5"
    (tmp_path / "noise.txt").write_text("\n".join([" ".join(words)] + text[1:]) + "\n")
    with pytest.raises(StageError, match="under NFmin"):
        si.corner_figures(tmp_path, "tt")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_a_crashed_run_fails(tmp_path, monkeypatch, capsys):
    from cases import ngspice
    ngspice.fake(tmp_path, monkeypatch, "echo 'fatal error'\nexit 1\n")
    with pytest.raises(StageError, match="exited with 1"):
        si.study(None, 1, ["tt"], tmp_path / "runs")
    monkeypatch.setattr(si, "RUNS", tmp_path / "runs")
    assert si.main(["--corners", "tt", "--jobs", "1"]) == 1
    assert "source_impedance: ngspice at tt" in capsys.readouterr().err


def test_a_run_that_writes_nothing_fails(tmp_path, monkeypatch):
    from cases import ngspice
    ngspice.fake(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(StageError, match="wrote no sweep.s2p"):
        si.study(None, 1, ["tt"], tmp_path / "runs")


def test_the_design_file_is_passed_through(tmp_path, monkeypatch):
    """A design with other Cn puts them into the run's netlist."""
    from cases import ngspice
    text = design.DESIGN.read_text()
    assert "cn1    = 21.18" in text
    changed = tmp_path / "design.toml"
    changed.write_text(text.replace("cn1    = 21.18", "cn1    = 11.5"))
    ngspice.fake(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.setattr(si, "RUNS", tmp_path / "runs")
    assert si.main(["--form", "plain", "--corners", "tt", "--jobs", "1",
                    "--design", str(changed)]) == 1
    netlist = (tmp_path / "runs" / "plain" / "tt" / "lna.spice").read_text()
    assert "CN1P o1p inn 11.5000f" in netlist


def test_an_unknown_corner_fails():
    with pytest.raises(StageError, match="no corner tt_hot"):
        si.study(None, 1, ["tt_hot"])


# ----------------------------------------------------------------------
# The block at tt
# ----------------------------------------------------------------------

NOISE = [
    "VSRC  y inn dc 0 ac 1",
    "RLOAD outp outn 100 noisy=0",
    ".control",
    "set num_threads=1",
    "noise v(outp,outn) VSRC lin 1 1g 1g",
    "setplot noise1",
    "print inoise_spectrum > inoise.txt",
    ".endc",
    ".end",
]


@pytest.fixture(scope="module")
def block_tt(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    runs = tmp_path_factory.mktemp("source_impedance")
    return runs, si.study(None, 1, ["tt"], runs)["tt"]


def test_the_block_at_tt_against_its_own_files(block_tt):
    """NF at 100 ohm and NFmin from scikit-rf against ngspice's, both at
    290 K; SOpt is g_opt; GA at Gamma_MS is scikit-rf's max_gain."""
    runs, result = block_tt
    folder = runs / design.load()["form"] / "tt"
    rows = si.noise_table(folder / "noise.txt")
    [(_, nf_db, nfmin_db, _, sopt)] = [row for row in rows if math.isclose(row[0], 1e9)]
    assert result.points["reference"].nf_db == pytest.approx(rf.nf_290(nf_db, 27), abs=1e-5)
    assert result.nfmin_db == pytest.approx(rf.nf_290(nfmin_db, 27), abs=1e-6)
    assert result.gamma_opt == pytest.approx(sopt, abs=1e-7)
    assert result.kind == si.MATCHED
    gain = result.points["gain"].ga_db
    assert gain == pytest.approx(10 * math.log10(result.network.max_gain[result.index]),
                                 abs=1e-6)
    assert result.points["optimum"].nf_db < result.points["midpoint"].nf_db \
        < result.points["gain"].nf_db
    assert result.points["optimum"].ga_db < result.points["midpoint"].ga_db < gain


@pytest.mark.parametrize("name", ["gain", "midpoint"])
def test_nf_against_a_noise_run_from_the_source(block_tt, tmp_path, name):
    """A source of the point's impedance, its resistance and a noiseless
    inductor or capacitor, gives F = inoise^2 / (4 k T Rs) at the circuit
    temperature, which must be scikit-rf's NF once referred to 290 K."""
    runs, result = block_tt
    folder = runs / design.load()["form"] / "tt"
    impedance = si.impedance(result.points[name].gamma)
    omega = 2 * math.pi * 1e9
    if impedance.imag >= 0:
        reactance = f"LSRC  x y {impedance.imag / omega:.6e}"
    else:
        reactance = f"CSRC  x y {1 / (omega * -impedance.imag):.6e}"
    lines = stages.header("tt", [folder / "lna.spice", folder / "cgm_bias.spice"],
                          f"lna noise from the {name} source")
    lines += ["VDD   vdd 0 {vdd}",
              "XBIAS ibn vcn vdd 0 cgm_bias",
              "XLNA  inp inn outp outn ibn vcn vdd 0 lna",
              f"RSRC  inp x {impedance.real:.6e}",
              reactance, *NOISE]
    spice.run("\n".join(lines) + "\n", tmp_path, name, StageError, ["inoise.txt"])
    noise = stages.values(tmp_path / "inoise.txt", ["inoise_spectrum"])["inoise_spectrum"]
    factor = noise ** 2 / (4 * BOLTZMANN * (27 + rf.KELVIN) * impedance.real)
    assert rf.nf_290(10 * math.log10(factor), 27) == pytest.approx(
        result.points[name].nf_db, abs=2e-3)
