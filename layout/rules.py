#!/usr/bin/env python3
"""Measures two SG13G2 rules on a GDS: the latch-up tie distance (LU.b) and the space beside wide metal lines."""
import argparse
import math
import sys

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0  # LU.b, um

# (name, layer, [(wider than, parallel run above, space), ...]) in um
WIDE_RULES = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]
GRID = 0.001  # um; a line exactly at a threshold width is not wider than it


class Unreadable(Exception):
    pass


# READING

def shapes(path, name=None):
    """{(layer, datatype): [Polygon]} of the top cell, flattened."""
    try:
        library = gdstk.read_gds(path)
    except (OSError, RuntimeError, ValueError) as error:
        raise Unreadable(f"{path} can't be read as GDS: {error}") from None
    tops = library.top_level()
    if name:
        tops = [cell for cell in library.cells if cell.name == name]
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in library.top_level()) or "none"
        raise Unreadable(f"{path} has no single top cell{' named ' + name if name else ''} (top cells: {found})")
    found = {}
    for polygon in tops[0].get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not found:
        raise Unreadable(f"{path}: the cell {tops[0].name} holds no shapes")
    return found


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


# LU.B

def latchup(layers):
    """(N+ areas, ties, worst distance in um or None, uncovered places)."""
    activ, psd, nwell = (merged(layers.get(layer, [])) for layer in (ACTIV, PSD, NWELL))
    outside = gdstk.boolean(activ, nwell, "not")
    nplus = gdstk.boolean(outside, psd, "not")
    ties = gdstk.boolean(outside, psd, "and")
    if not nplus:
        return 0, len(ties), None, []
    if not ties:
        return len(nplus), 0, math.inf, [polygon.bounding_box() for polygon in nplus]

    def uncovered(reach):
        grown = gdstk.offset(ties, reach, join="round", tolerance=GRID)
        return gdstk.boolean(nplus, grown, "not")

    # Bisection on the reach, with a fixed count of steps: 2^-20 of the extent is under a nanometre.
    (x0, y0), (x1, y1) = gdstk.Cell("extent").add(*nplus, *ties).bounding_box()
    low, high = 0.0, math.hypot(x1 - x0, y1 - y0)
    for _ in range(20):
        middle = (low + high) / 2
        low, high = (middle, high) if uncovered(middle) else (low, middle)
    return len(nplus), len(ties), high, [polygon.bounding_box() for polygon in uncovered(TIE_REACH)]


# SPACE BESIDE A WIDE LINE

def intervals_union(pieces):
    joined = []
    for start, end in sorted(pieces):
        if joined and start <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], end)
        else:
            joined.append([start, end])
    return [tuple(piece) for piece in joined]


def intervals_minus(pieces, cuts):
    left = list(pieces)
    for cut_start, cut_end in intervals_union(cuts):
        kept = []
        for start, end in left:
            if cut_end <= start or cut_start >= end:
                kept.append((start, end))
                continue
            if cut_start > start:
                kept.append((start, cut_start))
            if cut_end < end:
                kept.append((cut_end, end))
        left = kept
    return left


def edges(polygons):
    """Axis-parallel boundary edges as (axis, position, start, end, outward sign). axis 0: the edge is vertical."""
    found = []
    for polygon in polygons:
        points = polygon.points
        turn = 1 if _signed_area(points) > 0 else -1
        for (xa, ya), (xb, yb) in zip(points, [*points[1:], points[0]]):
            if abs(xa - xb) < GRID / 2:
                # Counter-clockwise: going up, the outside is to the right (+x).
                sign = (1 if yb > ya else -1) * turn
                found.append((0, xa, min(ya, yb), max(ya, yb), sign))
            elif abs(ya - yb) < GRID / 2:
                sign = (-1 if xb > xa else 1) * turn
                found.append((1, ya, min(xa, xb), max(xa, xb), sign))
            else:
                raise Unreadable(f"an edge from ({xa:g}, {ya:g}) to ({xb:g}, {yb:g}) is not axis-parallel; only Manhattan metal is measured")
    return found


