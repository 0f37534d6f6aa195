# ----------------------------------------------------------------------
# test_budget.py   Hand budget algebra, op parser and device run
# ----------------------------------------------------------------------

import math

import pytest

from cases import ngspice
from farpaircells import kit
from farpaircells.study import budget
from farpaircells.study.budget import BudgetError

FIGURES = {"g": 0.2e-3, "go": 10e-6, "cin": 1.2e-15, "cgd": 0.4e-15, "cd": 0.6e-15}
OMEGA = 2 * math.pi * 2e9

TABLE = """\
 PSP103VA: A simulator independent device loaded with OSDI
     device    n.xm.nsg13_lv_nmos
      model xm:sg13g2_lv_nmos_psp
        ids           0.000227887
         gm            0.00223727
        gds           0.000105657
        cgg           3.60438e-15
        cgd           1.75059e-17
      cgdol           4.43089e-15
      cgsol            4.8253e-15
        cjd           1.75854e-15
        vds                   0.8
       vdss              0.184896
"""


def table_with(**values):
    lines = []
    for line in TABLE.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in values:
            line = f"{words[0]:>11} {values[words[0]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Algebra
# ----------------------------------------------------------------------

def test_design_against_the_hand_calculation():
    # gm2  = 0.8 (1/200 + 1/50) / (1 - 0.8 x 10/200)  = 0.02 / 0.96     = 20.8333 mS
    # W2   = 20.8333 mS / 0.2 mS/um                                      = 104.1667 um
    # Cin2 = 104.1667 um x (1.2 + 0.4 x 0.8) fF/um                       = 158.3333 fF
    # A1   = 10^0.7 / 2 / 0.8 = 5.011872 / 1.6                           = 3.132420
    # A1 w cd   = 3.132420 x 1.2566371e10 x 0.6e-15                      = 23.6179 uS/um
    # A1 w Cin2 = 3.132420 x 1.2566371e10 x 158.3333e-15                 = 6.232499 mS
    # W1   = 6.232499 mS / (200 - 23.6179) uS/um                         = 35.3352 um
    # C1   = 158.3333 fF + 35.3352 um x 0.6 fF/um                        = 179.5345 fF
    # R1   = 1 / (1.2566371e10 x 179.5345e-15)                           = 443.2434 ohm
    # RL1  = 1 / (1/443.2434 - 10e-6 x 35.3352) = 1 / (2.256097 - 0.353352) mS = 525.5567 ohm
    point = budget.design(FIGURES, 0.8, 200.0)
    assert point["feasible"]
    assert point["gm2"] * 1e3 == pytest.approx(20.8333, rel=1e-5)
    assert point["width2"] == pytest.approx(104.1667, rel=1e-5)
    assert point["cin2"] * 1e15 == pytest.approx(158.3333, rel=1e-5)
    assert point["gain1"] == pytest.approx(3.132420, rel=1e-5)
    assert point["width1"] == pytest.approx(35.3352, rel=1e-5)
    assert point["c1"] * 1e15 == pytest.approx(179.5345, rel=1e-5)
    assert point["r1"] == pytest.approx(443.2434, rel=1e-5)
    assert point["load1"] == pytest.approx(525.5567, rel=1e-5)
    assert point["f1"] == pytest.approx(2e9, rel=1e-9)

    # I at 20 uA/um and k 1.1 = 2 x 20e-6 x (35.3352 + 104.1667) + 0.26e-3 x 1.1 = 5.866075 mA
    assert budget.current(point, 20e-6, 1.1) * 1e3 == pytest.approx(5.866075, rel=1e-5)


