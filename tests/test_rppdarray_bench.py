# ----------------------------------------------------------------------
# test_rppdarray_bench.py   Resistance bench against known resistors
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from cases import ngspice
from farpaircells.benches import rppdarray_deck
from farpaircells.cells import rppdarray

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rppdarray.sp"
TESTS = {test.label: test for test in rppdarray.SIZES}
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"))


def run(tmp_path, cells):
    """Run the bench at tt on the given cells, with the kit's models."""
    return ngspice.run(tmp_path, "rppdarray bench on known resistors", cells,
                       ngspice.body(BENCH), libraries=LIBRARIES)


def known(values, leave_out=(), ports=None):
    """Every test cell as two plain resistors; values maps a label to (a, b) in ohm."""
    text = []
    for label, test in TESTS.items():
        if label in leave_out:
            continue
        a, b = values[label]
        text += [f".subckt {test.name} {ports or ' '.join(test.ports)}",
                 f"RA a1 a2 {a:.6f}", f"RB b1 b2 {b:.6f}", f".ends {test.name}"]
    return "\n".join(text) + "\n"


def hand(test):
    """rsh l / (w + 0.006) + 2 rz with rz = 35e-6 / w, in series and in parallel."""
    unit = 260.0 * test.l / (test.w + 0.006) + 2 * 35e-6 / (test.w * 1e-6)
    return unit * test.series / test.parallel


def test_deck_is_the_generated_one():
    assert BENCH.read_text() == rppdarray_deck.deck()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The bench on the committed subcircuits of cells/."""
    cells = "".join((ROOT / "cells" / f"{test.name}.spice").read_text() for test in TESTS.values())
    result, figures = run(tmp_path_factory.mktemp("schematic"), cells)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures


@pytest.mark.parametrize("label", TESTS)
def test_schematic_against_the_hand_calculation(schematic, label):
    """Sheet and head resistance of the kit's model, within 0.5 %."""
    expected = hand(TESTS[label])
    for name in ("r_a", "r_b", "r_ref"):
        assert schematic[f"{name}_{label}"] == pytest.approx(expected, rel=0.005), name
    assert schematic[f"err_{label}"] == pytest.approx(0.0, abs=1e-3)
    assert schematic[f"mm_{label}"] == pytest.approx(0.0, abs=1e-3)
    assert abs(schematic[f"dev_{label}"]) < 0.5


@pytest.mark.parametrize("order", ["a_larger", "b_larger"])
def test_known_resistors_read_back(tmp_path, schematic, order):
    """Unequal resistors in both orders: the worst err and the sign of mm."""
    reference = {label: schematic[f"r_ref_{label}"] for label in TESTS}

    def pair(label, high, low):
        values = (reference[label] * high, reference[label] * low)
        return values if order == "a_larger" else values[::-1]

    values = {
        "r300": pair("r300", 1.02, 0.99),
        "r150": pair("r150", 1.0151, 1.0),
        "r5k": pair("r5k", 1.0201, 1.017),
    }
    result, figures = run(tmp_path, known(values))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    sign = 1 if order == "a_larger" else -1

    a, b = values["r300"]
    assert figures["r_a_r300"] == pytest.approx(a, rel=1e-4)
    assert figures["r_b_r300"] == pytest.approx(b, rel=1e-4)
    assert figures["err_r300"] == pytest.approx(2.0, rel=1e-3)
    assert figures["mm_r300"] == pytest.approx(sign * 200 * 0.03 / 2.01, rel=1e-3)
    stated = TESTS["r300"].stated()
    assert figures["dev_r300"] == pytest.approx(100 * ((a + b) / 2 / stated - 1), abs=1e-3)

    # just past the load error limit of 1.5 %, the bias resistor's error
    # limit of 2 % and the systematic mismatch limit of 0.3 %
    assert 1.5 < figures["err_r150"] < 1.52
    assert sign * figures["mm_r150"] > 1.4
    assert 2.0 < figures["err_r5k"] < 2.02
    assert 0.3 < sign * figures["mm_r5k"] < 0.31


def test_an_open_resistor_prints_a_failing_error(tmp_path):
    """An open string is a design fault, not broken input, so the run goes on."""
    values = {label: (100.0, 100.0) for label in TESTS}
    head = ".subckt rppdarray_r150 a1 a2 b1 b2 vss\nRA a1 "
    cells = known(values).replace(head + "a2", head + "x")
    assert head + "x" in cells
    result, figures = run(tmp_path, cells)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["r_a_r150"] > 1e12
    assert figures["err_r150"] > 1e9
    assert figures["mm_r150"] == pytest.approx(200.0, rel=1e-6)
    assert "err_r5k" in figures


def test_missing_cell_fails(tmp_path):
    values = {label: (100.0, 100.0) for label in TESTS}
    result, figures = run(tmp_path, known(values, leave_out=("r5k",)))
    assert result.returncode != 0
    assert "mm_r5k" not in figures


def test_garbled_cell_fails(tmp_path):
    values = {label: (100.0, 100.0) for label in TESTS}
    result, figures = run(tmp_path, known(values, ports="a1 a2 b1 b2"))
    assert result.returncode != 0
    assert "mm_r300" not in figures
