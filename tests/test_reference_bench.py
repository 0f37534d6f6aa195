# ----------------------------------------------------------------------
# test_reference_bench.py   Command bench of the cgm_bias reference
# ----------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from cases import ngspice
from farpaircells import kit
from farpaircells.benches import reference
from farpaircells.benches.reference import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FINGERS = CASES / "reference_fingers.spice"
SCHEMATIC = ROOT / "cells" / "cgm_bias.spice"
LNA = ROOT / "cells" / "lna.spice"
TT = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))

COUNTS = {"XP1": 2, "XP2": 2, "XP3": 2, "XP4": 4, "XC1": 1, "XN1": 1, "XC2": 2, "XN2": 2,
          "XN3": 1, "XS1": 1, "XS2": 1, "XS3": 1}


def text(replace=None):
    found = FINGERS.read_text()
    for old, new in (replace or {}).items():
        assert old in found
        found = found.replace(old, new)
    return found


def environment(monkeypatch, folder, netlist, header=None):
    header = header or folder / "header.spice"
    if not header.exists():
        header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


# ----------------------------------------------------------------------
# Classification
# ----------------------------------------------------------------------

def test_every_finger_finds_its_device():
    found = reference.classify(text())
    assert {device: len(fingers) for device, fingers in found.fingers.items()} == COUNTS
    assert found.ports == ["ibn", "vcn", "vdd", "vss"]
    assert [finger.name for finger in found.fingers["XP2"]] == ["x2", "x3"]
    assert [finger.name for finger in found.fingers["XN2"]] == ["x16", "x17"]


def test_both_orders_of_drain_and_source():
    found = reference.classify(text())
    first, second = found.fingers["XP2"]
    assert (first.drain, first.source) == ("pg__x1", "vdd__a")
    assert (second.drain, second.source) == ("vdd__c", "pg__x3")
    assert [finger.node("s2") for finger in found.fingers["XN2"]] == ["s2__a", "s2__b"]


def test_widths_are_summed_over_fingers():
    widths = reference.widths(reference.classify(text()))
    assert widths["XP2"] == pytest.approx(5e-6)
    assert widths["XP4"] == pytest.approx(10e-6)
    assert widths["XN2"] / widths["XN1"] == pytest.approx(4)


def test_dummies_are_dropped():
    names = {finger.name for fingers in reference.classify(text()).fingers.values() for finger in fingers}
    assert not names & {"x10", "x11", "x18"}


def test_a_device_with_two_terminals_on_vdd_is_no_dummy():
    with pytest.raises(BenchError, match="x10 .*no device"):
        reference.classify(text({"X10 vdd__a vdd__g vdd__b": "X10 vdd__a pg__x1 vdd__b"}))


def test_internal_nodes_take_every_piece_and_no_port():
    nodes = reference.classify(text()).nodes
    assert {"n1__label3xt4", "pg__x1", "x1__a", "x2__b", "s2__c", "r3__b", "st__c"} <= set(nodes)
    assert not [node for node in nodes if node.split("__")[0] in reference.PORTS]


def test_global_ground_is_no_internal_node():
    # Magic writes a substrate capacitance to 0, which no .ic may name
    nodes = reference.classify(text({"C0 n1__label3xt4 vss 1.5f": "C0 n1__label3xt4 0 1.5f"})).nodes
    assert "n1__label3xt4" in nodes and "0" not in nodes


def test_internal_nodes_reach_into_the_resistor_cells():
    nodes = reference.classify(text()).nodes
    assert "x24.mid" in nodes
    assert not [node for node in nodes if node.startswith("x24.") and node != "x24.mid"]


def test_the_schematic_gives_one_finger_a_device():
    found = reference.classify(SCHEMATIC.read_text())
    assert all(len(fingers) == 1 for fingers in found.fingers.values())
    widths = reference.widths(found)
    assert widths["XP4"] / widths["XP2"] == pytest.approx(9)
    assert {"n1", "pg", "x1", "x2", "s2", "r3", "st"} <= set(found.nodes)


