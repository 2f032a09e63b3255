#!/usr/bin/env python3
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# LAYERS (drawing, pin, text)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT),
              METAL3: (METAL3_PIN, METAL3_TEXT)}

VIA_SIZE = 0.19
VIA_ENCLOSURE = 0.10      # on every side: a 0.39 um pad meets the Metal2 minimum area
CONT_SIZE = 0.16


def um(value):
    return int(round(value * 1000))


def layer(layout, pair):
    return layout.layer(*pair)


def box(cell, pair, x1, y1, x2, y2):
    """A rectangle in um, corners in any order."""
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), pair)).insert(shape)
    return shape


def place(top, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
    """An SG13_dev PCell at (x, y) um. Values are strings with a unit suffix, such as '2u'."""
    layout = top.layout()
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None or device.bbox().empty():
        raise RuntimeError(f"PCell {name} {params} drew nothing")
    transform = db.Trans(rotation, mirror, um(x), um(y))
    top.insert(db.CellInstArray(device.cell_index(), transform))
    return device, transform


def shapes_of(device, transform, pair):
    """Boxes of one layer of a placed PCell, in the parent's um."""
    index = layer(device.layout(), pair)
    boxes = []
    for shape in device.begin_shapes_rec(index):
        moved = shape.shape().bbox().transformed(shape.trans()).transformed(transform)
        boxes.append((moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000))
    return boxes


def via(cell, pair, x, y):
    """One via cut centred on (x, y) with metal pads below and above."""
    half = VIA_SIZE / 2
    pad = half + VIA_ENCLOSURE
    below, above = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3)}[pair]
    box(cell, pair, x - half, y - half, x + half, y + half)
    box(cell, below, x - pad, y - pad, x + pad, y + pad)
    box(cell, above, x - pad, y - pad, x + pad, y + pad)


def via_stack(cell, x, y, top_metal=METAL3):
    via(cell, VIA1, x, y)
    if top_metal == METAL3:
        via(cell, VIA2, x, y)


def poly_contact(cell, x, y):
    """A poly landing with one contact and a Metal1 pad, centred on (x, y)."""
    half = CONT_SIZE / 2
    box(cell, GATPOLY, x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
    box(cell, CONT, x - half, y - half, x + half, y + half)
    box(cell, METAL1, x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)


def pin(cell, pair, name, x1, y1, x2, y2):
    """A port: metal, its pin shape and a text label in the top cell."""
    pin_layer, text_layer = PIN_LAYERS[pair]
    box(cell, pair, x1, y1, x2, y2)
    box(cell, pin_layer, x1, y1, x2, y2)
    text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    cell.shapes(layer(cell.layout(), text_layer)).insert(text)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(cell, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, cell.name + ".gds")
    cell.layout().write(path)
    return path


if __name__ == "__main__":
    # smoke test of the primitives
    layout = new_layout()
    top = layout.create_cell("smoke")
    device, transform = place(top, "nmosHV", {"w": "4u", "l": "0.6u", "ng": "2"})
    print(device.bbox(), shapes_of(device, transform, METAL1)[:3], shapes_of(device, transform, GATPOLY)[:3])
    via_stack(top, 5, 5)
    poly_contact(top, 8, 5)
    pin(top, METAL3, "a", 4.5, 4.5, 5.5, 5.5)
    print(write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
