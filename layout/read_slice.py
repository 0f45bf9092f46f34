#!/usr/bin/env python3
"""Draws one column's read path and StrongARM comparator as the leaf read_slice, at the array's column pitch (IHP SG13G2)."""
import argparse
import importlib.util
import math
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("array_layout", HERE / "array.py")
array_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_layout)

PITCH, RBL_X = array_layout.PITCH, array_layout.RBL_X

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}
BOUNDARY = (189, 4)

# INPUT PAIR
INPUT_FINGERS = 4  # per device, an even count
INPUT_FINGER_WIDTH = 0.375
INPUT_LENGTH = 0.3
INPUT_PITCH = max(INPUT_LENGTH + 0.38, 0.68)  # 0.68 keeps the strip wires clear of the heads when L is small

# MIRROR LOAD
LOAD_FINGERS, LOAD_FINGER_WIDTH, LOAD_LENGTH = 20, 0.3, 0.5

# RULES USED TO PLACE SHAPES
CUT, CUT_SPACE = 0.16, 0.18
CUT_ENCLOSURE = 0.07  # Cnt.c, Cnt.d
GATE_END = 0.18  # Gat.c
HEAD = 0.30  # contacted poly
VIA_SIZE = 0.19
STRIP_VIA = (0.25, 0.36)  # Metal1 landing of a Via1 on a lone contact, for M1.d
GRID = 0.005
WELL_ENCLOSURE = 0.31  # NW.c, NW.d
TIE_ENCLOSURE = 0.24  # NW.e

# M2 TRACKS OF THE SR LATCH (centres, before it is mirrored)
# Magic merges Via1 cuts that are 0.22 um apart into one contact, which shorts their tracks, so tracks that carry
# vias at the same height keep their cuts at least 0.24 um apart.
T0, T1, T2, T3, T4, T5 = 0.355, 0.765, 1.195, 1.625, 2.035, 2.455


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def cut(cell, x, y, layer=CONT, size=CUT):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(cell, x, y, bottom=(0.21, 0.29), top=(0.2, 0.29)):
    cut(cell, x, y, VIA1, VIA_SIZE)
    if bottom:
        pad(cell, METAL1, x, y, *bottom)
    if top:
        pad(cell, METAL2, x, y, *top)


def via2(cell, x, y, bottom=(0.2, 0.29), top=(0.29, 0.2)):
    cut(cell, x, y, VIA2, VIA_SIZE)
    if bottom:
        pad(cell, METAL2, x, y, *bottom)
    if top:
        pad(cell, METAL3, x, y, *top)


def via3(cell, x, y):
    cut(cell, x, y, VIA3, VIA_SIZE)
    pad(cell, METAL3, x, y, 0.29, 0.2)
    pad(cell, METAL4, x, y, 0.2, 0.29)


def stacked_via(cell, x, y):
    """Via1 and Via2 on one spot, with a Metal2 landing large enough for M2.d."""
    via1(cell, x, y, bottom=(0.3, 0.3), top=None)
    via2(cell, x, y, bottom=None)
    pad(cell, METAL2, x, y, 0.29, 0.5)


def contacts(cell, x0, x1, y):
    """A row of contacts between x0 and x1 (their outer edges), and the Metal1 over them. Returns the centres."""
    count = max(1, math.floor((x1 - x0 - CUT) / (CUT + CUT_SPACE) + 1e-9) + 1)
    span = count * CUT + (count - 1) * CUT_SPACE
    start = (x0 + x1) / 2 - span / 2 + CUT / 2
    centres = [round(start + index * (CUT + CUT_SPACE), 4) for index in range(count)]
    for x in centres:
        cut(cell, x, y)
    if count == 1:
        pad(cell, METAL1, centres[0], y, CUT, 0.26)
    else:
        box(cell, METAL1, centres[0] - CUT / 2 - 0.05, y - 0.105, centres[-1] + CUT / 2 + 0.05, y + 0.105)
    return centres


# STACKS OF HORIZONTAL GATES

def finger(side, width):
    anchor, mode = side
    if mode == "right":
        return anchor - width, anchor
    if mode == "left":
        return anchor, anchor + width
    low = math.floor((anchor - width / 2) / GRID + 1e-6) * GRID
    return round(low, 4), round(low + width, 4)


