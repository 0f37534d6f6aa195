# ----------------------------------------------------------------------
# test_lna_layout.py   Core block layout and its DC track sizing
# ----------------------------------------------------------------------

import json
import tomllib

import klayout.db as db
import pytest

from farpaircells import geometry as geo
from farpaircells import kit
from farpaircells.blocks import currents, design, lna, ratings
from farpaircells.kit import RuleError


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return lna.write_layout(tmp_path_factory.mktemp("gds"))


# ----------------------------------------------------------------------
# Drawn block
# ----------------------------------------------------------------------

def test_one_top_cell_with_the_ports_labelled_there(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert gds.name == "lna.gds"
    assert [top.name for top in tops] == ["lna"]
    texts = [layout.find_layer(*kit.LAYERS[name]) for name in kit.LAYERS
             if name.endswith(".text")]
    metal3 = layout.find_layer(30, 25)
    labels = {shape.text.string for shape in tops[0].shapes(metal3).each()}
    assert labels == {"inp", "inn", "outp", "outn", "ibn", "vcn", "vdd", "vss"}
    for cell in layout.each_cell():
        if cell.cell_index() == tops[0].cell_index():
            continue
        for index in texts:
            if index is not None:
                found = [shape.text.string for shape in cell.shapes(index).each()]
                assert found == [], f"{cell.name} keeps labels {found}"


def test_only_the_cdeg_form_is_drawn():
    with pytest.raises(RuleError, match="cdeg"):
        lna.draw(geo.new_layout(), design.load(), "plain")


# ----------------------------------------------------------------------
# Tracks and stacks
# ----------------------------------------------------------------------

@pytest.fixture
def scratch():
    layout = geo.new_layout()
    yield layout.create_cell("scratch")


def test_a_track_just_under_its_least_width_fails(scratch):
    least = ratings.least_width("Metal3", 1.5)
    with pytest.raises(ratings.RatingError):
        lna.track(scratch, "Metal3", 0.0, 0.0, 10.0, least - 0.005, 1.5)
    box = lna.track(scratch, "Metal3", 0.0, 0.0, 10.0, least, 1.5)
    assert box.height() == pytest.approx(least)


@pytest.mark.parametrize("current", [1.0, 3.0])
def test_a_stack_draws_the_cuts_its_current_needs(scratch, current):
    lna.stack(scratch, "Metal1", "Metal4", 0.0, 0.0, 0.3, 0.3, current)
    for cut in ("Via1", "Via2", "Via3"):
        count = scratch.shapes(geo.layer(scratch.layout(), cut)).size()
        assert count * 0.4 >= current, cut


# ----------------------------------------------------------------------
# Branch currents
# ----------------------------------------------------------------------

def edited(tmp_path, stage1):
    """The committed table with stage1 replaced at some corners."""
    data = tomllib.loads(currents.TABLE.read_text())
    for corner, value in stage1.items():
        data[corner]["stage1"] = value
    lines = []
    for corner, row in data.items():
        lines.append(f"[{corner}]")
        lines += [f"{name} = {json.dumps(value)}" for name, value in row.items()]
    path = tmp_path / "currents.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("larger, smaller", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_larger_corner_is_picked(tmp_path, larger, smaller):
    path = edited(tmp_path, {larger: 3.0, smaller: 2.9})
    assert lna.branch_currents(path)["stage1"] == pytest.approx(lna.MARGIN * 3.0)
    assert currents.highest(currents.load(path), "stage1") == (3.0, larger)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(currents.CurrentError):
        lna.branch_currents(tmp_path / "currents.toml")


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(currents.CurrentError):
        lna.branch_currents(edited(tmp_path, {"ff_cold": "2 mA"}))


# ----------------------------------------------------------------------
# Neutralization comb
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cn", [43.81, 37.75])
def test_the_comb_states_its_capacitance(cn):
    assert lna.comb(cn).stated() == pytest.approx(cn, rel=0.01)


def test_the_comb_by_hand():
    cap = lna.comb(43.81)
    run = (cap.n - 1) * (cap.l + cap.w) + cap.s + 0.30
    per_um = 40.981 / (cap.s - 0.033) + 37.679 / (cap.s - 0.045)
    assert run * per_um / 1000 == pytest.approx(cap.stated(), rel=5e-3)
