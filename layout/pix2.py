#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hinlog_core import *  # noqa: E402,F403

THICK_OXIDE = (44, 0)

# CELL FRAME
# Pixel b is drawn right of the column line in its own frame (x >= 0) and pixel a
# is its mirror image, so every x below is the distance from the column line.
HALF_WIDTH = 9.0
HEIGHT = 16.0
LINE = 0.6                 # vertical Metal2 lines
TRACK = 0.4                # horizontal Metal3 tracks

COL_X = 0.0
VDD_X = 3.7
CALLN_X = 6.2
GND_X = 8.2

SEL_Y = {"a": 0.6, "b": 1.4}
CAL_Y = {"a": 12.0, "b": 12.8}
STRAP_Y = {"vdd": 13.6, "gnd": 14.4, "calln": 15.2}


def mirrored(side, transform):
    if side > 0:
        return transform
    return db.Trans(2, True, 0, 0) * transform


def device(top, side, name, params, x, y, flip=False):
    """A PCell with its active area from (x, y) in pixel b's frame, source on the right if flipped."""
    layout = top.layout()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"PCell {name} {params} drew nothing")
    active = cell.bbox_per_layer(layer(layout, ACTIV))
    width = (active.right - active.left) / 1000
    local = db.Trans(2, True, um(x + width), um(y)) if flip else db.Trans(0, False, um(x), um(y))
    actual = mirrored(side, local)
    place(top, name, params, actual.disp.x / 1000, actual.disp.y / 1000,
          rotation=actual.angle, mirror=actual.is_mirror())
    strips = sorted(shapes_of(cell, local, METAL1), key=lambda b: b[0])
    terminals = {"box": (x, y, x + width, y + (active.top - active.bottom) / 1000)}
    if name in ("nmosHV", "pmosHV"):
        terminals["gate"] = shapes_of(cell, local, GATPOLY)[0]
        terminals["s"], terminals["d"] = (strips[-1], strips[0]) if flip else (strips[0], strips[-1])
    return terminals


def side_box(cell, side, pair, x1, y1, x2, y2):
    box(cell, pair, side * x1, y1, side * x2, y2)


def side_via(cell, side, pair, x, y):
    via(cell, pair, side * x, y)


def side_via_stack(cell, side, x, y):
    via_stack(cell, side * x, y)


def gate_contact(cell, side, gate, above, offset=0.45):
    """Poly contact beyond one end of a gate, centred on the gate. Returns its centre."""
    x = (gate[0] + gate[2]) / 2
    y = gate[3] + offset if above else gate[1] - offset
    half = CONT_SIZE / 2 + 0.08
    poly_contact(cell, side * x, y)
    if above:
        side_box(cell, side, GATPOLY, x - half, gate[3] - 0.01, x + half, y)
    else:
        side_box(cell, side, GATPOLY, x - half, y, x + half, gate[1] + 0.01)
    return x, y


