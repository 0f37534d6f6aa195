# ----------------------------------------------------------------------
# test_lna_ports_bench.py   ports bench post script on synthetic runs
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from cases import ports_bench
from cases.ports_bench import GRID, balanced
from cases.sp_bench import one_pole, response
from farpaircells import rf
from farpaircells.benches import lna_ports
from farpaircells.benches.lna_ports import MODES, BenchError

BOLTZMANN = 1.380649e-23
BAND = GRID[:331]           # the last grid point, 20.4 GHz, lies past 20 GHz

DIFFERENTIAL = response(one_pole(2.5e9, gain=6.0))
COMMON = response(0.5, s11=0.4, s22=0.6, s12=0.05)
UNBLOCKED = balanced(response(4.0), COMMON)
BLOCK = balanced(DIFFERENTIAL, COMMON)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = lna_ports.main([])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def source_term(g, z0=50.0):
    """Noise of both input port resistors at the differential output,
    each reaching it with a transfer of magnitude |g|."""
    return 4 * BOLTZMANN * 290 * z0 * 2 * abs(g) ** 2


def at(points, value, other):
    """A term that is value at the given frequencies and other elsewhere."""
    def term(f):
        elsewhere = other(f) if callable(other) else other
        hit = np.zeros(f.shape, dtype=bool)
        for point in points:
            hit |= np.isclose(f, point, rtol=1e-12, atol=0)
        return np.where(hit, value, elsewhere)
    return term


def with_mu(dips):
    """A two-port whose mu is 1 / |S22| at each dip frequency, where S11
    and S12 are 0, and 0.96 / 0.2916 = 3.29 elsewhere."""
    s11, s22, s12 = 0.2, 0.3, 1e-3
    for f, value in dips.items():
        s11 = at([f], 0.0, s11)
        s22 = at([f], 1 / value, s22)
        s12 = at([f], 0.0, s12)
    return response(3.0, s11=s11, s22=s22, s12=s12)


# ----------------------------------------------------------------------
# Figures of a synthetic run
# ----------------------------------------------------------------------

def test_a_balanced_four_port_reads_back_its_two_ports(tmp_path, monkeypatch, capsys):
    """S21 = 6 / (1 + j 0.4) at 1 GHz is 15.2 dB, and the common mode
    has mu = 0.84 / 0.539 = 1.5584 everywhere."""
    ports_bench.bench(tmp_path, BLOCK, unblocked=UNBLOCKED)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert err == ""
    found = printed(out)
    assert len(found) == 13

    assert found["s21_1g_db"] == pytest.approx(20 * math.log10(6 / math.sqrt(1.16)), abs=1e-4)
    assert found["s12_1g_db"] == pytest.approx(-60.0, abs=1e-4)
    assert found["cm_s21_1g_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert found["nb_s21_1g_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-4)

    mu_min, mu_at = rf.least(BAND, rf.mu(DIFFERENTIAL(BAND)))
    assert found["mu_min"] == pytest.approx(mu_min, rel=1e-5)
    assert found["mu_min_ghz"] == pytest.approx(mu_at / 1e9, rel=1e-5)
    assert found["cm_mu_min"] == pytest.approx(0.84 / 0.539, rel=1e-5)
    assert found["cm_mu_min"] == pytest.approx(rf.mu(COMMON(1e9))[0], rel=1e-5)

    g = DIFFERENTIAL(1e9)[0, 1, 0] / 2
    nf = 10 * math.log10(1 + ports_bench.DENSITY ** 2 / source_term(g))
    assert found["nf_1g_db"] == pytest.approx(nf, abs=1e-4)

    assert found["nb_idd_ma"] == pytest.approx(12.355)
    assert found["nb_inp_v"] == pytest.approx(4.4347e-3)
    assert found["nb_o1p_v"] == pytest.approx(1.2)
    assert found["nb_outp_v"] == pytest.approx(0.295)


def test_figures_match_the_printed_values(tmp_path):
    ports_bench.bench(tmp_path, BLOCK)
    found = lna_ports.figures(tmp_path)
    mu_min, mu_at = rf.least(BAND, rf.mu(DIFFERENTIAL(BAND)))
    assert found["mu_min"] == pytest.approx(mu_min, rel=1e-6)
    assert found["mu_min_ghz"] * 1e9 == pytest.approx(mu_at, rel=1e-8)
    assert found["nb_s21_1g_db"] == pytest.approx(found["s21_1g_db"], abs=1e-6)


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

