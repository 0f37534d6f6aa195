# ----------------------------------------------------------------------
# test_neutralization.py   Stage two-ports and the Cn sweep
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from farpaircells import rf
from farpaircells.blocks import design, lna
from farpaircells.kit import RuleError
from farpaircells.study import neutralization, stages
from farpaircells.study.neutralization import Figures
from farpaircells.study.stages import StageError

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def figures(mu=2.0, gain=10.0):
    return Figures(mu_min=mu, mu_ghz=1.0, k_min=mu, k_ghz=1.0, gmax_db=gain,
                   gmax_formula_db=gain, nfmin_db=1.0, s12_db=-40.0, cgd_y12=1e-14)


def table(corners, mu, gain):
    """Figures of every grid ratio at each corner; mu(corner, ratio) and
    gain(corner, ratio) give the values."""
    return {corner: {ratio: figures(mu(corner, ratio), gain(corner, ratio))
                     for ratio in neutralization.grid()} for corner in corners}


# ----------------------------------------------------------------------
# Grid and choice
# ----------------------------------------------------------------------

def test_the_grid_holds_each_step_at_20_percent_and_doubled():
    points = neutralization.grid()
    assert list(points) == sorted(set(points))
    for ratio in neutralization.RATIOS:
        for factor in (1.0, 1.2, 2.0):
            assert round(ratio * factor, 6) in points
    assert points[0] == 0 and points[-1] == 4.0


@pytest.mark.parametrize("mu_at_high, chosen", [(1.0, 0.75), (1.0001, 0.8)])
def test_mu_at_20_percent_just_at_and_just_over_1(mu_at_high, chosen):
    """Gmax rises to 0.8, whose +20 % point 0.96 holds mu_at_high; 0.8
    is chosen only when that lies strictly over 1, else 0.75."""
    def mu(corner, ratio):
        if ratio == 0.96:
            return mu_at_high
        return 2.0 if ratio <= 0.9 else 0.5

    def gain(corner, ratio):
        return 10 + ratio if ratio in (0.75, 0.8) else 0.0
    ratio, _ = neutralization.choose(table(["tt", "ss_hot"], mu, gain))
    assert ratio == chosen


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_worst_corner_sets_the_gain_in_either_order(order):
    """At 0.5 tt has the larger gain and ss_hot the smaller; at 0.6 both
    lie between, so 0.6 wins on the worst corner whichever comes first."""
    def gain(corner, ratio):
        if ratio == 0.5:
            return 15.0 if corner == "tt" else 9.0
        if ratio == 0.6:
            return 10.0
        return 0.0
    ratio, worst = neutralization.choose(table(order, lambda corner, ratio: 2.0, gain))
    assert (ratio, worst) == (0.6, 10.0)


def test_a_tie_goes_to_the_smaller_ratio():
    ratio, _ = neutralization.choose(table(["tt"], lambda corner, ratio: 2.0,
                                           lambda corner, ratio: 5.0))
    assert ratio == 0.0


def test_one_corner_under_1_rules_a_ratio_out():
    def mu(corner, ratio):
        return 0.9 if corner == "ss_cold" and ratio == 0.6 else 2.0

    def gain(corner, ratio):
        return 12.0 if ratio == 0.5 else 11.0 if ratio == 0.45 else 0.0
    assert neutralization.choose(table(["tt", "ss_cold"], mu, gain))[0] == 0.45


def test_no_ratio_holds():
    assert neutralization.choose(table(["tt"], lambda corner, ratio: 0.5,
                                       lambda corner, ratio: 1.0)) is None


