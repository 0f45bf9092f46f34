import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import gen_array

ROOT = Path(__file__).resolve().parent.parent

# layout/array.py shares its name with the standard library's array module.
SPEC = importlib.util.spec_from_file_location("array_layout", ROOT / "layout" / "array.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(ROOT / "layout" / "array.py"), "--out", str(folder / "array.gds"),
                    "--window-out", str(folder / "window.gds")], check=True)
    return gdstk.read_gds(str(folder / "array.gds")).top_level()[0]


def test_reference_row_lines_are_labelled_on_their_metal(top):
    labels = {label.text: label for label in top.labels}
    reference_y = 17 * layout.PITCH
    for name, layer in (("wl_ref", layout.METAL3), ("rsl_ref", layout.METAL3), ("wblb0", layout.METAL2),
                        ("wblb15", layout.METAL2)):
        assert (labels[name].layer, labels[name].texttype) == layout.TEXT[layer]
        assert reference_y < labels[name].origin[1] < reference_y + layout.REFERENCE_HEIGHT


def test_reference_row_sits_between_row_15_and_the_top_dummy_row(top):
    rows = {}
    for reference in top.references:
        rows.setdefault(round(reference.origin[1], 4), []).append(reference.cell.name)
    reference_y = round(17 * layout.PITCH, 4)
    assert sorted(set(rows[reference_y])) == ["reference", "reference_dummy", "reference_tap"]
    assert rows[reference_y].count("reference") == 16
    assert rows[reference_y].count("reference_dummy") == 2
    assert set(rows[round(16 * layout.PITCH, 4)]) == {"cell", "dummy", "tap"}
    assert set(rows[round(reference_y + layout.REFERENCE_HEIGHT, 4)]) == {"dummy", "tap"}
    (_, bottom), (_, ceiling) = top.bounding_box()
    assert ceiling - bottom == pytest.approx(18 * layout.PITCH + layout.REFERENCE_HEIGHT, abs=1e-6)


def test_reference_row_bitlines_run_through_the_row(top):
    x = [reference.origin[0] for reference in top.references if reference.cell.name == "reference"][5]
    reference_y = 17 * layout.PITCH
    metal2 = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == layout.METAL2]
    for x0, x1 in (layout.RBL_X, layout.WBL_X, layout.WBLB_X):
        spans = [(low, high) for low, high in metal2
                 if low[0] == pytest.approx(x + x0) and high[0] == pytest.approx(x + x1)]
        assert len(spans) == 1
        (_, low), (_, high) = spans[0]
        assert low < reference_y + 0.4 and high == pytest.approx(reference_y + layout.REFERENCE_HEIGHT)


def test_array_netlist_has_the_reference_row_and_its_ports():
    text = (ROOT / "circuits" / "array.spice").read_text()
    assert text == gen_array.netlist()
    names = gen_array.ports()
    assert names[:64] == gen_array.ports(reference=False)[:64]
    assert names[64:] == [f"wblb{column}" for column in range(16)] + ["wl_ref", "rsl_ref", "vdd", "vss"]
    assert text.count(" reference_cell\n") == 18
    assert "Xr16c5 wbl5 wblb5 wl_ref rbl5 rsl_ref vdd vss reference_cell\n" in text
    assert text.count(" cell\n") == 324
