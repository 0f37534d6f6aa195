# ----------------------------------------------------------------------
# test_blocks.py   Schematics of lna and cgm_bias from design.toml
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from farpaircells.blocks import cgm_bias, design, lna
from farpaircells.kit import RuleError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def subcircuits(text):
    """Body lines of every .subckt, by name."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            bodies[name] = [words[2:]]
        elif words[0] == ".ends":
            name = None
        elif name:
            bodies[name].append(words)
    return bodies


def instances(body):
    """Cell names of the instance lines, after their nets and before any size."""
    cells = []
    for words in body[1:]:
        assert words[0][0] == "X", f"{' '.join(words)} is no subcircuit instance"
        sizes = [k for k, word in enumerate(words) if "=" in word]
        cells.append(words[(sizes[0] if sizes else len(words)) - 1])
    return cells


# ----------------------------------------------------------------------
# Committed netlists
# ----------------------------------------------------------------------

def test_every_written_netlist_is_the_committed_one(tmp_path):
    written = lna.write(tmp_path)
    assert {path.name for path in written} == {
        "lna.spice", "cgm_bias.spice", "lna_plain.spice", "cgm_bias_plain.spice",
        "lna_ncap.spice", "cgm_bias_ncap.spice"}
    for path in written:
        assert path.read_text() == (ROOT / "cells" / path.name).read_text(), path.name


@pytest.mark.parametrize("form", design.FORMS)
def test_the_block_holds_kit_devices_and_primitives_only(form):
    data = design.load()
    for text in (lna.subcircuit(data, form), cgm_bias.subcircuit(data, form)):
        assert not re.search(r"\bm\s*=", text)
        bodies = subcircuits(text)
        for name, body in bodies.items():
            for cell in instances(body):
                assert cell in KIT_CELLS or cell in bodies, f"{name} uses {cell}"


@pytest.mark.parametrize("form", design.FORMS)
def test_both_forms_have_the_same_ports(form):
    data = design.load()
    assert subcircuits(lna.subcircuit(data, form))["lna"][0] == lna.PORTS
    assert subcircuits(cgm_bias.subcircuit(data, form))["cgm_bias"][0] == cgm_bias.PORTS


def test_only_the_ncap_form_has_the_pair():
    data = design.load()
    plain, ncap = (subcircuits(lna.subcircuit(data, form))["lna"] for form in ("plain", "ncap"))
    names = lambda body: {words[0] for words in body[1:]}
    assert names(ncap) - names(plain) == {"XX1", "XX2", "XG1", "XG2", "XBX", "XCX",
                                          "XMX1", "XMX2"}
    assert names(plain) <= names(ncap)


def test_the_pair_is_cross_coupled():
    body = subcircuits(lna.subcircuit(design.load(), "ncap"))["lna"]
    lines = {words[0]: words for words in body[1:]}
    assert lines["XX1"][1:6] == ["o1p", "o1p", "gxp", "gxp", "sxp"]
    assert lines["XG1"][1:3] == ["o1n", "gxp"]
    assert lines["XX2"][1:6] == ["o1n", "o1n", "gxn", "gxn", "sxn"]
    assert lines["XG2"][1:3] == ["o1p", "gxn"]


def test_outputs_follow_the_inputs_in_phase():
    """inp drives o1p down, o1p couples to g2p, g2p drives outp up."""
    body = subcircuits(lna.subcircuit(design.load(), "plain"))["lna"]
    lines = {words[0]: words for words in body[1:]}
    assert lines["XS1"][1:5] == ["o1p", "o1n", "inp", "inn"]
    assert lines["XK1"][1:3] == ["g2p", "o1p"]
    assert lines["XS2"][1:5] == ["outp", "outn", "g2p", "g2n"]


@pytest.mark.parametrize("form", design.FORMS)
def test_each_coupling_capacitor_has_its_bottom_plate_on_the_stage_1_drain(form):
    body = subcircuits(lna.subcircuit(design.load(), form))["lna"]
    lines = {words[0]: words for words in body[1:]}
    assert lines["XK1"][1:4] == ["g2p", "o1p", "cap_cmim"]
    assert lines["XK2"][1:4] == ["g2n", "o1n", "cap_cmim"]


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ohms", [150.0, 300.0, 5000.0, 10000.0])
def test_resistor_pairs_state_their_value(ohms):
    array = design.resistor_pair(ohms)
    assert array.stated() == pytest.approx(ohms, rel=2e-3)


@pytest.mark.parametrize("step, passes", [(0.5, True), (-0.5, False)])
def test_a_resistor_just_past_the_body_rule(step, passes):
    """A 0.5 um body at w = 2 um is 35 + 0.5 x 260 / 2.006 = 99.81 ohm with
    its two heads; half an ohm is more than the 0.005 um grid can round."""
    edge = 2 * 35.0 / 2.0 + 0.5 * 260.0 / 2.006
    if passes:
        assert 0.5 <= design.rppd_length(edge + step) <= 0.505
    else:
        with pytest.raises(RuleError, match="Rppd.e"):
            design.rppd_length(edge + step)


def test_cmim_capacitance_at_typ():
    size, farads = design.cmim(26.0)
    assert size == "w=26u l=26u"
    assert farads == pytest.approx(1.5 * 26 * 26 + 0.04 * 104)


def test_a_cmim_half_holds_half_the_area():
    size, farads = design.cmim_half(53.5)
    assert size == "w=53.5u l=26.75u"
    assert farads == pytest.approx(1.5 * 53.5 * 26.75 + 0.04 * 2 * (53.5 + 26.75))


@pytest.mark.parametrize("side, rule", [
    (53.505, "grid"),           # on the grid, but its half is not
    (53.5025, "grid"),          # off the grid itself
    (2.27, "Mim.a"),            # half 1.135 um, under 1.14
    (106.07, "Mim.g"),          # 106.07 x 53.035 = 5625.4 um2
])
def test_a_side_without_a_legal_half_is_refused(side, rule):
    with pytest.raises(RuleError, match=rule):
        design.cmim_half(side)


@pytest.mark.parametrize("side", [2.28, 106.06])
def test_a_side_just_inside_the_mim_rules_has_a_half(side):
    size, _ = design.cmim_half(side)
    assert size == f"w={side:g}u l={side / 2:g}u"


# ----------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------

def copy_design(tmp_path, edit, count=1):
    text = design.DESIGN.read_text()
    old, new = edit
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_an_unknown_form_fails(tmp_path):
    path = copy_design(tmp_path, ('form = "cdeg"', 'form = "tail"'))
    with pytest.raises(RuleError, match="form 'tail'"):
        design.load(path)


def test_a_missing_form_table_fails(tmp_path):
    path = copy_design(tmp_path, ("[ncap.", "[other."), count=-1)
    with pytest.raises(RuleError, match="ncap"):
        design.load(path)


def test_a_garbled_design_file_fails(tmp_path):
    path = copy_design(tmp_path, ("[plain.stage1]", "[plain.stage1"))
    with pytest.raises(tomllib.TOMLDecodeError):
        design.load(path)


def test_the_cdeg_form_degenerates_stage_2_only():
    data = design.load()
    plain, cdeg = (subcircuits(lna.subcircuit(data, form))["lna"] for form in ("plain", "cdeg"))
    names = lambda body: {words[0] for words in body[1:]}
    assert names(cdeg) - names(plain) == {"XS2P", "XS2N", "XR2", "XCDN", "XCDP", "XRSH"}
    assert names(plain) - names(cdeg) == {"XS2"}
    lines = {words[0]: words for words in cdeg[1:]}
    assert lines["XS2P"][1:6] == ["outp", "outp", "g2p", "g2p", "s2p"]
    assert lines["XS2N"][1:6] == ["outn", "outn", "g2n", "g2n", "s2n"]
    assert lines["XR2"][1:5] == ["s2p", "vss", "s2n", "vss"]
    assert lines["XRSH"][1:5] == ["ibn", "ibr", "ibn", "ibr"]
    assert lines["XM"][1:3] == ["ibr", "ibr"]
    assert lines["XB1"][1] == "ibr" and lines["XB2"][1] == "ibn"


def test_the_degeneration_capacitor_is_two_halves_in_anti_parallel():
    data = design.load()
    side = data["cdeg"]["degeneration"]["side"]
    body = subcircuits(lna.subcircuit(data, "cdeg"))["lna"]
    halves = [words for words in body[1:] if words[0].startswith("XCD")]
    assert len(halves) == 2
    assert {tuple(words[1:3]) for words in halves} == {("s2p", "s2n"), ("s2n", "s2p")}
    for words in halves:
        assert words[3] == "cap_cmim"
        sizes = dict(word.rstrip("u").split("=") for word in words[4:])
        assert float(sizes["w"]) * float(sizes["l"]) == pytest.approx(side * side / 2)


def test_the_study_netlist_holds_the_same_halves():
    data = design.load()
    schematic = subcircuits(lna.subcircuit(data, "cdeg"))["lna"]
    study = subcircuits(lna.study_subcircuit(data, "cdeg", (40.0, 30.0)))["lna"]
    halves = lambda body: sorted(words for words in body[1:] if words[0].startswith("XCD"))
    assert halves(study) == halves(schematic)


def test_the_shift_resistor_by_hand():
    # Rs W2 over the replica's three units of 2 x 2.1 um: 40 x 96 / 12.6
    sizes = design.load()["cdeg"]
    assert lna.shift(sizes) == pytest.approx(304.762, abs=1e-3)


def test_a_missing_size_fails_and_writes_nothing(tmp_path):
    path = copy_design(tmp_path, ("load   = 300.0", "lode   = 300.0"))
    assert lna.main(["--spice", str(tmp_path / "cells"), "--design", str(path)]) == 1
    assert not (tmp_path / "cells" / "lna.spice").exists()


def test_the_selected_form_is_written_without_a_suffix(tmp_path):
    path = copy_design(tmp_path, ('form = "cdeg"', 'form = "ncap"'))
    written = {target.name for target in lna.write(tmp_path / "cells", path)}
    assert written == {"lna.spice", "cgm_bias.spice", "lna_plain.spice", "cgm_bias_plain.spice",
                       "lna_cdeg.spice", "cgm_bias_cdeg.spice"}
    assert "ncap form" in (tmp_path / "cells" / "lna.spice").read_text()