@pytest.mark.parametrize("replace, message", [
    ({"X19 vcn__e vcn__f r3__a": "X19 vcn__e n1__label3xt4 r3__a"}, "x19 .*gate n1.*no device"),
    ({"X21 st__b vss__g vdd__h vdd sg13_lv_pmos": "X21 st__b vss__g vdd__h vdd sg13_lv_nmos"}, "x21"),
    ({"X6 ibn__a pg__x6 vdd__d vdd sg13_lv_pmos": "X6 ibn__a pg__x6 vdd__d vdd sg13_hv_pmos"}, "x6"),
])
def test_an_unknown_device_fails(replace, message):
    with pytest.raises(BenchError, match=message):
        reference.classify(text(replace))


def test_a_missing_device_fails():
    with pytest.raises(BenchError, match="lacks XN1$"):
        reference.classify(text({"X13 x1__b": "* X13 x1__b"}))


def test_a_device_that_no_figure_needs_may_be_absent():
    # the start-up fault takes XS1 out, and the bench must still print figures
    found = reference.classify(text({"X19 vcn__e": "* X19 vcn__e"}))
    assert "XN3" not in found.fingers and "XN1" in found.fingers


@pytest.mark.parametrize("replace, message", [
    ({"X13 x1__b n1__label3xt7 vss__b vss__a": "X13 x1__b n1__label3xt7 vss__a"}, "3 nodes"),
    ({"X12 n1__label3xt6 vcn__c x1__a vss__a sg13_lv_nmos w=2.5u":
      "X12 n1__label3xt6 vcn__c x1__a vss__a sg13_lv_nmos w=2.5x3u"}, "w: .*no SPICE number"),
    ({"X20 pg__x11 st__a vss__f vss__a sg13_lv_nmos w=1u": "X20 pg__x11 st__a vss__f vss__a sg13_lv_nmos"},
     "no w="),
    ({"X22 vss__h vcn__g st__c vss__a sg13_lv_nmos w=1u": "X22 vss__h vcn__g st__c vss__a sg13_lv_nmos w=0"},
     "not positive"),
    ({"pre_layout=0\nX9": "pre_layout=0 extra\nX9"}, "node after the parameters"),
    ({"X23 s2__c vss__i vss rppd": "X23 rppd"}, "without nodes"),
    ({"R2 vdd__a vdd 0.1": "R2 vdd__a"}, "1 fields"),
    ({"X7 ibn__b": "M7 ibn__b"}, "M device"),
    ({".ends cgm_bias": ""}, "no .ends"),
])
def test_a_garbled_line_fails(replace, message):
    with pytest.raises(BenchError, match=message):
        reference.classify(text(replace))


def test_other_ports_fail():
    with pytest.raises(BenchError, match="ports"):
        reference.classify(text({".subckt cgm_bias ibn vcn vdd vss": ".subckt cgm_bias ibn vdd vss"}))


def test_a_file_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit cgm_bias"):
        reference.classify(text({"cgm_bias": "cgm_bias_old"}))


def test_a_missing_file_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert reference.main(["--lna", str(LNA)]) == 1
    assert "absent.spice: no such file" in capsys.readouterr().err


