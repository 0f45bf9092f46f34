"""Figures of the whole-macro scan from its rawfile: misreads against the expected map, upsets, address, levels."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402

# The scan runs the inverted checkerboard, in which cell (9, 4) holds '0'. The qcrit deck reads the reference
# row in the plain one.
INVERT = 1
STRUCK = (9, 4)


def figures(table, vdd, invert=INVERT, struck=STRUCK):
    rows, strobes = readout.latched_rows(table, vdd, strobe="xtop.strobe_b", count=readout.ROWS + 1)
    reference, reference_strobe = rows.pop(), strobes.pop()
    expected = readout.checkerboard(invert)
    if struck is not None:
        if expected[struck[0]][struck[1]]:
            raise readout.BenchError(f"cell {struck} holds '1' in this checkerboard, so the strike can't flip it")
        expected[struck[0]][struck[1]] ^= 1
    done = readout.rising_edges(table["time"], readout.column(table, "done"), vdd / 2)
    if not done:
        raise readout.BenchError("DONE never rose")
    at = done[0] + 2e-9
    upsets = readout.word(table, "upsets", 9, at, vdd)
    address = readout.word(table, "upset_addr", 8, at, vdd)
    reference_upsets = readout.word(table, "ref_upsets", 5, at, vdd)
    wrong = readout.mismatches(rows, expected)
    reference_wrong = sum(1 for bit, want in zip(reference, readout.reference_pattern(invert)) if bit != want)
    # The controller reports the first upset in row order, which must be the struck cell itself.
    wrong_address = struck is not None and address != (struck[0] << 4 | struck[1])
    # VREF is taken 0.2 ns ahead of the strobe, before the comparators' kickback starts.
    result = {"misreads": len(wrong) + abs(upsets - (1 if struck is not None else 0)) + int(wrong_address)
              + reference_wrong + reference_upsets,
              "cells_wrong": len(wrong), "upsets": upsets, "upset_row": address >> 4, "upset_column": address & 15,
              "reference_wrong": reference_wrong, "ref_upsets": reference_upsets,
              "vref_first_strobe_v": readout.sample(table["time"], readout.column(table, "xtop.vref"), strobes[0] - 0.2e-9)}
    for row, edge in enumerate(strobes):
        levels = [readout.sample(table["time"], readout.storage_node(table, row, col), edge - 0.2e-9)
                  for col in range(readout.COLUMNS)]
        ones = [level for col, level in enumerate(levels) if expected[row][col] and (row, col) != struck]
        zeros = [level for col, level in enumerate(levels) if not expected[row][col]]
        result[f"row{row}_lowest_one_v"] = min(ones)
        result[f"row{row}_highest_zero_v"] = max(zeros)
    levels = [readout.sample(table["time"], readout.reference_node(table, col), reference_strobe - 0.2e-9)
              for col in range(readout.COLUMNS)]
    pattern = readout.reference_pattern(invert)
    result["reference_lowest_one_v"] = min(level for level, want in zip(levels, pattern) if want)
    result["reference_highest_zero_v"] = max(level for level, want in zip(levels, pattern) if not want)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = readout.load(folder / "scan.raw")
        values = figures(table, float(os.environ["SIGNOFF_VDD"]))
    except (readout.BenchError, KeyError) as error:
        print(f"ERROR scan: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