def test_mixed_modes_agree_with_scikit_rf():
    """scikit-rf pairs ports 0, 1 and 2, 3 and orders its modes d0, d1,
    c0, c1, as MODES does."""
    generator = np.random.default_rng(20)
    s = 0.3 * (generator.normal(size=(4, 4)) + 1j * generator.normal(size=(4, 4)))
    network = skrf.Network(frequency=skrf.Frequency(1, 1, 1, unit="GHz"), s=s[None], z0=50)
    network.se2gmm(p=2)
    assert np.allclose(network.z0, [100, 100, 25, 25])
    assert np.max(abs(lna_ports.mixed(s) - network.s[0])) < 1e-12
    assert np.max(abs(lna_ports.differential(s) - network.s[0, 0:2, 0:2])) < 1e-12
    assert np.max(abs(lna_ports.common(s) - network.s[0, 2:4, 2:4])) < 1e-12


def test_mixed_modes_undo_the_balanced_construction():
    generator = np.random.default_rng(21)
    modes = generator.normal(size=(3, 4, 4)) + 1j * generator.normal(size=(3, 4, 4))
    assert np.max(abs(MODES @ MODES.T - np.eye(4))) < 1e-15
    assert np.max(abs(lna_ports.mixed(MODES.T @ modes @ MODES) - modes)) < 1e-12


# ----------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------

def transfer(g):
    """Single-ended S with S31 - S41 = 2 g and S32 - S42 = -2 g."""
    s = np.full((4, 4), 0.1 + 0.05j)
    s[2, 0], s[3, 0] = 0.3 + g, 0.3 - g
    s[2, 1], s[3, 1] = -0.2 - g, -0.2 + g
    return s


@pytest.mark.parametrize("g", [2.0, 1.5 - 2.5j, -0.04j])
def test_the_noise_figure_by_hand(g):
    density = 3e-8
    expected = 10 * math.log10(1 + density ** 2 / source_term(g))
    assert lna_ports.noise_figure(transfer(g), density) == pytest.approx(expected, rel=1e-12)


def test_a_density_equal_to_the_source_term_reads_3_db():
    g = 1.5 - 2.5j
    density = math.sqrt(source_term(g))
    assert lna_ports.noise_figure(transfer(g), density) == pytest.approx(10 * math.log10(2),
                                                                         rel=1e-12)
    assert lna_ports.noise_figure(transfer(g), 0.0) == 0.0


def test_inputs_that_do_not_reach_the_outputs_fail():
    with pytest.raises(BenchError, match="do not reach"):
        lna_ports.noise_figure(transfer(0.0), 1e-9)


@pytest.mark.parametrize("nf_db", [5.99, 6.01, 10 * math.log10(2)])
def test_the_noise_figure_of_a_run_either_side_of_6_db(tmp_path, nf_db):
    """DCB_NF holds the noise figure at or below 6 dB."""
    g = DIFFERENTIAL(1e9)[0, 1, 0] / 2
    density = math.sqrt((10 ** (nf_db / 10) - 1) * source_term(g))
    ports_bench.bench(tmp_path, BLOCK, density=density)
    found = lna_ports.figures(tmp_path)["nf_1g_db"]
    assert found == pytest.approx(nf_db, abs=1e-6)
    assert (found <= 6) is (nf_db < 6)


@pytest.mark.parametrize("gain_db", [13.99, 14.01])
def test_s21_either_side_of_14_db(tmp_path, gain_db):
    """DCB_S21 holds the differential S21 at 1 GHz at or above 14 dB."""
    ports_bench.bench(tmp_path, balanced(response(10 ** (gain_db / 20)), COMMON))
    found = lna_ports.figures(tmp_path)["s21_1g_db"]
    assert found == pytest.approx(gain_db, abs=1e-6)
    assert (found >= 14) is (gain_db > 14)