def stack(cell, y_top, sides, items):
    """Draws strips and gates downwards from y_top. sides: name -> (anchor x, 'left' | 'right' | 'center').
    items: ('s', height, {side: net or (net above, net below)}, {side: (x0, x1) contact range})
    and ('g', length, net, {side: width}, head x or None).
    Returns (strips, gates): strips[k] = {side: (y, [contact x])} with (net above, net below) sides giving two
    entries keyed (side, 0) and (side, 1); gates[k] = y centre."""
    spans, y = [], y_top
    for item in items:
        size = item[1]
        spans.append((y - size, y))
        y -= size
    strips, gates = [], []
    for index, item in enumerate(items):
        y0, y1 = spans[index]
        if item[0] == "g":
            _, length, net, widths, head = item
            lows, highs = [], []
            for name, width in widths.items():
                x0, x1 = finger(sides[name], width)
                box(cell, ACTIV, x0, y0, x1, y1)
                lows.append(x0)
                highs.append(x1)
            low, high = min(lows) - GATE_END, max(highs) + GATE_END
            yc = (y0 + y1) / 2
            if head is not None:
                low, high = min(low, head - HEAD / 2), max(high, head + HEAD / 2)
                size = max(length, HEAD)
                box(cell, GATPOLY, head - HEAD / 2, yc - size / 2, head + HEAD / 2, yc + size / 2)
                cut(cell, head, yc)
            box(cell, GATPOLY, low, y0, high, y1)
            gates.append(yc)
            continue
        _, height, nets, ranges = item
        found = {}
        above = items[index - 1] if index > 0 and items[index - 1][0] == "g" else None
        below = items[index + 1] if index + 1 < len(items) and items[index + 1][0] == "g" else None
        for name, net in nets.items():
            if net is None:
                continue
            width_above = above[3].get(name, 0) if above else 0
            width_below = below[3].get(name, 0) if below else 0
            if isinstance(net, tuple):
                part = (height - 0.21) / 2
                parts = [((name, 0), y1 - part, y1, width_above, 0), ((name, 1), y0, y0 + part, 0, width_below)]
            else:
                parts = [(name, y0, y1, width_above, width_below)]
            for key, part_low, part_high, upper, lower in parts:
                widths = [width for width in (upper, lower) if width]
                narrow = min(widths)
                wide = max(0.30, *widths)
                x0, x1 = finger(sides[name], narrow)
                box(cell, ACTIV, x0, part_low, x1, part_high)
                inner_low = part_low + (0.07 if lower and lower < wide else 0)
                inner_high = part_high - (0.07 if upper and upper < wide else 0)
                wx0, wx1 = finger(sides[name], wide)
                box(cell, ACTIV, wx0, inner_low, wx1, inner_high)
                cx0, cx1 = wx0 + CUT_ENCLOSURE, wx1 - CUT_ENCLOSURE
                yc = (part_low + part_high) / 2
                if name in ranges and ranges[name] is None:
                    found[key] = (yc, [])
                    continue
                if name in ranges:
                    cx0, cx1 = max(cx0, ranges[name][0]), min(cx1, ranges[name][1])
                found[key] = (yc, contacts(cell, cx0, cx1, yc))
        strips.append(found)
    return strips, gates


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def line(cell, layer, y, height=0.2, x0=0.0, x1=PITCH):
    box(cell, layer, x0, y - height / 2, x1, y + height / 2)


# READ COLUMN: PRECHARGE, LOAD SWITCH AND MIRROR LOAD

def read_column(cell):
    """XMPRE (two fingers), XMSW and the twenty fingers of XMLOAD in one stack under RBL. Returns y of its parts."""
    side = {"p": (0.47, "left")}
    head = 0.25
    items = [("s", 0.38, {"p": "rbl"}, {}),
             ("g", 0.13, "pre_b", {"p": 0.5}, head),
             ("s", 0.38, {"p": "vdd_read"}, {}),
             ("g", 0.13, "pre_b", {"p": 0.5}, head),
             ("s", 0.38, {"p": "rbl"}, {}),
             ("g", 0.13, "ren_b", {"p": 0.5}, head),
             ("s", 0.38, {"p": "load"}, {"p": (0.54, 0.70)})]
    # The mirror load's gates run along x, as the four-finger reference of the bias block must be drawn too.
    for index in range(LOAD_FINGERS):
        items.append(("g", LOAD_LENGTH, "pbias", {"p": LOAD_FINGER_WIDTH}, None))
        items.append(("s", 0.38, {"p": "vdd_read" if index % 2 == 0 else "load"}, {}))
    strips, gates = stack(cell, -0.62, side, items)
    ys = [strip["p"][0] for strip in strips]

    # RBL ON METAL2, DROPPED ONTO BOTH PRECHARGE DRAINS
    for y in (ys[0], ys[2]):
        box(cell, METAL1, 0.59, y - 0.145, 1.025, y + 0.145)
        via1(cell, 0.92, y)

    # PRE_B HEADS TO THE METAL3 LINE
    box(cell, METAL1, 0.145, gates[1] - 0.13, 0.355, gates[0] + 0.13)
    stacked_via(cell, 0.25, gates[0])
    line(cell, METAL3, gates[0])

    # REN_B HEAD, CARRIED TO THE ENABLE INVERTER ON METAL3
    box(cell, METAL1, 0.105, gates[2] - 0.18, 0.355, gates[2] + 0.18)
    via1(cell, 0.25, gates[2], bottom=None, top=(0.29, 0.5))
    via2(cell, 0.25, gates[2], bottom=None)
    box(cell, METAL3, 0.105, gates[2] - 0.1, 1.75, gates[2] + 0.1)

    # LOAD: SWITCH SOURCE AND MIRROR DRAINS ON A METAL1 RAIL
    load_ys = [ys[3]] + [ys[4 + k] for k in range(LOAD_FINGERS) if k % 2 == 1]
    vdd_ys = [ys[4 + k] for k in range(LOAD_FINGERS) if k % 2 == 0]
    for y in load_ys:
        box(cell, METAL1, 0.54, y - 0.105, 1.09, y + 0.105)
    box(cell, METAL1, 0.93, load_ys[-1] - 0.105, 1.09, load_ys[0] + 0.105)

    # MIRROR SOURCES ON A METAL1 RAIL, TO THE SECOND VDD_READ LINE
    for y in vdd_ys:
        box(cell, METAL1, 0.105, y - 0.15, 0.75, y + 0.15)
    box(cell, METAL1, 0.105, vdd_ys[-1] - 0.105, 0.305, vdd_ys[0] + 0.105)
    stacked_via(cell, 0.25, vdd_ys[0])
    line(cell, METAL3, vdd_ys[0], 0.3)

    # PBIAS COMB, CONTACTED BELOW THE LAST FINGER
    bottom = ys[-1] - 0.19
    box(cell, GATPOLY, 0.12, bottom - 0.12 - HEAD, 0.29, gates[3] + LOAD_LENGTH / 2)
    box(cell, GATPOLY, 0.12, bottom - 0.12 - HEAD, 0.42, bottom - 0.12)
    pbias_y = bottom - 0.12 - HEAD / 2
    cut(cell, 0.27, pbias_y)
    stacked_via(cell, 0.27, pbias_y)
    line(cell, METAL3, pbias_y)

    # WELL AND IMPLANT
    box(cell, NWELL, 0.16, bottom - WELL_ENCLOSURE, 1.08, -2.6)
    box(cell, PSD, 0.17, bottom - 0.18, 1.07, -2.59)
    return {"rbl": ys[2], "vdd_strip": ys[1], "pre_b": gates[0], "ren_b": gates[2], "bottom": bottom, "pbias": pbias_y,
            "vdd_read_2": vdd_ys[0]}


