#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from hinlog_core import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICK_OXIDE,
                         TOPMETAL1, TOPMETAL1_WIDTH, VIA1, VIA2, VIA3, VIA4, Row, box, fingers,
                         hline, main, ntap, pin, place, poly_contact, ptap, top_via,
                         track_positions, via, via_stack, vline)

# UNIT ROWS
# Every current unit is one nmosHV of 4/2 um with its drain on the left strip and
# its source on the right, its gate poly vertical, never rotated or mirrored.
MIRROR_UNIT = 2.68             # Activ width of a 4/2 unit
MIRROR_GAP = 0.6               # Activ to Activ between units
MIRROR_PITCH = MIRROR_UNIT + MIRROR_GAP
MIRROR_HEIGHT = 4.0
MIRROR_ROW_PITCH = 6.0         # clears a dummy's gate bar above from the next row's bar below
MIRROR_TRACK = 0.39
MIRROR_BAR = 0.32
MIRROR_EDGE_Y = -2.5           # ports on the bottom edge
MIRROR_TAP_OFFSET = MIRROR_GAP + 0.5   # tap centre beyond the end of a row


class MirrorRow(Row):
    """A row of units whose tracks and gate bars each land on the Metal3 line of their net."""

    def unit(self, x, nets, gate, name="nmosHV", width=4, length=2, count=1, above=False):
        _, _, active = self.add(name, width, length, count, nets, gate, above, x)
        return active[2] + MIRROR_GAP

    def dummy(self, x, tie, name="nmosHV"):
        """A 4/2 unit with gate, drain and source on tie, its gate bar above."""
        strips, _, active = self.add(name, 4, 2, 1, (tie, tie), None, True, x)
        y = self.bar_y(True)
        hline(self.top, METAL1, strips[0] - 0.08, strips[-1] + 0.08, y, MIRROR_BAR)
        for strip in strips:
            vline(self.top, METAL1, strip, self.y + self.height - 0.1, y, 0.16)
        return active[2] + MIRROR_GAP

    def tap(self, x, net, well=False):
        (ntap if well else ptap)(self.top, x, self.tracks[net])
        self.strips.setdefault(net, []).append(x)


def mirror_lines(top, lines_x, lines, ports):
    """Vertical Metal3 lines; a port's line runs down to the bottom edge and is labelled there."""
    for net, ys in lines.items():
        low = MIRROR_EDGE_Y if net in ports else min(ys) - MIRROR_TRACK / 2
        vline(top, METAL3, lines_x[net], low, max(ys) + MIRROR_TRACK / 2, MIRROR_TRACK)
    for net in ports:
        x = lines_x[net]
        pin(top, METAL3, net, x - MIRROR_TRACK / 2, MIRROR_EDGE_Y, x + MIRROR_TRACK / 2, MIRROR_EDGE_Y + 0.6)


def mirror_oxide(top, frame=None):
    """One thick-oxide region over the devices, 0.3 um past the taps (TGO.a)."""
    frame = frame or top.bbox()
    box(top, THICK_OXIDE, frame.left / 1000 - 0.3, frame.bottom / 1000 - 0.3,
        frame.right / 1000 + 0.3, frame.top / 1000 + 0.3)


# COLUMN SINK
# D U D C: the current unit between two dummies, the cascode beyond the right one.
SINK_PORTS = ("col", "nb", "nc", "gnd")
SINK_LINE_X = {"gnd": 1.34, "nb": 5.42, "col": 8.2, "nc": 11.38}


def draw_hinlog_sink(layout):
    top = layout.create_cell("hinlog_sink")
    lines = {}

    row = MirrorRow(top, 0.0, MIRROR_HEIGHT)
    row.tracks = track_positions(0.0, ("gnd", "nx", "col"))
    x = row.dummy(0.0, "gnd")
    x = row.unit(x, ("nx", "gnd"), "nb")
    x = row.dummy(x, "gnd")
    x = row.unit(x, ("col", "nx"), "nc", length=1)
    row.tap(-MIRROR_TAP_OFFSET, "gnd")
    row.tap(x - MIRROR_GAP + MIRROR_TAP_OFFSET, "gnd")
    row.route(lines, SINK_LINE_X)

    mirror_lines(top, SINK_LINE_X, lines, SINK_PORTS)
    mirror_oxide(top)
    return top


# CALIBRATION SOURCE
# Bottom row: the ten series units between two dummies, u1 (on ns) at the left,
# each source tied to the next unit's drain. Upper row: cascode, keeper and its
# transmission gate, each gate bar short and dropping to its own line.
CAL_PORTS = ("calln", "en", "enb", "nb", "nc", "vdd", "gnd")
CAL_KEEPER_Y = MIRROR_ROW_PITCH
CAL_LINE_X = {"nc": 1.64, "ns": 2.6, "vdd": 4.04, "enb": 6.44, "calln": 7.3, "en": 9.44,
              "nb": 11.2, "gnd": 13.0}


