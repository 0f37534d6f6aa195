# ----------------------------------------------------------------------
# test_neutcap_bench.py   Capacitor bench against known capacitors
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from cases import ngspice, neutcap_caps
from farpaircells.benches import neutcap_deck
from farpaircells.cells import neutcap

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "neutcap.sp"
STATED = {test.label: test.cap.stated() for test in neutcap.SIZES}


def run(tmp_path, cells):
    """Run the bench at tt on the given cells, with the kit's models."""
    return ngspice.run(tmp_path, "neutcap bench on known capacitors", cells, ngspice.body(BENCH))


def values(dp_gn, dn_gp, dp_gp, dn_gn):
    return {("dp", "gn"): dp_gn, ("dn", "gp"): dn_gp, ("dp", "gp"): dp_gp, ("dn", "gn"): dn_gn}


def test_deck_is_the_generated_one():
    assert BENCH.read_text() == neutcap_deck.deck()


@pytest.mark.parametrize("order", ["p_larger", "n_larger"])
def test_known_capacitors_read_back(tmp_path, order):
    """Unequal capacitors in both orders give the same worst figures."""
    c22 = (20.0, 22.0) if order == "n_larger" else (22.0, 20.0)
    own = (1.0, 3.0) if order == "n_larger" else (3.0, 1.0)
    just_past = (STATED["c11"], STATED["c11"] * 1.0101)
    if order == "p_larger":
        just_past = just_past[::-1]
    cells = neutcap_caps.netlist({
        "c11": values(*just_past, 0.0, 0.0),
        "c22": values(*c22, *own),
        "c30": values(STATED["c30"], STATED["c30"], 0.5, 0.5),
        "c60": values(STATED["c60"] * 1.051, STATED["c60"] * 1.051, 0.0, 0.0),
    })
    result, figures = run(tmp_path, cells)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    assert figures[f"cw_{'n' if order == 'n_larger' else 'p'}_c22"] == pytest.approx(22.0, rel=2e-3)
    assert figures[f"cw_{'p' if order == 'n_larger' else 'n'}_c22"] == pytest.approx(20.0, rel=2e-3)
    assert figures["mm_c22"] == pytest.approx(200 * 2 / 42, rel=5e-3)
    assert figures["err_c22"] == pytest.approx(100 * (22.0 / STATED["c22"] - 1), rel=5e-3)
    assert figures["own_c22"] == pytest.approx(3.0, abs=0.01)
    assert figures["cpa_c22"] == pytest.approx(21.0 / neutcap.SIZES[1].cap.area(), rel=2e-3)

    # just past the limits of 1 % and 5 %
    assert 1.0 < figures["mm_c11"] < 1.01
    assert figures["err_c11"] == pytest.approx(1.01, rel=0.01)
    assert 5.0 < figures["err_c60"] < 5.2
    assert figures["mm_c30"] < 0.01 and figures["err_c30"] < 0.01
    assert figures["own_c30"] == pytest.approx(0.5, abs=0.01)


def test_missing_cell_fails(tmp_path):
    cells = neutcap_caps.netlist({test.label: values(10.0, 10.0, 0.0, 0.0)
                                  for test in neutcap.SIZES}, leave_out=("c60",))
    result, figures = run(tmp_path, cells)
    assert result.returncode != 0
    assert "mm_c60" not in figures
