# ----------------------------------------------------------------------
# picture.py   PNG of a layout for the datasheets
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import kit

# Layers drawn, bottom up; implants and markers would hide the devices
SHOWN = ("NWell", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
         "Via3", "Metal4")


def render(gds, png, width=900):
    """Write png from the top cell of gds in the kit's layer colours."""
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))
    shown = {kit.LAYERS[name] for name in SHOWN}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpaircells.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(argv)
    try:
        width, height = render(options.gds, options.png, options.width)
    except (FileNotFoundError, kit.KitError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {options.png}, {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