def draw_hinlog_cal(layout):
    top = layout.create_cell("hinlog_cal")
    lines = {}

    # SERIES UNITS
    units = MirrorRow(top, 0.0, MIRROR_HEIGHT)
    units.tracks = track_positions(0.0, ("gnd", "ns", "link"))
    link_y = units.tracks.pop("link")
    nodes = ["ns"] + [f"ns{index}" for index in range(1, 10)] + ["gnd"]
    for node in nodes[1:10]:
        units.tracks[node] = link_y
    x = units.dummy(0.0, "gnd")
    for index in range(10):
        x = units.unit(x, (nodes[index], nodes[index + 1]), "nb")
    x = units.dummy(x, "gnd")
    units.tap(-MIRROR_TAP_OFFSET, "gnd")
    units.tap(x - MIRROR_GAP + MIRROR_TAP_OFFSET, "gnd")

    # CASCODE AND KEEPER
    keeper = MirrorRow(top, CAL_KEEPER_Y, 6.0)
    keeper.tracks = track_positions(CAL_KEEPER_Y, ("calln", "nk", "vdd", "ns"))
    keeper.unit(0.0, ("calln", "ns"), "nc", length=1)
    keeper.unit(2.6, ("vdd", "nk"), "vdd", width=6, length=0.6)
    keeper.unit(5.0, ("nk", "calln"), "enb", width=1, length=0.6)
    x = keeper.unit(8.0, ("nk", "calln"), "en", name="pmosHV", width=1, length=0.6)
    tie = x - MIRROR_GAP + 0.8 + 0.5
    keeper.tap(tie, "vdd", well=True)
    box(top, NWELL, 8.0 - 0.62, CAL_KEEPER_Y - 0.62, tie + 0.5 + 0.62, keeper.tracks["vdd"] + 0.5 + 0.62)

    for row in (units, keeper):
        row.route(lines, CAL_LINE_X)

    mirror_lines(top, CAL_LINE_X, lines, CAL_PORTS)
    mirror_oxide(top)
    return top


# BIAS
# REFERENCE AND PMOS-GATE STRINGS
# Three rows of six units between dummies. Row k holds reference string k (R)
# and pc-copy string k (P), alternating unit by unit, R first in rows 0 and 2 and
# P first in row 1, so the two sets of nine interleave as a checkerboard whose
# centroids lie a third of a unit pitch apart along the rows.
# Above them the two cascodes and the nc diode, then the PMOS row
# D pu nu D pc nc: the two pb units that mirror each other side by side between
# dummies, their cascodes beyond.
# The rhigh resistors stand left of the array, each active one with a dummy
# beside it: D rref rp D, the dummies tied to gnd at both ends.
BIAS_PORTS = ("vdd", "gnd", "iref", "nb", "nc", "pb", "pc")
BIAS_CASCODE_Y = 3 * MIRROR_ROW_PITCH
BIAS_PMOS_Y = 4 * MIRROR_ROW_PITCH
BIAS_LINE_X = {"gnd": 1.34, "nref": 3.0, "pb": 6.4, "npcopy": 9.6, "nb": 11.2, "nc": 15.0,
               "pc": 16.9, "vdd": 19.0}
BIAS_RES_PITCH = 1.5
BIAS_RES_X = -3.6              # body of the dummy nearest the array, left edge
BIAS_RES_Y = -0.35             # bottom ends level with the lowest gate bar
BIAS_RES_LONG = 65.0
BIAS_RES_SHORT = 55.0
BIAS_CAP_X = 2.5               # iref filter, lower left of MIM, above the PMOS row
BIAS_CAP_Y = 31.0
BIAS_CAP_WIDTH = 20.0
BIAS_CAP_LENGTH = 33.0         # up to the resistors' top ends


def bias_resistor(top, x, length):
    """An rhigh of 0.5 um standing at (x, BIAS_RES_Y): centres of its bottom and top contacts."""
    place(top, "rhigh", {"w": "0.5u", "l": f"{length}u"}, x, BIAS_RES_Y)
    return (x + 0.25, BIAS_RES_Y - 0.28), (x + 0.25, BIAS_RES_Y + length + 0.28)


