# ----------------------------------------------------------------------
# test_bias.py   Gate-bias sweep of a stage
# ----------------------------------------------------------------------

import pytest

from farpaircells.blocks import design, lna
from farpaircells.study import bias, stages
from farpaircells.study.bias import Point
from farpaircells.study.stages import StageError

FORM = "plain"


def point(nfmin, gain=10.0):
    return Point(vgs=0.6, ids=1e-3, density=20.0, gmax_db=gain, nfmin_db=nfmin)


@pytest.mark.parametrize("values, index", [((1.2, 0.9, 1.1), 1), ((0.9, 1.2, 1.1), 0),
                                           ((1.1, 1.2, 0.9), 2)])
def test_the_least_nfmin_in_any_order(values, index):
    points = [point(value) for value in values]
    assert bias.best(points, "nfmin_db", "min") is points[index]


def test_the_greatest_gain_and_a_tie_to_the_first():
    points = [point(1.0, 12.0), point(1.0, 15.0), point(1.0, 15.0)]
    assert bias.best(points, "gmax_db", "max") is points[1]


def test_no_points_fail():
    with pytest.raises(StageError, match="no points"):
        bias.best([], "nfmin_db", "min")


def test_the_deck_opens_the_forcing_resistor_for_the_first_run(tmp_path):
    text = bias.deck(FORM, 1, "tt", tmp_path / "stage.spice", 21.18, gates=(0.5, 0.6))
    lines = text.splitlines()
    assert "RGATE vgate ibn 1e12" in lines
    assert lines.index("alter RGATE = 1e-3") > lines.index("wrs2p nominal.s2p")
    assert [line for line in lines if line.startswith("alter VGATE")] == \
        ["alter VGATE dc = 0.5000", "alter VGATE dc = 0.6000"]


@pytest.fixture(scope="module")
def stage_tt(tmp_path_factory):
    """Stage 1 at tt at its own bias, then forced to its own gate voltage
    and 50 mV over it."""
    folder = tmp_path_factory.mktemp("bias_tt")
    chosen = lna.neutralization(design.load(), FORM)[0]
    stage_file = stages.write_stage(folder, FORM, 1)
    stages.run_deck(bias.deck(FORM, 1, "tt", stage_file, chosen, gates=(0.5963, 0.6463)),
                    folder, "tt", ["nominal.s2p", "vg_001_noise.txt"])
    width = stages.pair(FORM, 1).w
    return [bias.read_point(folder, name, width, 27) for name in ("nominal", "vg_000", "vg_001")]


def test_forcing_the_reference_gate_voltage_gives_its_current(stage_tt):
    nominal, forced, _ = stage_tt
    assert nominal.vgs == pytest.approx(0.5963, abs=1e-4)
    assert forced.ids == pytest.approx(nominal.ids, rel=2e-3)
    assert forced.nfmin_db == pytest.approx(nominal.nfmin_db, abs=0.01)
    assert nominal.density == pytest.approx(nominal.ids / stages.pair(FORM, 1).w * 1e6)


def test_more_gate_voltage_buys_gain_and_lower_nfmin(stage_tt):
    _, forced, higher = stage_tt
    assert higher.density > 1.3 * forced.density
    assert higher.gmax_db > forced.gmax_db
    assert higher.nfmin_db < forced.nfmin_db


def test_a_point_off_1_ghz_fails(tmp_path):
    (tmp_path / "p_op.txt").write_text("".join(f"{name} = 1e-3\n" for name in stages.OPERATING))
    (tmp_path / "p.s2p").write_text("# Hz S RI R 100\n2e9 0 0 0 0 0 0 0 0\n")
    with pytest.raises(StageError, match="exactly 1 GHz"):
        bias.read_point(tmp_path, "p", 56.0, 27)


def test_a_crashed_run_fails_the_study(tmp_path, monkeypatch, capsys):
    from cases import ngspice
    ngspice.fake(tmp_path, monkeypatch, "echo 'fatal error'\nexit 1\n")
    monkeypatch.setattr(bias, "RUNS", tmp_path / "runs")
    assert bias.main(["--jobs", "1"]) == 1
    assert "bias: ngspice at" in capsys.readouterr().err
