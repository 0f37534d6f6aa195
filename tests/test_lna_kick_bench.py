# ----------------------------------------------------------------------
# test_lna_kick_bench.py   kick bench post script on synthetic runs
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from cases import kick_bench
from cases.kick_bench import QUIET, TIME, blips, ringing, swings
from farpaircells.benches import lna_kick
from farpaircells.benches.lna_kick import BenchError

LIMIT = 0.1                 # CM_KICK, greatest late over early swing


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = lna_kick.main([])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def figures_of(settle, ratio):
    return {"peak": 1e-3, "early": 2e-3, "late": 2e-3 * ratio, "settle": settle}


# ----------------------------------------------------------------------
# One waveform
# ----------------------------------------------------------------------

@pytest.mark.parametrize("tau", [5e-9, 8e-9])
def test_a_damped_ring_by_hand(tau):
    """4 mV exp(-t/tau) sin(2 pi 2 GHz t) from the kick on a 0.6 V level.
    Both windows start on the same phase, 30 ns (60 periods) apart, so
    their swings keep the ratio exp(-30 ns / tau). The ring stays beyond
    1 % of the peak until about tau ln 100."""
    amplitude, period = 4e-3, 0.5e-9
    found = lna_kick.ring(TIME, ringing(amplitude, tau, level=0.6)(TIME))
    assert found["peak"] == pytest.approx(amplitude, rel=0.03)
    assert found["peak"] < amplitude
    assert found["early"] == pytest.approx(2 * amplitude, rel=0.06)
    assert found["late"] / found["early"] == pytest.approx(math.exp(-30e-9 / tau), rel=0.03)
    assert abs(found["settle"] - tau * math.log(100)) < period


def test_the_peak_is_taken_from_the_level_before_the_kick():
    flat = lna_kick.ring(TIME, ringing(4e-3, 5e-9)(TIME))
    raised = lna_kick.ring(TIME, ringing(4e-3, 5e-9, level=1.1)(TIME))
    assert raised["peak"] == pytest.approx(flat["peak"], rel=1e-9)
    assert raised["settle"] == pytest.approx(flat["settle"], abs=1e-15)


def test_the_settle_time_runs_to_the_last_point_away_from_the_settled_level():
    """1 % of the 1 mV peak is 10 uV, so a 12 uV step at 20 ns counts and
    an 8 uV step at 30 ns does not."""
    found = lna_kick.ring(TIME, blips({2e-9: 1e-3, 20e-9: 12e-6, 30e-9: -8e-6})(TIME))
    assert found["peak"] == pytest.approx(1e-3)
    assert found["settle"] == pytest.approx(19e-9, abs=1e-15)


def test_a_ring_before_the_kick_only_sets_the_level():
    found = lna_kick.ring(TIME, blips({0.5e-9: 5e-3, 2e-9: 1e-3})(TIME))
    assert found["peak"] == pytest.approx(1e-3)


@pytest.mark.parametrize("t, message", [
    (TIME[TIME >= 1e-9], "no point before the kick"),
    (TIME[TIME < 30e-9], "a window holds no point"),
    (TIME[(TIME < 1e-9) | (TIME > 11e-9)], "a window holds no point"),
])
def test_a_waveform_missing_a_window_fails(t, message):
    with pytest.raises(BenchError, match=message):
        lna_kick.ring(t, ringing(4e-3, 5e-9)(t))


# ----------------------------------------------------------------------
# Worst run
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.099, 0.101])
def test_a_swing_ratio_either_side_of_the_limit(tmp_path, monkeypatch, capsys, ratio):
    """Every run swings 0.05 of its first window in the last but the
    input side of run 3, which swings ratio."""
    kick_bench.bench(tmp_path, {3: (QUIET[0], swings(2e-3, 2e-3 * ratio))})
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    found = printed(out)
    assert len(found) == 4
    assert found["kick_ratio"] == pytest.approx(ratio, abs=1e-6)
    assert (found["kick_ratio"] <= LIMIT) is (ratio < LIMIT)


