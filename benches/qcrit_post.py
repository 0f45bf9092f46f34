"""Critical charge of the 2T cell and of the minimum 6T cell from one ladder run, and their ratio."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402


def two_transistor(table, vdd):
    """Critical charge of the even-row and the odd-row '0' cells, each with its ladder's disorder."""
    rows, _ = readout.latched_rows(table, vdd, strobe="xtop.strobe_b")
    ladder = readout.ladder_cells()
    expected = readout.checkerboard()
    clean = sum(1 for cell in readout.mismatches(rows, expected) if cell not in ladder)
    found = {}
    for parity, name in ((0, "even"), (1, "odd")):
        part = {cell: charge for cell, charge in ladder.items() if cell[0] % 2 == parity}
        found[name] = readout.critical_charge(part, lambda cell: rows[cell[0]][cell[1]] == 1, clean)
    return found


def six_transistor(table, vdd):
    charges = readout.reference_charges()
    ladder = {index: charge for index, charge in enumerate(charges)}
    final = {index: readout.column(table, f"xref{index}.q")[-1] for index in ladder}
    if any(vdd * 0.2 < level < vdd * 0.8 for level in final.values()):
        raise readout.BenchError("a 6T node ends between levels")
    return readout.critical_charge(ladder, lambda index: final[index] > vdd / 2, 0)


def reference_row(table, vdd):
    """The reference row, in the plain checkerboard here and in the inverted one in the scan bench, read after DONE."""
    done = readout.rising_edges(readout.column(table, "time"), readout.column(table, "done"), vdd / 2)
    if not done:
        raise readout.BenchError("DONE never rose")
    wrong, upsets = readout.reference_readback(table, vdd, 0, done[0] + 2e-9)
    return wrong + upsets


def figures(table, vdd):
    found = two_transistor(table, vdd)
    reference, _ = six_transistor(table, vdd)

    # Every cell must meet the row, so the figure is the larger of the two parities' critical charges.
    qcrit = max(charge for charge, _ in found.values())
    return {"qcrit_fc": qcrit * 1e15, "qcrit_even_fc": found["even"][0] * 1e15,
            "qcrit_odd_fc": found["odd"][0] * 1e15,
            "ladder_disorder": sum(disorder for _, disorder in found.values()),
            "qcrit_6t_fc": reference * 1e15, "qcrit_ratio": reference / qcrit,
            "reference_misreads": reference_row(table, vdd)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = readout.load(folder / options.raw)
        vdd = float(os.environ["SIGNOFF_VDD"])
        lines = figures(table, vdd)
    except (readout.BenchError, KeyError, ValueError) as error:
        print(f"ERROR critical charge: {error}")
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
