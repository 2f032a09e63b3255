#!/usr/bin/env python3
"""Draws a PNG of each drawn cell of build/layout into doc/ (make layout-plots)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
CELLS = ("hinlog_ota", "hinlog_sc", "hinlog_pix2", "hinlog_sink", "hinlog_cal", "hinlog_bias",
         "hinlog_nov", "hinlog_ls")


def plot(gds, png, width=520, height=520, texts=True):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.load_layout(gds, True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def side_by_side(source, path, gap=10.0):
    """Every drawn cell in one layout, left to right on a common baseline, for one picture."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hinlog_cells")
    x = 0
    for cell in CELLS:
        part = db.Layout()
        part.read(os.path.join(source, cell + ".gds"))
        target = layout.create_cell(cell)
        target.copy_tree(part.cell(cell))
        frame = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - frame.left, -frame.bottom)))
        x += frame.width() + int(gap * 1000)
    layout.write(path)
    return path


def main(arguments):
    source = arguments[0] if arguments else "build/layout"
    target = arguments[1] if len(arguments) > 1 else "doc"
    for cell in CELLS:
        gds = os.path.join(source, cell + ".gds")
        if not os.path.isfile(gds):
            print(f"{gds}: missing", file=sys.stderr)
            return 1
        png = os.path.join(target, cell + ".png")
        plot(gds, png)
        print(png)
    together = side_by_side(source, os.path.join(source, "hinlog_cells.gds"))
    png = os.path.join(target, "hinlog_cells.png")
    plot(together, png, width=1400, height=560, texts=False)
    print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