@pytest.mark.parametrize("first, second", [(0.08, 0.09), (0.09, 0.08)])
def test_the_greatest_ratio_of_two_runs_in_either_order(tmp_path, first, second):
    kick_bench.bench(tmp_path, {0: (swings(2e-3, 2e-3 * first), QUIET[1]),
                                5: (QUIET[0], swings(2e-3, 2e-3 * second))})
    assert lna_kick.figures(tmp_path)["kick_ratio"] == pytest.approx(0.09, abs=1e-6)


@pytest.mark.parametrize("slow, nh", [(1, 1.0), (4, 10.0)])
def test_the_slowest_run_names_its_inductance_and_peak(tmp_path, slow, nh):
    """Runs 1 and 4 settle last (38 ns after the kick) in turn, with a
    3 mV peak, and the other one 36 ns after it."""
    runs = {1: (swings(2e-3, 0.1e-3, settle=37e-9), QUIET[1]),
            4: (swings(2e-3, 0.1e-3, settle=37e-9), QUIET[1])}
    runs[slow] = (QUIET[0], swings(6e-3, 0.3e-3, settle=39e-9))
    kick_bench.bench(tmp_path, runs)
    found = lna_kick.figures(tmp_path)
    assert found["kick_settle_ns"] == pytest.approx(38.0, abs=1e-6)
    assert found["kick_worst_nh"] == pytest.approx(nh)
    assert found["kick_peak_mv"] == pytest.approx(3.0)


def test_greatest_picks_either_key_in_either_order():
    """The first run has the greater ratio and the second the greater
    settle time."""
    runs = [(1e-9, "out", figures_of(2e-9, 0.09)), (5e-9, "in", figures_of(3e-9, 0.05))]
    for order in (runs, runs[::-1]):
        assert lna_kick.greatest(order, lna_kick.swing) == (pytest.approx(0.09), runs[0])
        assert lna_kick.greatest(order, lambda found: found["settle"]) == (3e-9, runs[1])


def test_greatest_keeps_the_first_of_a_tie():
    runs = [(1e-9, "out", figures_of(2e-9, 0.05)), (5e-9, "in", figures_of(2e-9, 0.05))]
    assert lna_kick.greatest(runs, lambda found: found["settle"])[1] is runs[0]
    assert lna_kick.greatest(runs[::-1], lambda found: found["settle"])[1] is runs[1]


def test_greatest_of_no_run_fails():
    with pytest.raises(BenchError, match="no run"):
        lna_kick.greatest([], lna_kick.swing)


# ----------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------

def remove(name):
    return lambda folder: (folder / name).unlink()


def write(name, text):
    return lambda folder: (folder / name).write_text(text)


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


def swapped(lines):
    lines[500], lines[501] = lines[501], lines[500]
    return lines


def exchange(first, second):
    def apply(folder):
        one, other = (folder / first).read_text(), (folder / second).read_text()
        (folder / first).write_text(other)
        (folder / second).write_text(one)
    return apply


def waveform(name, t, out=QUIET[0], into=QUIET[1]):
    return lambda folder: (folder / name).write_text(kick_bench.wrdata(t, out(t), into(t)))


FLAT = blips({})


