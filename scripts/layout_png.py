"""Draws a PNG of each drawn block from its GDS with KLayout's Python module.

usage: $PYTHON_EXE scripts/layout_png.py build/gds/CELL.gds ... OUTDIR
"""
import os
import sys

import klayout.lay as lay


def layer_properties():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT must name the folder that holds sky130A")
    return os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 800
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out = sys.argv[-1]
    os.makedirs(out, exist_ok=True)
    for gds in sys.argv[1:-1]:
        if not os.path.isfile(gds):
            sys.exit(f"missing {gds}")
        cell = os.path.splitext(os.path.basename(gds))[0]
        draw(gds, os.path.join(out, f"{cell}.png"))
        print(f"{out}/{cell}.png")


if __name__ == "__main__":
    main()
