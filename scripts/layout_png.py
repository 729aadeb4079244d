"""Renders a GDS layout to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=800):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.select_cell(tops[0].cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    box = tops[0].dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, min(height, 1200))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
