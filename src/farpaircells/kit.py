# ----------------------------------------------------------------------
# kit.py   SG13G2 layers, layout rules and PCell access
# ----------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
GRID = 0.005
DBU = 0.001


class KitError(RuntimeError):
    pass


class RuleError(ValueError):
    """A parameter that breaks a layout rule or a cell's own constraint."""


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "nSD":      (7, 0),
    "Metal1":   (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":   (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":      (14, 0),
    "Via1":     (19, 0),
    "Via2":     (29, 0),
    "Metal3":   (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "NWell":    (31, 0),
    "Via3":     (49, 0),
    "Metal4":   (50, 0),
    "Metal4.pin":  (50, 2),
    "Metal4.text": (50, 25),
    "Via4":     (66, 0),
    "Metal5":   (67, 0),
    "Metal5.pin":  (67, 2),
    "Metal5.text": (67, 25),
    "MIM":      (36, 0),
    "Vmim":     (129, 0),
    "TopVia1":  (125, 0),
    "TopMetal1":   (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2":  (133, 0),
    "TopMetal2":   (134, 0),
    "TopMetal2.pin":  (134, 2),
    "TopMetal2.text": (134, 25),
}

# Metals and vias from the bottom up, as far as a check traces nets
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}


# ----------------------------------------------------------------------
# Layout rules used by the generators
# ----------------------------------------------------------------------
# Names and values as in the SG13G2 layout rules document (um, um2).
# tests/test_kit.py compares them with the kit's KLayout deck settings.

RULES = {
    "Act.a":   0.15,    # Activ width
    "Act.b":   0.21,    # Activ space
    "Gat.a1":  0.13,    # NFET channel length
    "Gat.b":   0.18,    # GatPoly space
    "Gat.c":   0.18,    # GatPoly extension over Activ
    "Gat.d":   0.07,    # GatPoly space to Activ
    "NW.e":    0.24,    # NWell enclosure of N+Activ
    "pSD.c1":  0.03,    # pSD enclosure of P+Activ in PWell
    "pSD.d":   0.18,    # pSD space to unrelated N+Activ in PWell
    "pSD.j":   0.30,    # pSD space to NFET gate
    "Rppd.a":  0.50,    # rppd GatPoly width
    "Rppd.e":  0.50,    # rppd SalBlock length, the body length
    "Sal.b":   0.42,    # SalBlock space
    "Sal.c":   0.20,    # SalBlock extension over GatPoly
    "LU.b":    20.0,    # N+Activ in PWell to a substrate tie, max
    "Cnt.a":   0.16,    # Cont width, exact
    "Cnt.b":   0.18,    # Cont space
    "Cnt.c":   0.07,    # Activ enclosure of Cont
    "Cnt.d":   0.07,    # GatPoly enclosure of Cont
    "Cnt.e":   0.14,    # Cont on GatPoly space to Activ
    "Cnt.f":   0.11,    # Cont on Activ space to GatPoly
    "Cnt.g2":  0.09,    # pSD overlap of Cont on pSD-Activ
    "M1.a":    0.16,    # Metal1 width
    "M1.b":    0.18,    # Metal1 space
    "M1.c1":   0.05,    # Metal1 end enclosure of Cont
    "M1.d":    0.09,    # Metal1 area
    "M1.e":    0.22,    # Metal1 space, wide lines
    "M1.e_w":  0.30,    # Metal1 width above which M1.e holds
    "Mn.a":    0.20,    # Metal2..5 width
    "Mn.b":    0.21,    # Metal2..5 space
    "Mn.c":    0.005,   # Metal2..5 enclosure of the via below
    "Mn.d":    0.144,   # Metal2..5 area
    "Mn.e":    0.24,    # Metal2..5 space, wide lines
    "Mn.e_w":  0.39,    # Metal2..5 width above which Mn.e holds
    "V1.a":    0.19,    # Via1 width, exact
    "V1.b":    0.22,    # Via1 space
    "V1.b1":   0.29,    # Via1 space, arrays over 3 x 3
    "V1.c":    0.01,    # Metal1 enclosure of Via1
    "V1.c1":   0.05,    # Metal1 end enclosure of Via1
    "Vn.a":    0.19,    # Via2..4 width, exact
    "Vn.b":    0.22,    # Via2..4 space
    "Vn.b1":   0.29,    # Via2..4 space, arrays over 3 x 3
    "Vn.c":    0.005,   # Metal enclosure of Via2..4
    "Vn.c1":   0.05,    # Metal end enclosure of Via2..4
    "Mim.a":   1.14,    # MIM width
    "Mim.g":   5625.0,  # MIM area of one device, max
}

# Deck settings that carry each rule, for the comparison with the kit
DECK_KEYS = {name: name.replace(".", "_") for name in RULES}

MIN_FINGER_W = 0.15     # Act.a, and the nmos PCell's Wmin
MIN_L = RULES["Gat.a1"]
FINGER_GRID = 0.01      # PCells break fingers under 0.3 um off this grid


def rule(name):
    return RULES[name]


def metal_rule(metal, letter):
    """Rule name of one Metal1 or Metal2..5 rule, such as metal_rule("Metal3", "b")."""
    return f"M1.{letter}" if metal == "Metal1" else f"Mn.{letter}"


def via_rule(via, letter):
    return f"V1.{letter}" if via == "Via1" else f"Vn.{letter}"


def metal_area(metal):
    return RULES[metal_rule(metal, "d")]


# ----------------------------------------------------------------------
# Kit paths and PCells
# ----------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {root}")
    return path


def klayout_tech():
    return pdk_root() / "libs.tech" / "klayout"


def deck_settings():
    import json
    path = klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


_library = None


def pcell_library():
    """Load the kit's SG13_dev PCell library into klayout.db once."""
    global _library
    if _library is not None:
        return _library
    tech = klayout_tech()
    os.environ["KLAYOUT_PATH"] = str(tech)
    for folder in (tech / "python", tech / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as db
    # The kit's loader writes each preprocessed PCell module to one fixed
    # name in the temporary folder and deletes it again, so two builds
    # loading it at once (the parallel fault runs) delete each other's file.
    # The import gets a temporary folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="farpaircells-pcells-") as own:
        tempfile.tempdir = own
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("PCell library SG13_dev did not load")
    _library = library
    return library


def cmim(layout, w, l):
    """The kit's cap_cmim PCell of w x l um: MIM and TopMetal1 on top, Metal5 below."""
    library = pcell_library()
    cell = layout.create_cell("cmim", library.name(), {"w": f"{w:g}u", "l": f"{l:g}u"})
    if cell is None:
        raise KitError(f"cmim PCell of {w:g} x {l:g} um did not load")
    return cell
