# ----------------------------------------------------------------------
# test_lna_dc_bench.py   dc bench post script and its hand values
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from cases import ngspice, op_tables
from cases.op_tables import device
from farpaircells.blocks import design
from farpaircells.benches import lna_dc
from farpaircells.benches.lna_dc import BenchError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lna_dc.sp"
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"))

PLAIN = {
    "xlna.xs1.xmp": device(1e-3, 0.9, 0.2, gm=10e-3),
    "xlna.xs1.xmn": device(1e-3, 0.9, 0.2, gm=10e-3),
    "xlna.xs2.xmp": device(1.6e-3, 0.96, 0.2, gm=20e-3),
    "xlna.xs1.xmd": device(0.0, 0.0, 0.12, gm=0.0),
    "xbias.xn1": device(20e-6, 0.30, 0.19, gm=0.2e-3),
}
VOLTS = {"v(vdd)": 1.2, "v(inp)": 0.55, "v(xlna.o1p)": 0.9, "v(xlna.o1n)": 0.9,
         "v(outp)": 0.96, "v(outn)": 0.96, "v(ibn)": 0.55, "v(vcn)": 0.85}


def folder(tmp_path, devices=PLAIN, volts=VOLTS, extra=""):
    text = op_tables.resistors(["xlna.xl1.xa1", "xlna.xl1.xb1"]) + op_tables.block(devices)
    (tmp_path / "ops.txt").write_text(text + extra)
    (tmp_path / "nodes.txt").write_text(op_tables.nodes(volts))
    return tmp_path


# ----------------------------------------------------------------------
# Operating-point table
# ----------------------------------------------------------------------

def test_every_device_is_read_past_the_resistor_block(tmp_path):
    table = lna_dc.devices((folder(tmp_path) / "ops.txt").read_text())
    assert set(table) == set(PLAIN)
    assert table["xlna.xs2.xmp"] == PLAIN["xlna.xs2.xmp"]


@pytest.mark.parametrize("name, path", [
    ("n.xlna.xs1.xmp.nsg13_", "xlna.xs1.xmp"),
    ("n.xbias.xs3.nsg13_lv_", "xbias.xs3"),
    ("n.xlna.xmx1.xc2.nsg13", "xlna.xmx1.xc2"),
    ("n.xlna.xmx12.xc2.nsg1", "xlna.xmx12.xc2"),
    ("n.xlna.xmx123.xc2.nsg", "xlna.xmx123.xc2"),
    ("n.xlna.xmx1234.xc2.ns", "xlna.xmx1234.xc2"),
    ("n.xlna.xmx12345.xc2.n", "xlna.xmx12345.xc2"),
    ("n.xlna.xmx123456.xc2.", "xlna.xmx123456.xc2~"),
])
def test_paths_of_cut_names(name, path):
    assert lna_dc.path(name) == path


@pytest.mark.parametrize("edit, message", [
    (("1.6e-03", "abc"), "not a number"),
    (("1.6e-03", "nan"), "nan"),
    ((" vdss ", " vdsat "), "unexpected"),
])
def test_a_garbled_table_fails(tmp_path, edit, message):
    text = op_tables.block(PLAIN).replace("0.0016", "1.6e-03")
    old, new = edit
    assert old in text
    with pytest.raises(BenchError, match=message):
        lna_dc.devices(text.replace(old, new, 1))


def test_a_short_value_row_fails():
    lines = op_tables.block(PLAIN).splitlines()
    row = next(k for k, line in enumerate(lines) if line.split()[:1] == ["vds"])
    lines[row] = lines[row].rsplit(None, 1)[0]
    with pytest.raises(BenchError, match="values for"):
        lna_dc.devices("\n".join(lines))


def test_a_missing_parameter_fails():
    text = "\n".join(line for line in op_tables.block(PLAIN).splitlines()
                     if line.split()[:1] != ["gm"])
    with pytest.raises(BenchError, match="lacks gm"):
        lna_dc.devices(text)


