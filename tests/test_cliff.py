# ----------------------------------------------------------------------
# test_cliff.py   Cn ratio where the block's least mu falls under 1
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest

from farpaircells.blocks import design
from farpaircells.study import cliff
from farpaircells.study.cliff import Cliff
from farpaircells.study.stages import StageError

GHZ = 4.5e9


def points(values):
    """{ratio: (mu, Hz)} of {ratio: mu}."""
    return {ratio: (mu, GHZ) for ratio, mu in values.items()}


# ----------------------------------------------------------------------
# One sweep
# ----------------------------------------------------------------------

def test_a_fall_between_two_steps_is_found_to_the_fine_step():
    coarse = points({0.95: 1.4, 1.0: 1.2, 1.05: 0.6, 1.1: 0.2})
    fine = points({1.01: 1.15, 1.02: 1.05, 1.03: 0.95, 1.04: 0.7})
    found = cliff.cliff(coarse, fine, "case")
    assert found == Cliff(1.02, 1.03, 0.95, 4.5)
    assert cliff.text(found) == "1.03"


def test_the_fine_points_lie_strictly_between_the_steps():
    assert cliff.between(1.0, 1.05) == [1.01, 1.02, 1.03, 1.04]
    assert cliff.between(None, 0.0) == [] and cliff.between(2.0, None) == []


def test_no_fine_fall_leaves_the_step():
    coarse = points({1.0: 1.2, 1.05: 0.6})
    fine = points({1.01: 1.1, 1.02: 1.1, 1.03: 1.1, 1.04: 1.01})
    assert cliff.cliff(coarse, fine, "case").fallen == 1.05


@pytest.mark.parametrize("mu, fallen", [(1.0, 1.05), (1.0001, None)])
def test_mu_just_at_and_just_over_1(mu, fallen):
    """mu of exactly 1 fails B5, so it has fallen; just over 1 it holds."""
    fine = points({1.01: 1.1, 1.02: 1.1, 1.03: 1.1, 1.04: 1.1})
    found = cliff.cliff(points({1.0: 1.2, 1.05: mu}), fine, "case")
    assert found.fallen == fallen


def test_a_sweep_that_never_falls_is_past_the_range():
    found = cliff.cliff(points({0.0: 1.3, 1.0: 1.2, 2.0: 1.1}), {}, "case")
    assert found == Cliff(2.0, None, None, None)
    assert cliff.text(found) == "past 2.00"
    assert cliff.holds(found, 0.8)


def test_a_fall_at_the_first_step_has_no_stable_ratio():
    found = cliff.cliff(points({0.0: 0.9, 0.05: 1.2}), {}, "case")
    assert (found.stable, found.fallen) == (None, 0.0)
    assert cliff.text(found) == "0.00 or under"


def test_a_fall_after_a_recovery_counts_the_first_one():
    coarse = points({0.0: 1.2, 0.05: 0.9, 0.1: 1.2, 0.15: 0.5})
    fine = points({0.01: 1.1, 0.02: 1.0, 0.03: 0.9, 0.04: 0.9})
    assert cliff.cliff(coarse, fine, "case").fallen == 0.02


def test_a_missing_fine_point_fails():
    coarse = points({1.0: 1.2, 1.05: 0.6})
    with pytest.raises(StageError, match="no fine point at Cn/Cgd 1.03"):
        cliff.cliff(coarse, points({1.01: 1.1, 1.02: 1.1, 1.04: 1.1}), "stage1 tt")


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_mu_that_is_no_number_fails(bad):
    with pytest.raises(StageError, match="least mu"):
        cliff.first_fall({0.0: 1.2, 0.05: bad})


def test_no_step_fails():
    with pytest.raises(StageError, match="no Cn step"):
        cliff.first_fall({})


# ----------------------------------------------------------------------
# Rule and corners
# ----------------------------------------------------------------------

@pytest.mark.parametrize("fallen, passes", [(1.04, False), (1.05, True)])
def test_the_rule_just_at_and_just_past_1_3_times_the_chosen_ratio(fallen, passes):
    """1.3 x 0.8 = 1.04: a fall there leaves mu at 1 or under at 1.3
    times the chosen Cn; one at 1.05 keeps 1.04 above 1."""
    assert cliff.holds(Cliff(round(fallen - 0.01, 2), fallen, 0.9, 4.5), 0.8) is passes


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_lowest_cliff_sets_the_corner_in_either_order(order):
    cliffs = {"tt": Cliff(1.07, 1.08, 0.9, 4.5), "ss_hot": Cliff(1.05, 1.06, 0.8, 4.7)}
    assert cliff.lowest({corner: cliffs[corner] for corner in order}) == "ss_hot"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_a_corner_past_the_range_is_never_the_lowest(order):
    cliffs = {"tt": Cliff(2.0, None, None, None), "ss_cold": Cliff(1.9, 1.95, 0.9, 4.0)}
    assert cliff.lowest({corner: cliffs[corner] for corner in order}) == "ss_cold"


