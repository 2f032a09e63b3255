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
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
THICK_OXIDE = (44, 0)
PSD = (14, 0)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT),
              METAL3: (METAL3_PIN, METAL3_TEXT)}

VIA_SIZE = 0.19
VIA_ENCLOSURE = 0.10      # on every side: a 0.39 um pad meets the Metal2 minimum area
CONT_SIZE = 0.16
TOPVIA1_SIZE = 0.42
TOPMETAL1_WIDTH = 1.64


def um(value):
    return int(round(value * 1000))


def layer(layout, pair):
    return layout.layer(*pair)


def box(cell, pair, x1, y1, x2, y2):
    """A rectangle in um, corners in any order."""
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), pair)).insert(shape)
    return shape


def hline(cell, pair, x1, x2, y, width):
    box(cell, pair, x1, y - width / 2, x2, y + width / 2)


def vline(cell, pair, x, y1, y2, width):
    box(cell, pair, x - width / 2, y1, x + width / 2, y2)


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
    below, above = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4),
                     VIA4: (METAL4, METAL5)}[pair]
    box(cell, pair, x - half, y - half, x + half, y + half)
    box(cell, below, x - pad, y - pad, x + pad, y + pad)
    box(cell, above, x - pad, y - pad, x + pad, y + pad)


def cut(cell, pair, x, y):
    """A bare via cut centred on (x, y), for lines that already enclose it."""
    half = VIA_SIZE / 2
    box(cell, pair, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, top_metal=METAL3):
    via(cell, VIA1, x, y)
    if top_metal == METAL3:
        via(cell, VIA2, x, y)