# ----------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, passes", [(0.999, False), (1.001, True)])
def test_one_grid_point_decides_mu(tmp_path, monkeypatch, capsys, value, passes):
    """mu is 3.29 everywhere but at grid point 270 (5.012 GHz). DCB_MU
    asks for mu above 1, and a failing design still prints and exits 0."""
    ports_bench.bench(tmp_path, balanced(with_mu({GRID[270]: value}), COMMON))
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    found = lna_ports.figures(tmp_path)
    assert found["mu_min"] == pytest.approx(value, abs=1e-7)
    assert found["mu_min_ghz"] == pytest.approx(GRID[270] / 1e9, rel=1e-8)
    assert rf.stable([found["mu_min"]]) is passes
    assert f"mu_min = {value:.6g}\n" in out


@pytest.mark.parametrize("value, passes", [(0.999, False), (1.001, True)])
def test_one_grid_point_decides_the_common_mode_mu(tmp_path, value, passes):
    ports_bench.bench(tmp_path, balanced(DIFFERENTIAL, with_mu({GRID[120]: value})))
    found = lna_ports.figures(tmp_path)
    assert found["cm_mu_min"] == pytest.approx(value, abs=1e-7)
    assert found["cm_mu_min_ghz"] == pytest.approx(GRID[120] / 1e9, rel=1e-8)
    assert rf.stable([found["cm_mu_min"]]) is passes
    assert found["mu_min"] > 1


@pytest.mark.parametrize("low, high, where", [(1.2, 1.1, 300), (1.1, 1.2, 50)])
def test_the_least_mu_in_either_order(tmp_path, low, high, where):
    ports_bench.bench(tmp_path, balanced(with_mu({GRID[50]: low, GRID[300]: high}), COMMON))
    found = lna_ports.figures(tmp_path)
    assert found["mu_min"] == pytest.approx(1.1, abs=1e-7)
    assert found["mu_min_ghz"] == pytest.approx(GRID[where] / 1e9, rel=1e-8)


@pytest.mark.parametrize("low, high, where", [(1.2, 1.1, 300), (1.1, 1.2, 50)])
def test_the_least_common_mode_mu_in_either_order(tmp_path, low, high, where):
    ports_bench.bench(tmp_path, balanced(DIFFERENTIAL, with_mu({GRID[50]: low, GRID[300]: high})))
    found = lna_ports.figures(tmp_path)
    assert found["cm_mu_min"] == pytest.approx(1.1, abs=1e-7)
    assert found["cm_mu_min_ghz"] == pytest.approx(GRID[where] / 1e9, rel=1e-8)


def test_a_dip_past_20_ghz_is_left_out(tmp_path):
    ports_bench.bench(tmp_path, balanced(with_mu({GRID[331]: 0.5}), with_mu({GRID[331]: 0.5})))
    found = lna_ports.figures(tmp_path)
    assert found["mu_min"] > 3
    assert found["cm_mu_min"] > 3


def test_a_grid_ending_at_exactly_20_ghz_counts_its_last_point(tmp_path):
    grid = GRID.copy()
    grid[-1] = 20e9
    ports_bench.bench(tmp_path, balanced(with_mu({20e9: 0.5}), COMMON), grid=grid)
    found = lna_ports.figures(tmp_path)
    assert found["mu_min"] == pytest.approx(0.5, abs=1e-7)
    assert found["mu_min_ghz"] == 20.0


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
    """Change the words of one line, counted from 0."""
    def change_row(lines):
        lines[index] = " ".join(change(lines[index].split()))
        return lines
    return change_row


def remove(name):
    return lambda folder: (folder / name).unlink()


def write(name, text):
    return lambda folder: (folder / name).write_text(text)


def grid_of(frequencies):
    return lambda folder: (folder / "grid.txt").write_text(
        ports_bench.wrdata(frequencies, BLOCK(frequencies)))


def at_1g_of(name, frequencies):
    return lambda folder: (folder / name).write_text(
        ports_bench.wrdata(frequencies, BLOCK(frequencies)))


def swapped(lines):
    lines[10], lines[11] = lines[11], lines[10]
    return lines


SHORT = GRID.copy()
SHORT[-1] = 19.99999e9
DENSE = 10e6 * 10 ** (np.arange(332) / 101)
NODES = dict(ports_bench.NODES)
del NODES["v(xlna.o1p)"]


