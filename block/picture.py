"""Draws a routed GDS with the kit's layer colours into a PNG."""

import os
import pathlib
import sys

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / \
    "tech" / "sg13g2.lyp"
WIDTH = 2000


def main(gds, png):
    if not pathlib.Path(gds).is_file():
        print(f"picture.py: {gds}: no layout, run make block first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), WIDTH, int(WIDTH * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
