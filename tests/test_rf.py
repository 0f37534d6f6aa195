# ----------------------------------------------------------------------
# test_rf.py   Two-port figures against hand values and scikit-rf
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from farpaircells import rf
from farpaircells.rf import RFError

HEADER = "!2-port S-parameter file\n# Hz S RI R 100\n"
ROWS = (" 1.000000e+09   0.1 0.2   3.0 -1.0   -4e-4 1e-4   0.4 -0.05\n"
        " 2.000000e+09   0.3 0.4   2.0 -2.0   -5e-4 2e-4   0.5 -0.06\n")


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


MATRICES = {
    "real":      [[0.5, 0.1], [2.0, 0.5]],
    "amplifier": [[polar(0.3, -150), polar(0.05, 30)], [polar(2.5, 60), polar(0.4, -60)]],
    "potential": [[polar(0.9, -60), polar(0.08, 40)], [polar(4.0, 120), polar(0.7, -30)]],
    "marginal":  [[polar(0.6, -100), polar(0.2, 10)], [polar(1.8, 80), polar(0.5, -45)]],
}


# ----------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------

def test_the_columns_are_read_in_file_order():
    port = rf.parse_touchstone(HEADER + ROWS, points=2)
    assert list(port.f) == [1e9, 2e9]
    assert port.z0 == 100.0
    assert port.s[0, 0, 0] == pytest.approx(0.1 + 0.2j)
    assert port.s[0, 1, 0] == pytest.approx(3.0 - 1.0j)
    assert port.s[0, 0, 1] == pytest.approx(-4e-4 + 1e-4j)
    assert port.s[1, 1, 1] == pytest.approx(0.5 - 0.06j)


@pytest.mark.parametrize("option, row", [
    ("# GHz S MA R 50", " 1.0  0.5 90  2.0 0  0.1 180  0.25 -90\n"),
    ("# MHz S DB R 50", " 1000  -6.0206 90  6.0206 0  -20 180  -12.0412 -90\n"),
])
def test_ma_and_db_forms(option, row):
    port = rf.parse_touchstone(f"{option}\n{row}")
    assert port.f[0] == pytest.approx(1e9)
    assert port.z0 == 50.0
    expected = [[0.5j, -0.1], [2.0, -0.25j]]
    assert port.s[0] == pytest.approx(np.array(expected), abs=1e-5)


@pytest.mark.parametrize("text, message", [
    (HEADER + ROWS.replace("0.3 0.4", "0.3 abc"), "not a number"),
    (HEADER + ROWS.replace("0.3 0.4", "0.3 nan"), "nan"),
    (HEADER + ROWS.replace("0.3 0.4", "0.3"), "8 numbers, not 9"),
    (ROWS, "before the option line"),
    ("!2-port S-parameter file\n", "no option line"),
    (HEADER.replace("S RI", "Y RI") + ROWS, "unparsed option line"),
    (HEADER + ROWS.replace("2.000000e+09", "1.000000e+09"), "do not rise"),
    (HEADER + ROWS.replace("2.000000e+09", "0.500000e+09"), "do not rise"),
    (HEADER + HEADER + ROWS, "a second option line"),
])
def test_a_broken_file_fails(text, message):
    with pytest.raises(RFError, match=message):
        rf.parse_touchstone(text)


def test_a_short_file_fails():
    with pytest.raises(RFError, match="2 frequencies, fewer than 3"):
        rf.parse_touchstone(HEADER + ROWS, points=3)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(RFError, match="grid.s2p is missing"):
        rf.read_touchstone(tmp_path / "grid.s2p")


# ----------------------------------------------------------------------
# Stability and gain
# ----------------------------------------------------------------------

def test_mu_by_hand():
    """S11 = S22 = 0.5, S12 = 0.1, S21 = 2: D = 0.25 - 0.2 = 0.05,
    |S22 - D S11*| = 0.475, mu = 0.75 / (0.475 + 0.2) = 10/9."""
    assert rf.mu(np.array(MATRICES["real"])) == pytest.approx(10 / 9, rel=1e-12)


@pytest.mark.parametrize("name", ["amplifier", "potential", "marginal"])
def test_mu_is_the_distance_to_the_nearest_unstable_load(name):
    """mu is the least |GL| for which |S11 + S12 S21 GL / (1 - S22 GL)|
    reaches 1, found here on a polar grid of loads with 1e-3 steps."""
    s = np.array(MATRICES[name])
    radius = np.linspace(0, 2.5, 2501)
    loads = radius * np.exp(1j * np.linspace(0, 2 * np.pi, 720, endpoint=False))[:, None]
    gamma_in = s[0, 0] + s[0, 1] * s[1, 0] * loads / (1 - s[1, 1] * loads)
    unstable = abs(gamma_in) >= 1
    nearest = radius[unstable.argmax(axis=1)][unstable.any(axis=1)].min()
    assert rf.mu(s) == pytest.approx(nearest, abs=2e-3)


