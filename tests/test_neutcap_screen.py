# ----------------------------------------------------------------------
# test_neutcap_screen.py   Capacitor screen cells, deck and arithmetic
# ----------------------------------------------------------------------

import itertools
import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from farpaircells import geometry as geo
from farpaircells.benches import neutcap_deck
from farpaircells.cells import neutcap
from farpaircells.kit import RuleError
from farpaircells.study import neutcap_screen as screen
from farpaircells.study.neutcap_screen import ScreenError

ROOT = Path(__file__).resolve().parents[1]
ARRAY = list(neutcap.L9)


# ----------------------------------------------------------------------
# Array and cells
# ----------------------------------------------------------------------

def test_every_pair_of_columns_meets_every_level_pair_once():
    for first, second in itertools.combinations(range(4), 2):
        pairs = sorted((levels[first], levels[second]) for levels in neutcap.L9)
        assert pairs == sorted(itertools.product(range(3), repeat=2))


@pytest.mark.parametrize("levels", list(itertools.product(range(3), repeat=4)))
def test_every_level_combination_is_legal(levels):
    neutcap.screen_cap(levels).check()


def test_confirmation_and_core_cells_are_outside_the_array():
    assert tuple(neutcap.CONFIRM) not in neutcap.L9
    assert tuple(neutcap.CORE) not in neutcap.L9
    assert [test.label for test in neutcap.SCREEN] == [f"r{k}" for k in range(1, 10)] + \
        ["confirm", "core"]


@pytest.mark.parametrize("levels", [(0, 0, 3, 0), (0, 0, 0), (-1, 0, 0, 0)])
def test_a_level_off_the_array_is_refused(levels, tmp_path):
    test = neutcap.ScreenCell(levels, "bad")
    with pytest.raises(RuleError, match="screen levels"):
        neutcap.write_screen(test, tmp_path / "gds", tmp_path / "cells")
    assert not (tmp_path / "gds").exists()


def test_screen_cell_holds_the_fixture_alone():
    text = neutcap.screen_subcircuit(neutcap.SCREEN[0])
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == ["XM1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1"]
    assert ".subckt neutcap_l9_r1 dp dn gp gn d g s vss" in text


def test_committed_netlists_and_config_are_the_written_ones():
    for test in neutcap.SCREEN:
        assert (ROOT / "cells" / f"{test.name}.spice").read_text() == \
            neutcap.screen_subcircuit(test), test.name
    assert (ROOT / "signoff" / "neutcap_screen.toml").read_text() == screen.config_text()


def texts(cell, layout, metal):
    index = geo.layer(layout, f"{metal}.text")
    return {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}


def test_screen_cell_labels_every_port_in_the_top_cell():
    layout = geo.new_layout()
    cell = neutcap.draw_screen(layout, neutcap.SCREEN[4])
    labels = texts(cell, layout, "Metal1") | texts(cell, layout, "Metal2") | \
        texts(cell, layout, "Metal3")
    assert {"dp", "dn", "gp", "gn", "d", "g", "s", "vss"} <= labels
    assert cell.child_cells() == 0


def test_fixture_keeps_its_gap_from_the_capacitor():
    layout = geo.new_layout()
    test = neutcap.SCREEN[2]
    assert test.cap.metals == "m3m4"
    cell = neutcap.draw_screen(layout, test)
    ring = db.Region(cell.begin_shapes_rec(geo.layer(layout, "Activ"))).bbox()
    comb = db.Region(cell.begin_shapes_rec(geo.layer(layout, "Metal4"))).bbox()
    assert (comb.left - ring.right) * layout.dbu >= neutcap.FIXTURE_GAP - 1e-6


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_deck_drives_each_drain_once_and_reads_both_gates():
    text = neutcap_deck.screen_deck([neutcap.SCREEN[0]])
    assert "VPR1DP pr1dp 0 0 ac 1" in text and "VNR1DN nr1dn 0 0 ac 1" in text
    assert text.count(" ac 1") == 2
    assert "let cw_p_r1 = imag(i(vpr1gn))" in text
    assert "let own_p_r1 = imag(i(vpr1gp))" in text
    assert "XPR1 pr1dp pr1dn pr1gp pr1gn 0 0 0 0 neutcap_l9_r1" in text


