# ----------------------------------------------------------------------
# test_cgd.py   Cgd study of the stage devices, parsers and runs
# ----------------------------------------------------------------------

import pytest

from cases import ngspice
from farpaircells import kit
from farpaircells.blocks import design
from farpaircells.study import cgd
from farpaircells.study.cgd import CgdError

BLOCK1, COPY1, GATE1, DRAIN1 = cgd.names("XS1")
BLOCK2, COPY2, GATE2, DRAIN2 = cgd.names("XS2")
DEVICES = [BLOCK1, COPY1, BLOCK2, COPY2]

# As ngspice prints it, names cut at 21 characters
TABLE = """\
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xcopy2.nsg13_lv_nmo n.xcopy1.nsg13_lv_nmo n.xlna.xs2.xmp.nsg13_ n.xlna.xs1.xmp.nsg13_
      model xcopy2:sg13g2_lv_nmos xcopy1:sg13g2_lv_nmos xlna.xs2.xmp:sg13g2_l xlna.xs1.xmp:sg13g2_l
        ids            0.00185623            0.00127383            0.00185623            0.00127383
        vgs              0.596339              0.596339              0.596339              0.596339
        vds              0.922297              0.818854              0.922297              0.818854
        cgd            9.9187e-17           1.07085e-16            9.9187e-17           1.07085e-16
      cgdol           2.83237e-14           2.23875e-14           2.83237e-14           2.23875e-14
"""

# The same devices with the table wrapped into two blocks
WRAPPED = """\
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xcopy2.nsg13_lv_nmo n.xcopy1.nsg13_lv_nmo
      model xcopy2:sg13g2_lv_nmos xcopy1:sg13g2_lv_nmos
        ids            0.00185623            0.00127383
        vgs              0.596339              0.596339
        vds              0.922297              0.818854
        cgd            9.9187e-17           1.07085e-16
      cgdol           2.83237e-14           2.23875e-14

     device n.xlna.xs2.xmp.nsg13_ n.xlna.xs1.xmp.nsg13_
      model xlna.xs2.xmp:sg13g2_l xlna.xs1.xmp:sg13g2_l
        ids            0.00185623            0.00127383
        vgs              0.596339              0.596339
        vds              0.922297              0.818854
        cgd            9.9187e-17           1.07085e-16
      cgdol           2.83237e-14           2.23875e-14
"""

VECTORS = ["frequency", f"i({GATE1})", "v(drain1)", f"i({GATE2})", "v(drain2)"]
PRINTED = """\
frequency = 1.0000000000e+09,0.0000000000e+00
i(vgate1) = 1.0679654867e-07,1.4133736619e-04
v(drain1) = 1.0000000000e+00,0.0000000000e+00
i(vgate2) = 1.3457103976e-07,1.7858613979e-04
v(drain2) = 1.0000000000e+00,0.0000000000e+00
"""

# ----------------------------------------------------------------------
# Cgd at tt
# ----------------------------------------------------------------------
# The model runs quasi-static without gate resistance (rfmode=0), so the
# two-port Cgd equals cgd + cgdol up to the six digits `show` prints.
# Capacitances are compared in fF with abs=0, because the default
# absolute tolerance of approx (1e-12) would pass any two of them.

def test_a_form_with_stage_2_degenerated_fails():
    with pytest.raises(CgdError, match="sources apart"):
        cgd.devices("cdeg")


@pytest.mark.parametrize("form", ["plain", "ncap"])
def test_cgd_at_tt(tmp_path, form):
    chosen, devices, rows = cgd.run("tt", form, tmp_path)
    assert chosen == form
    assert [item.stage for item in devices] == ["XS1", "XS2"]
    for item in devices:
        row = rows[item.stage]
        assert row["1g"] > 0
        assert row["op"] * 1e15 == pytest.approx(row["1g"] * 1e15, rel=1e-4, abs=0)
        assert row["100meg"] * 1e15 == pytest.approx(row["1g"] * 1e15, rel=1e-4, abs=0)
        assert abs(row["offset"]) <= 1e-4
        assert 0.25e-15 <= row["width"] <= 0.5e-15
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "ops.txt").is_file()


def test_default_form_is_the_selected_one():
    chosen, _ = cgd.netlists()
    assert chosen == design.load()["form"]


# ----------------------------------------------------------------------
# Two-port figure
# ----------------------------------------------------------------------