def _signed_area(points):
    return sum(xa * yb - xb * ya for (xa, ya), (xb, yb) in zip(points, [*points[1:], points[0]])) / 2


def _strip(axis, position, start, end, depth):
    """A thin rectangle beside an edge, on the side of depth's sign."""
    low, high = sorted((position, position + depth))
    return gdstk.rectangle((low, start), (high, end)) if axis == 0 else gdstk.rectangle((start, low), (end, high))


def _covered(axis, region, probe):
    """The intervals along the edge's direction where probe meets region."""
    return intervals_union([(box[0][1 - axis], box[1][1 - axis]) for box in
                            (polygon.bounding_box() for polygon in gdstk.boolean(probe, region, "and"))])


def wide_spaces(polygons, wider, run, space):
    """[(space, run, x, y)] of every parallel run longer than run at less than space beside metal wider than wider,
    the least space of such a run up to twice the rule (None if there is none), and the count of wide pieces."""
    metal = merged(polygons)
    half = wider / 2 + GRID
    wide = gdstk.offset(gdstk.offset(metal, -half, join="miter"), half, join="miter")
    if not wide:
        return [], None, 0
    facing = {}
    for axis, position, start, end, sign in edges(metal):
        facing.setdefault((axis, -sign), []).append((position, start, end))
    found, least = [], None
    for axis, position, start, end, sign in edges(wide):
        # Only the parts of a wide edge that are the metal's own boundary face a space.
        outside = intervals_minus([(start, end)], _covered(axis, metal, _strip(axis, position, start, end, sign * GRID)))
        for other, other_start, other_end in facing.get((axis, sign), []):
            gap = (other - position) * sign
            if not GRID / 2 < gap < 2 * space or other_end <= start or other_start >= end:
                continue
            overlap = [(max(a, other_start), min(b, other_end)) for a, b in outside if min(b, other_end) > max(a, other_start)]
            if not overlap:
                continue
            low, high = min(a for a, _ in overlap), max(b for _, b in overlap)
            between = _strip(axis, position + sign * GRID, low, high, sign * (gap - 2 * GRID))
            for a, b in intervals_minus(overlap, _covered(axis, metal, between)):
                if b - a <= run + GRID / 2:
                    continue
                least = gap if least is None else min(least, gap)
                if gap < space - GRID / 2:
                    middle = (a + b) / 2
                    place = (position + sign * gap / 2, middle) if axis == 0 else (middle, position + sign * gap / 2)
                    found.append((round(gap, 4), round(b - a, 4), *place))
    return sorted(set(found)), least, len(wide)


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to measure (default: the only top cell)")
    options = parser.parse_args(argv)
    try:
        layers = shapes(options.gds, options.cell)
        nplus, ties, worst, places = latchup(layers)
        wide = [(name, rule, wide_spaces(layers.get(layer, []), *rule)) for name, layer, rules in WIDE_RULES for rule in rules]
    except Unreadable as error:
        print(f"ERROR {error}")
        return 2

    violations = []
    if worst is None:
        print("lu_b: no N+ area outside an n-well")
    else:
        print(f"lu_b_nplus_areas = {nplus}")
        print(f"lu_b_ties = {ties}")
        print(f"lu_b_worst_um = {worst:.3f}")
        violations += [f"LU.b: N+ area at ({(a[0] + b[0]) / 2:.3f}, {(a[1] + b[1]) / 2:.3f}) lies over {TIE_REACH:g} um from a substrate tie"
                       for a, b in places]
    for name, (wider, run, space), (found, least, lines) in wide:
        key = f"{name.lower()}_wide{wider:g}".replace(".", "p")
        if not lines:
            print(f"{key}: no line wider than {wider:g} um")
            continue
        print(f"{key}_lines = {lines}")
        print(f"{key}_space_um = {least:.3f}" if least is not None else f"{key}: no run above {run:g} um within {2 * space:g} um")
        violations += [f"{name}: space {gap:.3f} um under {space:g} um beside a line wider than {wider:g} um, "
                       f"run {length:.3f} um, at ({x:.3f}, {y:.3f})" for gap, length, x, y in found]
    for line in violations:
        print(f"VIOLATION {line}")
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