# ----------------------------------------------------------------------
# Signal-to-noise ratio
# ----------------------------------------------------------------------

def test_sn_of_one_run_against_a_hand_calculation():
    # y = 0.5 and 1.0: mean(1/y^2) = (4 + 1) / 2 = 2.5, SN = -10 log10 2.5 = -3.9794 dB
    assert screen.sn_larger([0.5, 1.0]) == pytest.approx(-3.979400, abs=1e-6)
    assert screen.sn_larger([1.0, 0.5]) == pytest.approx(-3.979400, abs=1e-6)
    assert screen.sn_larger([2.0, 2.0]) == pytest.approx(20 * math.log10(2.0))


@pytest.mark.parametrize("values", [[0.5, 0.0], [-0.5, 1.0], [1.0, float("nan")], []])
def test_sn_refuses_a_non_positive_or_missing_response(values):
    with pytest.raises(ScreenError):
        screen.sn_larger(values)


def test_sn_just_above_zero_is_finite():
    assert screen.sn_larger([1e-9, 1.0]) == pytest.approx(-10 * math.log10((1e18 + 1) / 2))


# ----------------------------------------------------------------------
# Response table and contributions
# ----------------------------------------------------------------------

def test_one_factor_takes_the_whole_sum_of_squares():
    sn = [10.0 * levels[1] for levels in ARRAY]
    squares, shares, total = screen.contributions(ARRAY, sn)
    assert shares == pytest.approx([0.0, 100.0, 0.0, 0.0], abs=1e-9)
    # levels 0, 10, 20 dB, three runs each about a grand mean of 10 dB
    assert total == pytest.approx(600.0)


def test_two_factors_share_by_their_squares():
    sn = [1.0 * levels[0] + 2.0 * levels[3] for levels in ARRAY]
    squares, shares, total = screen.contributions(ARRAY, sn)
    assert shares == pytest.approx([20.0, 0.0, 0.0, 80.0])
    assert sum(shares) == pytest.approx(100.0)


def test_four_factors_of_any_response_sum_to_one_hundred():
    sn = [math.sin(3.1 * k) + 0.2 * k for k in range(9)]
    squares, shares, total = screen.contributions(ARRAY, sn)
    assert sum(squares) == pytest.approx(total)
    assert sum(shares) == pytest.approx(100.0)


def test_equal_runs_have_no_contribution():
    with pytest.raises(ScreenError, match="same SN"):
        screen.contributions(ARRAY, [3.0] * 9)


def test_an_unbalanced_array_fails():
    with pytest.raises(ScreenError, match="not balanced"):
        screen.response_table(ARRAY[:8] + [(0, 0, 0, 0)], [0.0] * 9)


@pytest.mark.parametrize("means, best", [
    ([1.0, 2.0, 3.0], 2),
    ([3.0, 2.0, 1.0], 0),
    ([1.0, 3.0, 2.0], 1),
    ([2.0, 1.0, 2.0], 0),
])
def test_best_level_in_both_orders(means, best):
    assert screen.best_levels([means]) == (best,)


def test_prediction_adds_the_level_effects():
    table = [[1.0, 2.0, 3.0], [0.0, 2.0, 4.0]]
    assert screen.predict(table, 2.0, (2, 2)) == pytest.approx(2.0 + 1.0 + 2.0)


def test_confirmation_outside_the_array_is_the_best_combination():
    sn = [levels[0] - levels[1] + levels[2] + levels[3] for levels in ARRAY]
    table, grand = screen.response_table(ARRAY, sn)
    chosen, in_array = screen.confirmation(ARRAY, table, grand)
    assert chosen == (2, 0, 2, 2) and not in_array