def draw_hinlog_bias(layout):
    top = layout.create_cell("hinlog_bias")
    lines = {}
    rows = []

    # STRINGS
    for index in range(3):
        row = MirrorRow(top, index * MIRROR_ROW_PITCH, MIRROR_HEIGHT)
        row.tracks = track_positions(row.y, ("gnd", "r_link", "p_link", "nref", "npcopy"))
        strings = {"r": ["nref", f"r{index}a", f"r{index}b", "gnd"],
                   "p": ["npcopy", f"p{index}a", f"p{index}b", "gnd"]}
        for kind in "rp":
            for node in strings[kind][1:3]:
                row.tracks[node] = row.tracks[kind + "_link"]
        del row.tracks["r_link"], row.tracks["p_link"]
        order = "rprprp" if index % 2 == 0 else "prprpr"
        x = row.dummy(0.0, "gnd")
        level = {"r": 0, "p": 0}
        for kind in order:
            nodes = strings[kind]
            x = row.unit(x, (nodes[level[kind]], nodes[level[kind] + 1]), "nb")
            level[kind] += 1
        x = row.dummy(x, "gnd")
        row.tap(-MIRROR_TAP_OFFSET, "gnd")
        row.tap(x - MIRROR_GAP + MIRROR_TAP_OFFSET, "gnd")
        rows.append(row)

    # CASCODES AND NC DIODE
    cascodes = MirrorRow(top, BIAS_CASCODE_Y, MIRROR_HEIGHT)
    cascodes.tracks = track_positions(BIAS_CASCODE_Y, ("gnd", "nc", "nref", "npcopy", "nb", "pc"))
    x = cascodes.unit(MIRROR_PITCH, ("nb", "nref") * 2, "iref", width=12, length=1, count=3, above=True)
    x = cascodes.unit(x, ("pc", "npcopy") * 2, "iref", width=12, length=1, count=3, above=True)
    x = cascodes.unit(x, ("nc", "gnd"), "nc", width=1, length=4)
    cascodes.tap(-MIRROR_TAP_OFFSET, "gnd")
    cascodes.tap(x - MIRROR_GAP + MIRROR_TAP_OFFSET, "gnd")
    rows.append(cascodes)

    # PMOS
    pmos = MirrorRow(top, BIAS_PMOS_Y, MIRROR_HEIGHT)
    pmos.tracks = track_positions(BIAS_PMOS_Y, ("vdd", "npu", "nnu", "pb", "nc"))
    x = pmos.dummy(0.0, "vdd", name="pmosHV")
    x = pmos.unit(x, ("npu", "vdd"), "pb", name="pmosHV")
    x = pmos.unit(x, ("nnu", "vdd"), "pb", name="pmosHV")
    x = pmos.dummy(x, "vdd", name="pmosHV")
    x = pmos.unit(x, ("pb", "npu"), "pc", name="pmosHV", length=1)
    x = pmos.unit(x, ("nc", "nnu"), "pc", name="pmosHV", length=1)
    right_tie = x - MIRROR_GAP + 0.8 + 0.5
    pmos.tap(-MIRROR_TAP_OFFSET, "vdd", well=True)
    pmos.tap(right_tie, "vdd", well=True)
    pmos.implant()
    box(top, NWELL, -MIRROR_TAP_OFFSET - 0.5 - 0.62, pmos.tracks["vdd"] - 0.5 - 0.62, right_tie + 0.5 + 0.62,
        BIAS_PMOS_Y + MIRROR_HEIGHT + 0.62)
    rows.append(pmos)

    for row in rows:
        row.route(lines, BIAS_LINE_X)
    frame = top.bbox()

    # RESISTORS
    inner_x = BIAS_RES_X
    rref_x = inner_x - BIAS_RES_PITCH
    rp_x = inner_x - 2 * BIAS_RES_PITCH
    outer_x = inner_x - 3 * BIAS_RES_PITCH
    inner = bias_resistor(top, inner_x, BIAS_RES_LONG)
    nb_end, iref_end = bias_resistor(top, rref_x, BIAS_RES_SHORT)
    pc_end, pb_end = bias_resistor(top, rp_x, BIAS_RES_LONG)
    outer = bias_resistor(top, outer_x, BIAS_RES_LONG)

    # dummy resistors: each end strapped on Metal1 along its outer side, bottoms to gnd
    strap_y = MIRROR_EDGE_Y + 1.0
    for (bottom, top_end), side in ((inner, 1), (outer, -1)):
        strap_x = bottom[0] + side * 0.75
        for end in (bottom, top_end):
            hline(top, METAL1, min(end[0], strap_x) - 0.23, max(end[0], strap_x) + 0.23, end[1], 0.26)
        vline(top, METAL1, strap_x, strap_y, top_end[1] + 0.13, 0.3)
    hline(top, METAL1, outer[0][0] - 0.9, BIAS_LINE_X["gnd"] + 0.2, strap_y, 0.3)
    via_stack(top, BIAS_LINE_X["gnd"], strap_y)

    # nb: rref bottom along the gate bar level of row 0
    via(top, VIA1, *nb_end)
    hline(top, METAL2, nb_end[0], BIAS_LINE_X["nb"], nb_end[1], MIRROR_TRACK)

    # iref: rref top down to the port, and across to the cascode gate bar
    via_stack(top, *iref_end)
    iref_y = cascodes.bar_y(True)
    via(top, VIA2, iref_end[0], iref_y)
    contacts = sorted(cascodes.contacts[("iref", True)])
    iref_bar = (contacts[0] + contacts[1]) / 2
    via(top, VIA1, iref_bar, iref_y)
    hline(top, METAL2, iref_end[0], iref_bar, iref_y, MIRROR_TRACK)
    vline(top, METAL3, iref_end[0], MIRROR_EDGE_Y, iref_end[1], MIRROR_TRACK)
    pin(top, METAL3, "iref", iref_end[0] - MIRROR_TRACK / 2, MIRROR_EDGE_Y, iref_end[0] + MIRROR_TRACK / 2,
        MIRROR_EDGE_Y + 0.6)

    # pc and pb: rp ends up and down a Metal3 line to their tracks
    via_stack(top, *pc_end)
    via_stack(top, *pb_end)
    for end, row, net in ((pc_end, cascodes, "pc"), (pb_end, pmos, "pb")):
        y = row.tracks[net]
        vline(top, METAL3, end[0], min(end[1], y), max(end[1], y), MIRROR_TRACK)
        via(top, VIA2, end[0], y)
        hline(top, METAL2, end[0], BIAS_LINE_X[net], y, MIRROR_TRACK)

    # IREF FILTER
    # Top plate to iref through a Metal5 island on the iref line, bottom plate to
    # the gnd line through its left rim.
    place(top, "cmim", {"w": f"{BIAS_CAP_WIDTH}u", "l": f"{BIAS_CAP_LENGTH}u"}, BIAS_CAP_X, BIAS_CAP_Y)
    cap_y = BIAS_CAP_Y + BIAS_CAP_LENGTH / 2
    island_x = iref_end[0]
    half = TOPMETAL1_WIDTH / 2
    box(top, TOPMETAL1, island_x - 0.63, cap_y - half, BIAS_CAP_X + 1.0, cap_y + half)
    top_via(top, island_x, cap_y)
    via(top, VIA4, island_x, cap_y)
    via(top, VIA3, island_x, cap_y)
    rim_x = BIAS_CAP_X - 0.3
    via(top, VIA4, rim_x, cap_y)
    hline(top, METAL4, BIAS_LINE_X["gnd"], rim_x, cap_y, MIRROR_TRACK)
    via(top, VIA3, BIAS_LINE_X["gnd"], cap_y)
    lines["gnd"].append(cap_y)

    mirror_lines(top, BIAS_LINE_X, lines, [net for net in BIAS_PORTS if net != "iref"])
    mirror_oxide(top, frame)
    return top