def test_mu_of_a_sweep_is_taken_point_by_point():
    sweep = np.array(list(MATRICES.values()))
    assert rf.mu(sweep) == pytest.approx([rf.mu(np.array(s)) for s in MATRICES.values()])


@pytest.mark.parametrize("name, above", [("real", True), ("amplifier", True),
                                         ("potential", False), ("marginal", True)])
def test_k_and_gmax_against_scikit_rf(name, above):
    s = np.array([MATRICES[name]] * 2, dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="Hz"), s=s)
    k = rf.rollett(s)
    assert (k[0] > 1) == above
    assert k == pytest.approx(network.stability, rel=1e-12)
    assert rf.max_gain(s) == pytest.approx(network.max_gain, rel=1e-12)


def test_gmax_is_the_stable_gain_where_k_is_under_1():
    """|S21/S12| = 4 / 0.08 = 50."""
    assert rf.max_gain(np.array(MATRICES["potential"])) == pytest.approx(50.0)


def test_k_of_a_unilateral_two_port_is_infinite():
    assert rf.rollett(np.array([[0.5, 0.0], [2.0, 0.5]])) == math.inf


# ----------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, passes", [(0.999, False), (1.001, True), (1.0, False)])
def test_one_point_decides_stability(value, passes):
    values = np.full(200, 1.8)
    values[117] = value
    assert rf.stable(values) is passes


@pytest.mark.parametrize("values", [[], [1.5, math.nan]])
def test_stability_of_nothing_or_nan_fails(values):
    with pytest.raises(RFError):
        rf.stable(values)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(order):
    f = np.array([1e9, 2e9, 3e9, 4e9])[::order]
    values = np.array([2.0, 0.5, 3.5, 1.0])[::order]
    assert rf.least(f, values) == (0.5, 2e9)
    assert rf.greatest(f, values) == (3.5, 3e9)


def test_the_first_point_wins_a_tie():
    assert rf.least([1e9, 2e9, 3e9], [2.0, 1.0, 1.0]) == (1.0, 2e9)
    assert rf.greatest([1e9, 2e9, 3e9], [2.0, 1.0, 2.0]) == (2.0, 1e9)


@pytest.mark.parametrize("f, values", [([1e9], []), ([1e9, 2e9], [1.0, math.inf])])
def test_least_of_uneven_or_infinite_values_fails(f, values):
    with pytest.raises(RFError):
        rf.least(f, values)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sense, corner, value", [("min", "ss_hot", 9.52), ("max", "ff_cold", 11.82)])
def test_the_worst_corner_in_either_order(order, sense, corner, value):
    figures = dict(list({"tt": 10.73, "ss_hot": 9.52, "ff_cold": 11.82, "sf": 10.82}.items())[::order])
    assert rf.worst(figures, sense) == (corner, value)


def test_the_first_corner_wins_a_tie():
    assert rf.worst({"sf": 2.0, "fs": 2.0, "tt": 3.0}, "min") == ("sf", 2.0)
    assert rf.worst({"fs": 2.0, "sf": 2.0, "tt": 1.0}, "max") == ("fs", 2.0)


@pytest.mark.parametrize("figures, sense, message", [
    ({"tt": 1.0}, "least", "sense"),
    ({}, "min", "no corner"),
    ({"tt": 1.0, "ss_hot": math.nan}, "min", "ss_hot"),
    ({"tt": "5.0"}, "max", "tt"),
    ({"tt": True}, "max", "tt"),
])
def test_a_bad_corner_table_fails(figures, sense, message):
    with pytest.raises(RFError, match=message):
        rf.worst(figures, sense)


def test_numpy_figures_are_taken():
    figures = {"tt": np.float32(1.5), "ss_hot": np.float64(1.25)}
    assert rf.worst(figures, "min") == ("ss_hot", 1.25)


# ----------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------

LOG_GRID = 1e9 * 10 ** (np.arange(-3, 4) / 10)


def test_crossing_is_interpolated_in_log_f():
    """-3 dB halfway between 0 and -6 dB lies at sqrt(1 GHz * 4 GHz)."""
    assert rf.crossing([1e9, 4e9], [0.0, -6.0], -3.0) == pytest.approx(2e9)


def test_crossing_needs_a_straddling_pair():
    with pytest.raises(RFError, match="straddle"):
        rf.crossing([1e9, 2e9], [0.0, -1.0], -3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_two_edges_in_either_order(order):
    """Level 7 dB. The low edge lies halfway from 5 to 9 dB, at 10^-0.15 GHz,
    and the high one 2/3 of the way from 9 to 6 dB, at 10^(1/6) GHz, though
    the gain comes back above 7 dB beyond each. Reversed on this grid,
    which is even in log f, the edges mirror about 1 GHz."""
    gain = np.array([9.5, 5.0, 9.0, 10.0, 9.0, 6.0, 8.0])[::order]
    low, high, peak = rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-1])
    assert peak == 10.0
    below, above = 1e9 * 10 ** -0.15, 1e9 * 10 ** (1 / 6)
    if order < 0:
        below, above = 1e18 / above, 1e18 / below
    assert (low, high) == (pytest.approx(below), pytest.approx(above))