@pytest.mark.parametrize("order", [("tt", "sf", "ff_cold"), ("ff_cold", "sf", "tt")])
def test_doubled_names_the_corners_at_or_under_1_worst_first(order):
    values = {"tt": 1.0, "sf": 0.2, "ff_cold": 1.01}
    found = table(order, lambda corner, ratio: values[corner] if ratio == 1.6 else 2.0,
                  lambda corner, ratio: 1.0)
    assert neutralization.doubled(found, 0.8) == ["sf", "tt"]


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_y12_of_a_series_capacitor_by_hand():
    """A capacitor C between the ports has Y12 = -j w C."""
    omega = 2 * math.pi * 1e9
    y = 1j * omega * 30e-15 * np.array([[1, -1], [-1, 1]]) + np.eye(2) / 1e3
    unit = np.eye(2)
    s = (unit - stages.Z0 * y) @ np.linalg.inv(unit + stages.Z0 * y)
    assert neutralization.y12(s).imag == pytest.approx(-omega * 30e-15, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("cgd_fingers = 1e-14\n", "no ids_fingers"),
    ("cgd_fingers = 1e-14\ncgd_fingers = 1e-14\n", "printed twice"),
    ("cgd_fingers = abc\n", "not a number"),
    ("cgd_fingers = nan\n", "is nan"),
    ("gm = 1e-3\n", "unparsed"),
])
def test_broken_operating_points_fail(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(StageError, match=message):
        stages.values(path, ["cgd_fingers", "ids_fingers"])


def test_a_missing_operating_point_fails(tmp_path):
    with pytest.raises(StageError, match="missing"):
        stages.values(tmp_path / "op.txt", ["vgs"])


def test_a_two_port_at_50_ohm_fails(tmp_path):
    path = tmp_path / "x.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0 0 0 0 0 0 0 0\n")
    with pytest.raises(StageError, match="50 ohm"):
        stages.two_port(path, 1)


@pytest.mark.parametrize("line, message", [
    ("1e9 1 2 1e9 3 4 1e9 5 6", "unparsed"),
    ("1e9 1 2 1e9 3 4 1e9 5 6 2e9 7 8", "disagree"),
    ("1e9 1 2 1e9 3 4 1e9 5 6 1e9 x 8", "not a number"),
])
def test_broken_noise_rows_fail(tmp_path, line, message):
    path = tmp_path / "n.txt"
    path.write_text(line + "\n")
    with pytest.raises(StageError, match=message):
        stages.noise_rows(path)


def test_a_sweep_without_1_ghz_fails():
    with pytest.raises(StageError, match="0 points"):
        stages.index_of(np.array([0.9e9, 1.1e9]), 1e9)


def test_a_sweep_short_of_20_ghz_fails():
    f = 10e6 * 10 ** (np.arange(120) / 50)
    port = rf.TwoPort(f, np.zeros((f.size, 2, 2)), 100)
    with pytest.raises(StageError, match="spans"):
        stages.band_figures(port)


@pytest.mark.parametrize("order", [(0.8, 0.4), (0.4, 0.8)])
def test_the_least_mu_and_k_in_either_order(order):
    """Two points with S11 = S12 = 0 give mu = 1 / |S22| and K
    infinite, elsewhere mu = 1 / 0.2; the lower one is found whichever
    frequency holds it."""
    f = 10e6 * 10 ** (np.arange(167) / 50)
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 1, 1] = 0.2
    s[:, 1, 0] = 2.0
    s[:, 0, 1] = 1e-3
    for index, value in zip((60, 120), order):
        s[index, 1, 1] = 1 / value
        s[index, 0, 1] = 0
    mu_min, mu_at, _, _ = stages.band_figures(rf.TwoPort(f, s, 100))
    assert mu_min == pytest.approx(0.4)
    assert mu_at == (f[60] if order[0] == 0.4 else f[120])


# ----------------------------------------------------------------------
# Study netlists
# ----------------------------------------------------------------------

def test_the_study_netlist_holds_cn_at_its_scale(tmp_path):
    block, bias = lna.write_study(tmp_path / "study", cn=(20.0, 30.0), scale=1.2)
    text = block.read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("CN")]
    assert lines == [["CN1P", "o1p", "inn", "24.0000f"], ["CN1N", "o1n", "inp", "24.0000f"],
                     ["CN2P", "outp", "g2n", "36.0000f"], ["CN2N", "outn", "g2p", "36.0000f"]]
    assert "Never a signed-off view" in text
    assert bias.read_text() == (ROOT / "cells" / "cgm_bias.spice").read_text()