def test_a_cell_defined_twice_fails():
    doubled = text() + text().split("\n", 6)[6]
    with pytest.raises(BenchError, match="defined twice"):
        reference.classify(doubled)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_the_deck_follows_the_netlist():
    found = reference.classify(text({".subckt cgm_bias ibn vcn vdd vss": ".subckt cgm_bias vss vdd vcn ibn"}))
    deck = reference.deck(found, "/h.spice", "/n.spice", "/l.spice", "tt")
    lines = deck.splitlines()
    assert lines[0] == "* cgm_bias reference bench tt"
    assert lines[1:4] == ['.include "/h.spice"', '.include "/n.spice"', '.include "/l.spice"']
    assert "set num_threads=1" in lines
    assert "XBIAS 0 vdd vcn ibx cgm_bias" in lines
    assert ".ic v(xbias.s2__c)=0" in lines
    assert not [line for line in lines if line.startswith(".ic v(xbias.vdd")]
    assert "uic" not in deck
    assert "print @n.xbias.x17.nsg13_lv_nmos[ids] @n.xbias.x17.nsg13_lv_nmos[vds] " \
           "@n.xbias.x17.nsg13_lv_nmos[vdss] @n.xbias.x17.nsg13_lv_nmos[gm] >> op_mid.txt" in lines
    assert "print v(xbias.s2__a) v(xbias.s2__b) >> op_mid.txt" in lines
    assert "print @n.xbias.x9.nsg13_lv_pmos[ids] >> op_low.txt" in lines


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_ratio_errors_in_both_orders():
    width = {"XP2": 5e-6, "XP1": 5e-6, "XP3": 5e-6, "XP4": 10e-6}
    high = reference.ratio_errors({"XP2": 10e-6, "XP1": 11e-6, "XP3": 9e-6, "XP4": 21e-6}, width)
    low = reference.ratio_errors({"XP2": 11e-6, "XP1": 10e-6, "XP3": 11e-6, "XP4": 19e-6}, width)
    assert high == pytest.approx({"err_n1_pct": 10.0, "err_vcn_pct": -10.0, "err_ibn_pct": 5.0})
    assert low == pytest.approx({"err_n1_pct": -100 / 11, "err_vcn_pct": 0.0,
                                 "err_ibn_pct": 100 * (19 / 22 - 1)})


@pytest.mark.parametrize("diode, finite", [(0.0, False), (1e-15, True)])
def test_an_off_reference_gives_nan_errors(diode, finite):
    width = {"XP2": 5e-6, "XP1": 5e-6, "XP3": 5e-6, "XP4": 10e-6}
    errors = reference.ratio_errors({"XP2": diode, "XP1": 0.0, "XP3": 0.0, "XP4": 0.0}, width)
    assert all(math.isfinite(error) == finite for error in errors.values())


def device(ids, margin, gm=0.0):
    return {"ids": ids, "gm": gm, "margin": margin}


@pytest.mark.parametrize("order", [("XN1", "XC1"), ("XC1", "XN1")])
def test_headroom_takes_the_least_in_either_order(order):
    margins = {"XN1": 0.05, "XC1": 0.08}
    table = {name: device(20e-6, margins[name]) for name in order}
    assert reference.headroom(table) == (0.05, "XN1")


@pytest.mark.parametrize("ids, worst", [(0.999e-6, (0.08, "XC1")), (1.0e-6, (0.01, "XS3"))])
def test_the_current_floor_of_the_headroom(ids, worst):
    table = {"XC1": device(20e-6, 0.08), "XS3": device(ids, 0.01)}
    assert reference.headroom(table) == worst


def test_no_device_over_the_floor_gives_nan():
    margin, name = reference.headroom({"XS2": device(0.3e-6, 0.2)})
    assert math.isnan(margin) and name == "none"


def readings(found, values):
    """Readings of every finger from values[device] = (ids, vds, vdss, gm) a finger."""
    table = {}
    for name, fingers in found.fingers.items():
        for finger in fingers:
            for quantity, number in zip(reference.QUANTITIES, values.get(name, (20e-6, 0.3, 0.1, 1e-4))):
                table[finger.vector(quantity)] = number
    return table


def test_pmos_signs_and_fingers_are_summed():
    found = reference.classify(text())
    table = reference.devices(found, readings(found, {"XP4": (-40e-6, -0.5, -0.2, 3e-4)}))
    assert table["XP4"] == pytest.approx({"ids": 160e-6, "gm": 12e-4, "margin": 0.3})


def test_a_missing_reading_fails():
    found = reference.classify(text())
    values = readings(found, {})
    del values["@n.xbias.x17.nsg13_lv_nmos[vdss]"]
    with pytest.raises(BenchError, match="x17.*vdss"):
        reference.devices(found, values)