def test_a_band_that_runs_off_both_ends_ends_there():
    low, high, _ = rf.band(LOG_GRID, [8.0, 9.0, 9.5, 10.0, 9.5, 9.0, 8.0], 1e9,
                           LOG_GRID[0], LOG_GRID[-1])
    assert (low, high) == (LOG_GRID[0], LOG_GRID[-1])


def test_points_past_stop_are_no_part_of_the_band():
    gain = [8.0, 9.0, 9.5, 10.0, 9.5, 9.0, 20.0]
    low, high, peak = rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-2])
    assert (low, high, peak) == (LOG_GRID[0], LOG_GRID[-2], 10.0)


def test_a_band_without_the_centre_has_no_width():
    gain = [0.0, 0.0, 1.0, 2.0, 8.0, 10.0, 8.0]
    assert rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-1]) == (1e9, 1e9, 10.0)


def test_an_edge_is_found_in_the_dense_sweep():
    """A straight fall in dB over the dense points puts the -3 dB point
    where the dense sweep says, not where the bracket's chord does."""
    gain = [10.0, 10.0, 10.0, 10.0, 10.0, 4.0, 4.0]
    bracket = LOG_GRID[4:6]
    fine = np.linspace(*bracket, 41)
    fine_db = np.where(fine < fine[10], 10.0, 4.0)
    asked = []

    def refine(low, high):
        asked.append((low, high))
        return fine, fine_db

    _, high, _ = rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-1], refine=refine)
    assert asked == [tuple(bracket)]
    assert high == pytest.approx(math.sqrt(fine[9] * fine[10]))


def test_without_a_dense_sweep_the_edge_is_interpolated_on_the_bracket():
    gain = [10.0, 10.0, 10.0, 10.0, 10.0, 4.0, 4.0]
    _, high, _ = rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-1], refine=lambda *_: None)
    assert high == pytest.approx(math.sqrt(LOG_GRID[4] * LOG_GRID[5]))


def test_the_dense_crossing_nearest_the_band_is_taken():
    """The dense gain dips under 7 dB twice; the low edge is the crossing
    seen first from 1 GHz, the upper one."""
    gain = [4.0, 4.0, 10.0, 10.0, 10.0, 10.0, 10.0]
    fine = np.linspace(*LOG_GRID[1:3], 41)
    fine_db = np.full(41, 10.0)
    fine_db[:5] = 4.0
    fine_db[10:20] = 4.0
    low, _, _ = rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-1],
                        refine=lambda *_: (fine, fine_db))
    assert low == pytest.approx(math.sqrt(fine[19] * fine[20]))


@pytest.mark.parametrize("fine, fine_db, message", [
    ([1e9, 2e9], [1.0], "uneven"),
    ([1e9, 2e9], [1.0, math.nan], "not finite"),
    ([2e9, 1e9], [1.0, 1.0], "do not rise"),
])
def test_a_broken_dense_sweep_fails(fine, fine_db, message):
    gain = [10.0, 10.0, 10.0, 10.0, 10.0, 4.0, 4.0]
    with pytest.raises(RFError, match=message):
        rf.band(LOG_GRID, gain, 1e9, LOG_GRID[0], LOG_GRID[-1],
                refine=lambda *_: (np.array(fine), np.array(fine_db)))


@pytest.mark.parametrize("f, gain, centre, message", [
    (LOG_GRID[:2], [1.0, 1.0], 1e9, "three points"),
    (LOG_GRID, [1.0] * 6 + [math.nan], 1e9, "not finite"),
    (LOG_GRID[::-1], [1.0] * 7, 1e9, "do not rise"),
    (LOG_GRID, [1.0] * 7, 1.1e9, "centre"),
])
def test_a_broken_sweep_has_no_band(f, gain, centre, message):
    with pytest.raises(RFError, match=message):
        rf.band(f, gain, centre, min(f), max(f))


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

@pytest.mark.parametrize("temp_c, nf_db", [(85, 3.49), (-40, 2.56), (27, 3.09)])
def test_a_series_resistor_referred_to_290_k(temp_c, nf_db):
    """F = 2 at the circuit temperature T gives 1 + T / 290 at 290 K."""
    assert rf.nf_290(3.0103, temp_c) == pytest.approx(nf_db, abs=0.005)


def test_at_290_k_the_figure_is_unchanged():
    assert rf.nf_290(4.5, 290 - rf.KELVIN) == pytest.approx(4.5, abs=1e-12)


@pytest.mark.parametrize("nf_db, temp_c", [(math.nan, 27), (3.0, math.inf), (3.0, -300)])
def test_a_noise_figure_out_of_range_fails(nf_db, temp_c):
    with pytest.raises(RFError):
        rf.nf_290(nf_db, temp_c)