def top_via(cell, x, y):
    """One TopVia1 centred on (x, y) with its Metal5 and TopMetal1 enclosures."""
    half = TOPVIA1_SIZE / 2
    box(cell, TOPVIA1, x - half, y - half, x + half, y + half)
    box(cell, METAL5, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    box(cell, TOPMETAL1, x - half - 0.42, y - half - 0.42, x + half + 0.42, y + half + 0.42)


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


# OTA
# FLOORPLAN
# Every matched array is centred on x = 0. Rows from the bottom: folding sinks,
# their cascodes, the input pair in the tail well, then the PMOS mirror cascodes
# with the tail and the mirror with the tail cascode in the vdd well.
OTA_SINK_Y = 0.0
OTA_CASN_Y = 5.0
OTA_INPUT_Y = 11.0
OTA_CASP_Y = 20.2
OTA_MIRROR_Y = 25.6
OTA_EDGE_Y = -2.0
OTA_GAP = 0.6                   # Activ to Activ between units
OTA_TRACK = 0.39                # Metal2 tracks and Metal3 lines, as wide as a via pad
OTA_BAR = 0.32                  # Metal1 gate bars
OTA_CONTACT_OFFSET = 0.63       # poly contact centre beyond the end of the Activ

# Metal3 lines, one x each, the pairs mirrored about the axis. fold_m runs between inm and out,
# because inm and out side by side coupled 2.1 fF, which adds to Cf and took 2.7% of the gain.
OTA_LINE_X = {
    "inp": -1.2, "inm": 1.2, "fold_p": -2.0, "fold_m": 2.0,
    "mirror": -2.8, "out": 2.8,
    "mid_p": -3.6, "mid_m": 3.6,
    "nb": -4.4, "pc": 4.8, "nc": 5.6,
    "tail": 8.1, "tail_src": 10.0, "pb": 11.0,
    "gnd": 12.12, "vdd": 15.7,
}
OTA_PORTS = ("vdd", "gnd", "inp", "inm", "out", "pb", "pc", "nb", "nc")


def fingers(top, name, params, x, y):
    """A MOS PCell with its Activ from (x, y): strip centres, gate boxes and Activ box."""
    device, transform = place(top, name, params, x, y)
    strips = sorted((s[0] + s[2]) / 2 for s in shapes_of(device, transform, METAL1))
    gates = sorted(shapes_of(device, transform, GATPOLY))
    active = max(shapes_of(device, transform, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return strips, gates, active


class Row:
    """One row of units: strip nets by track, gate contacts by net and side."""

    def __init__(self, top, y, height):
        self.top = top
        self.y = y
        self.height = height
        self.tracks = {}          # net: y
        self.strips = {}          # net: [x]
        self.contacts = {}        # (net, above): [x]
        self.span = []

    def add(self, name, width, length, count, nets, gate, above, x):
        params = {"w": f"{width}u", "l": f"{length}u", "ng": str(count)}
        strips, gates, active = fingers(self.top, name, params, x, self.y)
        self.span += [active[0], active[2]]
        assert len(strips) == len(nets), (strips, nets)
        for strip, net in zip(strips, nets):
            self.strips.setdefault(net, []).append(strip)
        for poly in gates:
            self.contacts.setdefault((gate, above), []).append(self.contact(poly, above))
        return strips, gates, active

    def contact(self, poly, above):
        x = (poly[0] + poly[2]) / 2
        half = CONT_SIZE / 2 + 0.08
        if above:
            y = self.y + self.height + OTA_CONTACT_OFFSET
            box(self.top, GATPOLY, x - half, poly[3] - 0.01, x + half, y)
        else:
            y = self.y - OTA_CONTACT_OFFSET
            box(self.top, GATPOLY, x - half, y, x + half, poly[1] + 0.01)
        poly_contact(self.top, x, y)
        return x

    def implant(self):
        """One pSD region over the row, since the units' own are closer than pSD.b."""
        box(self.top, PSD, min(self.span) - 0.18, self.y - 0.4, max(self.span) + 0.18, self.y + self.height + 0.4)

    def bar_y(self, above):
        return self.y + self.height + OTA_CONTACT_OFFSET if above else self.y - OTA_CONTACT_OFFSET

    def route(self, lines, lines_x=OTA_LINE_X):
        """Metal2 tracks over the strips, Metal1 gate bars, and their vias to the Metal3 lines."""
        for net, y in self.tracks.items():
            xs = list(self.strips.get(net, []))
            for x in xs:
                via(self.top, VIA1, x, y)
            if net in lines_x:
                xs.append(lines_x[net])
                via(self.top, VIA2, lines_x[net], y)
                lines.setdefault(net, []).append(y)
            hline(self.top, METAL2, min(xs) - OTA_TRACK / 2, max(xs) + OTA_TRACK / 2, y, OTA_TRACK)
        for (net, above), xs in self.contacts.items():
            if net is None:
                continue
            y = self.bar_y(above)
            ends = xs + ([lines_x[net]] if net in lines_x else [])
            hline(self.top, METAL1, min(ends) - OTA_BAR / 2, max(ends) + OTA_BAR / 2, y, OTA_BAR)
            if net in lines_x:
                via_stack(self.top, lines_x[net], y)
                lines.setdefault(net, []).append(y)


def track_positions(y, nets, pitch=0.65, first=0.35):
    return {net: y + first + pitch * index for index, net in enumerate(nets)}


def ntap(top, x, y):
    """A 1 um well tie centred on (x, y); its Via1 comes with the track above it."""
    place(top, "ntap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)


def ptap(top, x, y):
    place(top, "ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)


def draw_hinlog_ota(layout):
    top = layout.create_cell("hinlog_ota")
    lines = {}

    # FOLDING SINKS
    # ABBA in units of two fingers, sources on the outer strips
    sink = Row(top, OTA_SINK_Y, 4.0)
    sink.tracks = track_positions(OTA_SINK_Y, ("gnd", "fold_p", "fold_m"), first=1.0)
    unit = 5.06
    x = -(4 * unit + 3 * OTA_GAP) / 2
    for side in "pmmp":
        sink.add("nmosHV", 8, 2, 2, ("gnd", "fold_" + side, "gnd"), "nb", False, x)
        x += unit + OTA_GAP
    tap_y = sink.tracks["gnd"]
    left_tap = -(4 * unit + 3 * OTA_GAP) / 2 - OTA_GAP - 0.5
    right_tap = -left_tap
    ptap(top, left_tap, tap_y)
    ptap(top, right_tap, tap_y)
    sink.strips["gnd"] += [left_tap, right_tap]

    # FOLDING CASCODES
    casn = Row(top, OTA_CASN_Y, 4.0)
    casn.tracks = track_positions(OTA_CASN_Y, ("fold_p", "fold_m", "mirror", "out"), first=1.0)
    unit = 3.06
    x = -(4 * unit + 3 * OTA_GAP) / 2
    for side, drain in (("p", "mirror"), ("m", "out"), ("m", "out"), ("p", "mirror")):
        casn.add("nmosHV", 8, 1, 2, ("fold_" + side, drain, "fold_" + side), "nc", True, x)
        x += unit + OTA_GAP

    # INPUT PAIR
    # D A B B A D: inp gates are contacted below, inm gates above, and the
    # dummies tie gate, source and drain to the tail.
    pair = Row(top, OTA_INPUT_Y, 6.0)
    pair.tracks = {"tail": OTA_INPUT_Y + 2.0, "fold_p": OTA_INPUT_Y + 3.0, "fold_m": OTA_INPUT_Y + 4.0}
    unit, dummy = 2.06, 1.18
    x = -(4 * unit + 2 * dummy + 5 * OTA_GAP) / 2
    pair_left = x
    for index, kind in enumerate("dabbad"):
        if kind == "d":
            strips, gates, _ = pair.add("pmosHV", 6, 0.5, 1, ("tail", "tail"), None, False, x)
            outer = strips[0] if index == 0 else strips[-1]
            gate_x = (gates[0][0] + gates[0][2]) / 2
            bar_y = pair.bar_y(False)
            hline(top, METAL1, min(outer, gate_x) - 0.08, max(outer, gate_x) + 0.08, bar_y, OTA_BAR)
            vline(top, METAL1, outer, bar_y, OTA_INPUT_Y + 0.3, 0.16)
            x += dummy + OTA_GAP
        else:
            net = "fold_p" if kind == "a" else "fold_m"
            gate = "inp" if kind == "a" else "inm"
            pair.add("pmosHV", 12, 0.5, 2, ("tail", net, "tail"), gate, kind == "b", x)
            x += unit + OTA_GAP
    pair_right = x - OTA_GAP
    tail_tap = pair_right + 0.8 + 0.5
    ntap(top, tail_tap, pair.tracks["tail"])
    pair.strips["tail"].append(tail_tap)
    assert abs(tail_tap - OTA_LINE_X["tail"]) < 1e-6

    # tail well, 0.62 um round the devices and the tie (NW.e1 inside thick oxide)
    box(top, NWELL, pair_left - 0.62, OTA_INPUT_Y - 0.62, tail_tap + 0.5 + 0.62, OTA_INPUT_Y + 6.62)

    # MIRROR CASCODES AND TAIL
    casp = Row(top, OTA_CASP_Y, 4.0)
    casp.tracks = track_positions(OTA_CASP_Y, ("mid_p", "mid_m", "mirror", "out", "vdd", "tail_src"))
    unit = 1.68
    x = -(4 * unit + 3 * OTA_GAP) / 2
    for nets in (("mid_p", "mirror"), ("mid_m", "out"), ("out", "mid_m"), ("mirror", "mid_p")):
        casp.add("pmosHV", 4, 1, 1, nets, "pc", False, x)
        x += unit + OTA_GAP
    x += 0.4
    casp.add("pmosHV", 20, 2, 5, ("vdd", "tail_src") * 3, "pb", False, x)
    casp_right = x + 12.2

    # MIRROR AND TAIL CASCODE
    # The mirror's gate bar sits above, the tail cascode's below, so the two
    # pc bars of this row and the one under it meet on one line.
    mirror = Row(top, OTA_MIRROR_Y, 4.0)
    mirror.tracks = track_positions(OTA_MIRROR_Y, ("vdd", "mid_p", "mid_m", "tail_src", "tail"))
    unit = 2.68
    x = -(4 * unit + 3 * OTA_GAP) / 2
    mirror_left = x
    for nets in (("vdd", "mid_p"), ("vdd", "mid_m"), ("mid_m", "vdd"), ("mid_p", "vdd")):
        mirror.add("pmosHV", 4, 2, 1, nets, "mirror", True, x)
        x += unit + OTA_GAP
    x += 0.4
    mirror.add("pmosHV", 20, 1, 5, ("tail_src", "tail") * 3, "pc", False, x)
    vdd_y = mirror.tracks["vdd"]
    left_tie = mirror_left - OTA_GAP - 0.5
    right_tie = OTA_LINE_X["vdd"]
    ntap(top, left_tie, vdd_y)
    ntap(top, right_tie, vdd_y)
    mirror.strips["vdd"] += [left_tie, right_tie]

    # vdd well
    box(top, NWELL, left_tie - 0.5 - 0.62, OTA_CASP_Y - 0.62,
        max(casp_right, right_tie + 0.5) + 0.62, OTA_MIRROR_Y + 4.62)

    # pSD over the PMOS rows
    for row in (pair, casp, mirror):
        row.implant()

    # ROUTING
    for row in (sink, casn, pair, casp, mirror):
        row.route(lines)

    # Metal3 lines; the ports run down to the bottom edge
    for net, ys in lines.items():
        low = OTA_EDGE_Y if net in OTA_PORTS else min(ys) - OTA_TRACK / 2
        vline(top, METAL3, OTA_LINE_X[net], low, max(ys) + OTA_TRACK / 2, OTA_TRACK)

    # OTA_PORTS
    for net in OTA_PORTS:
        x = OTA_LINE_X[net]
        pin(top, METAL3, net, x - OTA_TRACK / 2, OTA_EDGE_Y, x + OTA_TRACK / 2, OTA_EDGE_Y + 0.6)

    # One thick-oxide region over the whole cell merges the devices' own. It
    # reaches 0.3 um past the left substrate tie for TGO.a.
    frame = top.bbox()
    box(top, THICK_OXIDE, frame.left / 1000 - 0.3, frame.bottom / 1000, frame.right / 1000, frame.top / 1000)
    return top


# SWITCHED-CAPACITOR NETWORK
# UNIT ARRAY
# Positions (column, row) run from -10 to 10 and -6 to 6, the lower left corner of a unit's
# MIM at (column * pitch, row * pitch). Every unit is the same PCell in one orientation.
SC_UNIT = {"w": "1.14u", "l": "1.145u"}
SC_PITCH_X = 2.6                # Metal5 plates 0.26 apart (Mn.e)
SC_PITCH_Y = 3.3                # TopMetal1 bars 1.64 wide and 1.66 apart
SC_RING_X = 2.92                # dummy columns further out, to keep the gnd frame 1.66 um from the inm bars
SC_HALF_COLUMNS = 10
SC_HALF_ROWS = 6
SC_GROUPS = (("f", 122), ("col", 72), ("plate5", 32), ("plate4", 16), ("plate3", 8), ("plate2", 4),
             ("plate1", 2))
SC_PLATE_RIM = 0.6              # Metal5 beyond MIM
SC_TOP_RIM = 0.06               # the PCell's TopMetal1 beyond MIM
SC_BAR = (-0.25, 1.39)          # TopMetal1 bar over a unit, centred on its 1.26 um plate
SC_VIA4_X = 1.44                # on the plate's right rim, clear of the MIM
SC_SLOTS = [-0.475 + 0.42 * slot for slot in range(6)]    # tracks under a plate
SC_TRACK = 0.2
SC_PAD = 0.72                   # Metal3 or Metal4 landing of a via, 0.2 um tall (Mn.d)
SC_LINE = 0.3                   # Metal2 collectors under the array

# SWITCHES
SC_SLICE_X = -28.0              # first trim slice
SC_SLICE_PITCH = 3.4
SC_WELL_TAP_GAP = 2.0           # between slices 2 and 3, for the well tie
SC_PMOS_Y = -26.4               # trim PMOS row, bottom of Activ
SC_NMOS_Y = SC_PMOS_Y - 2.2     # NMOS row; NW.d1 and two Metal2 buses between
SC_EDGE_Y = SC_NMOS_Y - 4.2


def sc_arrangement():
    """Net of every array position: a capacitor's bottom-plate net, 'tap' or None for a hole.

    Positions mirrored through the centre carry the same net, so every group's centroid is the
    array's centre, and bit 0's single unit sits on it. Along a serpentine over one half of the
    array each group takes the next position whenever it is furthest behind its share.
    """
    nets = {}

    # holes and the inm tap
    # 273 positions hold 257 units. Three positions at each corner stay empty, and so do the
    # tap's mirror image and the position next to each of the two. The tap's neighbours are
    # one f and one col unit, so its coupling leaves the gain at code 50 alone.
    for sign_x in (-1, 1):
        for sign_y in (-1, 1):
            for column, row in ((SC_HALF_COLUMNS, SC_HALF_ROWS), (SC_HALF_COLUMNS - 1, SC_HALF_ROWS),
                                (SC_HALF_COLUMNS, SC_HALF_ROWS - 1)):
                nets[(sign_x * column, sign_y * row)] = None
    for position in ((0, SC_HALF_ROWS), (0, SC_HALF_ROWS - 1), (0, 1 - SC_HALF_ROWS)):
        nets[position] = None
    nets[(0, -SC_HALF_ROWS)] = "tap"
    nets[(0, 0)] = "plate0"
    for position, net in (((-1, -SC_HALF_ROWS), "f"), ((1, -SC_HALF_ROWS), "col")):
        nets[position] = nets[(-position[0], -position[1])] = net

    # pairs left for each group
    pairs = {net: count // 2 for net, count in SC_GROUPS}
    for (column, row), net in nets.items():
        if net in pairs and (row > 0 or (row == 0 and column > 0)):
            pairs[net] -= 1

    # serpentine over the upper half
    order = []
    for row in range(SC_HALF_ROWS, -1, -1):
        columns = range(-SC_HALF_COLUMNS, SC_HALF_COLUMNS + 1)
        for column in (columns if row % 2 == 0 else reversed(columns)):
            if (row > 0 or column > 0) and (column, row) not in nets:
                order.append((column, row))
    total = sum(pairs.values())
    assert total == len(order), (total, len(order))
    placed = dict.fromkeys(pairs, 0)
    for index, (column, row) in enumerate(order):
        net = max(pairs, key=lambda name: (pairs[name] * (index + 1) / total - placed[name], -pairs[name]))
        placed[net] += 1
        nets[(column, row)] = nets[(-column, -row)] = net
    return nets


def sc_origin(column, row):
    return column * SC_PITCH_X, row * SC_PITCH_Y


def sc_slots(nets):
    """Slot of each net's track in each row. The tap's row leaves the two low slots to inm.

    f and col take the outer slots, so each has one neighbour on either layer, and the trim
    plates, with few units and so few Metal4 landings, go between them.
    """
    slots = {}
    for row in range(-SC_HALF_ROWS, SC_HALF_ROWS + 1):
        present = {net for (column, line), net in nets.items() if line == row and net not in (None, "tap")}
        first = 2 if row == -SC_HALF_ROWS else 0
        if "f" in present:
            slots[("f", row)] = first
        if "col" in present:
            slots[("col", row)] = len(SC_SLOTS) - 1
        free = [slot for slot in (1, 3, 2, 4) if slot > first]
        plates = sorted(present - {"f", "col"}, reverse=True)
        assert len(plates) <= len(free), (row, present)
        for net, slot in zip(plates, free):
            slots[(net, row)] = slot
    return slots


def sc_transistor(top, name, width, x, y):
    """An HV MOS of one finger at L 0.6 um: left and right strip centres and the gate centre."""
    device, transform = place(top, name, {"w": f"{width}u", "l": "0.6u", "ng": "1"}, x, y)
    strips = sorted(shapes_of(device, transform, METAL1))
    left, right = [(s[0] + s[2]) / 2 for s in strips[:1] + strips[-1:]]
    gate = shapes_of(device, transform, GATPOLY)[0]
    return left, right, (gate[0] + gate[2]) / 2


def sc_gate_below(top, gate_x, row_y):
    """Poly landing 0.6 um under the Activ, as for the auto-zero switches."""
    box(top, GATPOLY, gate_x - 0.3, row_y - 0.84, gate_x + 0.3, row_y - 0.18)
    poly_contact(top, gate_x, row_y - 0.6)
    return row_y - 0.6


def sc_gate_above(top, gate_x, row_y, width):
    box(top, GATPOLY, gate_x - 0.3, row_y + width + 0.18, gate_x + 0.3, row_y + width + 0.84)
    poly_contact(top, gate_x, row_y + width + 0.6)
    return row_y + width + 0.6


def draw_hinlog_sc(layout):
    top = layout.create_cell("hinlog_sc")
    nets = sc_arrangement()
    slots = sc_slots(nets)
    unit = layout.create_cell("cmim", "SG13_dev", SC_UNIT)
    assert unit is not None and not unit.bbox().empty()
    mim_width, mim_length = 1.14, 1.145

    def unit_at(x, y):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x), um(y))))

    # CAPACITOR ARRAY
    for (column, row), net in nets.items():
        x, y = sc_origin(column, row)
        if net == "tap":
            box(top, METAL5, x - SC_PLATE_RIM, y - SC_PLATE_RIM, x + mim_width + SC_PLATE_RIM,
                y + mim_length + SC_PLATE_RIM)
        elif net is not None:
            unit_at(x, y)

    # DUMMY RING
    # Dummy units round the array with both plates on gnd, which LVS drops as shorted devices.
    # One Metal5 frame joins their bottom plates and one TopMetal1 frame their top plates.
    left = -SC_HALF_COLUMNS * SC_PITCH_X - SC_RING_X
    right = SC_HALF_COLUMNS * SC_PITCH_X + SC_RING_X
    bottom, above = sc_origin(0, -SC_HALF_ROWS - 1)[1], sc_origin(0, SC_HALF_ROWS + 1)[1]
    ring_xs = [left] + [sc_origin(column, 0)[0] for column in range(-SC_HALF_COLUMNS, SC_HALF_COLUMNS + 1)] + [right]
    ring_ys = [sc_origin(0, row)[1] for row in range(-SC_HALF_ROWS - 1, SC_HALF_ROWS + 2)]
    for x in ring_xs:
        unit_at(x, bottom)
        unit_at(x, above)
    for y in ring_ys[1:-1]:
        unit_at(left, y)
        unit_at(right, y)
    outer = (left - SC_PLATE_RIM, bottom - SC_PLATE_RIM, right + mim_width + SC_PLATE_RIM,
             above + mim_length + SC_PLATE_RIM)
    for y in (bottom, above):
        box(top, METAL5, outer[0], y - SC_PLATE_RIM, outer[2], y + mim_length + SC_PLATE_RIM)
    for x in (left, right):
        box(top, METAL5, x - SC_PLATE_RIM, outer[1], x + mim_width + SC_PLATE_RIM, outer[3])

    # gnd frame, flush with the dummies' plates on the side that faces the array
    frame_left = (left - SC_TOP_RIM - 0.38, left + mim_width + SC_TOP_RIM)
    frame_right = (right - SC_TOP_RIM, right + mim_width + SC_TOP_RIM + 0.38)
    for y in (bottom, above):
        box(top, TOPMETAL1, frame_left[0], y + SC_BAR[0], frame_right[1], y + SC_BAR[1])
    for x1, x2 in (frame_left, frame_right):
        box(top, TOPMETAL1, x1, bottom + SC_BAR[0], x2, above + SC_BAR[1])
        for y in ring_ys[:-1]:
            middle = (x1 + x2) / 2
            box(top, TOPVIA1, middle - TOPVIA1_SIZE / 2, y + 2.01, middle + TOPVIA1_SIZE / 2, y + 2.43)

    # INM STRAPS
    # One TopMetal1 bar over each row and a spine over the middle column. inm leaves through
    # the tap, a Metal5 plate in the bottom row that takes a TopVia1 and a Via4.
    for row in range(-SC_HALF_ROWS, SC_HALF_ROWS + 1):
        columns = [column for (column, line), net in nets.items() if line == row and net is not None]
        y = sc_origin(0, row)[1]
        box(top, TOPMETAL1, sc_origin(min(columns), 0)[0] - SC_TOP_RIM, y + SC_BAR[0],
            sc_origin(max(columns), 0)[0] + mim_width + SC_TOP_RIM, y + SC_BAR[1])
    box(top, TOPMETAL1, SC_BAR[0], sc_origin(0, -SC_HALF_ROWS)[1] + SC_BAR[0], SC_BAR[1],
        sc_origin(0, SC_HALF_ROWS)[1] + SC_BAR[1])
    tap_x, tap_y = sc_origin(0, -SC_HALF_ROWS)
    centre = mim_width / 2
    box(top, TOPVIA1, tap_x + centre - 0.21, tap_y + centre - 0.21, tap_x + centre + 0.21, tap_y + centre + 0.21)
    cut(top, VIA4, tap_x + centre, tap_y + SC_SLOTS[0])

    # BOTTOM PLATES
    # Each plate drops through a Via4 on its rim to its net's track in the row, under the
    # plates and away from inm. Slots alternate between Metal4 and Metal3, because tracks side
    # by side on one layer 0.22 um apart coupled f to col by 196 fF. The tracks end on Metal2
    # collectors that run down to the switches.
    slice_x = [SC_SLICE_X + SC_SLICE_PITCH * bit + (SC_WELL_TAP_GAP if bit > 2 else 0) for bit in range(6)]
    collector_x = {f"plate{bit}": x + 2.03 for bit, x in enumerate(slice_x)}
    collector_x["col"] = -5.4
    collector_x["f"] = 5.17
    reach = {}
    for (net, row), slot in slots.items():
        y = sc_origin(0, row)[1] + SC_SLOTS[slot]
        metal = METAL4 if slot % 2 == 0 else METAL3
        xs = [sc_origin(column, 0)[0] + SC_VIA4_X for (column, line), name in nets.items()
              if line == row and name == net]
        for x in xs:
            cut(top, VIA4, x, y)
            if metal == METAL3:
                hline(top, METAL4, x - SC_PAD / 2, x + SC_PAD / 2, y, SC_TRACK)
                cut(top, VIA3, x, y)
        end = collector_x[net]
        x1 = min(xs + [end]) - 0.145
        x2 = max(xs + [end]) + 0.145
        if x2 - x1 < 0.8:
            x2 = x1 + 0.8
        hline(top, metal, x1, x2, y, SC_TRACK)
        if metal == METAL4:
            cut(top, VIA3, end, y)
            hline(top, METAL3, end - SC_PAD / 2, end + SC_PAD / 2, y, SC_TRACK)
        cut(top, VIA2, end, y)
        reach[net] = max(reach.get(net, y), y)

    # SWITCHES
    # Trim slices from the left, one per bit: tr (vref to plate) and tn (plate to col) in
    # the NMOS row, tp (plate to col) above tn in the well.
    nmos_y, pmos_y = SC_NMOS_Y, SC_PMOS_Y
    vref_y = nmos_y + 1.0
    col_y = nmos_y + 1.65
    jog_y = nmos_y + 1.3
    landing_y = pmos_y + 1.9
    edge = SC_EDGE_Y
    ports = {}
    for bit, x0 in enumerate(slice_x):
        tr = sc_transistor(top, "nmosHV", 0.6, x0, nmos_y)
        tn = sc_transistor(top, "nmosHV", 0.6, x0 + 1.88, nmos_y)
        tp = sc_transistor(top, "pmosHV", 0.6, x0 + 1.88, pmos_y)

        # sources and drains
        vline(top, METAL1, tr[0], nmos_y, vref_y, 0.2)
        via(top, VIA1, tr[0], vref_y)
        vline(top, METAL1, tr[1], nmos_y, jog_y + 0.1, 0.2)
        hline(top, METAL1, tr[1] - 0.1, tn[0] + 0.1, jog_y, 0.2)
        vline(top, METAL1, tn[0], nmos_y, landing_y, 0.2)
        via_stack(top, tn[0], landing_y)
        vline(top, METAL1, tn[1], nmos_y, pmos_y + 0.6, 0.2)
        via(top, VIA1, tn[1], col_y)

        # gates: trim on tn, trim_bar on tr and tp
        lower = sc_gate_below(top, tr[2], nmos_y)
        via_stack(top, tr[2], lower)
        gate = sc_gate_below(top, tn[2], nmos_y)
        via_stack(top, tn[2], gate)
        vline(top, METAL3, tn[2], edge, gate, 0.39)
        upper = sc_gate_above(top, tp[2], pmos_y, 0.6)
        via(top, VIA1, tp[2], upper)
        hline(top, METAL2, tr[2] - 0.195, tp[2] + 0.195, upper, 0.3)
        via(top, VIA2, tr[2], upper)
        vline(top, METAL3, tr[2], edge, upper, 0.39)
        ports[f"trim{bit}"] = tn[2]
        ports[f"trim{bit}_bar"] = tr[2]

        # plate collector
        vline(top, METAL2, tn[0], landing_y, reach[f"plate{bit}"] + 0.145, SC_LINE)
    first_vref, first_col = SC_SLICE_X + 0.15, SC_SLICE_X + 3.01

    # vdd well and its tie
    tie_x = (slice_x[2] + 3.16 + slice_x[3] + 1.88) / 2
    tie_y = pmos_y + 0.3
    box(top, NWELL, slice_x[0] + 1.26, pmos_y - 0.82, slice_x[-1] + 3.78, pmos_y + 1.42)
    ntap(top, tie_x, tie_y)
    via_stack(top, tie_x, tie_y)
    vline(top, METAL3, tie_x, edge, tie_y, 0.39)
    ports["vdd"] = tie_x

    # col
    hline(top, METAL2, first_col - 0.195, collector_x["col"] + 0.195, col_y, 0.39)
    via(top, VIA2, collector_x["col"], col_y)
    vline(top, METAL3, collector_x["col"], edge, col_y, 0.39)
    vline(top, METAL2, collector_x["col"], col_y, reach["col"] + 0.145, SC_LINE)
    ports["col"] = collector_x["col"]

    # AUTO-ZERO AND AMPLIFY SWITCHES
    # The dummy, S1, S3 and S2 in the NMOS row, S1's inm strip under the tap.
    dummy = sc_transistor(top, "nmosHV", 0.45, -1.88, nmos_y)   # below half of s1, see ip/hinlog_sc.sp
    s1 = sc_transistor(top, "nmosHV", 1.0, 0.42, nmos_y)
    s3 = sc_transistor(top, "nmosHV", 1.0, 3.37, nmos_y)
    s2 = sc_transistor(top, "nmosHV", 1.0, 5.77, nmos_y)
    bar_y = nmos_y + 1.65
    for device in (dummy, s1, s3, s2):
        for x in device[:2]:
            vline(top, METAL1, x, nmos_y, bar_y + 0.15, 0.2)

    # gates
    az_y = nmos_y - 1.6
    amp_y = nmos_y - 2.4
    for device, line in ((dummy, amp_y), (s1, az_y), (s3, amp_y), (s2, az_y)):
        gate = sc_gate_below(top, device[2], nmos_y)
        vline(top, METAL1, device[2], line, gate, 0.32)
        via(top, VIA1, device[2], line)
    az_x = 8.0
    hline(top, METAL2, s1[2] - 0.2, az_x + 0.2, az_y, 0.3)
    via(top, VIA2, az_x, az_y)
    vline(top, METAL3, az_x, edge, az_y, 0.39)
    hline(top, METAL2, dummy[2] - 0.2, s3[2] + 0.2, amp_y, 0.3)
    via(top, VIA2, s3[2], amp_y)
    vline(top, METAL3, s3[2], edge, amp_y, 0.39)
    ports["az"], ports["amp"] = az_x, s3[2]

    # inm: the tap's Metal4 drop onto S1, and the port left of the dummy
    inm_port_x = -3.03
    hline(top, METAL1, inm_port_x - 0.2, s1[0] + 0.1, bar_y, 0.3)
    via_stack(top, s1[0], bar_y)
    via(top, VIA3, s1[0], bar_y)
    vline(top, METAL4, s1[0], bar_y - 0.195, tap_y + SC_SLOTS[0] + 0.145, 0.3)
    via_stack(top, inm_port_x, bar_y)
    vline(top, METAL3, inm_port_x, edge, bar_y, 0.39)
    ports["inm"] = inm_port_x

    # out
    out_x = 2.47
    hline(top, METAL1, s1[1] - 0.1, s3[0] + 0.1, bar_y, 0.3)
    via_stack(top, out_x, bar_y)
    vline(top, METAL3, out_x, edge, bar_y, 0.39)
    ports["out"] = out_x

    # f
    hline(top, METAL1, s3[1] - 0.1, s2[0] + 0.1, bar_y, 0.3)
    via_stack(top, collector_x["f"], bar_y)
    vline(top, METAL2, collector_x["f"], bar_y, reach["f"] + 0.145, SC_LINE)

    # vref, along the trim slices to S2
    hline(top, METAL2, first_vref - 0.195, s2[1] + 0.195, vref_y, 0.39)
    via(top, VIA1, s2[1], vref_y)
    via(top, VIA2, s2[1], vref_y)
    vline(top, METAL3, s2[1], edge, vref_y, 0.39)
    ports["vref"] = s2[1]

    # GND
    # The dummy frame drops at its lower left corner onto the first substrate tie. A second
    # tie between the slices and S1 keeps every NMOS within 20 um of one (LU.b).
    gnd_x = left + mim_width / 2
    gnd_y = nmos_y - 3.2
    second_tie = -4.3
    cut(top, VIA4, gnd_x, bottom - 0.4)
    via(top, VIA3, gnd_x, bottom - 0.4)
    vline(top, METAL3, gnd_x, edge, bottom - 0.4, 0.39)
    for x in (gnd_x, second_tie):
        ptap(top, x, gnd_y)
        via(top, VIA1, x, gnd_y)
    via(top, VIA2, gnd_x, gnd_y)
    hline(top, METAL2, gnd_x, second_tie, gnd_y, 0.39)
    ports["gnd"] = gnd_x

    # One thick-oxide region over all switches and ties.
    box(top, THICK_OXIDE, gnd_x - 0.85, edge, az_x + 0.7, pmos_y + 1.7)

    # PORTS
    for name, x in ports.items():
        pin(top, METAL3, name, x - 0.195, edge, x + 0.195, edge + 0.6)

    return top


# PIXEL PAIR
# CELL FRAME
# Pixel b is drawn right of the column line in its own frame (x >= 0) and pixel a
# is its mirror image, so every x below is the distance from the column line.
PIX_HALF_WIDTH = 9.0
PIX_HEIGHT = 16.0
PIX_LINE = 0.6                 # vertical Metal2 lines
PIX_TRACK = 0.4                # horizontal Metal3 tracks

PIX_COL_X = 0.0
PIX_VDD_X = 3.7
PIX_CALLN_X = 6.2
PIX_GND_X = 8.2

PIX_SEL_Y = {"a": 0.6, "b": 1.4}
PIX_CAL_Y = {"a": 12.0, "b": 12.8}
PIX_STRAP_Y = {"vdd": 13.6, "gnd": 14.4, "calln": 15.2}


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

    # COLUMN PIX_LINE
    row_y = (m3["s"][1] + m3["s"][3]) / 2
    side_box(top, side, METAL1, PIX_COL_X, row_y - 0.2, m3["s"][2], row_y + 0.2)
    side_via(top, side, VIA1, PIX_COL_X, row_y)

    # FOLLOWER SOURCE
    side_box(top, side, METAL1, m3["d"][0], row_y - 0.15, m2["s"][2], row_y + 0.15)

    # SELECT GATE
    x, y = gate_contact(top, side, m3["gate"], above=False)
    side_box(top, side, METAL1, x - half, PIX_SEL_Y[name], x + half, y)
    side_via_stack(top, side, x, PIX_SEL_Y[name])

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
    side_box(top, side, METAL1, m1["d"][0], y - half, PIX_VDD_X + 0.2, y + half)
    side_via(top, side, VIA1, PIX_VDD_X, y)
    side_via(top, side, VIA1, (m2["d"][0] + m2["d"][2]) / 2, (m2["d"][1] + m2["d"][3]) / 2)

    # MOS CAPACITOR TO GND
    side_box(top, side, METAL1, cp["s"][0], cp["s"][3], cp["d"][2], cp["s"][3] + 0.4)
    side_via(top, side, VIA1, (cp["d"][0] + cp["d"][2]) / 2, (cp["d"][1] + cp["d"][3]) / 2)
    side_via(top, side, VIA1, PIX_GND_X, (tap["box"][1] + tap["box"][3]) / 2)

    # CALIBRATION SWITCH
    side_box(top, side, METAL1, m4["s"][0], switch_y - 0.2, PIX_CALLN_X + 0.2, switch_y + 0.2)
    side_via(top, side, VIA1, PIX_CALLN_X, switch_y)
    x, y = gate_contact(top, side, m4["gate"], above=True)
    side_box(top, side, METAL1, x - half, y, x + half, PIX_CAL_Y[name])
    side_via_stack(top, side, x, PIX_CAL_Y[name])

    # VERTICAL LINES AND STRAPS
    for net, centre in (("vdd", PIX_VDD_X), ("calln", PIX_CALLN_X), ("gnd", PIX_GND_X)):
        x1, x2 = sorted((side * (centre - PIX_LINE / 2), side * (centre + PIX_LINE / 2)))
        pin(top, METAL2, net, x1, 0.0, x2, PIX_HEIGHT)
        via(top, VIA2, side * centre, PIX_STRAP_Y[net])


def draw_hinlog_pix2(layout):
    top = layout.create_cell("hinlog_pix2")
    draw_pixel(top, -1, "a")
    draw_pixel(top, 1, "b")

    pin(top, METAL2, "col", PIX_COL_X - PIX_LINE / 2, 0.0, PIX_COL_X + PIX_LINE / 2, PIX_HEIGHT)
    for name in ("a", "b"):
        pin(top, METAL3, "sel" + name, -PIX_HALF_WIDTH, PIX_SEL_Y[name] - PIX_TRACK / 2, PIX_HALF_WIDTH, PIX_SEL_Y[name] + PIX_TRACK / 2)
        pin(top, METAL3, "cal" + name, -PIX_HALF_WIDTH, PIX_CAL_Y[name] - PIX_TRACK / 2, PIX_HALF_WIDTH, PIX_CAL_Y[name] + PIX_TRACK / 2)
    for net, y in PIX_STRAP_Y.items():
        x = {"vdd": PIX_VDD_X, "gnd": PIX_GND_X, "calln": PIX_CALLN_X}[net]
        box(top, METAL3, -x - 0.2, y - PIX_TRACK / 2, x + 0.2, y + PIX_TRACK / 2)

    # One thick-oxide region over the whole cell merges the devices' own and abuts
    # with the pairs above and below.
    box(top, THICK_OXIDE, -PIX_HALF_WIDTH, 0.0, PIX_HALF_WIDTH, PIX_HEIGHT)
    return top


CELLS = {"hinlog_ota": draw_hinlog_ota, "hinlog_sc": draw_hinlog_sc, "hinlog_pix2": draw_hinlog_pix2}


def main(arguments, cells=CELLS):
    folder = arguments[0] if arguments else "build/layout"
    for name in arguments[1:] or cells:
        layout = new_layout()
        print(write(cells[name](layout), folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
