#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of `signoff run signoff/ketrad.toml` and of `make longhold`."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
SIZE = (5.2, 3.4)


class PlotError(Exception):
    pass


# READING THE RUN
def figures(path):
    """Every `name = number` line of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    if not found:
        raise PlotError(f"{path} holds no figures")
    return found


def row_values(run, row):
    """The figure of a row at each corner from spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row and line["where"] in CORNERS:
                values[line["where"]] = float(line["value"])
    if not values:
        raise PlotError(f"{path} has no values of row {row}")
    return values


def levels(post):
    """The lowest '1' and the highest '0' over all rows at the strobes of one scan run."""
    found = figures(post)
    ones = [value for name, value in found.items() if re.fullmatch(r"row\d+_lowest_one_v", name)]
    zeros = [value for name, value in found.items() if re.fullmatch(r"row\d+_highest_zero_v", name)]
    if len(ones) != 16 or len(zeros) != 16:
        raise PlotError(f"{post} lacks the levels of some rows")
    return min(ones), max(zeros)


def table(path):
    """Columns of a whitespace table with a header line (ngspice wrdata with wr_vecnames, or a CSV)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text().strip().split("\n")
    split = (lambda line: line.split(",")) if "," in text[0] else str.split
    names = [name.strip() for name in split(text[0])]
    rows = [[float(word) for word in split(line)] for line in text[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path} has too few rows or rows of the wrong width")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def offset_samples(run):
    folders = sorted((Path(run) / "spec" / "offset").glob("tt_sample_*"))
    trips = [figures(folder / "command.log")["trip_mv"] for folder in folders]
    if len(trips) != 30:
        raise PlotError(f"{len(trips)} offset samples found, 30 expected")
    return trips


# PLOTS
def plot_corners(run, out):
    qcrit = row_values(run, "qcrit")
    scan = {corner: levels(Path(run) / "spec" / "scan" / corner / "post.log") for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    positions = range(len(CORNERS))
    left.bar(positions, [qcrit[corner] for corner in CORNERS], color="#4c72b0")
    left.axhline(2.0, color="#c44e52", linestyle="--", label="limit 2 fC")
    left.set_xticks(list(positions), CORNERS, fontsize=8)
    left.set_ylabel("critical charge (fC)")
    left.set_title("qcrit, 100 ns after write", fontsize=9)
    left.legend(fontsize=8)
    right.plot(positions, [scan[corner][0] for corner in CORNERS], "o-", label="lowest '1'")
    right.plot(positions, [scan[corner][1] for corner in CORNERS], "s-", label="highest '0'")
    right.set_xticks(list(positions), CORNERS, fontsize=8)
    right.set_ylabel("storage node at strobe (V)")
    right.set_title("levels over 256 cells in scan", fontsize=9)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_offset(run, out):
    trips = offset_samples(run)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(trips, bins=12, color="#4c72b0", edgecolor="white")
    axes.axvline(-50, color="#c44e52", linestyle="--")
    axes.axvline(50, color="#c44e52", linestyle="--", label="3 sigma limit")
    axes.set_xlabel("storage-node trip less nominal (mV)")
    axes.set_ylabel("samples")
    axes.set_title("read-path offset, 30 samples, tt", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_vref_loop(run, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.2, 4.6), sharex=True)
    for corner in CORNERS:
        loop = table(Path(run) / "spec" / "vref_loop" / corner / "vref_loop.txt")
        gain.semilogx(loop["frequency"], loop["loop_db"], label=corner)
        phase.semilogx(loop["frequency"], loop["loop_deg"], label=corner)
    gain.axhline(0, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("VREF buffer loop, 16 comparator loads", fontsize=9)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


CURRENT_PARTS = ("bias", "vref", "read", "drivers", "comparators", "controller")


def plot_current(run, out):
    """Current by block of the plain scan (HOLD = 10) and of the host-timed scan, side by side."""
    found = figures(Path(run) / "spec" / "power" / "tt" / "command.log")
    scans = (("", "HOLD = 10", "i_avg_hold10_ua"), ("_hosted", "host-timed", "i_avg_hosted_ua"))
    try:
        bars = {label: [found[f"i_{part}{suffix}_ua"] for part in CURRENT_PARTS] for suffix, label, _ in scans}
        totals = {label: found[total] for _, label, total in scans}
    except KeyError as error:
        raise PlotError(f"the power run printed no {error}") from None
    figure, axes = plt.subplots(figsize=SIZE)
    height = 0.38
    for index, (label, values) in enumerate(bars.items()):
        places = [row + (index - 0.5) * height for row in range(len(CURRENT_PARTS))]
        axes.barh(places, values, height=height, label=f"{label}, {totals[label]:.2f} uA")
    axes.set_yticks(range(len(CURRENT_PARTS)), CURRENT_PARTS)
    axes.set_xlabel("average current at one scan per 100 us (uA)")
    axes.set_title("supply current by block, tt", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def csv_curves(path, key, x, y):
    """{key of a row: [(x, y), ...]} of a bench's CSV, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    curves = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            curves.setdefault(key(line), []).append((float(line[x]), float(line[y])))
    return curves