def test_miller_against_the_hand_value():
    # Y12 = -i(vgate1) / v(drain1) = -(1.0679654867e-7 + j 1.4133736619e-4) S
    # Cgd = 1.4133736619e-4 / (2 pi 1e9) = 22.494540 fF
    figure = cgd.miller(complex(1.0679654867e-7, 1.4133736619e-4), complex(1, 0), 1e9)
    assert figure * 1e15 == pytest.approx(22.494540, rel=1e-7)


def test_miller_sign_follows_the_gate_current():
    assert cgd.miller(complex(0, -1e-4), complex(1, 0), 1e9) < 0


def test_miller_of_a_dead_drain():
    with pytest.raises(CgdError, match="zero"):
        cgd.miller(complex(0, 1e-4), complex(0, 0), 1e9)


def test_figures_of_the_table():
    ops = cgd.parse_show(TABLE, DEVICES)
    values = cgd.parse_print(PRINTED, VECTORS)
    item = cgd.Device("XS1", 56.0, 0.13, 28)
    currents = {"1g": (values[f"i({GATE1})"], values["v(drain1)"]),
                "100meg": (values[f"i({GATE1})"] / 10, values["v(drain1)"])}
    row = cgd.figures(item, ops[BLOCK1], ops[COPY1], currents)

    # op = 0.107085 + 22.3875 = 22.494585 fF, over 56 um 0.40169 fF/um
    assert row["op"] * 1e15 == pytest.approx(22.494585, rel=1e-7)
    assert row["ratio"] == pytest.approx(22.494585 / 22.494540, rel=1e-7)
    assert row["100meg"] / row["1g"] == pytest.approx(1, rel=1e-9)
    assert row["width"] * 1e15 == pytest.approx(0.4016890, rel=1e-6)
    assert row["verdict"] == "above"


def test_figures_refuse_a_negative_cgd():
    ops = cgd.parse_show(TABLE, DEVICES)
    item = cgd.Device("XS1", 56.0, 0.13, 28)
    currents = {tag: (complex(0, -1e-4), complex(1, 0)) for tag in cgd.FREQUENCIES}
    with pytest.raises(CgdError, match="-Im"):
        cgd.figures(item, ops[BLOCK1], ops[COPY1], currents)


@pytest.mark.parametrize("factor, agrees", [
    (1 + 0.99e-3, True), (1 - 0.99e-3, True), (1 + 1.01e-3, False), (1 - 1.01e-3, False),
])
def test_ids_agreement(factor, agrees):
    block = {"ids": 1e-3, "vgs": 0.6, "vds": 0.8}
    copy = dict(block, ids=1e-3 * factor)
    if agrees:
        assert cgd.check_agreement("XS1", block, copy) == pytest.approx(factor - 1)
    else:
        with pytest.raises(CgdError, match="ids"):
            cgd.check_agreement("XS1", block, copy)


@pytest.mark.parametrize("key", ["vgs", "vds"])
def test_copy_off_the_block_voltage(key):
    block = {"ids": 1e-3, "vgs": 0.6, "vds": 0.8}
    copy = dict(block, **{key: block[key] + 2e-3})
    with pytest.raises(CgdError, match=key):
        cgd.check_agreement("XS1", block, copy)


@pytest.mark.parametrize("per_width, expected", [
    (0.3199e-15, "below"), (0.32e-15, "within"), (0.40e-15, "within"), (0.4001e-15, "above"),
])
def test_verdict_edges(per_width, expected):
    assert cgd.verdict(per_width) == expected


# ----------------------------------------------------------------------
# Operating-point table
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text", [TABLE, WRAPPED], ids=["one block", "wrapped"])
def test_parse_show(text):
    ops = cgd.parse_show(text, DEVICES)
    assert ops[BLOCK1]["cgdol"] == 2.23875e-14
    assert ops[COPY2]["ids"] == 0.00185623
    assert ops[BLOCK2]["vds"] == 0.922297


@pytest.mark.parametrize("text", [
    TABLE.replace("2.23875e-14\n", "2.23#75e-14\n"),
    TABLE.replace("        vgs ", "        vgs  V "),
    TABLE + "Error: no convergence\n",
    TABLE.replace("9.9187e-17           1.07085e-16            9.9187e-17",
                  "9.9187e-17                   nan            9.9187e-17"),
    TABLE.replace("0.00185623            0.00127383\n", "0.00185623\n", 1),
    TABLE.replace("n.xcopy2.nsg13_lv_nmo", "n.xother.nsg13_lv_nmo"),
    TABLE.replace("n.xcopy2.nsg13_lv_nmo", "n.x"),
], ids=["number", "extra word", "stray line", "nan", "short row", "unknown device",
        "ambiguous device"])
def test_parse_show_fails_on_a_garbled_table(text):
    assert text != TABLE
    with pytest.raises(CgdError):
        cgd.parse_show(text, DEVICES)