@pytest.mark.parametrize("damage, message", [
    (remove("kick_3.txt"), "kick_3.txt is missing"),
    (remove("kick_3_l.txt"), "kick_3_l.txt is missing"),
    (write("kick_6.txt", kick_bench.wrdata(TIME, QUIET[0](TIME), QUIET[1](TIME))),
     "more runs than the 6 inductances"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9, 1.1e-9)), "the two centre taps are"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9, 1.00000001e-9)), "the two centre taps are"),
    (write("kick_1_l.txt", kick_bench.taps(1.1e-9, 1e-9)), "the two centre taps are"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9).splitlines()[0] + "\n"),
     "no @ltout"),
    (write("kick_1_l.txt", ""), "no @ltin"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9) + kick_bench.taps(1e-9).splitlines()[0] + "\n"),
     "printed twice"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9).replace("ltout", "lkick")),
     "unparsed line"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9).replace("[inductance]", "[l]")), "unparsed line"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9).replace("1.0000000000e-09", "1n")),
     "not a number"),
    (write("kick_1_l.txt", kick_bench.taps(1e-9).replace("1.0000000000e-09", "nan")), "is nan"),
    (write("kick_1_l.txt", kick_bench.taps(1.1e-9)), "kick_1.txt ran at 1.1e-09 H, not 1e-09"),
    (exchange("kick_1_l.txt", "kick_2_l.txt"), "kick_1.txt ran at 2e-09 H, not 1e-09"),
    (exchange("kick_0_l.txt", "kick_5_l.txt"), "kick_0.txt ran at 2e-08 H, not 5e-10"),
    (write("kick_2.txt", ""), "kick_2.txt holds no point"),
    (edit("kick_2.txt", swapped), "kick_2.txt: time does not rise"),
    (edit("kick_2.txt", lambda lines: lines[:500] + lines[501:502] + lines[501:]),
     "kick_2.txt: time does not rise"),
    (waveform("kick_2.txt", TIME[TIME < 40.99e-9]), "kick_2.txt spans 0 to 4.098e-08 s"),
    (waveform("kick_2.txt", np.append(TIME[:-1], 40.999e-9)), "kick_2.txt spans 0 to 4.0999e-08 s"),
    (waveform("kick_2.txt", TIME[1:]), "kick_2.txt spans 1e-11 to 4.1e-08 s"),
    (waveform("kick_2.txt", TIME, out=FLAT, into=FLAT), "the kick does not reach the pins"),
    (waveform("kick_2.txt", TIME, into=FLAT), "the kick does not reach the pins"),
    (waveform("kick_5.txt", TIME, out=blips({}, level=1.1)), "the kick does not reach the pins"),
    (edit("kick_2.txt", words(300, lambda row: row[:1] + ["1.2.3e-01"] + row[2:])),
     "kick_2.txt is not a number: '1.2.3e-01'"),
    (edit("kick_2.txt", words(300, lambda row: row[:3] + ["abc"])), "not a number"),
    (edit("kick_2.txt", words(300, lambda row: row[:3] + ["nan"])), "kick_2.txt is nan"),
    (edit("kick_2.txt", words(300, lambda row: row[:3])), "kick_2.txt: unparsed line"),
    (edit("kick_2.txt", words(300, lambda row: row + row[2:])), "kick_2.txt: unparsed line"),
    (edit("kick_2.txt", words(300, lambda row: row[:2] + ["3.00100000e-09"] + row[3:])),
     "kick_2.txt: the vectors disagree on the time at 3e-09"),
])
def test_broken_input_exits_1(tmp_path, monkeypatch, capsys, damage, message):
    kick_bench.bench(tmp_path)
    damage(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("lna_kick: ")
    assert len(err.splitlines()) == 1
    with pytest.raises(BenchError, match=message):
        lna_kick.figures(tmp_path)


def held(t):
    """1 mV from the kick to 20 ns, so the first window holds no swing."""
    return np.where((t >= 1e-9) & (t < 20e-9), 1e-3, 0.0)


def test_a_step_without_swing_in_the_first_window_exits_1(tmp_path, monkeypatch, capsys):
    kick_bench.bench(tmp_path, {2: (QUIET[0], held)})
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("lna_kick: ")


def test_a_run_ending_at_41_ns_passes(tmp_path, monkeypatch, capsys):
    kick_bench.bench(tmp_path)
    assert TIME[-1] == 41e-9
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert err == ""
    found = printed(out)
    assert found["kick_ratio"] == pytest.approx(0.05, abs=1e-6)
    assert found["kick_settle_ns"] == pytest.approx(34.0, abs=1e-6)
    assert found["kick_worst_nh"] == 0.5
    assert found["kick_peak_mv"] == pytest.approx(1.0)