def model_curves(path):
    """The model bench's curves: {(axis, source): [(x, value), ...]} in the order written."""
    curves = csv_curves(path, lambda line: (line["axis"], line["source"]), "x", "value")
    if not curves:
        raise PlotError(f"{path} holds no curves")
    return curves


def array_points(run):
    """The qcrit row's even-row and odd-row critical charge on the whole extracted array at each corner."""
    points = {}
    for corner in CORNERS:
        found = figures(Path(run) / "spec" / "qcrit" / corner / "post.log")
        points[corner] = (found["qcrit_even_fc"], found["qcrit_odd_fc"])
    return points


def plot_model(run, out):
    folder = Path(run) / "spec" / "model"
    array = array_points(run)
    figure, (hold, let) = plt.subplots(1, 2, figsize=(8, 3.2))
    # The array's marks sit a little apart about 100 ns, so equal figures of two corners stay visible.
    for index, corner in enumerate(CORNERS):
        curve = sorted(model_curves(folder / corner / "model_curves.csv")[("hold_ns", "model")])
        line, = hold.plot([x for x, _ in curve], [value for _, value in curve], label=f"model {corner}")
        mark = 60 + 20 * index
        hold.plot([mark, mark], array[corner], "_", color=line.get_color(), markersize=10, markeredgewidth=2)
    typical = model_curves(folder / "tt" / "model_curves.csv")
    points = sorted(typical[("hold_ns", "transistor")])
    hold.plot([x for x, _ in points], [value for _, value in points], "ko", markersize=4, label="window cell tt")
    hold.plot([], [], "k_", markersize=12, markeredgewidth=2, label="array, even and odd rows")
    hold.set_xlabel("hold time (ns)")
    hold.set_ylabel("critical charge (fC)")
    hold.set_title("extracted window, array at 100 ns", fontsize=9)
    low, high = hold.get_ylim()
    hold.set_ylim(low, high + 0.3 * (high - low))
    hold.legend(fontsize=6, ncol=3, loc="upper right")
    curve = sorted(typical[("depth_um", "model_let")])
    points = sorted(typical[("depth_um", "transistor_let")])
    let.loglog([x for x, _ in curve], [value for _, value in curve], label="model tt")
    let.loglog([x for x, _ in points], [value for _, value in points], "ko", markersize=4, label="window cell tt")
    worst = model.let_crit(max(array["tt"]), 1.0)
    let.loglog([1.0], [worst], "k_", markersize=12, markeredgewidth=2, label="array tt, worse parity")
    for axis in (let.xaxis, let.yaxis):
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    let.set_xlabel("collection depth d_s (um)")
    let.set_ylabel("LET_crit (MeV cm2/mg)")
    let.set_title("critical LET, 100 ns hold, extracted window", fontsize=9)
    let.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def long_curves(path):
    """The long-hold bench's rows: {source: [(hold_us, qcrit_fc), ...]} in the order written."""
    curves = csv_curves(path, lambda line: line["source"], "hold_us", "qcrit_fc")
    if "model" not in curves:
        raise PlotError(f"{path} holds no model curve")
    return curves


