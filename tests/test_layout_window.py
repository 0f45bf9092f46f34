import subprocess
import sys
from pathlib import Path

import gdstk

import gen_array

ROOT = Path(__file__).resolve().parent.parent
WINDOW_PORTS = "wbl0 wbl1 wbl2 wwlb0 wwlb1 wwlb2 rbl0 rbl1 rbl2 rsl0 rsl1 rsl2 vdd vss"


def top_cells(path):
    return gdstk.read_gds(str(path)).top_level()


def test_both_layouts_have_one_top_cell_with_every_port_labelled(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "layout" / "array.py"), "--out", str(tmp_path / "array.gds"),
                    "--window-out", str(tmp_path / "window.gds")], check=True)

    window = top_cells(tmp_path / "window.gds")
    assert [cell.name for cell in window] == ["window"]
    assert sorted(label.text for label in window[0].labels) == sorted(WINDOW_PORTS.split())

    array = top_cells(tmp_path / "array.gds")
    assert [cell.name for cell in array] == ["array"]
    assert sorted(label.text for label in array[0].labels) == sorted(gen_array.ports())


def test_window_netlist_is_the_generated_one():
    text = (ROOT / "circuits" / "window.spice").read_text()
    assert text == gen_array.netlist("window", gen_array.WINDOW, gen_array.WINDOW, reference=False)
    assert f".subckt window {WINDOW_PORTS}\n" in text
    assert text.count(" cell\n") == 25
