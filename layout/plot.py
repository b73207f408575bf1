"""Draws a cell's GDS with the kit's layer colours: python layout/plot.py GDS PNG [WIDTH]

Needs the klayout module ($PYTHON_EXE) and PDK_ROOT.
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