# BREAK BEFORE MAKE
# FLOORPLAN
# Five gate columns, each an NMOS under a PMOS on one poly line, read left to
# right: az, amp pull-up and pull-down on az_in, ramp switch and reset, the
# late inverter, amp pull-up and pull-down on az_late. The long ramp PMOS runs
# along the top of the well and the ramp capacitor sits right of the columns.
NOV_COLUMN_X = 2.4
NOV_PITCH = 2.0
NOV_NMOS_TOP = 1.0           # NMOS actives end here, whatever their width
NOV_PMOS_Y = 4.2
NOV_LONG_X = 0.7
NOV_LONG_Y = 9.6
NOV_CAP_X = 14.2
NOV_CAP_Y = 0.5
NOV_CAP_SIDE = 4.5
NOV_PLATE_RIM = 0.6          # Metal5 beyond MIM
NOV_ISLAND_X = 13.0          # ramp drop from the top plate
NOV_GND_X = 20.0             # Metal3 gnd line, up to the long PMOS gate
NOV_EDGE_X = 0.0
NOV_TRACK = 0.3
NOV_STUB = 0.16

# Metal2 tracks: gnd under the NMOS row, gate and output nets between the rows,
# supplies and the pull-up nets above the PMOS row
NOV_TRACK_Y = {
    "gnd": -0.65,
    "amp": 1.6, "az_in": 2.25, "amp_in": 2.9, "ramp": 2.9, "az": 3.55,
    "n1": 6.85, "top": 7.5, "vdd": 8.15,
}
NOV_PORTS = ("vdd", "gnd", "az_in", "amp_in", "az", "amp")


def nov_column(top, index, nmos_width, pmos_width):
    """An NMOS and a PMOS of L 0.6 um joined by one poly line: gate x, left and right strip x."""
    x = NOV_COLUMN_X + index * NOV_PITCH
    nmos = fingers(top, "nmosHV", {"w": f"{nmos_width}u", "l": "0.6u", "ng": "1"}, x, NOV_NMOS_TOP - nmos_width)
    pmos = fingers(top, "pmosHV", {"w": f"{pmos_width}u", "l": "0.6u", "ng": "1"}, x, NOV_PMOS_Y)
    lower, upper = nmos[1][0], pmos[1][0]
    box(top, GATPOLY, lower[0], lower[3] - 0.01, lower[2], upper[1] + 0.01)
    left, right = pmos[0]
    return (lower[0] + lower[2]) / 2, left, right


def nov_stub(top, x, y_from, net):
    """A Metal1 riser from a strip end to its net's track, with the Via1 there."""
    y = NOV_TRACK_Y[net]
    vline(top, METAL1, x, min(y, y_from), max(y, y_from), NOV_STUB)
    via(top, VIA1, x, y)
    return x


def nov_gate(top, x, y, via_needed=True):
    poly_contact(top, x, y)
    if via_needed:
        via(top, VIA1, x, y)


