#!/usr/bin/env python3
"""Draws the 16 by 16 array of 2T cells with its dummy ring and tap columns, and a 3 by 3 window of it, as GDS (IHP SG13G2)."""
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
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

# TRACKS IN A CELL
RBL_X, WBL_X = (0.82, 1.02), (1.92, 2.12)
RSL_Y, VSS_Y, VDD_Y, WWLB_Y = (0.30, 0.50), (1.29, 1.49), (1.70, 1.90), (2.18, 2.38)
NWELL_Y = (1.37, 2.45)

# WINDOW OF THE ARRAY
WINDOW = 3  # a struck cell and its eight neighbours
WINDOW_TAPS_BEFORE = (-1, WINDOW + 1)  # a tap column at each side only


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=0.19):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def two_transistors(name):
    cell = gdstk.Cell(name)

    # MR, READ DEVICE (W 1.0, L 0.13)
    box(cell, ACTIV, 0.20, 0.25, 1.20, 1.06)
    box(cell, GATPOLY, 0.02, 0.59, 1.60, 0.72)
    box(cell, GATPOLY, 1.30, 0.505, 1.60, 0.805)
    for x in (0.27, 0.61, 0.95):
        box(cell, CONT, x, 0.32, x + 0.16, 0.48)  # source, RSL
        box(cell, CONT, x, 0.83, x + 0.16, 0.99)  # drain, RBL
    box(cell, CONT, 1.37, 0.575, 1.53, 0.735)  # gate, SN
    box(cell, METAL1, 0.22, 0.295, 1.16, 0.505)
    box(cell, METAL1, 0.22, 0.815, 1.16, 1.025)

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

    # RSL AND WWLB DROPS
    for x, y in ((0.42, 0.40), (1.40, 2.28)):
        via(cell, VIA1, x, y)
        via(cell, VIA2, x, y)
    box(cell, METAL2, 0.32, 0.04, 0.52, 0.76)
    box(cell, METAL2, 1.25, 2.04, 1.55, 2.52)

    # BITLINE DROPS
    via(cell, VIA1, 0.92, 0.92)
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


def array(cell_name="array", row_count=ROWS, column_count=COLUMNS, taps_before=TAPS_BEFORE):
    core, dummy, tap = two_transistors("cell"), dummy_cell(), tap_cell()
    top = gdstk.Cell(cell_name)
    tiles, width = columns(column_count, taps_before)
    height = (row_count + 2) * PITCH
    cell_x = {column: x for kind, column, x in tiles if kind == "cell"}

    # TILES
    for row in range(-1, row_count + 1):
        y = (row + 1) * PITCH
        for kind, column, x in tiles:
            inner = 0 <= row < row_count and kind == "cell" and 0 <= column < column_count
            top.add(gdstk.Reference(tap if kind == "tap" else core if inner else dummy, (x, y)))

    # NWELL STRIPES AND SUPPLY LINES, EVERY ROW
    # The stripes overhang the outer tap columns to keep NW.e round their ntaps.
    for row in range(-1, row_count + 1):
        y = (row + 1) * PITCH
        box(top, NWELL, -0.3, y + NWELL_Y[0], width + 0.3, y + NWELL_Y[1])
        box(top, METAL3, 0, y + VSS_Y[0], width, y + VSS_Y[1])
        box(top, METAL3, 0, y + VDD_Y[0], width, y + VDD_Y[1])
    label(top, METAL3, "vss", 0.2, PITCH + sum(VSS_Y) / 2)
    label(top, METAL3, "vdd", 0.2, PITCH + sum(VDD_Y) / 2)

    # BITLINES ON METAL2
    # They stop short of the dummy rows, whose own stubs carry the ties.
    bottom, ceiling = PITCH + 0.10, (row_count + 1) * PITCH
    for column in range(column_count):
        x = cell_x[column]
        for name, (x0, x1) in (("rbl", RBL_X), ("wbl", WBL_X)):
            box(top, METAL2, x + x0, bottom, x + x1, ceiling)
            label(top, METAL2, f"{name}{column}", x + (x0 + x1) / 2, bottom + 0.05)

    # WORDLINES ON METAL3
    left, right = cell_x[0] + 0.10, cell_x[column_count]
    for row in range(row_count):
        y = (row + 1) * PITCH
        for name, (y0, y1) in (("rsl", RSL_Y), ("wwlb", WWLB_Y)):
            box(top, METAL3, left, y + y0, right, y + y1)
            label(top, METAL3, f"{name}{row}", left + 0.05, y + (y0 + y1) / 2)

    # VSS PLANE ON TOPMETAL1, THE MIM TOP PLATES
    box(top, TOPMETAL1, -0.2, 0, width + 0.2, height)  # TV1.d at the outer tap columns
    return top


def window():
    return array("window", WINDOW, WINDOW, WINDOW_TAPS_BEFORE)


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