def draw_pixel(top, side, name):
    half = CONT_SIZE / 2 + 0.08   # half of a contact's Metal1 pad

    # DEVICES
    m3 = device(top, side, "nmosHV", {"w": "1u", "l": "0.6u", "ng": "1"}, 0.9, 2.9)
    m2 = device(top, side, "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, 2.75, 3.15)
    m1 = device(top, side, "nmosHV", {"w": "6u", "l": "0.6u", "ng": "1"}, 2.75, 4.9, flip=True)
    cp = device(top, side, "nmosHV", {"w": "3u", "l": "3u", "ng": "1"}, 4.6, 5.5)
    m4 = device(top, side, "nmosHV", {"w": "0.5u", "l": "0.6u", "ng": "1"}, 4.6, 10.0, flip=True)
    tap = device(top, side, "ptap1", {"w": "1u", "l": "1u"}, 7.7, 1.9)

    # COLUMN LINE
    row_y = (m3["s"][1] + m3["s"][3]) / 2
    side_box(top, side, METAL1, COL_X, row_y - 0.2, m3["s"][2], row_y + 0.2)
    side_via(top, side, VIA1, COL_X, row_y)

    # FOLLOWER SOURCE
    side_box(top, side, METAL1, m3["d"][0], row_y - 0.15, m2["s"][2], row_y + 0.15)

    # SELECT GATE
    x, y = gate_contact(top, side, m3["gate"], above=False)
    side_box(top, side, METAL1, x - half, SEL_Y[name], x + half, y)
    side_via_stack(top, side, x, SEL_Y[name])

    # PHOTODIODE NODE
    x, y = gate_contact(top, side, m2["gate"], above=True)
    pd_x = m1["s"][0]
    side_box(top, side, METAL1, x - half, y - half, m1["s"][2], y + half)
    side_box(top, side, METAL1, pd_x, y - half, m1["s"][2], m1["s"][1])
    cap_x = cp["gate"][0] + 0.36
    y = cp["gate"][1] - 0.37
    side_box(top, side, GATPOLY, cp["gate"][0], y - half, cap_x + half, cp["gate"][1] + 0.01)
    poly_contact(top, side * cap_x, y)
    side_box(top, side, METAL1, pd_x, y - half, cap_x + half, y + half)
    switch_y = (m4["d"][1] + m4["d"][3]) / 2
    side_box(top, side, METAL1, pd_x, switch_y - 0.15, m4["d"][2], switch_y + 0.15)
    # The bench photodiode lands on this Metal2 pad, clear of the vdd line.
    label_x = cp["s"][0]
    pad = VIA_SIZE / 2 + VIA_ENCLOSURE
    side_via(top, side, VIA1, label_x, y)
    x1, x2 = sorted((side * (label_x - pad), side * (label_x + pad)))
    pin(top, METAL2, "pd" + name, x1, y - pad, x2, y + pad)

    # LOAD GATE AND DRAIN TO VDD
    x, y = gate_contact(top, side, m1["gate"], above=True)
    side_box(top, side, METAL1, m1["d"][0], m1["d"][3], m1["d"][2], y + half)
    side_box(top, side, METAL1, m1["d"][0], y - half, VDD_X + 0.2, y + half)
    side_via(top, side, VIA1, VDD_X, y)
    side_via(top, side, VIA1, (m2["d"][0] + m2["d"][2]) / 2, (m2["d"][1] + m2["d"][3]) / 2)

    # MOS CAPACITOR TO GND
    side_box(top, side, METAL1, cp["s"][0], cp["s"][3], cp["d"][2], cp["s"][3] + 0.4)
    side_via(top, side, VIA1, (cp["d"][0] + cp["d"][2]) / 2, (cp["d"][1] + cp["d"][3]) / 2)
    side_via(top, side, VIA1, GND_X, (tap["box"][1] + tap["box"][3]) / 2)

    # CALIBRATION SWITCH
    side_box(top, side, METAL1, m4["s"][0], switch_y - 0.2, CALLN_X + 0.2, switch_y + 0.2)
    side_via(top, side, VIA1, CALLN_X, switch_y)
    x, y = gate_contact(top, side, m4["gate"], above=True)
    side_box(top, side, METAL1, x - half, y, x + half, CAL_Y[name])
    side_via_stack(top, side, x, CAL_Y[name])

    # VERTICAL LINES AND STRAPS
    for net, centre in (("vdd", VDD_X), ("calln", CALLN_X), ("gnd", GND_X)):
        x1, x2 = sorted((side * (centre - LINE / 2), side * (centre + LINE / 2)))
        pin(top, METAL2, net, x1, 0.0, x2, HEIGHT)
        via(top, VIA2, side * centre, STRAP_Y[net])


def draw_hinlog_pix2(layout):
    top = layout.create_cell("hinlog_pix2")
    draw_pixel(top, -1, "a")
    draw_pixel(top, 1, "b")

    pin(top, METAL2, "col", COL_X - LINE / 2, 0.0, COL_X + LINE / 2, HEIGHT)
    for name in ("a", "b"):
        pin(top, METAL3, "sel" + name, -HALF_WIDTH, SEL_Y[name] - TRACK / 2, HALF_WIDTH, SEL_Y[name] + TRACK / 2)
        pin(top, METAL3, "cal" + name, -HALF_WIDTH, CAL_Y[name] - TRACK / 2, HALF_WIDTH, CAL_Y[name] + TRACK / 2)
    for net, y in STRAP_Y.items():
        x = {"vdd": VDD_X, "gnd": GND_X, "calln": CALLN_X}[net]
        box(top, METAL3, -x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2)

    # One thick-oxide region over the whole cell merges the devices' own and abuts
    # with the pairs above and below.
    box(top, THICK_OXIDE, -HALF_WIDTH, 0.0, HALF_WIDTH, HEIGHT)
    return top


if __name__ == "__main__":
    layout = new_layout()
    top = draw_hinlog_pix2(layout)
    print(write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
