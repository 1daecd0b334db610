# Layout of the four polyphase stages, written to build/layout/NAME.gds by `make layout`
import os
import pya

OUT = os.environ.get("LAYOUT_OUT", "build/layout")

# Stages: C_H unit side (um), C_H rows in each column, C_H rail. Each C_H is two columns of
# units, so it holds twice the rows, and the four coupling units stay 22.16 um in every stage.
STAGES = {
    "pps_stage_5m": (21.78, 10, "vss"),
    "pps_stage_8m5": (21.54, 6, "vdd"),
    "pps_stage_16m": (22.16, 3, "vdd"),
    "pps_stage_30m": (19.75, 2, "vdd"),
}

# Loads: total width (um), length (um), fingers. XMTB feeds the bleeder reference from one
# finger in the tail array, so it must stay one finger no longer than a tail. Its cascode
# XMBC is two halves of the signal device in the signal array's column above it.
LOADS = {
    "XMD": (20, 0.5, 2),
    "XMB": (40, 1, 5),
    "XMBR": (24, 1, 3),
    "XMTB": (24, 2, 1),
}

# coupling unit and the gap between units
UNIT = 22.16
GAP = 1.84
PITCH = UNIT + GAP

layout = None
top = None

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nsd": (7, 0),
    "extblock": (111, 0),
    "nwell": (31, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
LABEL_PURPOSE, PIN_PURPOSE = 25, 2


def layer(name):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(number, PIN_PURPOSE)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def hline(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


# vias and stacks

METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        square(CUTS[(METALS[index], METALS[index + 1])], x, y, 0.095)
    for index in range(first, last + 1):
        square(METALS[index], x, y, 0.2)


def top_stack(x, y):
    square("m5", x, y, 0.5)
    square("topvia1", x, y, 0.21)
    square("tm1", x, y, 1.0)
    square("topvia2", x, y, 0.45)
    square("tm2", x, y, 1.0)


def poly_contact(x, y):
    square("poly", x, y, 0.15)
    square("cont", x, y, 0.08)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# PCells, one at a time

_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = layout.create_cell(name, "SG13_dev", params)
    return _cells[key]


class Device:
    """A placed PCell whose extra shapes are drawn in its own coordinates."""

    def __init__(self, cell, x, y, mirror=False):
        self.x, self.y, self.mirror = x, y, mirror
        transform = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        top.insert(pya.DCellInstArray(cell.cell_index(), transform))

    def gx(self, local):
        return self.x - local if self.mirror else self.x + local

    def gy(self, local):
        return self.y + local

    def box(self, name, x1, y1, x2, y2):
        box(name, self.gx(x1), self.gy(y1), self.gx(x2), self.gy(y2))

    def via1(self, x, y):
        square("via1", self.gx(x), self.gy(y), 0.095)
        square("m1", self.gx(x), self.gy(y), 0.2)
        square("m2", self.gx(x), self.gy(y), 0.2)

    def contact(self, x, y):
        poly_contact(self.gx(x), self.gy(y))


def draw(cell_name, ch_unit, ch_rows, ch_rail):
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    _cells.clear()

    # Floor plan
    #
    # The capacitor array is split into four quadrants of four columns above and below a
    # central band that holds the transistors and the coupling resistors. Left is the p side and
    # right the n side, bottom is I and top is Q, so the array is mirrored about both axes. In
    # each quadrant the rows next to the band hold C_H (columns fl, fh, fh, fl from the axis
    # out) and the outer row holds the four coupling units.

    ch_pitch = ch_unit + GAP
    HB = 44.25
    EDGE = 11.0
    T0 = -HB + EDGE + 2.5

    quadrant_nets = {
        (-1, -1): ("pi", "ip_i", "gp_i"), (1, -1): ("ni", "in_i", "gn_i"),
        (-1, 1): ("pq", "ip_q", "gp_q"), (1, 1): ("nq", "in_q", "gn_q"),
    }
    column_roles = ["fl", "fh", "fh", "fl"]


    def column_x(side, column):
        return side * (PITCH / 2 + column * PITCH)


    def row_y(half, row):
        return half * (HB + ch_pitch / 2 + row * ch_pitch)


    def coupling_y(half):
        return half * (HB + ch_rows * ch_pitch + PITCH / 2)


    holding = pcell("cmim", w=f"{ch_unit:g}u", l=f"{ch_unit:g}u")
    coupling = pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")

    for (side, half), (suffix, pin, gate) in quadrant_nets.items():
        for column in range(4):
            xc = column_x(side, column)
            for row in range(ch_rows):
                yc = row_y(half, row)
                Device(holding, xc - ch_unit / 2, yc - ch_unit / 2)
            Device(coupling, xc - UNIT / 2, coupling_y(half) - UNIT / 2)

            # C_H plates joined down the column, top plates to the band
            for row in range(ch_rows - 1):
                y_gap = row_y(half, row) + half * ch_pitch / 2
                box("m5", xc - 5, y_gap - 1, xc + 5, y_gap + 1)
                box("tm1", xc - 4, y_gap - 2, xc + 4, y_gap + 2)
            inner_edge = half * HB
            box("m5", xc - 5, row_y(half, 0) - half * (ch_unit / 2 - 0.08), xc + 5, inner_edge - half * 1.3)

            # coupling row, joined across the columns
            if column < 3:
                x_gap = column_x(side, column) + side * PITCH / 2
                yc = coupling_y(half)
                box("m5", x_gap - 1, yc - 5, x_gap + 1, yc + 5)
                box("tm1", x_gap - 2, yc - 4, x_gap + 2, yc + 4)
        label("m5", pin, column_x(side, 1) + side * PITCH / 2, coupling_y(half))


    # Edge zones: C_H rail, fl and fh tracks on Metal5, then the gate drops
    def edge_y(half, depth):
        return half * (HB - depth)


    CH_RAIL = (0.3, 2.3)
    FL_TRACK = (3.0, 4.2)
    FH_TRACK = (5.0, 6.2)
    GATE_DROP = 9.0
    GATE_OUT = 100.0

    for half in (-1, 1):
        box("m5", -95.68, edge_y(half, CH_RAIL[0]), 95.68, edge_y(half, CH_RAIL[1]))
    for side in (-1, 1):
        box("m5", side * 93.5, edge_y(-1, CH_RAIL[0]), side * 95.5, edge_y(1, CH_RAIL[0]))

    # follower source columns in the transistor array (tail drain x)
    TAIL_PITCH = 3.6


    def drain_x(k):
        return -2.15 - (6 - k) * TAIL_PITCH if k <= 6 else 2.15 + (k - 7) * TAIL_PITCH


    follower_column = {
        "fh_pq": 1, "fl_pi": 4, "fl_pq": 5, "fh_pi": 6, "fh_ni": 7, "fl_nq": 10, "fl_ni": 11, "fh_nq": 12,
    }

    for (side, half), (suffix, pin, gate) in quadrant_nets.items():
        for role, track in (("fl", FL_TRACK), ("fh", FH_TRACK)):
            net = f"{role}_{suffix}"
            columns = [column_x(side, c) for c in range(4) if column_roles[c] == role]
            riser = drain_x(follower_column[net])
            xs = columns + [riser]
            y_mid = edge_y(half, sum(track) / 2)
            x_low = min(xs) - (0.5 if riser == min(xs) else 2.0)
            x_high = max(xs) + (0.5 if riser == max(xs) else 2.0)
            box("m5", x_low, edge_y(half, track[0]), x_high, edge_y(half, track[1]))
            for xc in columns:
                box("tm1", xc - 2, row_y(half, 0) - half * (ch_unit / 2 - 1.08), xc + 2, edge_y(half, track[1] + 0.3))
                for offset in (-1.0, 0.0, 1.0):
                    square("topvia1", xc + offset, y_mid, 0.21)
            stack(riser, y_mid, "m4", "m5")

        # Coupling top plates reach the band on TopMetal2 outside the C_H array. Over the
        # array the drop faced the C_H top plates, which put about 3 fF a row between the
        # gate and its follower sources.
        x_drop = side * 31.0
        x_via = column_x(side, 3)
        x_out = side * GATE_OUT
        y_top = coupling_y(half)
        y_drop = edge_y(half, GATE_DROP)
        square("topvia2", x_via, y_top, 0.45)
        square("tm1", x_via, y_top, 1.0)
        hline("tm2", x_via - side, x_out + side, y_top, 2.0)
        vline("tm2", x_out, y_top - half, y_drop + half, 2.0)
        hline("tm2", x_out + side, x_drop - side, y_drop, 2.0)
        top_stack(x_drop, y_drop)
        stack(x_drop, y_drop, "m4", "m5")

    # Core rows
    RAIL = (T0 - 2.2, T0 - 0.9)
    S0 = T0 + 32.0
    S1 = S0 + 5.6
    VIA_ROW = T0 + 26.6
    B_TRACKS = {"bf": T0 + 27.6, "sp_i": T0 + 28.5, "sp_q": T0 + 29.4, "vss": T0 + 30.3}
    NMOS_TOP = S1 + 4.9
    A0 = NMOS_TOP + 0.1
    # Differential partners never sit side by side: bg and vcm part the I gates and the
    # Q gates, and an empty track parts gp_q from gn_q.
    A_TRACKS = {
        "op_i": A0, "on_i": A0 + 0.9, "op_q": A0 + 1.8, "on_q": A0 + 2.7,
        "gp_i": A0 + 3.6, "bg": A0 + 4.5, "gn_i": A0 + 5.4, "vcm": A0 + 6.3, "gp_q": A0 + 7.2,
        "gn_q": A0 + 9.0,
    }
    P0 = A0 + 10.4
    a_points = {net: [] for net in A_TRACKS}


    def to_channel_a(x, net, low="m2", high="m3"):
        stack(x, A_TRACKS[net], low, high)
        a_points[net].append(x)


    # substrate ties: bottom rail, columns beside and between the NMOS arrays, outer ring
    box("m1", -98.5, RAIL[0], 98.5, RAIL[1])
    Device(pcell("ptap1", w="64u", l="1u"), -32.0, RAIL[0] + 0.1)
    label("m1", "vss", 36.0, sum(RAIL) / 2)
    for x in (-32.5, 32.5):
        Device(pcell("ptap1", w="1u", l=f"{NMOS_TOP - RAIL[1] - 0.5:.2f}u"), x - 0.5, RAIL[1] + 0.2)
        vline("m1", x, RAIL[0], NMOS_TOP + 1.0, 0.84)
    Device(pcell("ptap1", w="66u", l="1u"), -33.0, NMOS_TOP)
    box("psd", -33.03, NMOS_TOP - 0.6, -31.97, NMOS_TOP + 1.03)
    box("psd", 31.97, NMOS_TOP - 0.6, 33.03, NMOS_TOP + 1.03)
    box("m1", -32.92, NMOS_TOP + 0.08, 32.92, NMOS_TOP + 0.92)
    Device(pcell("ptap1", w="1u", l="24u"), -0.5, T0)
    Device(pcell("ptap1", w="1u", l=f"{S1 - S0 + 4.0:.2f}u"), -0.5, S0 - 0.5)
    vline("m1", 0.0, RAIL[0], S1 + 3.5, 0.84)

    RING_X, RING_Y = 98.0, HB + ch_rows * ch_pitch + PITCH + 2.0
    for sign in (-1, 1):
        Device(pcell("ptap1", w=f"{2 * RING_X + 1:.2f}u", l="1u"), -RING_X - 0.5, sign * RING_Y - 0.5)
        Device(pcell("ptap1", w="1u", l=f"{2 * RING_Y - 1.6:.2f}u"), sign * RING_X - 0.5, -RING_Y + 0.8)
        box("m1", -RING_X - 0.42, sign * RING_Y - 0.42, RING_X + 0.42, sign * RING_Y + 0.42)
        box("m1", sign * RING_X - 0.42, -RING_Y, sign * RING_X + 0.42, RING_Y)
        box("psd", -RING_X - 0.53, sign * RING_Y - 0.53, RING_X + 0.53, sign * RING_Y + 0.53)
        box("psd", sign * RING_X - 0.53, -RING_Y, sign * RING_X + 0.53, RING_Y)

    # Tail array: dummy, XMTR, twelve tails under their first halves, XMTB, dummy
    tail_cell = pcell("nmos", w="24u", l="2u", ng="1")
    feed_width, feed_length, _ = LOADS["XMTB"]
    feed_cell = pcell("nmos", w=f"{feed_width:g}u", l=f"{feed_length:g}u", ng="1")
    tail_names = {
        -1: "dummy", 0: "XMTR", 1: "XMTH_PQ", 2: "XMT_IA", 3: "XMT_QA", 4: "XMTL_PI", 5: "XMTL_PQ",
        6: "XMTH_PI", 7: "XMTH_NI", 8: "XMT_QB", 9: "XMT_IB", 10: "XMTL_NQ", 11: "XMTL_NI",
        12: "XMTH_NQ", 13: "XMTB", 14: "dummy",
    }
    tails = {}
    for k in tail_names:
        cell = feed_cell if tail_names[k] == "XMTB" else tail_cell
        if k <= 6:
            tails[k] = Device(cell, -2.0 - 2.68 - (6 - k) * TAIL_PITCH, T0)
        else:
            tails[k] = Device(cell, 2.0 + 2.68 + (k - 7) * TAIL_PITCH, T0, mirror=True)

    for k, tail in tails.items():
        tail.box("m1", 0.07, -1.0, 0.23, 0.0)
        if tail_names[k] == "dummy":
            tail.box("m1", 2.45, -1.0, 2.61, 0.0)
            tail.box("poly", 0.34, -0.7, 2.34, 0.0)
            tail.contact(1.34, -0.55)
            tail.box("m1", 1.19, -1.0, 1.49, -0.4)
            continue
        # XMTB may be shorter than the tails, so its gate and drain reach up to the gate line
        height, length = (feed_width, feed_length) if tail_names[k] == "XMTB" else (24.0, 2.0)
        tail.box("poly", 0.34, height, 0.34 + length, 24.75)
        tail.box("m1", 0.42 + length, height, 0.64 + length, 25.8)
        if tail_names[k] != "XMTR":
            tail.via1(0.53 + length, 25.6)

    # gate line across XMTR to XMTB, tied to XMTR's drain
    box("poly", tails[0].gx(0.0), T0 + 24.25, tails[13].gx(0.0), T0 + 24.75)
    tails[0].contact(0.2, 24.5)
    tails[0].box("m1", 0.05, 24.35, 2.64, 24.65)
    label("m1", "iref", tails[0].gx(1.3), T0 + 24.5)

    # Signal array: two rows of halves between dummies. The first half of each device sits in
    # the lower row above its tail, and the second half in the upper row at the place mirrored
    # through the array's centre, so all twelve devices share one centroid. The lower row holds
    # the p gates on the left and the upper row holds them on the right. Column 13, above
    # XMTB, holds both halves of its cascode, and columns -1, 0 and 14 hold dummies.
    signal_cell = pcell("nmos", w="3u", l="0.5u", ng="1")
    signals = {
        0: ("dummy", None, None), 1: ("XMH_PQ", "gp_q", "on_i"), 2: ("XMA_PI", "gp_i", "op_i"),
        3: ("XMA_PQ", "gp_q", "op_q"), 4: ("XML_PI", "gp_i", "on_i"), 5: ("XML_PQ", "gp_q", "on_q"),
        6: ("XMH_PI", "gp_i", "op_q"), 7: ("XMH_NI", "gn_i", "on_q"), 8: ("XMA_NQ", "gn_q", "on_q"),
        9: ("XMA_NI", "gn_i", "on_i"), 10: ("XML_NQ", "gn_q", "op_q"), 11: ("XML_NI", "gn_i", "op_i"),
        12: ("XMH_NQ", "gn_q", "op_i"), 13: ("dummy", None, None),
    }
    source_net = {2: "sp_i", 9: "sp_i", 3: "sp_q", 8: "sp_q"}
    source_net.update({column: net for net, column in follower_column.items()})
    LAST = max(signals)

    # Second halves reach their followers' tails on Metal3 tracks over the tail array.
    FOLLOWER_TRACKS = {net: T0 + 3.0 + index for index, net in enumerate(sorted(follower_column))}
    b_points = {"sp_i": [drain_x(2), drain_x(9)], "sp_q": [drain_x(3), drain_x(8)]}


    def gate_contact(device):
        device.box("poly", 0.05, 3.18, 0.84, 3.7)
        device.contact(0.23, 3.42)
        device.box("m1", 0.05, 3.22, 0.41, 3.62)


    def dummy(device):
        device.box("poly", 0.34, -0.9, 0.84, -0.18)
        device.contact(0.59, -0.7)
        device.box("m1", 0.04, -0.9, 1.14, -0.5)
        device.box("m1", 0.07, -0.9, 0.23, 0.0)
        device.box("m1", 0.95, -0.9, 1.11, 0.0)
        device.via1(0.15, -0.7)


    def lower_straps(lower, gate, drain):
        gate_contact(lower)
        lower.box("m1", -0.95, 3.27, 0.41, 3.57)
        lower.via1(-0.75, 3.42)
        vline("m2", lower.gx(-0.75), S0 + 3.42, A_TRACKS[gate], 0.3)
        to_channel_a(lower.gx(-0.75), gate)
        lower.box("m1", 0.95, 3.0, 1.11, 4.35)
        lower.box("m1", -1.6, 4.05, 1.11, 4.35)
        lower.via1(-1.4, 4.2)
        vline("m2", lower.gx(-1.4), S0 + 4.2, A_TRACKS[drain], 0.3)
        to_channel_a(lower.gx(-1.4), drain)


    def upper_straps(upper, gate, drain):
        gate_contact(upper)
        upper.via1(0.23, 3.42)
        vline("m2", upper.gx(0.23), S1 + 3.42, A_TRACKS[gate], 0.3)
        to_channel_a(upper.gx(0.23), gate)
        upper.box("m1", 0.95, 3.0, 1.11, 4.4)
        upper.via1(1.03, 4.2)
        vline("m2", upper.gx(1.03), S1 + 4.2, A_TRACKS[drain], 0.3)
        to_channel_a(upper.gx(1.03), drain)


    def halves(k):
        tail = tails[k]
        lower = Device(signal_cell, tail.gx(2.38), S0, mirror=tail.mirror)
        upper = Device(signal_cell, tail.gx(2.38), S1, mirror=tail.mirror)
        lower.box("m1", 0.04, -1.0, 0.26, 0.0)
        lower.via1(0.15, -0.7)
        upper.box("m1", 0.04, -0.85, 0.26, 0.0)
        upper.box("m1", -2.25, -0.85, 0.26, -0.55)
        upper.via1(-2.05, -0.7)
        return lower, upper, tail.gx(2.53), upper.gx(-2.05)


    for k in (-1, 0, 14):
        tail = tails[k]
        for y in (S0, S1):
            dummy(Device(signal_cell, tail.gx(2.38), y, mirror=tail.mirror))
        vline("m2", tail.gx(2.53), B_TRACKS["vss"], S1 - 0.7, 0.3)
        stack(tail.gx(2.53), B_TRACKS["vss"], "m2", "m3")

    # XMBC: sources to XMTB's drain, gates on vcm, drains on bg
    lower, upper, x_source, x_upper = halves(13)
    feed_drain = tails[13].gx(0.53 + feed_length)
    vline("m2", feed_drain, T0 + 25.6, B_TRACKS["bf"], 0.3)
    for x, y_top in ((x_source, S0), (x_upper, S1)):
        vline("m2", x, B_TRACKS["bf"], y_top - 0.7, 0.3)
    for x in (feed_drain, x_source, x_upper):
        stack(x, B_TRACKS["bf"], "m2", "m3")
    xs = (feed_drain, x_source, x_upper)
    hline("m3", min(xs) - 0.2, max(xs) + 0.2, B_TRACKS["bf"], 0.4)
    lower_straps(lower, "vcm", "bg")
    upper_straps(upper, "vcm", "bg")

    for k, (name, gate, drain) in signals.items():
        if name == "dummy":
            continue
        lower, upper, x_source, x_upper = halves(k)

        # first half's source to its tail
        vline("m2", x_source, T0 + 25.6, S0 - 0.7, 0.3)
        net = source_net[k]
        if net in B_TRACKS:
            stack(x_source, B_TRACKS[net], "m2", "m3")
        else:
            stack(x_source, VIA_ROW, "m2", "m4")
            half = -1 if net.endswith("i") else 1
            track = FL_TRACK if net.startswith("fl") else FH_TRACK
            vline("m4", x_source, VIA_ROW, edge_y(half, sum(track) / 2), 0.4)

        # first half's gate and drain, beside the upper row to channel A
        lower_straps(lower, gate, drain)

        # second half of the device whose first half is at the mirrored column
        mirrored = LAST - k
        _, gate, drain = signals[mirrored]
        net = source_net[mirrored]
        if net in B_TRACKS:
            vline("m2", x_upper, B_TRACKS[net], S1 - 0.7, 0.3)
            stack(x_upper, B_TRACKS[net], "m2", "m3")
            b_points[net].append(x_upper)
        else:
            y_track = FOLLOWER_TRACKS[net]
            vline("m2", x_upper, y_track, S1 - 0.7, 0.3)
            stack(x_upper, y_track, "m2", "m3")
            hline("m3", x_upper, drain_x(mirrored), y_track, 0.4)
            stack(drain_x(mirrored), y_track, "m1", "m3")
        upper_straps(upper, gate, drain)

    # channel B tracks
    for net, xs in b_points.items():
        hline("m3", min(xs) - 0.2, max(xs) + 0.2, B_TRACKS[net], 0.4)
    hline("m3", -32.7, 32.7, B_TRACKS["vss"], 0.4)
    for x in (-32.5, 32.5):
        stack(x, B_TRACKS["vss"], "m1", "m3")

    # gate drops from the coupling capacitors to channel A
    for (side, half), (suffix, pin, gate) in quadrant_nets.items():
        vline("m4", side * 31.0, edge_y(half, GATE_DROP), A_TRACKS[gate], 0.4)
        to_channel_a(side * 31.0, gate, "m3", "m4")

    # Coupling resistors: 24 segments, ABCD DCBA ABCD ..., joined in metal, seg 5 at the
    # gate and seg 0 at vcm. The gate ends sit at the block's right side, next to the signal
    # array, so that the gate tracks stay short.
    R_PITCH = 2.4
    R_X0 = -92.0
    R_Y0 = T0 + 4.9
    resistors = ["gp_i", "gn_i", "gp_q", "gn_q"]
    rhigh = pcell("rhigh", w="2u", l="55u")


    def segment_position(resistor, segment):
        return 4 * segment + (resistor if segment % 2 == 0 else 3 - resistor)


    def segment_x(position):
        return R_X0 + position * R_PITCH + 1.0


    for position in range(24):
        Device(rhigh, R_X0 + position * R_PITCH, R_Y0)

    # The PCells' pSD, nSD and EXTBlock would sit 0.04 um apart at this pitch (pSD.b, EXTB.b),
    # so we fill them across the whole block.
    r_right = R_X0 + 23 * R_PITCH + 2.0
    for name in ("psd", "nsd", "extblock"):
        box(name, R_X0 - 0.18, R_Y0 - 0.61, r_right + 0.18, R_Y0 + 55.61)

    for resistor, net in enumerate(resistors):
        y_top = R_Y0 + 56.2 + resistor * 0.9
        y_bottom = R_Y0 - 1.2 - resistor * 0.9
        for segment in range(6):
            x = segment_x(segment_position(resistor, segment))
            if segment % 2 == 0 and segment < 5:
                x_next = segment_x(segment_position(resistor, segment + 1))
                for xs in (x, x_next):
                    vline("m1", xs, R_Y0 + 55.2, y_top, 0.3)
                    stack(xs, y_top, "m1", "m2")
                hline("m2", min(x, x_next) - 0.2, max(x, x_next) + 0.2, y_top, 0.4)
            if segment % 2 == 1 and segment < 5:
                x_next = segment_x(segment_position(resistor, segment + 1))
                for xs in (x, x_next):
                    vline("m1", xs, y_bottom, R_Y0 - 0.2, 0.3)
                    stack(xs, y_bottom, "m1", "m2")
                hline("m2", min(x, x_next) - 0.2, max(x, x_next) + 0.2, y_bottom, 0.4)

        # seg 5 to the gate track, seg 0 to vcm
        x_gate = segment_x(segment_position(resistor, 5))
        vline("m1", x_gate, R_Y0 - 5.0, R_Y0 - 0.2, 0.3)
        stack(x_gate, R_Y0 - 5.0, "m1", "m4")
        vline("m4", x_gate, R_Y0 - 5.0, A_TRACKS[net], 0.4)
        to_channel_a(x_gate, net, "m3", "m4")
        x_vcm = segment_x(segment_position(resistor, 0))
        vline("m1", x_vcm, R_Y0 - 5.0, R_Y0 - 0.2, 0.3)

    hline("m1", segment_x(0) - 0.15, segment_x(3) + 0.15, R_Y0 - 5.0, 0.4)
    label("m1", "vcm", segment_x(1) + 1.2, R_Y0 - 5.0)
    x_vcm = segment_x(1) + 1.2
    stack(x_vcm, R_Y0 - 5.0, "m1", "m4")
    vline("m4", x_vcm, R_Y0 - 5.0, A_TRACKS["vcm"], 0.4)
    to_channel_a(x_vcm, "vcm", "m3", "m4")

    # PMOS loads in one NWell: dummy, MD_PI, MD_PQ, dummy, MB_PI, MB_PQ, MBR, MB_NQ, MB_NI,
    # dummy, MD_NQ, MD_NI, dummy. The bleeders copy the reference by finger count, so all their
    # fingers are the same and sit side by side between their own dummies.
    def pmos(width, length, fingers, dummy=False):
        pitch = length + 0.38
        contacts = [0.15 + index * pitch for index in range(fingers + 1)]
        return {
            "cell": pcell("pmos", w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers)),
            "width": contacts[-1] + 0.15, "height": width / fingers,
            "gates": [(0.34 + index * pitch, 0.34 + index * pitch + length) for index in range(fingers)],
            "drains": [] if dummy else contacts[1::2],
            "sources": contacts if dummy else contacts[0::2],
        }


    def finger(size):
        width, length, fingers = size
        return pmos(width / fingers, length, 1, dummy=True)


    DIODE = pmos(*LOADS["XMD"])
    BLEEDER = pmos(*LOADS["XMB"])
    REFERENCE = pmos(*LOADS["XMBR"])
    BLEEDER_DUMMY = finger(LOADS["XMB"])
    DIODE_DUMMY = finger(LOADS["XMD"])

    # from the reference outwards, each with its gap towards the middle
    HALF_ROW = [
        ("XMB_Q", BLEEDER, 1.2), ("XMB_I", BLEEDER, 1.2), ("dummy", BLEEDER_DUMMY, 1.2),
        ("XMD_Q", DIODE, 2.4), ("XMD_I", DIODE, 2.4), ("dummy", DIODE_DUMMY, 2.4),
    ]

    # The row keeps its right end and grows to the left, where about 6 um are free before it
    # reaches the signal array's straps.
    ROW_RIGHT = 93.4
    half_row = sum(gap + kind["width"] for _, kind, gap in HALF_ROW)
    P_CENTRE = ROW_RIGHT - REFERENCE["width"] / 2 - half_row
    tallest = max(kind["height"] for kind in (DIODE, BLEEDER, REFERENCE))
    RAIL_LOCAL = (tallest + 0.3, tallest + 2.1)
    VDD_M1 = (P0 + RAIL_LOCAL[0], P0 + RAIL_LOCAL[1])

    # left half placed from its left edges, right half mirrored about its right edges
    loads = [(P_CENTRE - REFERENCE["width"] / 2, False, "XMBR", REFERENCE, "bg")]
    for side in (-1, 1):
        inner = P_CENTRE + side * REFERENCE["width"] / 2
        for name, kind, gap in HALF_ROW:
            outer = inner + side * (gap + kind["width"])
            drain = None if name == "dummy" else ("op_" if side < 0 else "on_") + name[-1].lower()
            loads.append((outer, side > 0, name, kind, drain))
            inner = outer
    row_left = min(x for x, *_ in loads)
    row_right = max(x for x, *_ in loads)


    def diode_gate(device, kind):
        gates = kind["gates"]
        device.box("poly", gates[0][0], -0.75, gates[-1][1], -0.18)
        contacts = [sum(gate) / 2 for gate in gates]
        for x in contacts:
            device.contact(x, -0.5)
        x_right = max(contacts[-1] + 0.15, kind["drains"][0] + 0.11)
        device.box("m1", contacts[0] - 0.15, -0.65, x_right, -0.35)


    def bleeder_gate(device, kind):
        device.box("poly", 0.05, -0.75, kind["gates"][-1][1], -0.18)
        device.contact(0.23, -0.5)
        device.box("m1", 0.05, -0.7, 0.41, -0.3)
        device.via1(0.23, -0.5)
        vline("m2", device.gx(0.23), A_TRACKS["bg"], P0 - 0.5, 0.3)
        to_channel_a(device.gx(0.23), "bg")


    for x_origin, mirror, name, kind, drain in loads:
        device = Device(kind["cell"], x_origin, P0, mirror)
        height = kind["height"]
        for x in kind["sources"]:
            device.box("m1", x - 0.08, height, x + 0.08, RAIL_LOCAL[0] + 0.1)
        if name == "dummy":
            # gate on vdd, through the rail or across the strips
            left, right = kind["gates"][0]
            device.box("poly", left, height, right, height + 0.8)
            device.contact((left + right) / 2, height + 0.55)
            if height + 0.7 < RAIL_LOCAL[0]:
                sources = kind["sources"]
                device.box("m1", sources[0] - 0.08, height + 0.4, sources[-1] + 0.08, height + 0.7)
            continue

        for x in kind["drains"]:
            device.box("m1", x - 0.11, -1.4, x + 0.11, 0.0)
            device.via1(x, -1.2)
        if len(kind["drains"]) > 1:
            device.box("m2", kind["drains"][0] - 0.2, -1.4, kind["drains"][-1] + 0.2, -1.0)
        x_drain = kind["drains"][-1]
        vline("m2", device.gx(x_drain), A_TRACKS[drain], P0 - 1.2, 0.3)
        to_channel_a(device.gx(x_drain), drain)
        if kind is BLEEDER:
            bleeder_gate(device, kind)
        else:
            diode_gate(device, kind)

    # well ties around the loads, on vdd
    x_left, x_right = row_left - 2.5, row_right + 2.5
    tie_bottom = P0 - 3.2
    tie_top = P0 + RAIL_LOCAL[0] + 0.7
    box("nwell", x_left - 0.5, tie_bottom - 0.5, x_right + 0.5, tie_top + 1.6)
    Device(pcell("ntap1", w=f"{x_right - x_left - 1.0:.2f}u", l="1u"), x_left + 0.5, tie_top)
    Device(pcell("ntap1", w=f"{x_right - x_left - 1.0:.2f}u", l="1u"), x_left + 0.5, tie_bottom)
    for x in (x_left, x_right - 1.0):
        Device(pcell("ntap1", w="1u", l=f"{tie_top - tie_bottom - 1.6:.2f}u"), x, tie_bottom + 1.3)
        box("m1", x + 0.08, tie_bottom + 0.08, x + 0.92, tie_top + 0.92)
    box("m1", x_left + 0.08, tie_bottom + 0.08, x_right - 0.08, tie_bottom + 0.92)
    box("m1", x_left, VDD_M1[0], max(x_right, 92.5), VDD_M1[1])
    label("m1", "vdd", x_left + 1.0, sum(VDD_M1) / 2)

    # C_H rail to its supply
    if ch_rail == "vdd":
        stack(90.0, sum(VDD_M1) / 2, "m1", "m4")
        vline("m4", 90.0, sum(VDD_M1) / 2, edge_y(1, sum(CH_RAIL) / 2), 0.4)
        stack(90.0, edge_y(1, sum(CH_RAIL) / 2), "m4", "m5")
    else:
        for side in (-1, 1):
            stack(side * 94.5, sum(RAIL) / 2, "m1", "m5")

    # channel A tracks
    for net, y in A_TRACKS.items():
        hline("m3", min(a_points[net]) - 0.2, max(a_points[net]) + 0.2, y, 0.3)
    for net in ("op_i", "on_i", "op_q", "on_q"):
        label("m3", net, max(a_points[net]), A_TRACKS[net])

    path = os.path.join(OUT, f"{cell_name}.gds")
    layout.write(path)
    bbox = top.dbbox()
    print(f"{path}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")


os.makedirs(OUT, exist_ok=True)
for name, stage in STAGES.items():
    draw(name, *stage)
