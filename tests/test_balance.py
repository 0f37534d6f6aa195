# ----------------------------------------------------------------------
# test_balance.py   Coupling balance reader of the extracted pair
# ----------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from farpaircells.benches import balance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def limits():
    """Balance limits of the locked signoff/primitives.limits.toml, by figure."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    found = {}
    for row in config["spec"]:
        if row["figure"].startswith("bal_w"):
            found.setdefault(row["figure"].split(".")[1], set()).add(row["max"])
    assert set(found) == {"own_pct", "cross_pct"}
    assert all(len(values) == 1 for values in found.values())
    return {name: values.pop() for name, values in found.items()}


def pair(own=(1.0, 1.0), cross=(0.3, 0.3)):
    """A pair netlist with the four couplings in fF, each split over two pieces."""
    lines = [".subckt pair dp dn gp gn tail vss"]
    for (first, second), value in zip((("dp", "gp"), ("dn", "gn"), ("dp", "gn"), ("dn", "gp")),
                                      own + cross):
        lines.append(f"C{len(lines)} {first}__1 {second} {value / 4:.9g}f")
        lines.append(f"C{len(lines)} {first} {second}__2 {value * 3 / 4:.9g}f")
    lines.append(".ends pair")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_case_netlist():
    figures = balance.figures((CASES / "balance_pair.spice").read_text(), "pair")
    assert figures["c_dp_gp_ff"] == pytest.approx(1.00)
    assert figures["c_dn_gn_ff"] == pytest.approx(0.96)
    assert figures["c_dp_gn_ff"] == pytest.approx(0.30)
    assert figures["c_dn_gp_ff"] == pytest.approx(0.33)
    assert figures["own_pct"] == pytest.approx(100 * 0.04 / 0.98)
    assert figures["cross_pct"] == pytest.approx(100 * 0.03 / 0.315)


@pytest.mark.parametrize("own, cross", [((1.0, 0.9), (0.3, 0.33)), ((0.9, 1.0), (0.33, 0.3))])
def test_both_orders_give_the_same_figure(own, cross):
    figures = balance.figures(pair(own, cross), "pair")
    assert figures["own_pct"] == pytest.approx(100 * 0.1 / 0.95)
    assert figures["cross_pct"] == pytest.approx(100 * 0.03 / 0.315)


@pytest.mark.parametrize("name", ["own_pct", "cross_pct"])
@pytest.mark.parametrize("side", [-1, 1])
def test_just_past_and_inside_the_limit(name, side):
    limit = limits()[name]
    ratio = limit * (1 + side * 0.01) / 100
    low, high = 1.0 - ratio / 2, 1.0 + ratio / 2
    if name == "own_pct":
        figure = balance.figures(pair(own=(high, low)), "pair")[name]
    else:
        figure = balance.figures(pair(cross=(low, high)), "pair")[name]
    assert (figure > limit) == (side > 0)
    assert figure == pytest.approx(limit * (1 + side * 0.01))


def test_one_side_without_coupling():
    assert balance.figures(pair(cross=(0.0, 0.3)), "pair")["cross_pct"] == pytest.approx(200)


def test_pieces_and_suffixes():
    assert balance.net("dp__label1xt0") == "dp"
    assert balance.net("x1_n") == "x1_n"
    assert balance.value("2.5f") * 1e15 == pytest.approx(2.5)
    assert balance.value("1meg") == pytest.approx(1e6)
    assert balance.value("3e-16") * 1e15 == pytest.approx(0.3)
    assert balance.value("0.2fF") * 1e15 == pytest.approx(0.2)


# ----------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------

BROKEN = {
    "no_subcircuit": ".subckt other dp dn gp gn\nC1 dp gp 1f\n.ends\n",
    "short_line": ".subckt pair dp dn gp gn\nC1 dp gp\n.ends\n",
    "negative": ".subckt pair dp dn gp gn\nC1 dp gp -1f\nC2 dn gn 1f\n.ends\n",
    "no_coupling": ".subckt pair dp dn gp gn\nC1 dp gp 1f\nC2 dn gn 1f\n.ends\n",
    "lone_continuation": "+ 1f\n.subckt pair dp dn gp gn\n.ends\n",
    "not_finite": ".subckt pair dp dn gp gn\nC1 dp gp 1e999\n.ends\n",
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_netlist_raises(kind):
    with pytest.raises(balance.NetlistError):
        balance.figures(BROKEN[kind], "pair")


def test_garbled_line_exits_2(capsys):
    assert balance.main(["pair", str(CASES / "balance_garbled.spice")]) == 2
    assert "1.0x2f" in capsys.readouterr().err


def test_missing_netlist_exits_2(tmp_path, capsys):
    assert balance.main(["pair", str(tmp_path / "absent.spice")]) == 2
    assert capsys.readouterr().out == ""


def test_netlist_from_the_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "balance_pair.spice"))
    assert balance.main(["pair"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["own_pct"]) == pytest.approx(100 * 0.04 / 0.98, rel=1e-5)


def test_no_netlist_at_all_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main(["pair"]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_module_entry():
    run = subprocess.run([sys.executable, "-m", "farpaircells.benches.balance", "pair",
                          str(CASES / "balance_pair.spice")],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0
    assert run.stdout.splitlines()[0].startswith("own_pct = ")