def draw_hinlog_nov(layout):
    top = layout.create_cell("hinlog_nov")
    low = NOV_NMOS_TOP - 0.5          # bottom of the narrowest NMOS
    high = NOV_PMOS_Y + 1.0           # top of the shortest PMOS
    tall = NOV_PMOS_Y + 2.0
    track_x = {net: [] for net in NOV_TRACK_Y}

    # COLUMNS
    az_gate, az_source, az_drain = nov_column(top, 0, 0.5, 1)
    pull_gate, pull_source, pull_drain = nov_column(top, 1, 0.5, 2)
    ramp_gate, ramp_source, ramp_drain = nov_column(top, 2, 1, 1)
    late_gate, late_source, late_drain = nov_column(top, 3, 0.5, 1)
    amp_gate, amp_source, amp_drain = nov_column(top, 4, 0.5, 2)
    columns = [(az_source, az_drain), (pull_source, pull_drain), (ramp_source, ramp_drain),
               (late_source, late_drain), (amp_source, amp_drain)]

    # sources to the supplies
    for source, _ in columns:
        track_x["gnd"].append(nov_stub(top, source, low, "gnd"))
    for source in (az_source, pull_source, late_source):
        track_x["vdd"].append(nov_stub(top, source, high, "vdd"))
    track_x["top"].append(nov_stub(top, ramp_source, high, "top"))

    # series pull-up of amp
    track_x["n1"].append(nov_stub(top, pull_drain, tall, "n1"))
    track_x["n1"].append(nov_stub(top, amp_source, tall, "n1"))

    # drains joined between the rows
    for index in (0, 2, 3, 4):
        _, drain = columns[index]
        vline(top, METAL1, drain, NOV_NMOS_TOP - 0.1, NOV_PMOS_Y + 0.1, NOV_STUB)
    track_x["amp"].append(nov_stub(top, pull_drain, NOV_NMOS_TOP, "amp"))
    via(top, VIA1, amp_drain, NOV_TRACK_Y["amp"])
    track_x["amp"].append(amp_drain)
    via(top, VIA1, az_drain, NOV_TRACK_Y["az"])
    track_x["az"].append(az_drain)
    via(top, VIA1, ramp_drain, NOV_TRACK_Y["ramp"])
    track_x["ramp"].append(ramp_drain)

    # gates
    # ramp and az_late reach the next column's gate on Metal1, beside the tracks
    nov_gate(top, az_gate, NOV_TRACK_Y["amp_in"])
    track_x["amp_in"].append(az_gate)
    nov_gate(top, pull_gate, NOV_TRACK_Y["az_in"])
    nov_gate(top, ramp_gate, NOV_TRACK_Y["az_in"])
    track_x["az_in"] += [pull_gate, ramp_gate]
    nov_gate(top, late_gate, NOV_TRACK_Y["ramp"], via_needed=False)
    hline(top, METAL1, ramp_drain, late_gate, NOV_TRACK_Y["ramp"], 0.32)
    nov_gate(top, amp_gate, NOV_TRACK_Y["az_in"], via_needed=False)
    hline(top, METAL1, late_drain, amp_gate, NOV_TRACK_Y["az_in"], 0.32)

    # pSD over the PMOS row, whose own regions sit closer than pSD.b
    row_left = NOV_COLUMN_X
    row_right = NOV_COLUMN_X + 4 * NOV_PITCH + 1.28   # Activ of a one-finger unit
    box(top, PSD, row_left - 0.18, NOV_PMOS_Y - 0.4, row_right + 0.18, tall + 0.4)

    # RAMP SOURCE
    # 0.3/20 um with its gate on gnd, drain on the right; the gate is contacted
    # above the poly where the gnd line comes up.
    strips, gates, active = fingers(top, "pmosHV", {"w": "0.3u", "l": "20u", "ng": "1"}, NOV_LONG_X, NOV_LONG_Y)
    long_left, long_right = strips
    track_x["vdd"].append(nov_stub(top, long_left, NOV_LONG_Y, "vdd"))
    track_x["top"].append(nov_stub(top, long_right, NOV_LONG_Y, "top"))
    gate_y = gates[0][3] + 0.32
    box(top, GATPOLY, NOV_GND_X - 0.16, gates[0][3] - 0.01, NOV_GND_X + 0.16, gate_y)
    poly_contact(top, NOV_GND_X, gate_y)
    via_stack(top, NOV_GND_X, gate_y)

    # RAMP CAPACITOR
    # The top plate is ramp and drops through a Metal5 island left of the
    # bottom plate; the bottom plate is gnd through its right rim.
    place(top, "cmim", {"w": f"{NOV_CAP_SIDE}u", "l": f"{NOV_CAP_SIDE}u"}, NOV_CAP_X, NOV_CAP_Y)
    ramp_y = NOV_TRACK_Y["ramp"]
    half = TOPMETAL1_WIDTH / 2
    box(top, TOPMETAL1, NOV_ISLAND_X - 0.63, ramp_y - half, NOV_CAP_X + 0.5, ramp_y + half)
    top_via(top, NOV_ISLAND_X, ramp_y)
    via(top, VIA4, NOV_ISLAND_X, ramp_y)
    via(top, VIA3, NOV_ISLAND_X, ramp_y)
    via(top, VIA2, NOV_ISLAND_X, ramp_y)
    track_x["ramp"].append(NOV_ISLAND_X)
    rim_x = NOV_CAP_X + NOV_CAP_SIDE + NOV_PLATE_RIM / 2
    plate_y = NOV_CAP_Y + NOV_CAP_SIDE / 2
    via(top, VIA4, rim_x, plate_y)
    hline(top, METAL4, rim_x, NOV_GND_X, plate_y, NOV_TRACK)
    via(top, VIA3, NOV_GND_X, plate_y)

    # gnd line
    via(top, VIA2, NOV_GND_X, NOV_TRACK_Y["gnd"])
    track_x["gnd"].append(NOV_GND_X)
    vline(top, METAL3, NOV_GND_X, NOV_TRACK_Y["gnd"], gate_y, 0.39)

    # TIES
    tie_x = NOV_COLUMN_X - 1.1
    place(top, "ptap1", {"w": "1u", "l": "1u"}, tie_x - 0.5, NOV_TRACK_Y["gnd"] - 0.5)
    via(top, VIA1, tie_x, NOV_TRACK_Y["gnd"])
    # The left well tie shares the long PMOS's vdd riser and keeps 0.62 um of
    # well on the cell edge (NW.e1).
    place(top, "ntap1", {"w": "1u", "l": "1u"}, long_left - 0.05, NOV_TRACK_Y["vdd"] - 0.5)
    place(top, "ntap1", {"w": "1u", "l": "1u"}, NOV_ISLAND_X - 0.5, NOV_TRACK_Y["vdd"] - 0.5)
    via(top, VIA1, NOV_ISLAND_X, NOV_TRACK_Y["vdd"])
    track_x["vdd"].append(NOV_ISLAND_X)

    # TRACKS
    for net, xs in track_x.items():
        left = NOV_EDGE_X if net in NOV_PORTS else min(xs) - 0.2
        hline(top, METAL2, left, max(xs) + 0.2, NOV_TRACK_Y[net], NOV_TRACK)

    # WELL AND OXIDE
    well_right = active[2] + 0.62
    box(top, NWELL, NOV_EDGE_X, NOV_PMOS_Y - 0.62, well_right, NOV_LONG_Y + 0.3 + 0.62)
    box(top, THICK_OXIDE, NOV_EDGE_X, NOV_TRACK_Y["gnd"] - 0.9, well_right, NOV_LONG_Y + 0.3 + 0.62)

    # PORTS
    for net in NOV_PORTS:
        y = NOV_TRACK_Y[net]
        pin(top, METAL2, net, NOV_EDGE_X, y - NOV_TRACK / 2, NOV_EDGE_X + 0.6, y + NOV_TRACK / 2)
    return top