def test_confirmation_in_the_array_takes_the_next_best():
    # best levels (0, 0, 0, 0) are run 1, and (0, 0, 0, 1) is the best outside
    sn = [-(4 * l0 + 3 * l1 + 2 * l2 + l3) for l0, l1, l2, l3 in ARRAY]
    table, grand = screen.response_table(ARRAY, sn)
    assert screen.best_levels(table) == (0, 0, 0, 0)
    chosen, in_array = screen.confirmation(ARRAY, table, grand)
    assert chosen == (0, 0, 0, 1) and in_array


# ----------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------

def report_file(tmp_path, values, drop=None):
    figures = {}
    for test in neutcap.SCREEN:
        for kind in screen.KINDS:
            for comb in screen.COMBS:
                key = f"spec.{screen.row(test, kind, comb)}"
                if key != drop:
                    figures[key] = {"value": values(test, kind, comb), "recorded": False}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"figures": figures}}}))
    return path


def plausible(test, kind, comb):
    if kind == "own":
        return 0.01
    return test.cap.stated()


def test_a_whole_report_reads(tmp_path):
    values = screen.read_report(report_file(tmp_path, plausible))
    assert len(values) == len(neutcap.SCREEN)
    assert values["r1"][("cw", "p")] == pytest.approx(neutcap.SCREEN[0].cap.stated())


def test_a_run_missing_from_the_report_fails(tmp_path):
    path = report_file(tmp_path, plausible, drop="spec.SCR_R7_CW_N")
    with pytest.raises(ScreenError, match="neutcap_l9_r7 has no figure spec.SCR_R7_CW_N"):
        screen.read_report(path)


@pytest.mark.parametrize("garbled", ["12.3 fF", None, float("inf"), True])
def test_a_garbled_value_fails(tmp_path, garbled):
    def values(test, kind, comb):
        return garbled if test.label == "r3" and kind == "cw" and comb == "p" else 1.0
    path = report_file(tmp_path, values)
    with pytest.raises(ScreenError, match="SCR_R3_CW_P of neutcap_l9_r3 is not a number"):
        screen.read_report(path)


def test_a_non_positive_capacitance_fails_the_screen(tmp_path):
    def values(test, kind, comb):
        return -0.5 if test.label == "r5" and kind == "cw" else test.cap.stated()
    with pytest.raises(ScreenError, match="not positive"):
        screen.screen(screen.read_report(report_file(tmp_path, values)))


def test_a_missing_or_broken_report_fails(tmp_path):
    with pytest.raises(ScreenError, match="no sign-off report"):
        screen.read_report(tmp_path / "absent.json")
    broken = tmp_path / "report.json"
    broken.write_text("{\"checks\": ")
    with pytest.raises(ScreenError, match="not a sign-off report"):
        screen.read_report(broken)
    broken.write_text("{\"checks\": {}}")
    with pytest.raises(ScreenError, match="not a sign-off report"):
        screen.read_report(broken)


def test_a_confirmation_cell_off_the_chosen_levels_fails(tmp_path):
    # y falls with finger count, so the screen would choose n = 6
    def values(test, kind, comb):
        return 0.01 if kind == "own" else test.cap.area() / test.cap.n
    with pytest.raises(ScreenError, match="set CONFIRM"):
        screen.screen(screen.read_report(report_file(tmp_path, values)))


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    assert screen.main(["report", str(tmp_path / "absent.json")]) == 1
    assert "no sign-off report" in capsys.readouterr().err


def test_main_prints_contributions_that_sum_to_one_hundred(tmp_path, capsys):
    # the generator's stated values choose the same confirmation cell as the
    # extracted ones (Geometry screen of the neutralization capacitor, 5.2)
    def values(test, kind, comb):
        return 0.0 if kind == "own" else test.cap.stated()
    assert screen.main(["report", str(report_file(tmp_path, values))]) == 0
    out = capsys.readouterr().out
    assert "shares sum to 100.00 %" in out
    assert "confirmation cell: w 0.2, s 0.21, metals m3m4, n 14" in out