def test_the_study_netlist_takes_cn_from_design_toml(tmp_path):
    block, _ = lna.write_study(tmp_path / "study")
    cn1, cn2 = lna.neutralization(design.load(), design.load()["form"])
    assert f"CN1P o1p inn {cn1:.4f}f" in block.read_text()
    assert f"CN2N outn g2p {cn2:.4f}f" in block.read_text()


def test_the_pairs_are_written_finger_by_finger(tmp_path):
    block, _ = lna.write_study(tmp_path / "study", cn=(0, 0))
    text = block.read_text()
    sizes = design.load()["plain"]["stage1"]
    finger = sizes["w"] / sizes["nf"]
    rows = [line for line in text.splitlines() if line.startswith("XMP")]
    first = rows[:sizes["nf"]]
    assert all(f"w={finger:g}u" in line and "ng=1 pre_layout=0" in line for line in first)
    schematic, _ = lna.write_study(tmp_path / "plain", cn=(0, 0), fingers=False)
    assert "_fingers" not in schematic.read_text()


@pytest.mark.parametrize("folder", ["cells/study", "src/study", "."])
def test_a_study_netlist_outside_build_in_the_repository_is_refused(folder):
    with pytest.raises(RuleError, match="build/"):
        lna.write_study(ROOT / folder, cn=(1, 1))


def test_negative_cn_is_refused(tmp_path):
    with pytest.raises(RuleError, match="not a capacitance"):
        lna.write_study(tmp_path / "study", cn=(-1, 1))


def test_a_design_without_neutralization_fails():
    with pytest.raises(RuleError, match="no neutralization"):
        lna.neutralization({"plain": {}}, "plain")


def test_there_are_two_stages():
    with pytest.raises(RuleError, match="no stage 3"):
        lna.stage_subcircuit(design.load(), "plain", 3)


def test_the_cli_refuses_cells(capsys):
    assert lna.main(["--study", str(ROOT / "cells"), "--cn", "1", "2"]) == 1
    assert "build/" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Stage 1 at tt
# ----------------------------------------------------------------------

FORM = "plain"


@pytest.fixture(scope="module")
def stage_tt(tmp_path_factory):
    """Stage 1 at tt with Cn at 0 and at design.toml's value."""
    folder = tmp_path_factory.mktemp("stage1_tt")
    chosen = lna.neutralization(design.load(), FORM)[0] * 1e-15
    stage_file = stages.write_stage(folder, FORM, 1)
    deck = neutralization.sweep_deck(FORM, 1, "tt", stage_file, [0.0, chosen])
    stages.run_deck(deck, folder, "tt", ["op.txt", "cn_001.s2p"])
    return folder


def test_cgd_of_the_fingers_against_y12(stage_tt):
    """cgd + cgdol summed over the fingers against -2 Im(Y12) / w of the
    differential two-port with Cn at 0."""
    operating = stages.values(stage_tt / "op.txt", stages.OPERATING)
    found = neutralization.read_sweep(stage_tt, 2, 27)
    assert found[0].cgd_y12 == pytest.approx(operating["cgd_fingers"], rel=1e-3)
    assert operating["cgd_fingers"] > 1.1 * operating["cgd_copy"]
    assert operating["ids_fingers"] == pytest.approx(operating["ids_copy"], rel=1e-3)


def test_gmax_against_the_formula_from_s(stage_tt):
    """MAG = |S21 / S12| (K - sqrt(K^2 - 1)) with K worked out here from
    the S-parameters, where K > 1, and |S21 / S12| where not."""
    found = neutralization.read_sweep(stage_tt, 2, 27)
    for number, point in enumerate(found):
        port = stages.two_port(stage_tt / f"cn_{number:03d}.s2p", 100)
        s11, s12, s21, s22 = port.s[stages.index_of(port.f, 1e9)].flatten()[[0, 1, 2, 3]]
        delta = s11 * s22 - s12 * s21
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
        gain = abs(s21 / s12) * ((k - math.sqrt(k * k - 1)) if k > 1 else 1)
        assert point.gmax_db == pytest.approx(10 * math.log10(gain), abs=1e-6)
        assert point.gmax_formula_db == pytest.approx(point.gmax_db, abs=1e-6)


