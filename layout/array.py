#!/usr/bin/env python3
"""Draws the 16 by 16 array of 2T cells and the reference row, with their dummy ring and tap columns, and a 3 by 3
window of the 2T cells, as GDS (IHP SG13G2)."""
import argparse
from pathlib import Path

import gdstk

ROWS = COLUMNS = 16
MIM_SIDE = 1.145  # a 1.14 um square is 1.2996 um2, under MIM.f (1.30 um2)
PLATE = MIM_SIDE + 2 * 0.6  # Metal5 bottom plate, SN, with MIM.c 0.6 round the MIM
PLATE_GAP = 1.0  # not M5.e's 0.24 um: at that gap each neighbour's plate took 0.5 fF of C_SN
PITCH = round(PLATE + PLATE_GAP, 3)
TAP_WIDTH = 1.0  # ptap, ntap, their rails and the TopMetal1 strap
TAPS_BEFORE = (-1, COLUMNS // 2, COLUMNS + 1)  # three tap columns keep every N+ area within 15.2 um of a tie (LU.b)

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
NSD, SALBLOCK, HEATRES, POLYRES, EXTBLOCK = (7, 0), (28, 0), (52, 0), (128, 0), (111, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

# TRACKS IN A CELL
RBL_X, WBL_X = (0.82, 1.02), (1.92, 2.12)
RSL_Y, VSS_Y, VDD_Y, WWLB_Y = (0.30, 0.50), (1.29, 1.49), (1.70, 1.90), (2.18, 2.38)
NWELL_Y = (1.37, 2.45)

# REFERENCE ROW
REFERENCE_HEIGHT = 13.9  # the resistor's 10.2 um over the seven transistors
WBLB_X = (2.54, 2.74)
WL_REF_Y, REF_VSS_Y, REF_VDD_Y, REF_NWELL_Y = (0.80, 1.00), (1.56, 1.76), (2.48, 2.68), (2.12, 3.04)
RESISTOR_AT = (0.40, 3.97)
D_MIM = (1.9, 10.0)  # cap_cmim w, l
D_MIM_AT = (0.725, 1.57)

# rhigh w=0.5u l=8.5u b=3 as the kit's PCell draws it, from its origin at the foot of the first leg
RHIGH_IMPLANT = [(-0.18, -0.61, 0.68, 0.18), (-0.18, 0, 2.72, 9.525), (1.86, -0.02, 2.72, 0), (1.86, -0.63, 2.72, 0.16)]
RHIGH_BLOCK = [(-0.2, 0, 2.74, 9.545), (1.84, -0.02, 2.74, 0)]
RHIGH_BODY = [(0, 0, 0.5, 8.845), (0, 8.845, 1.18, 9.345), (0.68, 0.7, 1.18, 8.845), (0.68, 0.2, 1.86, 0.7),
              (1.36, 0.7, 1.86, 8.845), (1.36, 8.845, 2.54, 9.345), (2.04, -0.02, 2.54, 8.845)]
RHIGH = {
    GATPOLY: [(0, -0.43, 0.5, 0), (2.04, -0.45, 2.54, -0.02)],
    CONT: [(0.07, -0.36, 0.43, -0.20), (2.11, -0.38, 2.47, -0.22)],
    METAL1: [(0.02, -0.41, 0.48, -0.15), (2.06, -0.43, 2.52, -0.17)],  # Q, D
    PSD: RHIGH_IMPLANT,
    NSD: RHIGH_IMPLANT,
    EXTBLOCK: RHIGH_IMPLANT[:1] + RHIGH_BLOCK + RHIGH_IMPLANT[3:],
    SALBLOCK: RHIGH_BLOCK,
    POLYRES: RHIGH_BODY,
    HEATRES: RHIGH_BODY,
}

# WINDOW OF THE ARRAY
WINDOW = 3  # a struck cell and its eight neighbours
WINDOW_TAPS_BEFORE = (-1, WINDOW + 1)  # a tap column at each side only


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=0.19):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def read_device(cell):
    # MR, READ DEVICE (W 1.0, L 0.13)
    box(cell, ACTIV, 0.20, 0.25, 1.20, 1.06)
    box(cell, GATPOLY, 0.02, 0.59, 1.60, 0.72)
    box(cell, GATPOLY, 1.30, 0.505, 1.60, 0.805)
    for x in (0.27, 0.61, 0.95):
        box(cell, CONT, x, 0.32, x + 0.16, 0.48)  # source, RSL
        box(cell, CONT, x, 0.83, x + 0.16, 0.99)  # drain, RBL
    box(cell, CONT, 1.37, 0.575, 1.53, 0.735)  # gate
    box(cell, METAL1, 0.22, 0.295, 1.16, 0.505)
    box(cell, METAL1, 0.22, 0.815, 1.16, 1.025)

    # RSL DROP AND RBL VIA
    via(cell, VIA1, 0.42, 0.40)
    via(cell, VIA2, 0.42, 0.40)
    box(cell, METAL2, 0.32, 0.04, 0.52, 0.76)
    via(cell, VIA1, 0.92, 0.92)


def two_transistors(name):
    cell = gdstk.Cell(name)
    read_device(cell)

    # MW, WRITE DEVICE (W 0.15, L 0.13)
    # Contacted pads on a 0.15 um neck, as the kit's PCell draws it. The SN pad is the whole strike-facing junction.
    box(cell, ACTIV, 1.30, 1.68, 1.60, 1.98)  # drain, SN
    box(cell, ACTIV, 1.60, 1.755, 1.87, 1.905)
    box(cell, ACTIV, 1.87, 1.68, 2.17, 1.98)  # source, WBL
    box(cell, GATPOLY, 1.67, 1.575, 1.80, 2.12)
    box(cell, GATPOLY, 1.585, 2.12, 1.885, 2.42)
    box(cell, PSD, 1.12, 1.455, 2.35, 2.205)
    box(cell, CONT, 1.37, 1.75, 1.53, 1.91)
    box(cell, CONT, 1.94, 1.75, 2.10, 1.91)
    box(cell, CONT, 1.655, 2.19, 1.815, 2.35)
    box(cell, METAL1, 1.915, 1.61, 2.175, 1.96)
    box(cell, METAL1, 1.255, 2.145, 1.865, 2.405)

    # SN: MR GATE, MW DRAIN, STACK TO THE METAL5 PLATE
    box(cell, METAL1, 1.345, 0.525, 1.555, 1.96)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        via(cell, layer, 1.45, 0.98)
    box(cell, METAL2, 1.35, 0.62, 1.55, 1.34)
    box(cell, METAL3, 1.09, 0.88, 1.81, 1.08)
    box(cell, METAL4, 1.26, 0.79, 1.64, 1.17)
    box(cell, METAL5, 0.12, 0.12, 0.12 + PLATE, 0.12 + PLATE)

    # MIM, TOP PLATE ON THE VSS PLANE
    box(cell, MIM, 0.72, 0.72, 0.72 + MIM_SIDE, 0.72 + MIM_SIDE)
    via(cell, VMIM, 1.29, 1.29, 0.42)

    # WWLB AND WBL DROPS
    via(cell, VIA1, 1.40, 2.28)
    via(cell, VIA2, 1.40, 2.28)
    box(cell, METAL2, 1.25, 2.04, 1.55, 2.52)
    via(cell, VIA1, 2.02, 1.765)
    return cell


def dummy_cell():
    cell = two_transistors("dummy")

    # TIES: WBL TO VDD, WWLB, RBL AND RSL TO VSS
    box(cell, METAL2, WBL_X[0], 1.50, WBL_X[1], 2.22)
    box(cell, METAL2, RBL_X[0], 0.25, RBL_X[1], 2.43)
    box(cell, METAL3, 0.27, RSL_Y[0], 1.07, RSL_Y[1])
    box(cell, METAL3, 0.77, WWLB_Y[0], 1.55, WWLB_Y[1])
    via(cell, VIA2, 2.02, 1.80)
    for y in (0.40, 1.39, 2.28):
        via(cell, VIA2, 0.92, y)
    return cell


def tap_cell():
    cell = gdstk.Cell("tap")

    # SUBSTRATE TIE TO VSS
    box(cell, ACTIV, 0.12, 0.30, 0.42, 0.75)
    box(cell, PSD, 0.07, 0.27, 0.57, 0.78)
    box(cell, CONT, 0.19, 0.40, 0.35, 0.56)
    box(cell, METAL1, 0.165, 0, 0.375, PITCH)

    # NWELL TIE TO VDD
    box(cell, ACTIV, 0.58, 1.66, 0.88, 2.11)
    box(cell, CONT, 0.65, 1.80, 0.81, 1.96)
    box(cell, METAL1, 0.625, 0, 0.835, PITCH)

    # RAILS TO THE ROW SUPPLY LINES
    for x, y in ((0.27, 1.39), (0.73, 1.80)):
        via(cell, VIA1, x, y)
        via(cell, VIA2, x, y)
        box(cell, METAL2, x - 0.10, y - 0.36, x + 0.10, y + 0.36)

    # VSS LINE TO THE TOPMETAL1 PLANE
    via(cell, VIA3, 0.50, 1.39)
    via(cell, VIA4, 0.50, 1.39)
    box(cell, METAL4, 0.31, 1.20, 0.69, 1.58)
    box(cell, METAL5, 0.19, 1.08, 0.81, 1.70)
    via(cell, TOPVIA1, 0.50, 1.39, 0.42)
    return cell


def reference_cell(name):
    cell = gdstk.Cell(name)
    read_device(cell)

    # MA AND MAB, ACCESS PAIR ON WL_REF (W 0.3, L 0.13)
    for x in (1.96, 2.49):
        box(cell, ACTIV, x, 0.25, x + 0.30, 1.06)
        box(cell, CONT, x + 0.07, 0.32, x + 0.23, 0.48)  # WBL, WBLB
        box(cell, CONT, x + 0.07, 0.83, x + 0.23, 0.99)  # Q, QB
    box(cell, GATPOLY, 1.78, 0.59, 3.16, 0.72)
    box(cell, GATPOLY, 2.86, 0.505, 3.16, 0.805)
    box(cell, CONT, 2.93, 0.575, 3.09, 0.735)
    box(cell, METAL1, 1.875, 0.255, 2.24, 0.545)
    box(cell, METAL1, 2.44, 0.20, 2.745, 0.545)
    via(cell, VIA1, 2.02, 0.40)
    via(cell, VIA1, sum(WBLB_X) / 2, 0.40)

    # WL_REF DROP
    box(cell, METAL1, 2.93, 0.525, 3.175, 1.045)
    via(cell, VIA1, 3.06, 0.90)
    via(cell, VIA2, 3.06, 0.90)
    box(cell, METAL2, 2.96, 0.54, 3.16, 1.26)

    # INVERTERS, NMOS BELOW AND PMOS ABOVE
    # Gates at x 1.16 (QB) and 1.78 (D), contacts Q, supply and QB at x 0.85, 1.47 and 2.09.
    box(cell, ACTIV, 0.70, 1.51, 2.24, 1.81)
    for x in (0.70, 1.32, 1.94):
        box(cell, ACTIV, x, 2.43, x + 0.30, 2.73)
    box(cell, ACTIV, 1.00, 2.505, 1.94, 2.655)  # W 0.15 necks
    box(cell, PSD, 0.52, 2.205, 2.42, 2.955)
    box(cell, GATPOLY, 1.095, 1.33, 1.225, 2.91)
    box(cell, GATPOLY, 1.15, 1.88, 1.45, 2.18)
    box(cell, GATPOLY, 1.715, 1.33, 1.845, 3.11)
    box(cell, GATPOLY, 1.63, 2.81, 1.93, 3.11)
    for x in (0.77, 1.39, 2.01):
        box(cell, CONT, x, 1.58, x + 0.16, 1.74)
        box(cell, CONT, x, 2.50, x + 0.16, 2.66)
    box(cell, CONT, 1.22, 1.95, 1.38, 2.11)  # QB gate
    box(cell, CONT, 1.70, 2.88, 1.86, 3.04)  # D gate

    # SUPPLY DROPS
    for y, (y0, y1) in ((sum(REF_VSS_Y) / 2, (1.28, 2.00)), (sum(REF_VDD_Y) / 2, (2.22, 2.94))):
        box(cell, METAL1, 1.12, y - 0.105, 1.82, y + 0.105)
        via(cell, VIA1, 1.47, y)
        via(cell, VIA2, 1.47, y)
        box(cell, METAL2, 1.37, y0, 1.57, y1)

    # Q: MR GATE, MA, BOTH DRAINS, RESISTOR
    box(cell, METAL1, 1.345, 0.525, 1.555, 1.37)
    box(cell, METAL1, 1.345, 0.78, 2.24, 1.04)
    box(cell, METAL1, 0.77, 1.21, 1.555, 1.37)
    box(cell, METAL1, 0.77, 1.21, 0.93, 3.82)

    # QB: MAB, BOTH DRAINS, INVERTER 2 GATE
    box(cell, METAL1, 2.56, 0.78, 2.72, 1.41)
    box(cell, METAL1, 2.01, 1.25, 2.72, 1.41)
    box(cell, METAL1, 2.01, 1.25, 2.17, 2.71)
    box(cell, METAL1, 1.17, 1.95, 2.17, 2.11)

    # D: INVERTER 1 GATE, RESISTOR, STACK TO THE METAL5 PLATE
    # D touches no diffusion, so a strike reaches only Q and QB.
    box(cell, METAL1, 1.65, 2.88, 1.91, 3.04)
    box(cell, METAL1, 1.70, 2.88, 1.86, 3.80)
    box(cell, METAL1, 1.365, 3.455, 2.92, 3.80)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        via(cell, layer, 1.47, 3.60)
    box(cell, METAL2, 1.37, 3.24, 1.57, 3.96)
    box(cell, METAL3, 1.11, 3.50, 1.83, 3.70)
    box(cell, METAL4, 1.28, 3.41, 1.66, 3.79)

    # RHIGH, Q TO D
    # The salicide block is widened to the cell's edges, because neighbouring blocks 0.405 um apart break Sal.b.
    x, y = RESISTOR_AT
    for layer, rectangles in RHIGH.items():
        for x0, y0, x1, y1 in rectangles:
            box(cell, layer, x + x0, y + y0, x + x1, y + y1)
    box(cell, SALBLOCK, 0, y, PITCH, y + RHIGH_BLOCK[0][3])

    # CMIM OVER THE RESISTOR, D ON THE METAL5 PLATE
    (x, y), (width, length) = D_MIM_AT, D_MIM
    box(cell, MIM, x, y, x + width, y + length)
    box(cell, METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
    for step in range(8):
        box(cell, VMIM, x + 0.74, y + 0.38 + 1.26 * step, x + 1.16, y + 0.80 + 1.26 * step)
    return cell


def reference_dummy():
    cell = reference_cell("reference_dummy")

    # TIES: WBL, WBLB, WL_REF, RBL AND RSL_REF TO VSS
    tie = sum(REF_VSS_Y) / 2
    for x0, x1 in (RBL_X, WBL_X, WBLB_X):
        box(cell, METAL2, x0, 0.25, x1, 1.81)
        via(cell, VIA2, (x0 + x1) / 2, tie)
    box(cell, METAL3, 0.27, RSL_Y[0], 1.07, RSL_Y[1])
    box(cell, METAL3, 2.49, WL_REF_Y[0], 3.21, WL_REF_Y[1])
    via(cell, VIA2, 0.92, 0.40)
    via(cell, VIA2, sum(WBLB_X) / 2, sum(WL_REF_Y) / 2)
    return cell


def reference_tap():
    cell = gdstk.Cell("reference_tap")
    vss, vdd = sum(REF_VSS_Y) / 2, sum(REF_VDD_Y) / 2

    # SUBSTRATE TIE TO VSS
    box(cell, ACTIV, 0.12, 0.30, 0.42, 0.75)
    box(cell, PSD, 0.07, 0.27, 0.57, 0.78)
    box(cell, CONT, 0.19, 0.40, 0.35, 0.56)
    box(cell, METAL1, 0.165, 0, 0.375, REFERENCE_HEIGHT)

    # NWELL TIE TO VDD
    box(cell, ACTIV, 0.58, 2.36, 0.88, 2.80)
    box(cell, CONT, 0.65, 2.50, 0.81, 2.66)
    box(cell, METAL1, 0.625, 0, 0.835, REFERENCE_HEIGHT)

    # RAILS TO THE ROW SUPPLY LINES
    for x, y in ((0.27, vss), (0.73, vdd)):
        via(cell, VIA1, x, y)
        via(cell, VIA2, x, y)
        box(cell, METAL2, x - 0.10, y - 0.36, x + 0.10, y + 0.36)

    # VSS LINE TO THE TOPMETAL1 PLANE
    via(cell, VIA3, 0.50, vss)
    via(cell, VIA4, 0.50, vss)
    box(cell, METAL4, 0.31, vss - 0.19, 0.69, vss + 0.19)
    box(cell, METAL5, 0.19, vss - 0.31, 0.81, vss + 0.31)
    via(cell, TOPVIA1, 0.50, vss, 0.42)
    return cell


def columns(count=COLUMNS, taps_before=TAPS_BEFORE):
    """x of each tile's left edge: ('tap', None, x) and ('cell', column, x), columns -1 and count being dummies."""
    tiles, x = [], 0.0
    for column in range(-1, count + 2):
        if column in taps_before:
            tiles.append(("tap", None, x))
            x += TAP_WIDTH
        if column <= count:
            tiles.append(("cell", column, x))
            x += PITCH
    return tiles, x


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def array(cell_name="array", row_count=ROWS, column_count=COLUMNS, taps_before=TAPS_BEFORE, reference=True):
    """The core rows in their dummy ring, with the reference row above the last core row if reference is set."""
    core, dummy, tap = two_transistors("cell"), dummy_cell(), tap_cell()
    top = gdstk.Cell(cell_name)
    tiles, width = columns(column_count, taps_before)
    cell_x = {column: x for kind, column, x in tiles if kind == "cell"}
    reference_y = (row_count + 1) * PITCH
    top_y = reference_y + (REFERENCE_HEIGHT if reference else 0)
    height = top_y + PITCH
    rows = [(row + 1) * PITCH for row in range(-1, row_count)] + [top_y]

    # TILES
    for y in rows:
        for kind, column, x in tiles:
            inner = PITCH <= y < reference_y and kind == "cell" and 0 <= column < column_count
            top.add(gdstk.Reference(tap if kind == "tap" else core if inner else dummy, (x, y)))
    if reference:
        reference_core, reference_end, reference_tie = reference_cell("reference"), reference_dummy(), reference_tap()
        for kind, column, x in tiles:
            inner = kind == "cell" and 0 <= column < column_count
            tile = reference_tie if kind == "tap" else reference_core if inner else reference_end
            top.add(gdstk.Reference(tile, (x, reference_y)))

    # NWELL STRIPES AND SUPPLY LINES, EVERY ROW
    # The stripes overhang the outer tap columns to keep NW.e round their ntaps.
    stripes = [(y, NWELL_Y, VSS_Y, VDD_Y) for y in rows]
    if reference:
        stripes.append((reference_y, REF_NWELL_Y, REF_VSS_Y, REF_VDD_Y))
    for y, nwell, vss, vdd in stripes:
        box(top, NWELL, -0.3, y + nwell[0], width + 0.3, y + nwell[1])
        box(top, METAL3, 0, y + vss[0], width, y + vss[1])
        box(top, METAL3, 0, y + vdd[0], width, y + vdd[1])
    label(top, METAL3, "vss", 0.2, PITCH + sum(VSS_Y) / 2)
    label(top, METAL3, "vdd", 0.2, PITCH + sum(VDD_Y) / 2)

    # BITLINES ON METAL2
    # They stop short of the dummy rows, whose own stubs carry the ties. WBLB serves the reference row only.
    bottom = PITCH + 0.10
    for column in range(column_count):
        x = cell_x[column]
        for name, (x0, x1) in (("rbl", RBL_X), ("wbl", WBL_X)):
            box(top, METAL2, x + x0, bottom, x + x1, top_y)
            label(top, METAL2, f"{name}{column}", x + (x0 + x1) / 2, bottom + 0.05)
        if reference:
            box(top, METAL2, x + WBLB_X[0], reference_y + 0.10, x + WBLB_X[1], top_y)
            label(top, METAL2, f"wblb{column}", x + sum(WBLB_X) / 2, reference_y + 0.15)

    # WORDLINES ON METAL3
    left, right = cell_x[0] + 0.10, cell_x[column_count]
    lines = [(f"{name}{row}", (row + 1) * PITCH, span) for row in range(row_count)
             for name, span in (("rsl", RSL_Y), ("wwlb", WWLB_Y))]
    if reference:
        lines += [("rsl_ref", reference_y, RSL_Y), ("wl_ref", reference_y, WL_REF_Y)]
    for name, y, (y0, y1) in lines:
        box(top, METAL3, left, y + y0, right, y + y1)
        label(top, METAL3, name, left + 0.05, y + (y0 + y1) / 2)

    # VSS PLANE ON TOPMETAL1, THE MIM TOP PLATES
    box(top, TOPMETAL1, -0.2, 0, width + 0.2, height)  # TV1.d at the outer tap columns
    return top


def window():
    return array("window", WINDOW, WINDOW, WINDOW_TAPS_BEFORE, reference=False)


def write(top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/array.gds")
    parser.add_argument("--window-out", default="build/layout/window.gds")
    options = parser.parse_args()
    write(array(), options.out)
    write(window(), options.window_out)


if __name__ == "__main__":
    main()
