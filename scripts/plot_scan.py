#!/usr/bin/env python3
"""Draws the datasheet's scan figure from a scan bench rawfile: storage nodes through write, hold, strike and read."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readout  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--out", default="doc/scan_tt.png")
    parser.add_argument("--title", default="Whole-macro scan, tt, schematic")
    options = parser.parse_args()
    table = readout.load(options.raw)
    time = table["time"] * 1e9
    window = time > 1100

    figure, (nodes, lines) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for (row, col), label in (((9, 5), "SN (9,5), struck '0'"), ((9, 3), "SN (9,3), '0'"),
                              ((9, 4), "SN (9,4), '1'"), ((0, 1), "SN (0,1), '1', row 0")):
        nodes.plot(time[window], readout.storage_node(table, row, col)[window], label=label, linewidth=1)
    nodes.set_ylabel("V")
    nodes.legend(fontsize=7, loc="upper left", ncol=2)
    nodes.set_title(options.title, fontsize=9)
    for name, label in (("rbl0", "RBL0"), ("rbl1", "RBL1"), ("xtop.vref", "VREF"), ("rsl0", "RSL0")):
        lines.plot(time[window], table[name][window], label=label, linewidth=1)
    lines.set_ylabel("V")
    lines.set_xlabel("time (ns)")
    lines.legend(fontsize=7, loc="lower left", ncol=4)
    figure.tight_layout()
    figure.savefig(options.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