@pytest.mark.parametrize("text", ["", "garbage\n" + op_tables.block(PLAIN),
                                  op_tables.resistors(["xlna.xl1.xa1"])])
def test_an_empty_or_headless_table_fails(text):
    with pytest.raises(BenchError):
        lna_dc.devices(text)


# ----------------------------------------------------------------------
# Least headroom
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_the_least_headroom_is_found_in_either_order(order):
    devices = dict(list({
        "xa": device(1e-4, 0.30, 0.20),
        "xb": device(1e-4, 0.25, 0.20),
        "xc": device(1e-4, 0.40, 0.20),
    }.items())[::order])
    margin, name = lna_dc.headroom(devices)
    assert (margin, name) == (pytest.approx(0.05), "xb")


@pytest.mark.parametrize("ids, counted", [(0.99e-6, False), (1.01e-6, True)])
def test_devices_under_the_current_floor_are_left_out(ids, counted):
    devices = {"xa": device(1e-4, 0.30, 0.20), "xoff": device(ids, 0.0, 0.12)}
    margin, name = lna_dc.headroom(devices)
    assert name == ("xoff" if counted else "xa")


def test_a_block_with_no_current_fails():
    with pytest.raises(BenchError, match="no device"):
        lna_dc.headroom({"xa": device(0.0, 0.0, 0.1)})


# ----------------------------------------------------------------------
# gm RL
# ----------------------------------------------------------------------

def test_gm_rl_of_the_plain_form_by_hand():
    """RL1 = 0.3 V / 1 mA = 300 ohm, RL2 = 0.24 V / 1.6 mA = 150 ohm."""
    figures = lna_dc.gain(PLAIN, VOLTS)
    assert figures["rl1_ohm"] == pytest.approx(300.0)
    assert figures["gmrl1"] == pytest.approx(10e-3 * 300)
    assert figures["rl2_ohm"] == pytest.approx(150.0)
    assert figures["gmrl2"] == pytest.approx(20e-3 * 150)
    assert "gmrlx" not in figures


def test_gm_rl_of_the_ncap_form_by_hand():
    """The pair's two halves add 0.2 mA to the load: 0.3 V / 1.2 mA = 250 ohm."""
    devices = dict(PLAIN, **{"xlna.xx1.xmp": device(0.1e-3, 0.2, 0.15, gm=1e-3),
                             "xlna.xx1.xmn": device(0.1e-3, 0.2, 0.15, gm=1e-3)})
    figures = lna_dc.gain(devices, VOLTS)
    assert figures["rl1_ohm"] == pytest.approx(250.0)
    assert figures["gmrl1"] == pytest.approx(10e-3 * 250)
    assert figures["gmrlx"] == pytest.approx(2e-3 * 250)


def test_a_pair_with_one_half_fails():
    devices = dict(PLAIN, **{"xlna.xx1.xmp": device(0.1e-3, 0.2, 0.15)})
    with pytest.raises(BenchError, match="one half"):
        lna_dc.gain(devices, VOLTS)


def test_gm_rl_of_the_degenerated_stage_by_hand():
    """Both halves of XS2P carry 0.8 mA at 10 mS: 0.24 V / 1.6 mA = 150 ohm."""
    devices = {key: value for key, value in PLAIN.items() if key != "xlna.xs2.xmp"}
    devices.update({"xlna.xs2p.xmp": device(0.8e-3, 0.2, 0.15, gm=10e-3),
                    "xlna.xs2p.xmn": device(0.8e-3, 0.2, 0.15, gm=10e-3)})
    figures = lna_dc.gain(devices, VOLTS)
    assert figures["rl2_ohm"] == pytest.approx(150.0)
    assert figures["gmrl2"] == pytest.approx(20e-3 * 150)