def test_parse_show_fails_on_a_missing_parameter():
    text = "".join(line + "\n" for line in TABLE.splitlines() if "cgdol" not in line)
    with pytest.raises(CgdError, match="cgdol"):
        cgd.parse_show(text, DEVICES)


def test_parse_show_fails_on_a_missing_device():
    with pytest.raises(CgdError, match="xcopy3.* not in the operating points"):
        cgd.parse_show(TABLE, DEVICES + ["n.xcopy3.nsg13_lv_nmos"])


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_parse_show_fails_on_an_empty_text(text):
    with pytest.raises(CgdError, match="not in the operating points"):
        cgd.parse_show(text, DEVICES)


# ----------------------------------------------------------------------
# ac values
# ----------------------------------------------------------------------

def test_parse_print():
    values = cgd.parse_print(PRINTED, VECTORS)
    assert values[f"i({GATE2})"] == complex(1.3457103976e-07, 1.7858613979e-04)
    assert values["frequency"] == 1e9


@pytest.mark.parametrize("text", [
    PRINTED.replace("1.4133736619e-04", "1.41337#6619e-04"),
    PRINTED.replace("1.0679654867e-07,", "1.0679654867e-07 "),
    PRINTED + "Error: no such vector vgs1\n",
    PRINTED + "i(vgate1) = 1.0e-07,1.0e-04\n",
    PRINTED + "i(vgate3) = 1.0e-07,1.0e-04\n",
    PRINTED.replace("1.7858613979e-04", "nan"),
], ids=["number", "real only", "stray line", "twice", "unexpected", "nan"])
def test_parse_print_fails_on_a_garbled_line(text):
    assert text != PRINTED
    with pytest.raises(CgdError):
        cgd.parse_print(text, VECTORS)


def test_parse_print_fails_on_a_missing_vector():
    text = "".join(line + "\n" for line in PRINTED.splitlines() if "vgate2" not in line)
    with pytest.raises(CgdError, match="vgate2"):
        cgd.parse_print(text, VECTORS)


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("form, sizes", [
    ("plain", [("XS1", 56.0, 0.13, 28), ("XS2", 72.0, 0.13, 24)]),
    ("ncap", [("XS1", 40.0, 0.13, 16), ("XS2", 72.0, 0.13, 24)]),
])
def test_devices_of_each_form(form, sizes):
    assert [tuple(item) for item in cgd.devices(form)] == sizes


def test_devices_of_an_unknown_form():
    with pytest.raises(CgdError, match="nocap"):
        cgd.devices("nocap")


def test_netlists_of_a_stale_title(tmp_path):
    form, files = cgd.netlists()
    for path in files:
        text = path.read_text().replace(f"{form} form", "other form", 1)
        (tmp_path / path.name).write_text(text)
    with pytest.raises(CgdError, match="not written for"):
        cgd.netlists(form, tmp_path)


def test_netlists_of_an_unknown_form():
    with pytest.raises(CgdError, match="none of"):
        cgd.netlists("nocap")


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, corner", [
    ("tt", cgd.Corner("mos_tt", "res_typ", "cap_typ", 27, 1.2)),
    ("ss_hot_rlow", cgd.Corner("mos_ss", "res_bcs", "cap_wcs", 85, 1.14)),
    ("ff_cold_rhigh", cgd.Corner("mos_ff", "res_wcs", "cap_bcs", -40, 1.26)),
])
def test_corners_of_the_limits(name, corner):
    assert len(cgd.CORNERS) == 8
    assert cgd.CORNERS[name] == corner


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"tt\"\n", "[[corner\n"])
def test_a_limits_file_without_corners_fails(tmp_path, text):
    path = tmp_path / "lna.limits.toml"
    path.write_text(text)
    with pytest.raises(CgdError, match="no corner table"):
        cgd.corners(path)


