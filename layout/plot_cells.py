#!/usr/bin/env python3
"""Draws a PNG of each drawn cell of build/layout into doc/ (make layout-plots)."""

import os
import sys

import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
CELLS = ("hinlog_ota", "hinlog_sc", "hinlog_pix2")


def plot(gds, png, width=520, height=520):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