def test_a_missing_stage_fails():
    devices = {key: value for key, value in PLAIN.items() if key != "xlna.xs2.xmp"}
    with pytest.raises(BenchError, match="xlna.xs2p.xmp"):
        lna_dc.gain(devices, VOLTS)


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def test_the_figures_are_printed(tmp_path, capsys):
    assert lna_dc.main([str(folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "least headroom on xbias.xn1" in out
    assert "headroom_mv = 110" in out
    assert "gmrl1 = 3\n" in out
    assert "iref_ua" not in out
    assert "in_v = 0.55\n" in out


@pytest.mark.parametrize("name", ["ops.txt", "nodes.txt"])
def test_a_missing_file_fails(tmp_path, capsys, name):
    (folder(tmp_path) / name).unlink()
    assert lna_dc.main([str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


def test_an_unparsed_node_line_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / "nodes.txt").write_text(op_tables.nodes(VOLTS) + "v(outp) is high\n")
    assert lna_dc.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("node", ["v(outp)", "v(ibn)"])
def test_a_missing_node_fails(tmp_path, node):
    volts = {key: value for key, value in VOLTS.items() if key != node}
    assert lna_dc.main([str(folder(tmp_path, volts=volts))]) == 1


# ----------------------------------------------------------------------
# Against a second simulation
# ----------------------------------------------------------------------

def cells():
    """The plain form's netlists, whose figures the tests below hold."""
    suffix = "" if design.load()["form"] == "plain" else "_plain"
    return "".join((ROOT / "cells" / f"{name}{suffix}.spice").read_text()
                   for name in ("lna", "cgm_bias"))


AC_BODY = """
VDD   vdd 0 {vdd}
XBIAS ibn vcn vdd 0 cgm_bias
XLNA  inp inn outp outn ibn vcn vdd 0 lna
VIP   sip 0 dc 0 ac 0.5
CIP   sip inp 10n
VIN   sin 0 dc 0 ac -0.5
CIN   sin inn 10n
COP   outp sop 10n
ROP   sop 0 50
CON   outn son 10n
RON   son 0 50
.control
set num_threads=1
op
print @n.xlna.xs1.xmp.nsg13_lv_nmos[vds] @n.xlna.xs1.xmp.nsg13_lv_nmos[vdss]
print @n.xbias.xn1.nsg13_lv_nmos[ids] @n.xlna.xs2.xmp.nsg13_lv_nmos[gm]
ac lin 1 100meg 100meg
let a1 = mag(v(xlna.o1p) - v(xlna.o1n)) / mag(v(inp) - v(inn))
let a2 = mag(v(outp) - v(outn)) / mag(v(xlna.g2p) - v(xlna.g2n))
print a1 a2
.endc
.end
"""


def test_the_bench_against_probes_and_stage_gains(tmp_path):
    """The post script's table against @ probes of the same operating
    point, and gm RL against the voltage gain of each stage at 100 MHz.

    gm RL1 exceeds the stage-1 gain by the output conductance, about
    1 + RL1 gds, and gm RL2 over (1 + RL2 / 50) is the stage-2 gain into
    the 50 ohm port, again less ro.
    """
    dc = tmp_path / "dc"
    dc.mkdir()
    result, figures = ngspice.run(dc, "lna dc bench", cells(), ngspice.body(BENCH), LIBRARIES)
    assert result.returncode == 0, result.stdout + result.stderr
    found, _ = lna_dc.figures(dc)
    table = lna_dc.devices((dc / "ops.txt").read_text())

    ac = tmp_path / "ac"
    ac.mkdir()
    result, probes = ngspice.run(ac, "lna stage gains", cells(), AC_BODY, LIBRARIES)
    assert result.returncode == 0, result.stdout + result.stderr
    stage1, stage2 = table["xlna.xs1.xmp"], table["xlna.xs2.xmp"]
    assert stage1["vds"] == pytest.approx(probes["@n.xlna.xs1.xmp.nsg13_lv_nmos[vds]"], rel=1e-5)
    assert stage1["vdss"] == pytest.approx(probes["@n.xlna.xs1.xmp.nsg13_lv_nmos[vdss]"], rel=1e-5)
    assert stage2["gm"] == pytest.approx(probes["@n.xlna.xs2.xmp.nsg13_lv_nmos[gm]"], rel=1e-5)
    assert table["xbias.xn1"]["ids"] == pytest.approx(probes["@n.xbias.xn1.nsg13_lv_nmos[ids]"],
                                                      rel=1e-5)

    assert 1.0 < found["gmrl1"] / probes["a1"] < 1.35
    into_port = found["gmrl2"] / (1 + found["rl2_ohm"] / 50)
    assert into_port / probes["a2"] == pytest.approx(1.0, abs=0.1)
    assert figures["idd_ma"] > 0


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------
# The extracted block names its fingers X0, X1 and so on, on nets that
# keep the schematic's name before '__'; the + side of each stage is found
# by its nets in the run's cells.spice.

EXTRACTED = """* lna, extracted by Magic
.subckt lna inp inn outp outn ibn vcn vdd vss
X0 vss__label6xt1 inp__label2xt3 o1p__a_1_2t0 vss__label6xt2 sg13_lv_nmos w=2u l=0.13u
X1 o1p__a_1_2t4 inp__label2xt5 vss__label6xt3 vss__label6xt2 sg13_lv_nmos w=2u l=0.13u
X2 o1n__a_3_4t0 inn__label3xt1 vss__label6xt4 vss__label6xt2 sg13_lv_nmos w=2u l=0.13u
X3 s2p__a_5_6t1 g2p__a_7_8t1 outp__label4xt1 vss__label6xt2 sg13_lv_nmos w=3u l=0.13u
X4 outp__label4xt2 g2p__a_7_8t2 s2p__a_5_6t2 vss__label6xt2 sg13_lv_nmos w=3u l=0.13u
X5 outn__label5xt1 g2n__a_9_8t1 s2n__a_5_7t1 vss__label6xt2 sg13_lv_nmos w=3u l=0.13u
X6 s2p__a_5_6t3 vss__label6xt5 s2p__a_5_6t4 vss__label6xt2 sg13_lv_nmos w=3u l=0.13u
.ends lna
"""

FINGERS = {
    "xlna.x0": device(0.5e-3, 0.9, 0.2, gm=5e-3),
    "xlna.x1": device(0.5e-3, 0.9, 0.2, gm=5e-3),
    "xlna.x2": device(1e-3, 0.9, 0.2, gm=10e-3),
    "xlna.x3": device(0.8e-3, 0.6, 0.2, gm=10e-3),
    "xlna.x4": device(0.8e-3, 0.6, 0.2, gm=10e-3),
    "xlna.x5": device(1.6e-3, 0.6, 0.2, gm=20e-3),
    "xlna.x6": device(0.0, 0.0, 0.12, gm=0.0),
}


def test_the_extracted_fingers_of_each_plus_side_are_found():
    found = lna_dc.extracted_fingers(EXTRACTED)
    assert sorted(found["stage1"]) == ["xlna.x0", "xlna.x1"]
    assert sorted(found["stage2"]) == ["xlna.x3", "xlna.x4"]


def test_the_extracted_fingers_add_up_to_the_schematic_figures(tmp_path):
    run = folder(tmp_path, FINGERS)
    (run / "cells.spice").write_text(EXTRACTED)
    result, _ = lna_dc.figures(run)
    # 1 mA and 10 mS on stage 1 over (1.2 - 0.9) V, 1.6 mA and 20 mS over (1.2 - 0.96) V
    assert result["rl1_ohm"] == pytest.approx(300.0)
    assert result["gmrl1"] == pytest.approx(3.0)
    assert result["rl2_ohm"] == pytest.approx(150.0)
    assert result["gmrl2"] == pytest.approx(3.0)


def test_an_extracted_block_without_a_stage_2_finger_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if "g2p" not in line)
    with pytest.raises(BenchError, match="stage2"):
        lna_dc.extracted_fingers(text)


def test_extracted_fingers_without_the_netlist_fail(tmp_path):
    with pytest.raises(BenchError, match="no cells.spice"):
        lna_dc.figures(folder(tmp_path, FINGERS))