def test_deck_holds_the_corner(tmp_path):
    _, files = cgd.netlists("plain")
    text = cgd.deck("ss_hot_rlow", files, cgd.devices("plain"))
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert "cornerRES.lib res_bcs\n" in text
    assert "cornerCAP.lib cap_wcs\n" in text
    assert ".temp 85\n" in text and ".param vdd=1.14\n" in text
    assert "XLNA  inp inn outp outn ibn vcn vdd 0 lna\n" in text
    assert "XCOPY1 drain1 gate1 0 0 sg13_lv_nmos w=56u l=0.13u ng=28\n" in text
    assert "VDRAIN2 drain2 0 0.6 ac 1\n" in text and "VGATE2 gate2 0 0.6\n" in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".control", "* control"), "no control block"),
    (lambda text: text.replace("XLNA ", "* XLNA "), "no XLNA"),
], ids=["control", "block"])
def test_bench_lines_of_a_wrong_bench(tmp_path, edit, message):
    bench = tmp_path / "lna_dc.sp"
    bench.write_text(edit(cgd.BENCH.read_text()))
    with pytest.raises(CgdError, match=message):
        cgd.bench_lines(bench)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def tables(ops=TABLE, printed=PRINTED):
    """Shell lines that write the three tables of a run."""
    slow = printed.replace("1.0000000000e+09", "1.0000000000e+08")
    return (f"cat > ops.txt <<'END'\n{ops}END\n"
            f"cat > ac_1g.txt <<'END'\n{printed}END\n"
            f"cat > ac_100meg.txt <<'END'\n{slow}END\n")


def test_fake_run_of_good_tables(tmp_path, monkeypatch):
    ngspice.fake(tmp_path, monkeypatch, tables())
    _, _, rows = cgd.run("tt", "plain", tmp_path / "run")
    # The 100 MHz file reuses the 1 GHz currents, so it reads ten times larger.
    assert rows["XS1"]["100meg"] / rows["XS1"]["1g"] == pytest.approx(10, rel=1e-9)
    assert rows["XS1"]["ratio"] == pytest.approx(1.000002, abs=1e-6)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CgdError, match="not on the PATH"):
        cgd.run("tt", "plain", tmp_path)


def test_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    with pytest.raises(CgdError, match="nokit"):
        cgd.run("tt", "plain", tmp_path)


def test_unknown_corner(tmp_path):
    with pytest.raises(CgdError, match="no corner"):
        cgd.run("tf", "plain", tmp_path)


def test_crashed_run(tmp_path, monkeypatch, capsys):
    ngspice.fake(tmp_path, monkeypatch, "echo 'fatal error'\nexit 1\n")
    with pytest.raises(CgdError, match="exited with 1"):
        cgd.run("tt", "plain", tmp_path / "run")
    assert cgd.main(["--form", "plain"]) == 1
    assert "cgd: ngspice at" in capsys.readouterr().err


def test_error_in_the_control_block(tmp_path, monkeypatch):
    ngspice.fake(tmp_path, monkeypatch,
                 tables() + "echo 'Error: no such vector vgs1'\nexit 0\n")
    with pytest.raises(CgdError, match="no such vector"):
        cgd.run("tt", "plain", tmp_path / "run")


def test_stale_tables_are_not_read(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / "ops.txt").write_text(TABLE)
    (run / "ac_1g.txt").write_text(PRINTED)
    (run / "ac_100meg.txt").write_text(PRINTED.replace("1.0000000000e+09", "1.0000000000e+08"))
    ngspice.fake(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(CgdError, match="wrote no ops.txt"):
        cgd.run("tt", "plain", run)


@pytest.mark.parametrize("script, message", [
    (tables(ops=TABLE.replace("0.596339", "0.59#339", 1)), "not a number"),
    (tables(ops=TABLE.replace("0.00185623            0.00127383            0.00185623",
                              "0.00185623            0.00127383            0.00186623")),
     "ids"),
    (tables(printed=PRINTED.replace("1.0000000000e+09", "2.0000000000e+09")), "Hz"),
    (tables(printed="".join(line + "\n" for line in PRINTED.splitlines()
                            if "drain2" not in line)), "drain2"),
], ids=["garbled", "copy off", "frequency", "missing"])
def test_bad_tables_of_a_run(tmp_path, monkeypatch, script, message):
    assert script != tables()
    ngspice.fake(tmp_path, monkeypatch, script)
    with pytest.raises(CgdError, match=f"^tt: .*{message}"):
        cgd.run("tt", "plain", tmp_path / "run")


def test_report_lines():
    item = cgd.Device("XS1", 56.0, 0.13, 28)
    row = {"vgs": 0.5963, "vds": 0.8189, "ids": 1.2738e-3, "offset": 0.0, "op": 22.495e-15,
           "copy": 22.495e-15, "1g": 22.495e-15, "100meg": 22.495e-15, "ratio": 1.0,
           "width": 0.4017e-15, "verdict": "above"}
    lines = cgd.report("plain", [item], {"tt": {"XS1": row}})
    assert "section 2.1" in lines[1]
    assert lines[-1].split() == ["tt", "0.5963", "0.8189", "1.2738", "+0.0000", "22.495",
                                 "22.495", "22.495", "1.000000", "0.4017", "above"]