# ENABLE INVERTER, TIES AND LINES OF THE TOP BAND

def top_band(cell, column):
    well_bottom = -2.6

    # XMENP, VERTICAL GATE OVER THE WELL EDGE
    box(cell, ACTIV, 1.455, well_bottom + 0.31, 2.405, well_bottom + 0.61)
    p_y = well_bottom + 0.46
    contacts(cell, 1.525, 1.685, p_y)
    contacts(cell, 2.175, 2.335, p_y)

    # XMENN, 0.15 UM NECK BETWEEN CONTACTED PADS
    n_y = well_bottom - 0.46
    box(cell, ACTIV, 1.455, n_y - 0.15, 1.755, n_y + 0.15)
    box(cell, ACTIV, 2.135, n_y - 0.15, 2.435, n_y + 0.15)
    box(cell, ACTIV, 1.755, n_y - 0.075, 2.135, n_y + 0.075)
    contacts(cell, 1.525, 1.685, n_y)
    contacts(cell, 2.205, 2.365, n_y)

    # SHARED GATE, REN
    box(cell, GATPOLY, 1.935, n_y - 0.075 - GATE_END, 2.065, well_bottom + 0.61 + GATE_END)
    box(cell, GATPOLY, 1.85, well_bottom - 0.15, 2.15, well_bottom + 0.15)
    cut(cell, 2.0, well_bottom)
    box(cell, METAL1, 1.92, well_bottom - 0.15, 2.30, well_bottom + 0.15)
    stacked_via(cell, 2.15, well_bottom)
    line(cell, METAL3, well_bottom)
    ren_y = well_bottom

    # REN_B
    box(cell, METAL1, 1.505, n_y - 0.13, 1.705, p_y + 0.13)
    stacked_via(cell, 1.605, column["ren_b"])

    # VDD_READ: PRECHARGE SOURCE, XMENP SOURCE AND THE NWELL TIE
    y = column["vdd_strip"]
    box(cell, METAL1, 0.59, y - 0.105, 3.05, y + 0.105)
    box(cell, METAL1, 2.155, p_y - 0.105, 2.355, y)
    box(cell, ACTIV, 2.62, y - 0.22, 3.05, y + 0.22)
    contacts(cell, 2.69, 2.98, y)
    via1(cell, 2.84, y)
    box(cell, METAL2, 2.74, y, 2.94, -0.35)
    via2(cell, 2.84, -0.5, top=None)
    line(cell, METAL3, -0.5, 0.3)

    # VDD_READ STRAP ON METAL4 TO THE SECOND LINE
    via3(cell, 2.4, -0.5)
    via3(cell, 2.4, column["vdd_read_2"])
    box(cell, METAL4, 2.3, column["vdd_read_2"] - 0.145, 2.5, -0.5 + 0.145)

    # SUBSTRATE TIE AND VSS LINE
    tie_y = -4.55
    box(cell, METAL1, 2.205, tie_y, 2.365, n_y)
    box(cell, ACTIV, 2.0, tie_y - 0.25, 2.6, tie_y + 0.25)
    box(cell, PSD, 1.97, tie_y - 0.28, 2.63, tie_y + 0.28)
    contacts(cell, 2.07, 2.53, tie_y)
    stacked_via(cell, 2.3, tie_y)
    line(cell, METAL3, tie_y, 0.3)

    # WELL AND IMPLANT
    box(cell, NWELL, 0.0, well_bottom, PITCH, -0.31)
    box(cell, PSD, 0.17, -2.59, 2.585, -0.44)
    return {"ren": ren_y, "vss": tie_y}


# INPUT PAIR
# XMIP (A, gate VREF) has its drains on the left rail (DN) and XMIN (B, gate RBL) on the right rail (DP), so each
# input runs beside its own drain only. TAIL leaves on a Metal2 track over the middle of the fingers.

