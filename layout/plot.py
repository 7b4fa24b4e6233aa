"""Generates doc/vi_core_layout.png, the plot of the drawn V/I core, from build/layout/vi_core.gds.

Run by `make -f layout/layout.mk layout_png` with $PYTHON_EXE, which has the klayout module.
"""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=1100):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    cellview = view.cellview(view.active_cellview_index)
    box = cellview.layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
