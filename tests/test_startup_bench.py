# ----------------------------------------------------------------------
# test_startup_bench.py   Start-up bench post script and a stuck reference
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from cases import ngspice
from farpaircells.benches import startup
from farpaircells.benches.startup import BenchError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cgm_startup.sp"
SS_COLD = (("cornerMOSlv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
           ("cornerCAP.lib", "cap_wcs"))
RAMP = 1e-6


def write(folder, points, settled=200.0, ramp=RAMP):
    (folder / "startup.txt").write_text(
        "".join(f" {time:.8e}  {feed:.8e} \n" for time, feed in points))
    (folder / "startup_op.txt").write_text(f"op1.op_ua = {settled:e}\nconst.ramp = {ramp:e}\n")
    return folder


def steps(values, step=1e-7):
    return [(k * step, value) for k, value in enumerate(values)]


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

def test_an_exponential_settles_at_tau_ln_100():
    """Off until the ramp's end, then 200 uA reached with tau = 100 ns:
    within 1 % from 100 ns ln(100) = 460.5 ns on."""
    tau, step = 100e-9, 1e-9
    times = [k * step for k in range(3001)]
    points = [(time, 0.0 if time < RAMP else 200.0 * (1 - math.exp(-(time - RAMP) / tau)))
              for time in times]
    settle = startup.settling(points, 200.0, RAMP)
    assert settle == pytest.approx(tau * math.log(100), abs=step)


@pytest.mark.parametrize("late, settle", [(1.0101, 0.5e-6), (1.0099, 0.0)])
def test_the_band_edge(late, settle):
    """Samples every 0.1 us, 200 uA from the ramp's end at 1 us; the one
    at 1.4 us lies just outside or just inside 1 %."""
    values = [20.0 * k for k in range(10)] + [200.0] * 6
    values[14] = 200.0 * late
    assert startup.settling(steps(values), 200.0, RAMP) == pytest.approx(settle, abs=1e-12)


def test_a_feed_that_never_settles_gives_the_whole_window():
    points = steps([0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120])
    assert startup.settling(points, 200.0, RAMP) == pytest.approx(1.2e-6 - RAMP)


def test_a_stuck_reference_fails_both_rows(tmp_path):
    write(tmp_path, steps([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0.001]), settled=200.0)
    found = startup.figures(tmp_path)
    assert found["start_ratio"] == pytest.approx(0.001 / 200)
    assert found["settle_us"] == pytest.approx(0.1)


def test_an_operating_point_at_zero_gives_zero(tmp_path):
    write(tmp_path, steps([0] * 12), settled=0.0)
    found = startup.figures(tmp_path)
    assert found["start_ratio"] == 0.0
    assert found["settle_us"] == pytest.approx(0.1)


def test_the_figures_are_printed(tmp_path, capsys):
    write(tmp_path, steps([0, 50, 100, 150, 200, 200, 200, 200, 200, 200, 200, 200, 202]))
    assert startup.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "start_ratio = 1.01\n" in out
    assert "feed_ua = 200\n" in out
    assert "settle_us = 0\n" in out


# ----------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (" 1e-7 5\n 0 5\n", "runs back"),
    (" 0 5\n 1e-7\n", "unparsed"),
    (" 0 5\n 1e-7 nan\n", "nan"),
    (" 0 5\n", "fewer than two"),
    (" 0 5\n 1e-7 abc\n", "not a number"),
])
def test_a_garbled_waveform_fails(text, message):
    with pytest.raises(BenchError, match=message):
        startup.waveform(text)


def test_a_missing_ramp_fails(tmp_path):
    write(tmp_path, steps([0, 200, 200]))
    (tmp_path / "startup_op.txt").write_text("op1.op_ua = 2e2\n")
    with pytest.raises(BenchError, match="ramp"):
        startup.figures(tmp_path)


def test_a_waveform_that_ends_in_the_ramp_fails(tmp_path):
    write(tmp_path, steps([0, 100, 200]))
    with pytest.raises(BenchError, match="before the ramp"):
        startup.figures(tmp_path)


@pytest.mark.parametrize("name", ["startup.txt", "startup_op.txt"])
def test_a_missing_file_fails(tmp_path, capsys, name):
    write(tmp_path, steps([0, 200, 200]))
    (tmp_path / name).unlink()
    assert startup.main([str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


# ----------------------------------------------------------------------
# The bench at the headroom corner
# ----------------------------------------------------------------------

def cells(replace=None):
    text = "".join((ROOT / "cells" / name).read_text() for name in ("lna.spice", "cgm_bias.spice"))
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("start", [True, False])
def test_the_reference_needs_its_start_up_at_ss_cold(tmp_path, start):
    """With XS1's gate on vss the reference stays in its zero-current
    state at ss, -40 C and 1.14 V, and the bench prints failing figures."""
    replace = None if start else {"XS1 pg st vss vss": "XS1 pg vss vss vss"}
    result, figures = ngspice.run(tmp_path, "cgm_bias start-up", cells(replace),
                                  ngspice.body(BENCH), SS_COLD, temp=-40, vdd=1.14)
    assert result.returncode == 0, result.stdout + result.stderr
    found = startup.figures(tmp_path)
    if start:
        assert found["start_ratio"] == pytest.approx(1.0, abs=0.01)
        assert found["settle_us"] < 2
    else:
        assert found["start_ratio"] < 0.01
        assert found["settle_us"] == pytest.approx(9.0)
    assert 0 < figures["supply_pct"] < 5


def test_a_slow_ramp_starts_the_reference_at_ss_cold(tmp_path):
    """A 100 us ramp gives the core time to drift up on leakage alone, which
    must not release the start-up early."""
    body = ngspice.body(BENCH)
    for old, new in (("pwl(0 0 1u {vdd})", "pwl(0 0 100u {vdd})"),
                     ("let ramp = 1e-6", "let ramp = 100e-6"),
                     ("tran 2n 10u", "tran 20n 110u")):
        assert old in body
        body = body.replace(old, new)
    result, _ = ngspice.run(tmp_path, "cgm_bias slow ramp", cells(), body, SS_COLD,
                            temp=-40, vdd=1.14)
    assert result.returncode == 0, result.stdout + result.stderr
    found = startup.figures(tmp_path)
    assert found["start_ratio"] == pytest.approx(1.0, abs=0.01)
    assert found["settle_us"] < 2
