"""Draws a drawn cell from build/layout into a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(cell, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join("build", "layout", f"{cell}.gds"), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 640, 670)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL OUT.png")
    main(sys.argv[1], sys.argv[2])
