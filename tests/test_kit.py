# ----------------------------------------------------------------------
# test_kit.py   Layout rules against the kit's deck, kit paths and PCell loading
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from farpaircells import geometry as geo
from farpaircells import kit


def test_rules_equal_the_deck():
    settings = kit.deck_settings()
    for name, value in kit.RULES.items():
        key = kit.DECK_KEYS[name]
        assert key in settings, f"{name} has no deck setting {key}"
        assert settings[key] == pytest.approx(value), name


def test_pcell_library_loads():
    library = kit.pcell_library()
    assert "nmos" in library.layout().pcell_names()


LOAD = "from farpaircells import kit; kit.pcell_library(); print('loaded')"


def test_pcell_library_keeps_out_of_the_shared_temp_folder(tmp_path):
    # The kit's loader writes bondpad_code_pre.py into the temporary folder
    # and deletes it; parallel builds deleted each other's copy. A folder of
    # that name in the shared temporary folder blocks the name, so a load
    # that still used it would crash here.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    env = dict(os.environ, TMPDIR=str(tmp_path),
               PYTHONPATH=os.pathsep.join(sys.path))
    done = subprocess.run([sys.executable, "-c", LOAD], env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().endswith("loaded")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bondpad_code_pre.py"]


def test_wrong_kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.pdk_root()


def test_missing_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.pdk_root()


# ----------------------------------------------------------------------
# Grid and cut arrays
# ----------------------------------------------------------------------

def test_snap_rounds_and_never_truncates():
    assert geo.snap(0.1249) == pytest.approx(0.125)
    assert geo.snap(0.1224) == pytest.approx(0.120)
    assert geo.snap(-0.0026) == pytest.approx(-0.005)


def test_cut_positions_keep_the_space():
    size, space = kit.RULES["Cnt.a"], kit.RULES["Cnt.b"]
    centres = geo.cut_positions(0.0, 2.0, size, space)
    gaps = [b - a - size for a, b in zip(centres, centres[1:])]
    assert len(centres) == 6
    assert min(gaps) >= space - 1e-9
    assert centres[0] - size / 2 >= 0.0 and centres[-1] + size / 2 <= 2.0


@pytest.mark.parametrize("side, count, space", [(0.8, 2, "V1.b"), (2.0, 4, "V1.b1")])
def test_via_stack_spacing(side, count, space):
    layout = geo.new_layout()
    cell = layout.create_cell("vias")
    geo.via_stack(cell, "Metal1", "Metal3", 0.0, 0.0, side, side)
    for via in ("Via1", "Via2"):
        lefts = sorted({round(shape.dbox.left, 3) for shape in cell.shapes(geo.layer(layout, via)).each()})
        gaps = [b - a - kit.RULES["V1.a"] for a, b in zip(lefts, lefts[1:])]
        assert len(lefts) == count
        assert min(gaps) >= kit.RULES[space] - 1e-9