# LEVEL SHIFTER
# CELL FRAME
# The set half is drawn left of the middle and the reset half is its mirror
# image, so a row of shifters abuts at LS_PITCH with rails, wells and thick
# oxide running on through every cell.
LS_PITCH = 6.8                 # cell width, and the pitch of the row of 67
LS_MIDDLE = LS_PITCH / 2
LS_BOTTOM = -0.5
LS_TOP = 21.5
LS_RAIL = 1.0                  # Metal1 rails, as tall as a 1 um tap
LS_BAR = 0.3                   # Metal1 gate bars
LS_LINE = 0.3                  # Metal2 lines

# ROWS (bottom of Activ, or centre of a rail or bar)
LS_GND_LOW_Y = 0.0
LS_PULL_Y = 1.0                # thin-oxide pull-downs and input inverter nmos
LS_INPUT_Y = 2.7               # in and inb bars
LS_INVERTER_P_Y = 3.4          # input inverter pmos in the vddl well
LS_VDDL_Y = 4.87               # vddl rail, which is also the cascode gate bar
LS_CASCODE_Y = 5.5
LS_GND_HIGH_Y = 10.4
LS_OUT_N_Y = 11.4
LS_OUT_GATE_Y = 13.6
LS_OUT_P_Y = 14.3
LS_VDD_Y = 18.3
LS_LOAD_Y = 19.3
LS_CROSS_Y = (20.23, 20.93)    # gate bar of the set load, then of the reset load

LS_VDDL_WELL = (3.0, 4.8)
LS_VDD_WELL = (13.6, 20.3)
LS_THICK = (4.9, 20.3)

# Metal2 lines of the set half; the reset half mirrors them
LS_IN_X = 0.5
LS_INVERTER_X = 2.85           # source strips of the input inverter
LS_VDDL_TIE_X = 6.0
LS_MID_X = 1.75                # mid_set below the cascode, out above it
LS_LATCH_X = 2.35              # nset
LS_HV_LEFT = 0.62              # Activ of the hv devices, 0.62 um in from the edge for NW.c1


def ls_mirror(side, x):
    return x if side == "set" else LS_PITCH - x


def ls_strip_centres(cell):
    index = cell.layout().layer(*METAL1)
    return sorted({round(item.shape().bbox().transformed(item.trans()).center().x / 1000, 3)
                   for item in cell.begin_shapes_rec(index)})


def ls_placed(top, name, params, x, y):
    """A PCell with its Activ from (x, y): strip centres, gate centres and Activ box."""
    strips, gates, active = fingers(top, name, params, x, y)
    return sorted(set(round(strip, 3) for strip in strips)), [(g[0] + g[2]) / 2 for g in gates], active


def ls_aligned(top, name, width, length, count, strip, x, y):
    """A PCell whose strip number strip, counted from the left, is centred on x."""
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(count)}
    offset = ls_strip_centres(top.layout().create_cell(name, "SG13_dev", params))[strip]
    return ls_placed(top, name, params, x - offset, y)