def test_a_tie_goes_to_the_first_corner():
    same = Cliff(1.05, 1.06, 0.9, 4.5)
    assert cliff.lowest({"sf": same, "fs": same}) == "sf"


# ----------------------------------------------------------------------
# Netlists and decks
# ----------------------------------------------------------------------

def test_cgd_is_the_chosen_cn_over_the_ratio():
    data = design.load()
    form = data["form"]
    ratio, cgds = cliff.chosen(data, form)
    table = data[form]["neutralization"]
    assert ratio == table["ratio"]
    assert cgds == pytest.approx((table["cn1"] / ratio, table["cn2"] / ratio))


def test_a_form_without_a_ratio_fails():
    data = design.load()
    del data["cdeg"]["neutralization"]["ratio"]
    with pytest.raises(StageError, match="no neutralization ratio"):
        cliff.chosen(data, "cdeg")


def test_each_stage_takes_cgd_times_its_own_parameter(tmp_path):
    data = design.load()
    _, (cgd1, cgd2) = cliff.chosen(data, "cdeg")
    block, _ = cliff.write_netlists(tmp_path / "netlist", data, "cdeg")
    lines = {line.split()[0]: line.split() for line in block.read_text().splitlines()
             if line.startswith("CN")}
    assert lines["CN1P"][1:] == ["o1p", "inn", f"{{{cgd1:.4f}e-15*r1}}"]
    assert lines["CN1N"][1:] == ["o1n", "inp", f"{{{cgd1:.4f}e-15*r1}}"]
    assert lines["CN2P"][1:] == ["outp", "g2n", f"{{{cgd2:.4f}e-15*r2}}"]
    assert lines["CN2N"][1:] == ["outn", "g2p", f"{{{cgd2:.4f}e-15*r2}}"]


@pytest.mark.parametrize("case, stepped", [("stage1", {"r1"}), ("stage2", {"r2"}),
                                           ("block", {"r1", "r2"})])
def test_a_case_steps_only_its_own_stages(case, stepped):
    text = cliff.deck(case, "tt", [], [1.0, 1.05], 0.8)
    assert ".param r1=0.8 r2=0.8" in text
    assert set(re.findall(r"alterparam (r\d) = ", text)) == stepped
    assert text.count("sp dec 100 10meg 20.5g 0") == 2
    assert "set num_threads=1" in text


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(StageError):
        cliff.least_mu(tmp_path, 1.0)


def test_a_garbled_sweep_file_fails(tmp_path):
    (tmp_path / "r1000.s2p").write_text("# Hz S RI R 100\n1e7 0.1 0 garbled\n")
    (tmp_path / "r1000_20g.s2p").write_text("# Hz S RI R 100\n2e10 0 0 0 0 0 0 0 0\n")
    with pytest.raises(StageError):
        cliff.least_mu(tmp_path, 1.0)


def test_the_block_at_tt_holds_at_the_chosen_cn_and_falls_at_twice(tmp_path):
    """A real sweep of both stages at tt: the chosen 0.8 keeps mu above
    1, and 1.6 (the doubled-capacitor fault) does not."""
    data = design.load()
    includes = cliff.write_netlists(tmp_path / "netlist", data, "cdeg")
    found = cliff.sweep(tmp_path / "run", "block", "tt", includes, [0.8, 1.6], 0.8)
    assert found[0.8][0] > 1 >= found[1.6][0]
    assert 10e6 <= found[1.6][1] <= 20e9
    assert np.isfinite(found[0.8][0])


def test_the_report_names_the_lowest_fall_and_the_rule():
    steps = {step: (1.2, 20e9) for step in cliff.STEPS}
    falls = {"stage1": Cliff(1.03, 1.04, 0.5, 5.0), "stage2": Cliff(2.0, None, None, None),
             "block": Cliff(1.05, 1.06, -1.0, 5.2)}
    results = {"ratio": 0.8, "cgd": (54.76, 47.19),
               "coarse": {case: {"tt": steps, "ss_hot": steps} for case in cliff.CASES},
               "cliff": {case: {"tt": Cliff(2.0, None, None, None), "ss_hot": found}
                         for case, found in falls.items()}}
    lines = cliff.report("cdeg", results)
    assert "stage 1 alone: lowest at ss_hot, 1.04, 1.300 x the chosen Cn; the 1.3 x rule fails" in lines
    assert "stage 2 alone: past 2.00 at every corner; the 1.3 x rule holds" in lines
    assert "both stages: lowest at ss_hot, 1.06, 1.325 x the chosen Cn; the 1.3 x rule holds" in lines
