"""Draw a GDS cell to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, cell, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.active_cellview().layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view.active_cellview().cell = layout.cell(cell)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: plot_layout.py GDS CELL PNG [WIDTH]")
    main(*sys.argv[1:4], *map(int, sys.argv[4:]))