def ls_hv_device(top, side, name, width, length, count, y):
    """An hv PCell LS_HV_LEFT in from its side's edge of the cell."""
    layout = top.layout()
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(count)}
    span = layout.create_cell(name, "SG13_dev", params).bbox_per_layer(layout.layer(*ACTIV)).width() / 1000
    x = LS_HV_LEFT if side == "set" else LS_PITCH - LS_HV_LEFT - span
    return ls_placed(top, name, params, x, y)


def ls_gate_contact(top, x, gate_end, y, width=0.32):
    """Poly from a gate end to a contact centred on (x, y)."""
    box(top, GATPOLY, x - width / 2, gate_end, x + width / 2, y)
    poly_contact(top, x, y)


def draw_hinlog_ls(layout):
    top = layout.create_cell("hinlog_ls")
    half = LS_RAIL / 2

    # RAILS AND TAPS
    for y in (LS_GND_LOW_Y, LS_GND_HIGH_Y):
        hline(top, METAL1, 0, LS_PITCH, y, LS_RAIL)
        ptap(top, LS_MIDDLE, y)
        via(top, VIA1, LS_MIDDLE, y)
    vline(top, METAL2, LS_MIDDLE, LS_GND_LOW_Y, LS_GND_HIGH_Y, LS_LINE)
    hline(top, METAL1, 0, LS_PITCH, LS_VDDL_Y, 0.4)
    hline(top, METAL1, 0, LS_PITCH, LS_VDD_Y, LS_RAIL)
    ntap(top, LS_MIDDLE, LS_VDD_Y)

    # THIN-OXIDE INPUT
    pull_top = LS_PULL_Y + 1.0
    set_strips, set_gates, _ = ls_aligned(top, "nmos", 1, 0.13, 1, -1, LS_MID_X, LS_PULL_Y)
    reset_strips, reset_gates, _ = ls_aligned(top, "nmos", 1, 0.13, 1, 0, ls_mirror("reset", LS_MID_X), LS_PULL_Y)
    n_strips, n_gates, _ = ls_aligned(top, "nmos", 0.5, 0.13, 1, 0, LS_INVERTER_X, pull_top - 0.5)
    p_strips, _, _ = ls_aligned(top, "pmos", 1, 0.13, 1, 0, LS_INVERTER_X, LS_INVERTER_P_Y)

    # sources to the lower gnd rail, the pmos source up to vddl
    for x, bottom in ((set_strips[0], LS_PULL_Y), (reset_strips[1], LS_PULL_Y), (n_strips[0], pull_top - 0.5)):
        box(top, METAL1, x - 0.08, LS_GND_LOW_Y + half, x + 0.08, bottom)
    box(top, METAL1, p_strips[0] - 0.08, LS_INVERTER_P_Y + 1.0, p_strips[0] + 0.08, LS_VDDL_Y)

    # in: both pull-down gates of the set side and the inverter, through a poly jog
    ls_gate_contact(top, set_gates[0], pull_top, LS_INPUT_Y, 0.13)
    jog_x = n_gates[0] - 0.5
    box(top, GATPOLY, n_gates[0] - 0.065, pull_top, n_gates[0] + 0.065, LS_INVERTER_P_Y)
    box(top, GATPOLY, jog_x, LS_INPUT_Y - 0.1, n_gates[0] + 0.065, LS_INPUT_Y + 0.1)
    poly_contact(top, jog_x, LS_INPUT_Y)
    hline(top, METAL1, LS_IN_X - 0.195, jog_x + 0.16, LS_INPUT_Y, LS_BAR)
    via(top, VIA1, LS_IN_X, LS_INPUT_Y)
    vline(top, METAL2, LS_IN_X, LS_BOTTOM, LS_INPUT_Y, LS_LINE)

    # inb: inverter drains to the reset pull-down's gate
    box(top, METAL1, n_strips[1] - 0.08, pull_top, n_strips[1] + 0.08, LS_INVERTER_P_Y)
    ls_gate_contact(top, reset_gates[0], pull_top, LS_INPUT_Y, 0.13)
    hline(top, METAL1, n_strips[1] - 0.08, reset_gates[0] + 0.16, LS_INPUT_Y, LS_BAR)

    # vddl well and its tie
    box(top, NWELL, 0, LS_VDDL_WELL[0], LS_PITCH, LS_VDDL_WELL[1])
    ntap(top, LS_VDDL_TIE_X, LS_INVERTER_P_Y + 0.5)
    box(top, METAL1, LS_VDDL_TIE_X - 0.42, LS_INVERTER_P_Y + 0.5, LS_VDDL_TIE_X + 0.42, LS_VDDL_Y)

    load_gate = {}
    for side in ("set", "reset"):
        mid_x = ls_mirror(side, LS_MID_X)
        latch_x = ls_mirror(side, LS_LATCH_X)

        # CASCODE
        strips, gates, _ = ls_hv_device(top, side, "nmosHV", 8, 0.6, 2, LS_CASCODE_Y)
        for x in gates:
            ls_gate_contact(top, x, LS_CASCODE_Y + 0.01, LS_VDDL_Y)
        pull_strip = set_strips[1] if side == "set" else reset_strips[0]
        via(top, VIA1, pull_strip, LS_PULL_Y + 0.5)
        bar_y = LS_CASCODE_Y + 0.5
        vline(top, METAL2, mid_x, LS_PULL_Y + 0.5, bar_y, LS_LINE)
        for x in (strips[0], strips[2]):
            via(top, VIA1, x, bar_y)
        hline(top, METAL2, strips[0], strips[2], bar_y, 0.39)
        jog_y = LS_CASCODE_Y + 3.5
        via(top, VIA1, strips[1], jog_y)
        hline(top, METAL2, min(strips[1], latch_x), max(strips[1], latch_x), jog_y, 0.39)

        # OUTPUT INVERTER
        # The nmos and pmos gates share their poly across the well edge.
        n_strips_out, n_gates_out, _ = ls_hv_device(top, side, "nmosHV", 3, 0.6, 2, LS_OUT_N_Y)
        p_strips_out, _, _ = ls_hv_device(top, side, "pmosHV", 6, 0.6, 2, LS_OUT_P_Y)
        for x in n_gates_out:
            box(top, GATPOLY, x - 0.3, LS_OUT_N_Y + 1.5, x + 0.3, LS_OUT_P_Y)
            poly_contact(top, x, LS_OUT_GATE_Y)
        ends = n_gates_out + [latch_x]
        hline(top, METAL1, min(ends) - 0.195, max(ends) + 0.195, LS_OUT_GATE_Y, LS_BAR)
        via(top, VIA1, latch_x, LS_OUT_GATE_Y)
        for x in (n_strips_out[0], n_strips_out[2]):
            box(top, METAL1, x - 0.08, LS_GND_HIGH_Y + half, x + 0.08, LS_OUT_N_Y)
        for x in (p_strips_out[0], p_strips_out[2]):
            box(top, METAL1, x - 0.08, LS_OUT_P_Y + 3.0, x + 0.08, LS_VDD_Y - half)
        output_x = n_strips_out[1]
        via(top, VIA1, output_x, LS_OUT_N_Y + 0.75)
        via(top, VIA1, output_x, LS_OUT_P_Y + 1.5)
        vline(top, METAL2, output_x, LS_OUT_N_Y + 0.75, LS_TOP, LS_LINE)

        # CROSS-COUPLED LOAD
        inner = -1 if side == "set" else 0
        load_strips, load_gates, _ = ls_aligned(top, "pmosHV", 0.3, 1, 1, inner, latch_x, LS_LOAD_Y)
        source_x = load_strips[-1 - inner]
        box(top, METAL1, source_x - 0.08, LS_VDD_Y + half, source_x + 0.08, LS_LOAD_Y)
        via(top, VIA1, latch_x, LS_LOAD_Y + 0.15)
        ls_gate_contact(top, load_gates[0], LS_LOAD_Y + 0.29, LS_CROSS_Y[0])
        load_gate[side] = load_gates[0]

        # latch line from the cascode to the load
        top_y = LS_CROSS_Y[1] if side == "set" else LS_CROSS_Y[0]
        vline(top, METAL2, latch_x, jog_y, top_y, LS_LINE)
        via(top, VIA1, latch_x, top_y)

        pin(top, METAL2, "out" if side == "set" else "outb", output_x - LS_LINE / 2, LS_TOP - 0.6,
            output_x + LS_LINE / 2, LS_TOP)

    # cross-coupling: the set load's gate to nreset, the reset load's gate up to nset
    set_gate, reset_gate = load_gate["set"], load_gate["reset"]
    hline(top, METAL1, set_gate - 0.16, ls_mirror("reset", LS_LATCH_X) + 0.195, LS_CROSS_Y[0], LS_BAR)
    box(top, METAL1, reset_gate - 0.16, LS_CROSS_Y[0] - 0.16, reset_gate + 0.16, LS_CROSS_Y[1] + 0.15)
    hline(top, METAL1, LS_LATCH_X - 0.195, reset_gate + 0.16, LS_CROSS_Y[1], LS_BAR)

    # WELLS AND THICK OXIDE
    box(top, NWELL, 0, LS_VDD_WELL[0], LS_PITCH, LS_VDD_WELL[1])
    box(top, THICK_OXIDE, 0, LS_THICK[0], LS_PITCH, LS_THICK[1])

    # PORTS
    pin(top, METAL1, "gnd", 0, LS_GND_LOW_Y - half, LS_PITCH, LS_GND_LOW_Y + half)
    pin(top, METAL1, "vddl", 0, LS_VDDL_Y - 0.2, LS_PITCH, LS_VDDL_Y + 0.2)
    pin(top, METAL1, "vdd", 0, LS_VDD_Y - half, LS_PITCH, LS_VDD_Y + half)
    pin(top, METAL2, "in", LS_IN_X - LS_LINE / 2, LS_BOTTOM, LS_IN_X + LS_LINE / 2, LS_BOTTOM + 0.6)

    return top


CELLS = {"hinlog_sink": draw_hinlog_sink, "hinlog_cal": draw_hinlog_cal,
         "hinlog_bias": draw_hinlog_bias, "hinlog_nov": draw_hinlog_nov, "hinlog_ls": draw_hinlog_ls}


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], CELLS))