@pytest.mark.parametrize("damage, message", [
    (remove("grid.txt"), "grid.txt is missing"),
    (remove("at_1g.txt"), "at_1g.txt is missing"),
    (remove("noise_1g.txt"), "noise_1g.txt is missing"),
    (remove("nb_nodes.txt"), "nb_nodes.txt is missing"),
    (remove("nb_supply.txt"), "nb_supply.txt is missing"),
    (remove("nb_at_1g.txt"), "nb_at_1g.txt is missing"),
    (write("grid.txt", ""), "holds 0 points, not 332"),
    (edit("grid.txt", lambda lines: lines[:331]), "holds 331 points, not 332"),
    (edit("grid.txt", words(7, lambda row: row[:4] + ["1.2.3e-01"] + row[5:])), "not a number"),
    (edit("grid.txt", words(7, lambda row: row[:4] + ["nan"] + row[5:])), "is nan"),
    (edit("grid.txt", words(7, lambda row: row[:4] + ["inf"] + row[5:])), "is inf"),
    (edit("grid.txt", words(7, lambda row: row[:47])), "unparsed line"),
    (edit("grid.txt", words(7, lambda row: row + ["0.0"])), "unparsed line"),
    (edit("grid.txt", words(7, lambda row: row[:45] + ["1.0e+09"] + row[46:])), "disagree"),
    (edit("grid.txt", swapped), "do not rise"),
    (grid_of(SHORT), "spans 1e\\+07 to 2e\\+10 Hz"),
    (grid_of(DENSE), "spans 1e\\+07 to 1.89"),
    (grid_of(GRID * 1.001), "spans 1.001e\\+07"),
    (at_1g_of("at_1g.txt", [1.00000001e9]), "at_1g.txt does not hold exactly 1 GHz"),
    (at_1g_of("at_1g.txt", [1e9, 2e9]), "at_1g.txt does not hold exactly 1 GHz"),
    (at_1g_of("nb_at_1g.txt", [0.99999999e9]), "nb_at_1g.txt does not hold exactly 1 GHz"),
    (edit("at_1g.txt", words(0, lambda row: row[:9] + ["abc"] + row[10:])), "not a number"),
    (write("noise_1g.txt", ports_bench.noise() * 2), "does not hold one point"),
    (write("noise_1g.txt", ports_bench.noise() + ports_bench.noise(f=2e9)),
     "does not hold one point"),
    (write("noise_1g.txt", ports_bench.line([1e9, 2e-8, 0.0]) + "\n"), "does not hold one point"),
    (write("noise_1g.txt", "\n"), "does not hold one point"),
    (write("noise_1g.txt", ports_bench.noise(density=-1e-9)), "negative noise density"),
    (write("noise_1g.txt", ports_bench.noise(f=1.00000001e9)),
     "noise_1g.txt does not hold exactly"),
    (write("noise_1g.txt", ports_bench.noise().replace("2.5", "2,5")), "not a number"),
    (write("noise_1g.txt", ports_bench.noise().replace("2.50000000e-08", "nan")), "is nan"),
    (write("nb_nodes.txt", ports_bench.printed(NODES)), "nb_nodes.txt: no v\\(xlna.o1p\\)"),
    (write("nb_nodes.txt", ports_bench.printed(ports_bench.NODES) + "v(inp) = 0.5\n"),
     "v\\(inp\\) is printed twice"),
    (write("nb_nodes.txt", ports_bench.printed(ports_bench.NODES) + "v(outn) = 0.5\n"),
     "unparsed line"),
    (write("nb_nodes.txt", "v(inp) = 4.4e-03 V\nv(xlna.o1p) = 1.2\nv(outp) = 0.3\n"),
     "unparsed line"),
    (write("nb_nodes.txt", "v(inp) = 4.4e-03\nv(xlna.o1p) = high\nv(outp) = 0.3\n"),
     "not a number"),
    (write("nb_supply.txt", ""), "nb_supply.txt: no nb_idd"),
    (write("nb_supply.txt", "nb_idd = nan\n"), "is nan"),
])
def test_broken_input_exits_1(tmp_path, monkeypatch, capsys, damage, message):
    ports_bench.bench(tmp_path, BLOCK)
    damage(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("lna_ports: ")
    assert len(err.splitlines()) == 1
    with pytest.raises(BenchError, match=message):
        lna_ports.figures(tmp_path)


def test_a_run_without_a_differential_path_exits_1(tmp_path, monkeypatch, capsys):
    ports_bench.bench(tmp_path, balanced(response(0.0, s12=0.0), COMMON))
    with np.errstate(divide="ignore"):
        code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert err == "lna_ports: the inputs do not reach the outputs\n"