def plot_long_holds(run, out):
    """Critical charge against hold to 100 us from the folder of `make longhold` (build/longhold)."""
    folder = Path(run) / "spec" / "model_long"
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curves = long_curves(folder / corner / "long_curves.csv")
        line, = axis.plot(*zip(*curves["model"]), label=f"model {corner}")
        points = curves.get("transistor", []) + curves.get("transistor_upset", [])
        if points:
            axis.plot(*zip(*points), "o", color=line.get_color(), markersize=4)
    axis.plot([], [], "ko", markersize=4, label="window cell")
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("hold time (us)")
    axis.set_ylabel("critical charge (fC)")
    axis.set_title("extracted window, hold to 100 us", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def reference_points(run):
    """Critical charge of the reference cell's weaker node, with its lower-bound flag, the minimum 6T's and the
    2T array's worse parity at each corner (fC)."""
    points = {}
    for corner in CORNERS:
        cell = figures(Path(run) / "spec" / "reference_cell" / corner / "command.log")
        array = figures(Path(run) / "spec" / "qcrit" / corner / "post.log")
        points[corner] = {"reference": cell["qcrit_ref_fc"], "bound": bool(cell["qcrit_ref_lower_bound"]),
                          "six": cell["qcrit_6t_fc"], "two": array["qcrit_fc"], "paper": cell["qcrit_paper_d_fc"]}
    return points


def plot_reference(run, out):
    points = reference_points(run)
    figure, axis = plt.subplots(figsize=SIZE)
    positions = list(range(len(CORNERS)))
    rows = (("reference", "reference cell, weaker node", "#4c72b0", "o"), ("six", "minimum 6T", "#55a868", "s"),
            ("two", "2T array, qcrit row", "#c44e52", "D"), ("paper", "paper's 7T at D", "#8172b2", "v"))
    for key, label, color, marker in rows:
        axis.plot(positions, [points[corner][key] for corner in CORNERS], marker, color=color, label=label)
    bounds = [index for index, corner in enumerate(CORNERS) if points[corner]["bound"]]
    if bounds:
        axis.plot(bounds, [points[CORNERS[index]]["reference"] for index in bounds], "^", color="#4c72b0",
                  markersize=11, fillstyle="none", label="lower bound, search top held")
    axis.plot(positions, [2 * points[corner]["six"] for corner in CORNERS], "--", color="#55a868", linewidth=1,
              label="twice the 6T")
    axis.set_yscale("log")
    axis.set_xticks(positions, CORNERS, fontsize=8)
    axis.set_ylabel("critical charge (fC)")
    axis.set_title("reference cell against the 6T and the 2T, same strike", fontsize=9)
    axis.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


PLOTS = {"corners": plot_corners, "offset": plot_offset, "vref_loop": plot_vref_loop, "current": plot_current,
         "model": plot_model, "long_holds": plot_long_holds, "reference": plot_reference}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff/ketrad.toml, for example build/signoff/ketrad")
    parser.add_argument("--longhold", default="build/longhold", help="run folder of `make longhold`")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS))
    options = parser.parse_args()
    Path(options.out).mkdir(parents=True, exist_ok=True)
    status = 0
    for name in options.only or PLOTS:
        try:
            run = options.longhold if name == "long_holds" else options.run
            PLOTS[name](run, Path(options.out) / f"{name}.png")
            print(f"{name}.png drawn")
        except (PlotError, KeyError, ValueError) as error:
            print(f"ERROR {name}: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
