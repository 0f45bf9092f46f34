import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = "rbl pre_b ren pbias vref strobe q qb vdd_read vdd_comparators vss"
ACTIV, GATPOLY, CONT, METAL2 = (1, 0), (5, 0), (6, 0), (10, 0)


def layout_module():
    spec = importlib.util.spec_from_file_location("read_slice_layout", ROOT / "layout" / "read_slice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("slice") / "read_slice.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "read_slice.py"), "--out", str(path)], check=True)
    tops = gdstk.read_gds(str(path)).top_level()
    assert [cell.name for cell in tops] == ["read_slice"]
    return tops[0]


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_slice_is_one_column_pitch_wide_with_every_port_labelled(drawn):
    (x0, _), (x1, _) = drawn.bounding_box()
    assert (x0, x1) == (0, pytest.approx(3.345, abs=1e-9))
    assert sorted(label.text for label in drawn.labels) == sorted(PORTS.split())
    subckt = (ROOT / "circuits" / "read_slice.spice").read_text().splitlines()[0]
    assert subckt == f".subckt read_slice {PORTS}"


def test_rbl_meets_the_array_at_the_top_edge(drawn):
    (_, _), (_, top) = drawn.bounding_box()
    label = next(label for label in drawn.labels if label.text == "rbl")
    assert label.origin[0] == pytest.approx(0.92)
    reaching = [box for box in shapes(drawn, METAL2) if box[1][1] == pytest.approx(top)]
    assert [(box[0][0], box[1][0]) for box in reaching] == [(pytest.approx(0.82), pytest.approx(1.02))]


def test_input_pair_order_is_common_centroid():
    module = layout_module()
    order = module.pair_order()
    assert order == "AABBBBAA"
    assert sum(i for i, letter in enumerate(order) if letter == "A") == sum(i for i, letter in enumerate(order) if letter == "B")
    assert len(module.pair_order(8)) == 16


def test_pair_heads_alternate_with_dummies_at_both_ends(drawn):
    module = layout_module()
    # Gate contacts of the pair sit left (A and the dummies) or right (B) of the fingers.
    heads = sorted(((box[0][1] + box[1][1]) / 2, "L" if abs((box[0][0] + box[1][0]) / 2 - module.A_HEAD) < 1e-6 else "R")
                   for box in shapes(drawn, CONT)
                   if min(abs((box[0][0] + box[1][0]) / 2 - x) for x in (module.A_HEAD, module.B_HEAD)) < 1e-6)
    rights = [index for index, (_, side) in enumerate(heads) if side == "R"]
    pair = heads[rights[0] - 3:rights[-1] + 4]
    assert "".join(side for _, side in pair) == "LLLRRRRLLL"
    steps = [upper - lower for (lower, _), (upper, _) in zip(pair, pair[1:])]
    assert steps == pytest.approx([module.INPUT_PITCH] * len(steps))


def test_minimum_pair_still_draws_contacted_fingers():
    module = layout_module()
    module.INPUT_FINGER_WIDTH, module.INPUT_LENGTH = 0.15, 0.13
    cell = gdstk.Cell("pair")
    found = module.input_pair(cell, 0.0)
    assert len(found["gates"]) == 2 * module.INPUT_FINGERS + 2
    contacts = [box for box in shapes(cell, CONT) if abs((box[0][0] + box[1][0]) / 2 - module.PAIR_X) < 1e-6]
    assert len(contacts) == 2 * module.INPUT_FINGERS + 3


def test_comparator_halves_are_mirror_images():
    # Devices, gates and contacts above the SR latch, which alone is drawn once. The ties and vias on the axis sit
    # 2.5 nm off it, so slivers under 10 nm are allowed.
    module = layout_module()
    cell = gdstk.Cell("comparator")
    found = module.comparator(cell, 0.0, 0.0)
    for layer in (ACTIV, GATPOLY, CONT):
        drawn = [polygon for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == layer and polygon.bounding_box()[0][1] > found["latch_top"]]
        mirrored = [polygon.copy().mirror((module.AXIS, 0), (module.AXIS, 1)) for polygon in drawn]
        difference = gdstk.boolean(drawn, mirrored, "xor")
        assert not gdstk.offset(difference, -0.005), layer
