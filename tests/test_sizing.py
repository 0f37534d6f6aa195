# ----------------------------------------------------------------------
# test_sizing.py   Sizing study: sizes, figures, front and choice
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from farpaircells.benches import lna_sp
from farpaircells.blocks import design
from farpaircells.study import cgd, sizing
from farpaircells.study.sizing import Record, SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = sizing.limits()


def record(number, s21, idd, feasible=True, **point):
    constraints = {row: (-1.0 if feasible else 1.0) for row in sizing.CONSTRAINTS}
    return Record(number, point, s21, idd, constraints, {}, {}, 0, 1.0, {})


# ----------------------------------------------------------------------
# Specification and sizes
# ----------------------------------------------------------------------

def test_the_limits_are_the_locked_rows():
    assert TABLE["B1"] == ("max", 8.0)
    assert TABLE["B2"] == ("min", 14.0)
    assert TABLE["B3"] == ("min", 2.0)
    assert TABLE["B4"] == ("max", 6.0)
    assert TABLE["B5"] == ("min", 1.0)
    assert TABLE["B6"] == ("max", -25.0)
    assert TABLE["HEAD"] == ("min", 50.0)


def test_a_limits_file_without_a_row_fails(tmp_path):
    text = cgd.LIMITS.read_text().replace('name = "B4"', 'name = "B4x"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SizingError, match="no row B4"):
        sizing.limits(tmp_path / "limits.toml")


def test_a_garbled_limits_file_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname =")
    with pytest.raises(SizingError):
        sizing.limits(tmp_path / "limits.toml")


@pytest.mark.parametrize("form", design.FORMS)
def test_every_size_of_the_space_is_one_the_generators_accept(form):
    data = design.load()
    base = sizing.point_of(data, form)
    for variable in sizing.SPACE[form]:
        for value in variable.values():
            sized = sizing.apply(data, form, {**base, variable.name: value})
            stage = sized[form]["stage1"]
            assert abs(round(stage["w"] / stage["nf"] / 0.005) * 0.005 - stage["w"] / stage["nf"]) < 1e-9


def test_design_toml_lies_in_the_space():
    data = design.load()
    for form in design.FORMS:
        point = sizing.point_of(data, form)
        for variable in sizing.SPACE[form]:
            assert variable.low <= point[variable.name] <= variable.high


def test_fingers_off_the_rows_fail():
    data = design.load()
    point = {**sizing.point_of(data, "plain"), "nf1": 30}
    with pytest.raises(SizingError, match="common-centroid"):
        sizing.apply(data, "plain", point)


def test_a_point_without_a_variable_fails():
    data = design.load()
    point = sizing.point_of(data, "plain")
    del point["side"]
    with pytest.raises(SizingError, match="side"):
        sizing.apply(data, "plain", point)


def test_the_widths_keep_their_finger():
    data = design.load()
    sized = sizing.apply(data, "plain", {**sizing.point_of(data, "plain"), "nf1": 40, "nf2": 32})
    assert sized["plain"]["stage1"]["w"] == pytest.approx(80.0)
    assert sized["plain"]["stage2"]["w"] == pytest.approx(96.0)
    assert data["plain"]["stage1"]["w"] == 56.0


def test_the_allowance_by_hand():
    # 0.2 x 1.286 fF/um x 72 um + 7 fF + 8/1018 of the 26 um cap_cmim
    # (1.5 x 676 + 0.04 x 104 = 1018.16 fF): 18.518 + 7 + 8.001 fF
    sizes = design.load()["plain"]
    assert sizing.allowance(sizes) == pytest.approx(33.519, abs=2e-3)


# ----------------------------------------------------------------------
# Worst figures and constraints
# ----------------------------------------------------------------------

def corner(s21=12.0, band=2.5, mu=1.5, s12=-60.0, nf=5.0, idd=7.0, head=80.0):
    figures = {"idd_ma": idd, "head_mv": head, "nf": nf}
    for tag in sizing.SCALES:
        figures.update({f"s21_{tag}": s21, f"band_{tag}": band, f"mu_{tag}": mu, f"s12_{tag}": s12})
    return figures


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_corner_is_found_in_either_order(order):
    values = {"a": corner(s21=13.0, idd=7.5, nf=5.5, head=60.0),
              "b": corner(s21=12.0, idd=7.0, nf=5.9, head=70.0)}
    figures, _ = sizing.summary({name: values[name] for name in order}, TABLE)
    assert figures["B2"] == (12.0, "b")
    assert figures["B1"] == (7.5, "a")
    assert figures["B4"] == (5.9, "b")
    assert figures["HEAD"] == (60.0, "a")


@pytest.mark.parametrize("tag", ["nominal", "low", "high"])
def test_the_cn_ends_count_for_band_mu_and_s12(tag):
    figures = corner()
    figures.update({f"band_{tag}": 1.9, f"mu_{tag}": 0.9, f"s12_{tag}": -20.0})
    worst, constraints = sizing.summary({"tt": figures}, TABLE)
    assert worst["B3"][0] == 1.9 and worst["B5"][0] == 0.9 and worst["B6"][0] == -20.0
    assert constraints["B3"] > 0 and constraints["B5"] > 0 and constraints["B6"] > 0


@pytest.mark.parametrize("row, key, inside, outside", [
    ("B3", "band", 2.001, 1.999),
    ("B4", "nf", 5.999, 6.001),
    ("B5", "mu", 1.001, 0.999),
    ("B6", "s12", -25.001, -24.999),
    ("HEAD", "head", 50.001, 49.999),
])
def test_a_figure_just_past_each_limit_is_infeasible(row, key, inside, outside):
    def constraint(value):
        figures = corner(**{{"band": "band", "nf": "nf", "mu": "mu", "s12": "s12",
                             "head": "head"}[key]: value})
        return sizing.summary({"tt": figures}, TABLE)[1][row]
    assert constraint(inside) <= 0 < constraint(outside)


# ----------------------------------------------------------------------
# Front, hypervolume and choice
# ----------------------------------------------------------------------

def test_the_hypervolume_by_hand():
    # two steps to (0 dB, 16 mA): 10 dB over 10 mA, then 2 dB more over 8 mA
    assert sizing.hypervolume([(10.0, 6.0), (12.0, 8.0)]) == pytest.approx(116.0)
    assert sizing.hypervolume([(12.0, 8.0), (10.0, 6.0)]) == pytest.approx(116.0)


def test_a_dominated_point_adds_no_hypervolume():
    assert sizing.hypervolume([(10.0, 6.0), (9.0, 7.0)]) == pytest.approx(100.0)
    assert sizing.hypervolume([(9.0, 7.0), (10.0, 6.0)]) == pytest.approx(100.0)


def test_points_outside_the_reference_add_nothing():
    assert sizing.hypervolume([(-1.0, 6.0), (10.0, 17.0)]) == 0.0
    assert sizing.hypervolume([]) == 0.0


@pytest.mark.parametrize("reverse", [False, True])
def test_the_front_drops_dominated_points(reverse):
    items = [record(0, 10.0, 6.0), record(1, 9.0, 7.0), record(2, 12.0, 8.0), record(3, 12.0, 9.0)]
    if reverse:
        items.reverse()
    assert [item.number for item in sizing.front(items)] == [0, 2]


CHOICES = {
    # among points meeting B1 and B2, the least current
    "b1 and b2": ([record(0, 14.5, 7.5), record(1, 14.1, 7.0), record(2, 15.0, 8.5),
                   record(3, 14.2, 6.0, feasible=False)], 1, "B1 and B2"),
    # none meets B2, so the highest S21 within B1
    "b1 only": ([record(0, 12.0, 7.9), record(1, 12.5, 8.1), record(2, 11.0, 6.0),
                 record(3, 13.0, 7.0, feasible=False)], 0, "B2 missed"),
}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", list(CHOICES))
def test_the_rule_of_the_study_chooses(case, reverse):
    items, number, words = CHOICES[case]
    picked, rule = sizing.choose(items[::-1] if reverse else items, TABLE)
    assert picked.number == number and words in rule


def test_with_nothing_feasible_within_b1_none_is_chosen():
    picked, _ = sizing.choose([record(0, 15.0, 8.5), record(1, 15.0, 7.0, feasible=False)], TABLE)
    assert picked is None


def test_the_convergence_counts_feasible_points_in_trial_order():
    items = [record(0, 10.0, 6.0, feasible=False), record(2, 10.0, 6.0), record(1, 12.0, 8.0)]
    assert sizing.convergence(items) == pytest.approx([0.0, 96.0, 116.0])
    assert sizing.convergence([]) == []


def test_the_first_feasible_trial_is_counted_from_one():
    items = [record(0, 10.0, 9.0, feasible=False), record(1, 10.0, 9.0), record(2, 10.0, 7.0)]
    assert sizing.first_meeting(items, TABLE) == 2
    assert sizing.first_meeting(items, TABLE, with_b1=True) == 3
    assert sizing.first_meeting(items[:1], TABLE) is None


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_a_missing_output_fails(tmp_path):
    with pytest.raises(SizingError):
        sizing.corner_figures(tmp_path, "tt")


def test_a_garbled_sweep_fails(tmp_path):
    (tmp_path / "nominal.s2p").write_text("# Hz S RI R 100\n1e9 0 0 x\n")
    with pytest.raises(SizingError):
        sizing.sweep_figures(tmp_path, "nominal")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def design_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing") / "design"
    data = design.load()
    return folder, sizing.evaluate(data, "plain", sizing.point_of(data, "plain"), folder, TABLE,
                                   corners=["tt"])


def test_cn_is_the_chosen_ratio_of_cgd_at_tt(design_point):
    _, (_, _, _, capacitors) = design_point
    ratio = design.load()["plain"]["neutralization"]["ratio"]
    assert capacitors["cn1"] == pytest.approx(ratio * capacitors["cgd1"])
    assert capacitors["cn2"] == pytest.approx(ratio * capacitors["cgd2"])
    # the neutralization sweep's Cgd of design.toml's stages, finger by finger
    assert capacitors["cgd1"] == pytest.approx(26.477, abs=0.01)
    assert capacitors["cgd2"] == pytest.approx(33.662, abs=0.01)


def test_the_study_figures_agree_with_the_sp_bench(design_point):
    folder, (per_corner, _, _, _) = design_point
    bench = (ROOT / "benches" / "lna_sp.sp").read_text()
    deck = sizing.spice.header(cgd.CORNERS["tt"], [folder / "lna.spice", folder / "cgm_bias.spice"],
                               "sp bench on the sizing netlist")
    text = "\n".join([*deck, ".param cnscale=1"]) + "\n" + bench.split("\n", 1)[1]
    sizing.run_deck(text, folder / "bench", "sp bench", ["grid.s2p", "at_1g_noise.txt"])
    ours = per_corner["tt"]
    theirs = lna_sp.figures(folder / "bench", cgd.CORNERS["tt"].temperature)
    assert ours["s21_nominal"] == pytest.approx(theirs["s21_1g_db"], abs=0.01)
    assert ours["band_nominal"] == pytest.approx(theirs["bw3db_ghz"], rel=0.02)
    assert ours["nf"] == pytest.approx(theirs["nf_1g_db"], abs=0.01)
    assert ours["mu_nominal"] == pytest.approx(theirs["mu_min"], rel=0.01)
    assert ours["s12_nominal"] == pytest.approx(theirs["s12_2g_db"], abs=0.05)


def test_two_trials_of_the_study_run(tmp_path):
    journal = tmp_path / "two.journal"
    result = subprocess.run(
        [sys.executable, "-m", "farpaircells.study.sizing", "run", "--form", "plain",
         "--trials", "2", "--jobs", "2", "--journal", str(journal), "--name", "two",
         "--folder", str(tmp_path / "runs")],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "study two: 2 complete\n" in result.stdout
    study = sizing.load(journal, "two")
    assert len(sizing.records(study)) == 2


def test_two_workers_on_one_journal_share_the_trials(tmp_path):
    journal = tmp_path / "shared.journal"
    workers = [subprocess.Popen([sys.executable, str(CASES / "sizing_worker.py"), str(journal),
                                 str(index)]) for index in (0, 1)]
    for worker in workers:
        assert worker.wait(timeout=120) == 0
    study = sizing.load(journal, "shared")
    trials = study.get_trials(deepcopy=False)
    assert 12 <= len(trials) <= 13
    assert sorted(trial.number for trial in trials) == list(range(len(trials)))
    points = [tuple(sorted(trial.params.items())) for trial in trials]
    assert len(set(points)) == len(points)
    assert {trial.user_attrs["worker"] for trial in trials} == {0, 1}


def test_the_ratio_is_the_form_own_or_else_the_plain_form_one():
    data = {"plain": {"neutralization": {"ratio": 0.8}},
            "cdeg": {"neutralization": {"ratio": 0.7}}, "ncap": {}}
    assert sizing.ratio_of(data, "cdeg") == 0.7
    assert sizing.ratio_of(data, "ncap") == 0.8
    with pytest.raises(sizing.SizingError, match="no neutralization ratio of the ncap form"):
        sizing.ratio_of({"ncap": {}}, "ncap")
    with pytest.raises(sizing.SizingError):
        sizing.ratio_of({"cdeg": {"neutralization": {"ratio": "high"}}}, "cdeg")