@pytest.mark.parametrize("past, feasible", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_stage1_pole_limit(past, feasible):
    """g against A1 w cd, with A1 3 and a small go."""
    figures = dict(FIGURES, go=1e-6, cd=FIGURES["g"] / (3.0 * OMEGA) * past)
    point = budget.stage1(figures, 3.0, 100e-15)
    assert point["feasible"] is feasible
    if feasible:
        assert point["width1"] > 0 and point["load1"] > 0
    else:
        assert "gm/W" in point["reason"]


@pytest.mark.parametrize("past, feasible", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_stage1_intrinsic_gain_limit(past, feasible):
    figures = dict(FIGURES, cd=0.0, go=FIGURES["g"] / 3.0 * past)
    point = budget.stage1(figures, 3.0, 100e-15)
    assert point["feasible"] is feasible
    if feasible:
        assert point["load1"] > 0
    else:
        assert "gm/gds" in point["reason"]


@pytest.mark.parametrize("past, feasible", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_stage2_intrinsic_gain_limit(past, feasible):
    figures = dict(FIGURES, go=FIGURES["g"] / 0.8 * past)
    point = budget.stage2(figures, 0.8, 200.0)
    assert point["feasible"] is feasible


@pytest.mark.parametrize("margin, feasible", [(1e-6, True), (-1e-6, False)])
def test_drain_bound(margin, feasible):
    """Stage 2 drops 20 uA/um x 104.1667 um x 200 ohm = 0.416667 V, more than stage 1."""
    supply = budget.VDS + 0.416667 + margin
    point = budget.sweep(FIGURES, 20e-6, 1.0, supply, gains2=(0.8,), loads2=(200.0,))
    assert point["feasible"] is feasible
    if not feasible:
        assert "every drain under" in point["reason"]


def test_sweep_reports_an_infeasible_corner():
    """No grid point meets the pole, so the least A1 (A2 1.5) is reported."""
    point = budget.sweep(dict(FIGURES, cd=1e-12), 20e-6, 1.0, 1.2)
    assert not point["feasible"]
    assert "gm/W" in point["reason"] and "A1 1.671" in point["reason"]


def test_sweep_reports_a_stage2_failure():
    """gm/gds of 0.2 is under every A2 of the grid, so the least A2 is reported."""
    point = budget.sweep(dict(FIGURES, go=FIGURES["g"] / 0.2), 20e-6, 1.0, 1.2)
    assert not point["feasible"]
    assert point["reason"] == "A2 0.300 >= gm/gds 0.200"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_current(order):
    points = [{"name": "low", "current": 5.0e-3}, {"name": "high", "current": 5.1e-3}]
    assert budget.least([points[i] for i in order])["name"] == "low"


def test_least_of_nothing():
    with pytest.raises(BudgetError):
        budget.least([])


def test_edge_of_the_grid():
    assert budget.edge({"gain2": 0.30, "load2": 200.0})
    assert budget.edge({"gain2": 0.80, "load2": 400.0})
    assert not budget.edge({"gain2": 0.80, "load2": 200.0})


@pytest.mark.parametrize("past, closes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_closing_limit(past, closes):
    factor = 1.159
    figure, within, _ = budget.closing({"ss_hot": 8e-3 / factor * past}, factor)
    assert within is closes
    assert figure * 1e3 == pytest.approx(8 * past, rel=1e-9)


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold_rhigh"), ("ff_cold_rhigh", "ss_hot")])
def test_closing_takes_the_largest(order):
    currents = {"ss_hot": 6.8e-3, "ff_cold_rhigh": 5.4e-3}
    figure, _, worst = budget.closing({name: currents[name] for name in order}, 1.159)
    assert worst == "ss_hot"
    assert figure * 1e3 == pytest.approx(6.8 * 1.159)


def test_budget_of_an_infeasible_corner_does_not_close():
    devices = {name: FIGURES for name in budget.CORNERS}
    devices["ss_hot"] = dict(FIGURES, cd=1e-12)
    lines = budget.budget(devices, supply=1.6)
    assert any(line.startswith("ss_hot ") and "infeasible" in line for line in lines)
    assert lines[-1] == "does not close: no feasible point at ss_hot"


# ----------------------------------------------------------------------
# Operating-point table
# ----------------------------------------------------------------------

def test_parse_the_table():
    values = budget.parse(TABLE)
    assert values["gm"] == 0.00223727 and values["cgdol"] == 4.43089e-15

    # cin = (3.60438 + 4.8253 + 4.43089) / 10, cgd = (0.0175059 + 4.43089) / 10,
    # cd = (1.75854 + 4.43089) / 10, all fF/um
    figures = budget.per_width(values)
    assert figures["density"] * 1e6 == pytest.approx(22.7887)
    assert figures["g"] * 1e3 == pytest.approx(0.223727)
    assert figures["go"] * 1e6 == pytest.approx(10.5657)
    assert figures["cin"] * 1e15 == pytest.approx(1.286057)
    assert figures["cgd"] * 1e15 == pytest.approx(0.4448396)
    assert figures["cd"] * 1e15 == pytest.approx(0.618943)


@pytest.mark.parametrize("text", [
    TABLE.replace("0.00223727", "0.0022#3727"),
    TABLE.replace("        gds", "        gds  S"),
    TABLE + "Error: no convergence\n",
    table_with(cgd="nan"),
], ids=["number", "extra word", "stray line", "nan"])
def test_parse_fails_on_a_garbled_line(text):
    with pytest.raises(BudgetError):
        budget.parse(text)


def test_parse_fails_on_a_missing_parameter():
    text = "".join(line + "\n" for line in TABLE.splitlines() if "cjd" not in line)
    with pytest.raises(BudgetError, match="cjd"):
        budget.parse(text)


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_parse_fails_on_an_empty_text(text):
    with pytest.raises(BudgetError, match="no device"):
        budget.parse(text)


# ----------------------------------------------------------------------
# Device run
# ----------------------------------------------------------------------

def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BudgetError, match="not on the PATH"):
        budget.measure("tt", tmp_path)


def test_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    with pytest.raises(BudgetError, match="nokit"):
        budget.measure("tt", tmp_path)


def test_crashed_run(tmp_path, monkeypatch, capsys):
    ngspice.fake(tmp_path, monkeypatch, "echo 'fatal error' \nexit 1\n")
    with pytest.raises(BudgetError, match="exited with 1"):
        budget.measure("tt", tmp_path)
    assert budget.main([]) == 1
    assert "budget: ngspice at" in capsys.readouterr().err


def test_run_without_a_table(tmp_path, monkeypatch):
    ngspice.fake(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(BudgetError, match="wrote no ops.txt"):
        budget.measure("tt", tmp_path)


@pytest.mark.parametrize("values, settled", [
    ({"ids": 2.275e-4 * 1.0099}, True),
    ({"ids": 2.275e-4 * 1.0101}, False),
    ({"ids": 2.275e-4 * 0.9899}, False),
    ({"ids": 2.275e-4, "vds": 0.8009}, True),
    ({"ids": 2.275e-4, "vds": 0.8011}, False),
])
def test_servo_settled(tmp_path, monkeypatch, values, settled):
    ngspice.fake(tmp_path, monkeypatch, f"cat > ops.txt <<'END'\n{table_with(**values)}END\n")
    if settled:
        assert budget.measure("tt", tmp_path)["g"] * 1e3 == pytest.approx(0.223727)
    else:
        with pytest.raises(BudgetError, match="settled|vds"):
            budget.measure("tt", tmp_path)


def test_device_at_tt(tmp_path):
    """gm/W in a broad physical window, and Cgd/W in the process specification's
    NMOS Miller capacitance window (0.32 to 0.40 fF/um) widened to 0.25 to 0.5."""
    figures = budget.measure("tt", tmp_path)
    assert figures["density"] * 1e6 == pytest.approx(22.75, rel=0.01)
    assert 0.1e-3 <= figures["g"] <= 0.4e-3
    assert 0.25e-15 <= figures["cgd"] <= 0.5e-15
    assert list(tmp_path.iterdir()) == []