def test_the_stage_without_cn_is_not_unconditionally_stable(stage_tt):
    """The finding of the sweep: the lone stage needs its Cn for mu > 1."""
    found = neutralization.read_sweep(stage_tt, 2, 27)
    assert found[0].mu_min < 1 < found[1].mu_min * 1.5


NOISE = """
VDD   vdd 0 {{vdd}}
XBIAS ibn vcn vdd 0 cgm_bias
XST   gp gn dp dn ibn vcn vdd 0 lna_stage1
CNP   dp gn {cn:.6e}
CNN   dn gp {cn:.6e}
RSRC  gp x {resistance:.6e}
{reactance}
VSRC  y gn dc 0 ac 1
RLOAD dp dn 100 noisy=0

.control
set num_threads=1
noise v(dp,dn) VSRC lin 1 1g 1g
setplot noise1
print inoise_spectrum
.endc
.end
"""


def test_nfmin_against_a_noise_run_from_the_optimum_source(stage_tt, tmp_path):
    """A source of Zopt = 100 (1 + SOpt) / (1 - SOpt) at 1 GHz, split
    into its resistance and a noiseless inductor or capacitor, gives
    F = inoise^2 / (4 k T Rs) at the circuit temperature, which must be
    NFmin once both are referred to 290 K."""
    from cases import ngspice

    rows = stages.noise_rows(stage_tt / "cn_001_noise.txt")
    [(f, _, nfmin, _, sopt)] = [row for row in rows if math.isclose(row[0], 1e9, rel_tol=1e-6)]
    impedance = 100 * (1 + sopt) / (1 - sopt)
    omega = 2 * math.pi * f
    if impedance.imag >= 0:
        reactance = f"LSRC  x y {impedance.imag / omega:.6e}"
    else:
        reactance = f"CSRC  x y {1 / (omega * -impedance.imag):.6e}"
    chosen = lna.neutralization(design.load(), FORM)[0] * 1e-15
    cells = (stage_tt / "stage.spice").read_text() + stages.bias_netlist(FORM).read_text()
    deck = NOISE.format(cn=chosen, resistance=impedance.real, reactance=reactance)
    result, values = ngspice.run(tmp_path, "stage 1 noise from Zopt", cells, deck,
                                 (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                                  ("cornerCAP.lib", "cap_typ")))
    assert result.returncode == 0, result.stdout + result.stderr
    factor = values["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * (27 + rf.KELVIN) * impedance.real)
    assert rf.nf_290(10 * math.log10(factor), 27) == pytest.approx(rf.nf_290(nfmin, 27), abs=0.02)


# ----------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------

def test_a_crashed_run_fails_the_study(tmp_path, monkeypatch, capsys):
    from cases import ngspice
    ngspice.fake(tmp_path, monkeypatch, "echo 'fatal error'\nexit 1\n")
    with pytest.raises(StageError, match="exited with 1"):
        neutralization.study(FORM, 1, tmp_path / "runs", ["tt"])
    monkeypatch.setattr(neutralization, "RUNS", tmp_path / "runs")
    assert neutralization.main(["--jobs", "1"]) == 1
    assert "neutralization: ngspice at" in capsys.readouterr().err


def test_a_run_that_writes_no_sweep_fails_the_study(tmp_path, monkeypatch):
    """The operating point is written, the sweep files are not."""
    from cases import ngspice
    values = "".join(f"echo '{name} = 1e-14' >> op.txt\n" for name in stages.OPERATING)
    ngspice.fake(tmp_path, monkeypatch, values + "exit 0\n")
    with pytest.raises(StageError, match="wrote no cn_"):
        neutralization.study(FORM, 1, tmp_path / "runs", ["tt"])


def test_no_jobs_fail():
    with pytest.raises(StageError, match="0 jobs"):
        stages.run_all(0, [])
