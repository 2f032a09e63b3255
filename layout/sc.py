#!/usr/bin/env python3
import sys

from hinlog_core import *  # noqa: F403

# UPPER LAYERS
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

TOPVIA1_SIZE = 0.42
TOPMETAL1_WIDTH = 1.64

PITCH = 9.4               # unit to unit, leaving 1.2 um of Metal5 and 3.1 um of TopMetal1 between plates
UNIT = 7.0
PLATE_RIM = 0.6           # Metal5 beyond MIM
TOP_INSET = 0.35          # TopMetal1 inside MIM
ROW_Y = -7.0              # switch row, bottom of Activ
EDGE_Y = -10.5
EDGE_X = -1.5


def upper_via(cell, pair, x, y):
    """One Via3 or Via4 cut centred on (x, y) with metal pads below and above."""
    half = VIA_SIZE / 2
    pad = half + VIA_ENCLOSURE
    below, above = {VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5)}[pair]
    box(cell, pair, x - half, y - half, x + half, y + half)
    box(cell, below, x - pad, y - pad, x + pad, y + pad)
    box(cell, above, x - pad, y - pad, x + pad, y + pad)


def top_via(cell, x, y):
    """One TopVia1 centred on (x, y) with its Metal5 and TopMetal1 enclosures."""
    half = TOPVIA1_SIZE / 2
    box(cell, TOPVIA1, x - half, y - half, x + half, y + half)
    box(cell, METAL5, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    box(cell, TOPMETAL1, x - half - 0.42, y - half - 0.42, x + half + 0.42, y + half + 0.42)


def hline(cell, pair, x1, x2, y, width):
    box(cell, pair, x1, y - width / 2, x2, y + width / 2)


def vline(cell, pair, x, y1, y2, width):
    box(cell, pair, x - width / 2, y1, x + width / 2, y2)


def switch(top, width, x):
    """An HV NMOS of one finger at L 0.6 um: source and drain centres and gate centre."""
    device, transform = place(top, "nmosHV", {"w": f"{width}u", "l": "0.6u", "ng": "1"}, x, ROW_Y)
    strips = sorted(shapes_of(device, transform, METAL1))
    left, right = [(s[0] + s[2]) / 2 for s in strips[:1] + strips[-1:]]
    gate = shapes_of(device, transform, GATPOLY)[0]
    return left, right, (gate[0] + gate[2]) / 2, gate[1]


def draw_hinlog_sc(layout):
    top = layout.create_cell("hinlog_sc")

    # CAPACITOR ARRAY
    # Cin and Cf sit side by side in the middle row, ringed by dummy units
    # whose plates are both on gnd, so LVS drops them as shorted devices.
    columns, rows = 4, 3
    active = {(1, 1): "cin", (2, 1): "cf"}
    for column in range(columns):
        for row in range(rows):
            place(top, "cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, column * PITCH, row * PITCH)

    # dummy ties
    gap = PITCH - UNIT
    middle = UNIT / 2
    half_strap = TOPMETAL1_WIDTH / 2
    ring = [(c, r) for c in range(columns) for r in range(rows) if (c, r) not in active]
    for column, row in ring:
        if (column + 1, row) in ring:
            x = column * PITCH + UNIT + gap / 2
            y = row * PITCH + middle
            box(top, METAL5, x - gap / 2, y - half_strap, x + gap / 2, y + half_strap)
            box(top, TOPMETAL1, x - gap / 2 - TOP_INSET, y - half_strap, x + gap / 2 + TOP_INSET, y + half_strap)
            top_via(top, x, y)
        if (column, row + 1) in ring:
            x = column * PITCH + middle
            y = row * PITCH + UNIT + gap / 2
            box(top, METAL5, x - half_strap, y - gap / 2, x + half_strap, y + gap / 2)
            box(top, TOPMETAL1, x - half_strap, y - gap / 2 - TOP_INSET, x + half_strap, y + gap / 2 + TOP_INSET)
            top_via(top, x, y)

    # inm on the top plates
    # One strap joins the two top plates at their lower edge and drops through
    # a Metal5 island in the middle of the gap, so each unit sees the same strap.
    centre_x = PITCH + UNIT + gap / 2
    strap_y = PITCH + TOP_INSET + half_strap
    box(top, TOPMETAL1, PITCH + UNIT - TOP_INSET, strap_y - half_strap,
        2 * PITCH + TOP_INSET, strap_y + half_strap)
    top_via(top, centre_x, strap_y)
    upper_via(top, VIA4, centre_x, strap_y)

    # bottom plates
    # Taps sit on the outer rims, mirrored about the middle, to keep col and f
    # away from the inm drop.
    plate_y = PITCH + middle
    col_x = PITCH - PLATE_RIM / 2
    f_x = 2 * PITCH + UNIT + PLATE_RIM / 2
    upper_via(top, VIA4, col_x, plate_y)
    upper_via(top, VIA4, f_x, plate_y)

    # SWITCHES
    dummy = switch(top, 0.5, 15.15)   # half of s1
    s1 = switch(top, 1.0, 17.45)
    s3 = switch(top, 1.0, 20.4)
    s2 = switch(top, 1.0, 22.8)
    box(top, THICKGATEOX, 14.88, ROW_Y - 1.2, 24.35, ROW_Y + 1.52)

    # source and drain risers
    bar_y = ROW_Y + 1.65
    for left, right, _, _ in (dummy, s1, s3, s2):
        for x in (left, right):
            box(top, METAL1, x - 0.1, ROW_Y, x + 0.1, bar_y + 0.15)

    # gates
    az_y = ROW_Y - 1.6
    amp_y = ROW_Y - 2.4
    for (_, _, gate_x, gate_bottom), bar in ((dummy, amp_y), (s1, az_y), (s3, amp_y), (s2, az_y)):
        box(top, GATPOLY, gate_x - 0.3, ROW_Y - 0.84, gate_x + 0.3, gate_bottom)
        poly_contact(top, gate_x, ROW_Y - 0.6)
        vline(top, METAL1, gate_x, bar, ROW_Y - 0.6, 0.32)
        via(top, VIA1, gate_x, bar)

    # ROUTING
    inm_port_x = 14.0
    out_x = 19.5
    f_stack_x = 22.2
    stack_y = ROW_Y + 2.6
    az_x = 25.0
    gnd_x = UNIT + gap / 2

    # inm
    hline(top, METAL1, inm_port_x - 0.2, s1[0] + 0.1, bar_y, 0.3)
    vline(top, METAL1, centre_x, bar_y, stack_y, 0.2)
    via_stack(top, centre_x, stack_y)
    upper_via(top, VIA3, centre_x, stack_y)
    vline(top, METAL4, centre_x, stack_y, strap_y, 0.3)
    via_stack(top, inm_port_x, bar_y)
    vline(top, METAL3, inm_port_x, EDGE_Y, bar_y, 0.39)

    # out
    hline(top, METAL1, s1[1] - 0.1, s3[0] + 0.1, bar_y, 0.3)
    via_stack(top, out_x, bar_y)
    vline(top, METAL3, out_x, EDGE_Y, bar_y, 0.39)

    # f
    hline(top, METAL1, s3[1] - 0.1, s2[0] + 0.1, bar_y, 0.3)
    vline(top, METAL1, f_stack_x, bar_y, stack_y, 0.2)
    via_stack(top, f_stack_x, stack_y)
    upper_via(top, VIA3, f_stack_x, stack_y)
    hline(top, METAL4, f_stack_x, f_x, stack_y, 0.3)
    vline(top, METAL4, f_x, stack_y, plate_y, 0.3)

    # vref
    via_stack(top, s2[1], bar_y)
    vline(top, METAL3, s2[1], EDGE_Y, bar_y, 0.39)

    # az and amp
    hline(top, METAL2, s1[2] - 0.2, az_x + 0.2, az_y, 0.3)
    via(top, VIA2, az_x, az_y)
    vline(top, METAL3, az_x, EDGE_Y, az_y, 0.39)
    hline(top, METAL2, dummy[2] - 0.2, s3[2] + 0.2, amp_y, 0.3)
    via(top, VIA2, s3[2], amp_y)
    vline(top, METAL3, s3[2], EDGE_Y, amp_y, 0.39)

    # col
    hline(top, METAL4, EDGE_X, col_x, plate_y, 0.3)
    upper_via(top, VIA3, EDGE_X + 0.3, plate_y)

    # gnd: substrate tap and the dummy ring
    place(top, "ptap1", {"w": "1u", "l": "1u"}, gnd_x - 0.5, ROW_Y)
    via_stack(top, gnd_x, ROW_Y + 0.5)
    ring_y = middle
    upper_via(top, VIA3, gnd_x, ring_y)
    upper_via(top, VIA4, gnd_x, ring_y)
    vline(top, METAL3, gnd_x, EDGE_Y, ring_y, 0.39)

    # PORTS
    pin(top, METAL3, "col", EDGE_X, plate_y - 0.3, EDGE_X + 0.6, plate_y + 0.3)
    for name, x in (("inm", inm_port_x), ("out", out_x), ("vref", s2[1]), ("az", az_x),
                    ("amp", s3[2]), ("gnd", gnd_x)):
        pin(top, METAL3, name, x - 0.195, EDGE_Y, x + 0.195, EDGE_Y + 0.6)

    return top


if __name__ == "__main__":
    layout = new_layout()
    cell = draw_hinlog_sc(layout)
    print(write(cell, sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