def test_gm_r_weighs_the_source_pieces():
    """XN2's fingers carry 5 and 15 uA from 0.100 and 0.104 V: 0.103 V over 20 uA."""
    found = reference.classify(text())
    values = readings(found, {"XN1": (20e-6, 0.3, 0.1, 2e-4)})
    first, second = found.fingers["XN2"]
    values[first.vector("ids")], values[second.vector("ids")] = 5e-6, 15e-6
    values["v(xbias.s2__a)"], values["v(xbias.s2__b)"] = 0.100, 0.104
    table = reference.devices(found, values)
    result = reference.gm_r(found, table, values, reference.widths(found))
    assert result["gmr"] == pytest.approx(2e-4 * 0.103 / 20e-6)
    assert result["gmr_hand"] == pytest.approx(1.0)


def test_supply_sensitivity():
    assert reference.sensitivity(100.0, 99.0, 102.0) == pytest.approx(3 / 0.12)
    assert reference.sensitivity(100.0, 102.0, 99.0) == pytest.approx(-3 / 0.12)
    assert math.isnan(reference.sensitivity(0.0, 1.0, 2.0))


# ----------------------------------------------------------------------
# Failed simulations
# ----------------------------------------------------------------------

@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no convergence'\n", "no convergence"),
    ("touch startup.txt startup_op.txt op_mid.txt op_low.txt op_high.txt\n"
     "echo 'doAnalyses: iteration limit reached'\n", "iteration limit"),
    ("touch startup.txt startup_op.txt op_mid.txt op_low.txt op_high.txt\n"
     "echo 'Warning : IC on non-existent node - xbias.n1, ignored'\n", "IC on non-existent node"),
    ("exit 3\n", "exited with 3"),
    ("exit 0\n", "wrote no startup.txt"),
])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, capsys, script, message):
    ngspice.fake(tmp_path, monkeypatch, script)
    environment(monkeypatch, tmp_path, SCHEMATIC)
    assert reference.main(["--lna", str(LNA)]) == 1
    assert message in capsys.readouterr().err


# ----------------------------------------------------------------------
# The bench on the schematic at tt
# ----------------------------------------------------------------------

def test_the_schematic_at_tt(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    models = kit.pdk_root() / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {models / 'models' / name} {section}\n" for name, section in TT)
                      + ".temp 27\n.param vdd=1.2\n")
    environment(monkeypatch, tmp_path, SCHEMATIC, header)
    monkeypatch.setenv("PDK", kit.KIT)
    assert reference.main(["--lna", str(LNA)]) == 0, capsys.readouterr().err
    out = capsys.readouterr().out
    figures = {name: float(number) for name, _, number in
               (line.partition(" = ") for line in out.splitlines() if " = " in line)}
    assert "least headroom on X" in out

    # the fingers' sum is the feed through the zero-volt source
    feed = reference.readings(tmp_path / "startup_op.txt")["op_ua"]
    assert figures["ibn_ua"] == pytest.approx(feed, rel=1e-4)
    assert 100 < figures["ibn_ua"] < 250
    assert figures["ibn_ua"] / figures["iref_ua"] == pytest.approx(9, rel=0.05)
    assert all(abs(figures[f"err_{name}_pct"]) < 5 for name in ("n1", "vcn", "ibn"))
    assert figures["gmr_hand"] == pytest.approx(1.0)
    assert 0.8 < figures["gmr"] < 1.4
    assert figures["headroom_mv"] > 50
    assert 0 < figures["sens_ibn_pct_v"] < 42
    assert figures["start_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_us"] < 2


# ----------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------

def test_readings_take_any_name_once(tmp_path):
    path = tmp_path / "op_mid.txt"
    path.write_text("v(xbias.s2) = 0.1\n@n.xbias.x1.nsg13_lv_nmos[gm] = 2e-4\n")
    assert reference.readings(path) == {"v(xbias.s2)": 0.1, "@n.xbias.x1.nsg13_lv_nmos[gm]": 2e-4}


@pytest.mark.parametrize("content, message", [
    ("v(a) = 1\nv(a) = 2\n", "printed twice"),
    ("v(a) 1\n", "unparsed line"),
    ("v(a) = nan\n", "v\\(a\\) is nan|nan"),
])
def test_garbled_readings_fail(tmp_path, content, message):
    path = tmp_path / "op_mid.txt"
    path.write_text(content)
    with pytest.raises(BenchError, match=message):
        reference.readings(path)