PAIR_X = 2.25  # finger centre
DN_RAIL, DP_RAIL = (PAIR_X - 0.47, PAIR_X - 0.31), (PAIR_X + 0.31, PAIR_X + 0.47)
A_HEAD, B_HEAD = PAIR_X - 0.805, PAIR_X + 0.805
DRAIN_DROP = 0.43  # DN and DP leave their rails on Metal2 this far either side of PAIR_X
JOG_SPAN = 0.92  # from the comparator's top edge to the highest of the three jogs onto its tracks


def pair_order(fingers=INPUT_FINGERS):
    """Finger order of XMIP (A) and XMIN (B): pairs sharing a drain, in a common-centroid order of the pairs."""
    pairs = "".join("AB" if index % 2 == 0 else "BA" for index in range(fingers // 2))
    return "".join(letter * 2 for letter in pairs)


def input_pair(cell, y_top):
    # Fingers of XMIP (A) and XMIN (B) in pairs that share a drain, ordered so that the two devices have one
    # centroid, with a dummy finger tied to TAIL at both ends. A heads and the dummies' heads face left, B heads right.
    order = "D" + pair_order() + "D"
    side = {"n": (PAIR_X, "center")}
    height = INPUT_PITCH - INPUT_LENGTH
    contact = {"n": (PAIR_X - 0.08, PAIR_X + 0.08)}
    fingers = order[1:-1]
    drains = [("dn" if fingers[index] == "A" else "dp") if index % 2 == 0 else "tail" for index in range(len(fingers) - 1)]
    nets = ["tail", "tail", *drains, "tail", "tail"]
    items = [("s", height, {"n": nets[0]}, contact)]
    for index, letter in enumerate(order):
        head = B_HEAD if letter == "B" else A_HEAD
        net = {"A": "vref", "B": "rbl", "D": "tail"}[letter]
        items.append(("g", INPUT_LENGTH, net, {"n": INPUT_FINGER_WIDTH}, head))
        items.append(("s", height, {"n": nets[index + 1]}, contact))
    strips, gates = stack(cell, y_top, side, items)
    ys = [strip["n"][0] for strip in strips]

    # STRIPS: TAIL UP TO METAL2, DN LEFT, DP RIGHT
    for y, net in zip(ys, nets):
        if net == "tail":
            via1(cell, PAIR_X, y, bottom=STRIP_VIA)
        elif net == "dn":
            box(cell, METAL1, DN_RAIL[0], y - 0.105, PAIR_X, y + 0.105)
        else:
            box(cell, METAL1, PAIR_X, y - 0.105, DP_RAIL[1], y + 0.105)
    box(cell, METAL2, PAIR_X - 0.1, ys[-1] - 0.145, PAIR_X + 0.1, ys[0] + 0.145)

    # RAILS OF ONE LENGTH, DOWN PAST THE LOWER DUMMY TO THEIR VIAS
    drain_top = max(y for y, net in zip(ys, nets) if net != "tail")
    drop_y = ys[-1] - 0.4
    for rail, x in ((DN_RAIL, PAIR_X - DRAIN_DROP), (DP_RAIL, PAIR_X + DRAIN_DROP)):
        box(cell, METAL1, rail[0], drop_y, rail[1], drain_top + 0.105)
        via1(cell, x, drop_y)

    # HEADS, JOINED IN TWOS ON METAL2 UP TO THE INPUT TRACKS ON METAL3
    size = max(INPUT_LENGTH, 0.31)
    for index, (y, letter) in enumerate(zip(gates[1:-1], order[1:-1])):
        x = B_HEAD if letter == "B" else A_HEAD
        pad(cell, METAL1, x, y, 0.3, size)
        via1(cell, x, y, bottom=None)
        via2(cell, x, y, bottom=None, top=None)
        if index % 2 == 1:
            box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + INPUT_PITCH + 0.145)

    # DUMMIES
    # The lower dummy reaches TAIL on Metal2, because Metal1 would cut the rails. Both ties span both sides, so that
    # VREF and RBL, DN and DP see the same TAIL shapes.
    box(cell, METAL1, A_HEAD - 0.15, ys[1], B_HEAD + 0.15, ys[0])
    pad(cell, METAL1, A_HEAD, gates[-1], 0.3, size)
    via1(cell, A_HEAD, gates[-1], bottom=None)
    box(cell, METAL2, A_HEAD - 0.1, gates[-1] - 0.1, B_HEAD + 0.1, gates[-1] + 0.1)
    a_ys = [y for y, letter in zip(gates, order) if letter == "A"]
    b_ys = [y for y, letter in zip(gates, order) if letter == "B"]
    return {"ys": ys, "gates": gates, "a": a_ys, "b": b_ys, "drop": drop_y}


def pair_column(cell, y_pair_top):
    pair = input_pair(cell, y_pair_top)

    # VREF: FROM THE METAL3 LINE ABOVE THE PAIR DOWN OVER THE A HEADS
    vref_y = y_pair_top + 0.3
    line(cell, METAL3, vref_y)
    box(cell, METAL3, A_HEAD - 0.1, pair["a"][-1] - 0.145, A_HEAD + 0.1, vref_y)

    # RBL: FROM THE ARRAY EDGE ON METAL2, ACROSS ON METAL3, UNDER THE VREF LINE ON METAL2, DOWN OVER THE B HEADS
    # AS FAR AS VREF GOES
    jog_y, hop_y = vref_y + 0.45, vref_y - 0.45
    box(cell, METAL2, RBL_X[0], jog_y - 0.145, RBL_X[1], 0.0)
    via2(cell, sum(RBL_X) / 2, jog_y)
    box(cell, METAL3, RBL_X[0], jog_y - 0.1, B_HEAD + 0.1, jog_y + 0.1)
    via2(cell, B_HEAD, jog_y)
    via2(cell, B_HEAD, hop_y)
    box(cell, METAL2, B_HEAD - 0.1, hop_y - 0.145, B_HEAD + 0.1, jog_y + 0.145)
    box(cell, METAL3, B_HEAD - 0.1, pair["a"][-1] - 0.145, B_HEAD + 0.1, hop_y)
    return pair, vref_y


# COMPARATOR
# Two halves mirrored about the middle of the pitch: the left one holds the DN side (XMLN1, XMLP1, XMR1, XMR3 and the
# inverter that drives SET), the right one the DP side. Gate heads sit at the outer edges and strips reach inwards to
# the tracks. Only the cross-coupling crosses the middle, on Metal3.

# The axis, half the pitch, lies between two points of the 5 nm grid, so a shape that is centred on it, such as a
# via, sits at CENTRE, 2.5 nm to its left.
AXIS = PITCH / 2
CENTRE = 1.67
INNER = 1.245  # DN in the latch, SET below it
CONTACT_X = 0.815  # XN, over the contacts of 0.5 um fingers
HEAD_X = 0.345  # gate heads
OUTER = 0.565  # outer edge of the fingers
SPINE_TIE = (1.395, 1.95)  # ties between the halves, 0.3 um clear of the fingers' pSD and gates


def mirror_x(x):
    return 2 * AXIS - x


def drain_routes(cell, pair, top):
    """DN, TAIL and DP from the pair's axis over to the comparator's, one after another and each by the same step,
    so that the two drains get wires of one length."""
    for x, start, level, x_to in ((PAIR_X - DRAIN_DROP, pair["drop"], top + JOG_SPAN, INNER),
                                  (PAIR_X, pair["ys"][-1], top + JOG_SPAN - 0.41, CENTRE),
                                  (PAIR_X + DRAIN_DROP, pair["drop"], top + JOG_SPAN - 0.82, mirror_x(INNER))):
        box(cell, METAL2, x - 0.1, level - 0.1, x + 0.1, start)
        box(cell, METAL2, x_to - 0.1, level - 0.1, x + 0.1, level + 0.1)
        box(cell, METAL2, x_to - 0.1, top, x_to + 0.1, level)


def supply_drop(cell, y, upwards=True):
    """Via1 at the axis on a strip that crosses it, Metal2 long enough for M2.d, and Via2 to a Metal3 line."""
    via1(cell, CENTRE, y)
    low, high = (y - 0.145, y + 0.6) if upwards else (y - 0.6, y + 0.145)
    box(cell, METAL2, CENTRE - 0.1, low, CENTRE + 0.1, high)
    via2(cell, CENTRE, y, bottom=None)
    line(cell, METAL3, y, 0.3)


def comparator(cell, y_top, well_top):
    """Tail, reset devices, latch and inverters in five bands from y_top, and the SR latch under them. The first n-well
    starts at well_top or lower."""
    half = gdstk.Cell("half")
    side = {"h": (OUTER, "left")}
    tail_contacts = {"h": (HEAD_X + 0.31, OUTER + 1.0 - CUT_ENCLOSURE)}

    def band(y, items):
        strips, gates = stack(half, y, side, items)
        return [strip["h"] for strip in strips], gates, y - sum(item[1] for item in items)

    def inward(strip):
        y, xs = strip
        strip_to(half, y, xs[0], INNER, INNER)

    def across(strip):
        y, xs = strip
        box(half, METAL1, xs[0], y - 0.105, CENTRE + 0.105, y + 0.105)

    def on_contact(strip):
        via1(half, CONTACT_X, strip[0], bottom=STRIP_VIA)

    def heads(upper, lower):
        box(half, METAL1, HEAD_X - 0.08, lower - 0.13, HEAD_X + 0.08, upper + 0.13)

    # TAIL, ONE STROBE GATE ACROSS BOTH HALVES
    tail, tail_gates, y = band(y_top, [("s", 0.38, {"h": "tail"}, tail_contacts),
                                       ("g", 0.13, "strobe", {"h": 1.0}, HEAD_X),  # XMT
                                       ("s", 0.38, {"h": "vss"}, tail_contacts)])
    for strip in tail:
        across(strip)

    # RESET DEVICES AND LATCH PMOS
    p1_top = min(y - WELL_ENCLOSURE, well_top) - WELL_ENCLOSURE
    p1, p1_gates, p1_bottom = band(p1_top, [("s", 0.38, {"h": "dn"}, {}),
                                            ("g", 0.13, "strobe", {"h": 0.5}, HEAD_X),  # XMR3
                                            ("s", 0.38, {"h": "vdd"}, {}),
                                            ("g", 0.13, "strobe", {"h": 0.5}, HEAD_X),  # XMR1
                                            ("s", 0.38, {"h": "xn"}, {}),
                                            ("g", 0.13, "xp", {"h": 0.5}, HEAD_X),  # XMLP1
                                            ("s", 0.38, {"h": "vdd"}, {}),
                                            ("g", 0.13, "xp", {"h": 0.5}, HEAD_X),
                                            ("s", 0.38, {"h": "xn"}, {})])
    inward(p1[0])
    across(p1[1])
    on_contact(p1[2])
    across(p1[3])
    on_contact(p1[4])

    # LATCH NMOS
    n1_top = p1_bottom - 2 * WELL_ENCLOSURE
    n1, n1_gates, y = band(n1_top, [("s", 0.38, {"h": "xn"}, {}),
                                    ("g", 0.13, "xp", {"h": 0.5}, HEAD_X),  # XMLN1
                                    ("s", 0.38, {"h": "dn"}, {}),
                                    ("g", 0.13, "xp", {"h": 0.5}, HEAD_X),
                                    ("s", 0.38, {"h": "xn"}, {})])
    on_contact(n1[0])
    inward(n1[1])
    on_contact(n1[2])

    # SET INVERTER
    n2, n2_gates, y = band(y - 0.21, [("s", 0.38, {"h": "vss"}, {}),
                                      ("g", 0.13, "xn", {"h": 0.3}, HEAD_X),  # XMVN1
                                      ("s", 0.38, {"h": "set"}, {})])
    across(n2[0])
    inward(n2[1])
    p2_top = y - 2 * WELL_ENCLOSURE
    p2, p2_gates, p2_bottom = band(p2_top, [("s", 0.38, {"h": "set"}, {}),
                                            ("g", 0.13, "xn", {"h": 0.6}, HEAD_X),  # XMVP1
                                            ("s", 0.38, {"h": "vdd"}, {})])
    inward(p2[0])
    across(p2[1])

    # HEADS: STROBE FROM XMT TO XMR1, XP OVER THE WELL EDGE, XN ACROSS THE INVERTER
    heads(tail_gates[0], p1_gates[1])
    heads(p1_gates[2], n1_gates[1])
    heads(n2_gates[0], p2_gates[0])
    strobe_y = tail[1][0] - 0.5
    stacked_via(half, HEAD_X, strobe_y)

    # DN AND SET ON INNER, XN OVER THE CONTACTS AND OUT TO ITS HEADS
    entry_y = p2_bottom - WELL_ENCLOSURE
    track(half, INNER, y_top, n1[1][0])
    track(half, INNER, n2[1][0], entry_y)
    track(half, CONTACT_X, p1[2][0], n2_gates[0])
    via1(half, HEAD_X, n2_gates[0])
    box(half, METAL2, HEAD_X - 0.1, n2_gates[0] - 0.1, CONTACT_X + 0.1, n2_gates[0] + 0.1)

    # LATCH PMOS IMPLANT, CLEAR OF THE WELL TIES BETWEEN THE HALVES
    box(half, PSD, OUTER - 0.3, p1_bottom - 0.18, OUTER + 0.5 + 0.3, p1_top + 0.18)

    for polygon in half.polygons:
        cell.add(polygon.copy(), polygon.copy().mirror((AXIS, 0), (AXIS, 1)))

    # TAIL AND SUPPLIES AT THE AXIS
    via1(cell, CENTRE, tail[0][0])
    track(cell, CENTRE, y_top, tail[0][0])
    supply_drop(cell, tail[1][0], upwards=False)
    line(cell, METAL3, strobe_y)
    via1(cell, CENTRE, p1[3][0])
    track(cell, CENTRE, p1[1][0], p1[3][0])
    supply_drop(cell, p1[1][0], upwards=False)
    supply_drop(cell, n2[0][0])
    supply_drop(cell, p2[1][0])

    # TIES BETWEEN THE HALVES: N-WELL UNDER THE LATCH PMOS SOURCES, SUBSTRATE UNDER THE INVERTER'S
    for y in (p1[1][0], p1[3][0], n2[0][0]):
        box(cell, ACTIV, SPINE_TIE[0], y - 0.15, SPINE_TIE[1], y + 0.15)
        contacts(cell, CENTRE - CUT / 2, CENTRE + CUT / 2, y)
    box(cell, PSD, SPINE_TIE[0] - 0.03, n2[0][0] - 0.25, SPINE_TIE[1] + 0.03, n2[0][0] + 0.25)

    # CROSS-COUPLING ON METAL3 IN THE GAP UNDER THE LATCH PMOS
    # XP rises from its track on the right to the left heads, and XN, mirrored, 0.41 um lower.
    gap_y = (p1_bottom + n1_top) / 2
    xp_y, xn_y = gap_y + 0.205, gap_y - 0.205
    stacked_via(cell, HEAD_X, xp_y)
    via2(cell, mirror_x(CONTACT_X), xp_y)
    box(cell, METAL3, HEAD_X - 0.145, xp_y - 0.1, mirror_x(CONTACT_X) + 0.145, xp_y + 0.1)
    via2(cell, CONTACT_X, xn_y)
    stacked_via(cell, mirror_x(HEAD_X), xn_y)
    box(cell, METAL3, CONTACT_X - 0.145, xn_y - 0.1, mirror_x(HEAD_X) + 0.145, xn_y + 0.1)

    # WELLS AND THE INVERTER PMOS IMPLANT
    box(cell, NWELL, 0.0, p1_bottom - WELL_ENCLOSURE, PITCH, p1_top + WELL_ENCLOSURE)
    box(cell, NWELL, 0.0, p2_bottom - WELL_ENCLOSURE, PITCH, p2_top + WELL_ENCLOSURE)
    box(cell, PSD, OUTER - 0.3, p2_bottom - 0.18, mirror_x(OUTER - 0.3), p2_top + 0.18)

    # SR LATCH, DRAWN WITH ITS PMOS ON THE LEFT AND MIRRORED, SO THAT SET ENTERS ON THE LEFT AND RESET ON THE RIGHT
    latch_cell = gdstk.Cell("latch")
    latch = sr_latch(latch_cell, p2_bottom - 2 * WELL_ENCLOSURE, entry_y, p2_bottom - 0.18)
    for polygon in latch_cell.polygons:
        cell.add(polygon.mirror((AXIS, 0), (AXIS, 1)))
    for x_from, x_to in ((INNER, mirror_x(T4)), (mirror_x(INNER), mirror_x(T1))):
        box(cell, METAL2, min(x_from, x_to) - 0.1, entry_y - 0.1, max(x_from, x_to) + 0.1, entry_y + 0.1)

    # SUPPLY LINES JOINED ON METAL4: VDD AT THE AXIS
    vdd_ys = [p1[1][0], p2[1][0], latch["vdd"]]
    for y in vdd_ys:
        via3(cell, CENTRE, y)
    box(cell, METAL4, CENTRE - 0.1, min(vdd_ys) - 0.145, CENTRE + 0.1, max(vdd_ys) + 0.145)
    return {"strobe": strobe_y, "vdd": p1[1][0], "vss": [tail[1][0], n2[0][0], latch["vss"]], "q": latch["q"],
            "qb": latch["qb"], "latch_top": p2_bottom - 2 * WELL_ENCLOSURE, "bottom": latch["bottom"]}


# SR LATCH
# Drawn with its PMOS on the left and NMOS on the right, each rung one gate across both, then mirrored about AXIS.

P_EDGE, N_EDGE = 1.465, 2.195
MIDDLE = 1.83
P_CONTACT, N_CONTACT = (1.135, 1.295), (2.375, 2.535)
VSS_RAIL = (2.86, 3.02)


def head_to_track(cell, x_head, y, x_track):
    """Metal1 from a contacted head to a Via1 on a Metal2 track at the same height."""
    low, high = min(x_head - CUT / 2, x_track - 0.105), max(x_head + CUT / 2, x_track + 0.105)
    if high - low < 0.315:  # M1.d
        low, high = (high - 0.315, high) if x_head < x_track else (low, low + 0.315)
    box(cell, METAL1, low, y - 0.145, high, y + 0.145)
    via1(cell, x_track, y, bottom=None)


def track(cell, x, y0, y1):
    box(cell, METAL2, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


def strip_to(cell, y, x_from, x_to, via_at=None):
    """A Metal1 wire along a strip, with a Via1 on it whose endcaps the wire gives."""
    low, high = min(x_from, x_to), max(x_from, x_to)
    if via_at is not None:
        low, high = min(low, via_at - 0.15), max(high, via_at + 0.15)
        via1(cell, via_at, y, bottom=None)
    box(cell, METAL1, low, y - 0.105, high, y + 0.105)


def sr_latch(cell, y_top, entry_y, implant_top):
    """The NOR pair from y_top, with RESET on T1 and SET on T4 from entry_y and pSD up to implant_top."""
    pmos = {"p": (P_EDGE, "right")}
    both = {"p": P_CONTACT, "n": N_CONTACT}
    left_wide = P_EDGE - 1.0 - 0.22
    series_node = {"p": None, "n": N_CONTACT}
    section = [("s", 0.38, {"p": "q", "n": "vss"}, both),
               ("g", 0.13, "qb", {"p": 1.0, "n": 0.5}, left_wide),  # XMSP2, XMSN2
               ("s", 0.38, {"p": "sq", "n": "q"}, series_node),
               ("g", 0.13, "reset", {"p": 1.0, "n": 0.5}, left_wide),  # XMSP1, XMSN1
               ("s", 0.38, {"p": "vdd", "n": "vss"}, both),
               ("g", 0.13, "set", {"p": 1.0, "n": 0.5}, MIDDLE),  # XMRP1, XMRN1
               ("s", 0.38, {"p": "rq", "n": "qb"}, series_node),
               ("g", 0.13, "q", {"p": 1.0, "n": 0.5}, MIDDLE),  # XMRP2, XMRN2
               ("s", 0.38, {"p": "qb", "n": "vss"}, both)]
    strips, gates = stack(cell, y_top, {**pmos, "n": (N_EDGE, "left")}, section)
    y = y_top - sum(item[1] for item in section)
    ys = [strip["n"][0] for strip in strips]

    # HEADS: QB ON T0, RESET ON T1, SET ON T4, Q ON T3
    for gate, track_x in ((gates[0], T0), (gates[1], T1)):
        head_to_track(cell, left_wide, gate, track_x)
    head_to_track(cell, MIDDLE, gates[2], T4)
    head_to_track(cell, MIDDLE, gates[3], T3)
    track(cell, T1, entry_y, gates[1])
    track(cell, T4, entry_y, gates[2])

    # Q ON T3, QB ON T0 AND T5
    strip_to(cell, ys[0], P_CONTACT[0], T3, T3)
    strip_to(cell, ys[1], T3, N_CONTACT[1], T3)
    strip_to(cell, ys[4], T0, P_CONTACT[1], T0)
    via1(cell, T5, ys[3], bottom=STRIP_VIA)
    track(cell, T3, ys[0], gates[3])
    track(cell, T0, gates[0], ys[4])

    # VDD ON T2, VSS ON THE RIGHT RAIL, EACH TO A METAL3 LINE
    via1(cell, T2, ys[2], bottom=STRIP_VIA)
    via2(cell, T2, ys[3], top=None)
    line(cell, METAL3, ys[3])
    for entry in (ys[0], ys[2], ys[4]):
        strip_to(cell, entry, N_CONTACT[0], VSS_RAIL[1])
    box(cell, METAL1, VSS_RAIL[0], ys[4] - 0.105, VSS_RAIL[1], ys[0] + 0.105)
    stacked_via(cell, 2.94, ys[2])
    line(cell, METAL3, ys[2], 0.3)

    # NWELL TIE UNDER THE NOR PAIR
    p_bottom = y
    tie_y = p_bottom - 0.36
    box(cell, ACTIV, 0.5, tie_y - 0.15, 1.4, tie_y + 0.15)
    contacts(cell, 0.57, 1.33, tie_y)
    via1(cell, T2, tie_y)
    track(cell, T2, ys[2], tie_y)

    # WELL AND IMPLANT
    well_bottom = tie_y - 0.15 - TIE_ENCLOSURE
    box(cell, NWELL, 0.155, well_bottom, P_EDGE + WELL_ENCLOSURE, y_top + WELL_ENCLOSURE)
    box(cell, PSD, 0.165, p_bottom - 0.18, P_EDGE + 0.3, implant_top)

    # OUTPUTS DOWN TO THE LOWER EDGE, QB JOINED ON METAL3
    bottom = well_bottom - WELL_ENCLOSURE
    jumper = bottom + 0.5
    track(cell, T3, gates[3], bottom + 0.145)
    track(cell, T0, ys[4], bottom + 0.145)
    track(cell, T5, ys[3], jumper)
    via2(cell, T0, jumper)
    via2(cell, T5, jumper)
    box(cell, METAL3, T0 - 0.15, jumper - 0.1, T5 + 0.15, jumper + 0.1)
    return {"vdd": ys[3], "vss": ys[2], "q": mirror_x(T3), "qb": mirror_x(T0), "bottom": bottom}


# SLICE

def read_slice():
    cell = gdstk.Cell("read_slice")
    column = read_column(cell)
    band = top_band(cell, column)

    # DN jogs onto its track 0.35 um under the PBIAS line, clear of the mirror load, whose node follows RBL during a
    # read. The latch's well keeps NW.b1's 1.8 um from the read column's well.
    well_floor = column["bottom"] - WELL_ENCLOSURE
    top = min(column["pbias"] - 0.35 - JOG_SPAN, well_floor - WELL_ENCLOSURE)
    last_strip = top + JOG_SPAN + 0.7
    pair_top = last_strip + (INPUT_PITCH - INPUT_LENGTH) / 2 + (2 * INPUT_FINGERS + 2) * INPUT_PITCH
    pair, vref_y = pair_column(cell, pair_top)
    drain_routes(cell, pair, top)
    rungs = comparator(cell, top, well_floor - 1.8)
    bottom = rungs["bottom"]

    # VSS LINES JOINED ON METAL4 AT BOTH EDGES, THE LEFT STRAP UP TO THE TOP BAND
    for x, ys in ((0.205, [band["vss"], *rungs["vss"]]), (mirror_x(0.205), rungs["vss"])):
        for y in ys:
            via3(cell, x, y)
        box(cell, METAL4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

    # PORTS
    label(cell, METAL2, "rbl", sum(RBL_X) / 2, -0.1)
    label(cell, METAL3, "pre_b", 0.6, column["pre_b"])
    label(cell, METAL3, "ren", 0.6, band["ren"])
    label(cell, METAL3, "pbias", 0.6, column["pbias"])
    label(cell, METAL3, "vref", 0.6, vref_y)
    label(cell, METAL3, "strobe", 0.6, rungs["strobe"])
    label(cell, METAL2, "q", rungs["q"], bottom + 0.1)
    label(cell, METAL2, "qb", rungs["qb"], bottom + 0.1)
    label(cell, METAL3, "vdd_read", 0.6, -0.5)
    label(cell, METAL3, "vdd_comparators", 0.6, rungs["vdd"])
    label(cell, METAL3, "vss", 0.6, rungs["vss"][0])

    # ORIGIN AT THE LOWER LEFT CORNER
    box(cell, BOUNDARY, 0, bottom, PITCH, 0)
    for polygon in cell.polygons:
        polygon.translate(0, -bottom)
    for text in cell.labels:
        text.origin = (text.origin[0], text.origin[1] - bottom)
    return cell


def write(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/read_slice.gds")
    options = parser.parse_args()
    write(read_slice(), options.out)


if __name__ == "__main__":
    main()
