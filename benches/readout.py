"""Reading ngspice wrdata tables of the array benches: strobe edges, latched rows and critical-charge ladders."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROWS = COLUMNS = 16
REFERENCE_ROW = 16      # the hardened row, read after row 15


class BenchError(Exception):
    """A table or a bracket that can't give a figure."""


# RUNS
def run_deck(folder, name):
    """Runs name.sp in folder with ngspice and keeps its output in name.log. A non-zero exit, an error line, an
    aborted run or a time step too small fails the run."""
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}")
    failed = re.search(r"(?mi)^.*(\berror\b|aborted|timestep too small).*$", log)
    if failed:
        raise BenchError(f"{name}: {failed.group(0).strip()}")
    return log


# TABLES
def load(path):
    """Columns of an ngspice rawfile (binary) or of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    if path.read_bytes()[:6] == b"Title:":
        return load_raw(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path} has no header line starting with 'time'")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} has too few rows or rows of the wrong width")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: time runs backwards or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def load_raw(path):
    """A binary rawfile of one real analysis, with names lowered and v(...) taken off."""
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise BenchError(f"{path} is not a binary rawfile")
    header = blob[:mark].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:")
    except (StopIteration, ValueError):
        raise BenchError(f"{path} has a broken header") from None
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise BenchError(f"{path} holds complex data")
    names = []
    for line in header[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"{path} has a broken variable line: {line!r}")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", words[1].lower()))
    data = np.frombuffer(blob[mark + 8:], dtype="<f8")
    if data.size != count * points or points < 2:
        raise BenchError(f"{path} holds {data.size} values, not {count} x {points}")
    data = data.reshape(points, count)
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: no time scale, time runs backwards or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise BenchError(f"the table has no column {name}")
    return table[name]


def storage_node(table, row, col):
    """SN of one cell: xarray.xr9c5.sn on the schematic, xarray.xr9c5_sn on the extracted array."""
    for name in (f"xarray.xr{row}c{col}.sn", f"xarray.xr{row}c{col}_sn"):
        if name in table:
            return table[name]
    raise BenchError(f"the table has no storage node of cell ({row}, {col})")


def reference_node(table, col):
    """Q of one cell of the reference row, row 16 of the array: xarray.xr16c5.q on the schematic, xarray.xr16c5_q on
    the extracted array."""
    for name in (f"xarray.xr{REFERENCE_ROW}c{col}.q", f"xarray.xr{REFERENCE_ROW}c{col}_q"):
        if name in table:
            return table[name]
    raise BenchError(f"the table has no Q of reference cell {col}")


# EDGES AND SAMPLES
def rising_edges(time, value, level):
    """Times at which value crosses level going up, interpolated."""
    above = value >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return [time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]) for i in edges]


def sample(time, value, at):
    if at < time[0] or at > time[-1]:
        raise BenchError(f"sample time {at:.4g} s is outside the run")
    return float(np.interp(at, time, value))


def latched_rows(table, vdd, strobe="strobe", delay=5e-9, first=0, count=ROWS):
    """The bits that the comparators hold `delay` after each of `count` strobes, from strobe number `first` on."""
    time = column(table, "time")
    edges = rising_edges(time, column(table, strobe), vdd / 2)
    if len(edges) < first + count:
        raise BenchError(f"{len(edges)} strobes seen, {first + count} needed")
    rows = []
    for edge in edges[first:first + count]:
        levels = [sample(time, column(table, f"q{index}"), edge + delay) for index in range(COLUMNS)]
        if any(vdd * 0.2 < level < vdd * 0.8 for level in levels):
            raise BenchError(f"a comparator output is between levels at {edge + delay:.4g} s")
        rows.append([int(level > vdd / 2) for level in levels])
    return rows, edges[first:first + count]


def flag(table, name, at, vdd):
    """One logic pin, 0 or 1, at time at."""
    level = sample(column(table, "time"), column(table, name), at)
    if vdd * 0.2 < level < vdd * 0.8:
        raise BenchError(f"{name} is between levels")
    return int(level > vdd / 2)


def word(table, prefix, bits, at, vdd):
    """An unsigned number from bit columns prefix0 (LSB) to prefix{bits-1}."""
    total = 0
    for bit in range(bits):
        total |= flag(table, f"{prefix}{bit}", at, vdd) << bit
    return total


# PATTERNS
def checkerboard(invert=0):
    return [[((row ^ column_index) & 1) ^ invert for column_index in range(COLUMNS)] for row in range(ROWS)]


def reference_pattern(invert=0):
    """Row 16 is written with row 0's data."""
    return checkerboard(invert)[0]


def reference_readback(table, vdd, invert, at, strobe="xtop.strobe_b"):
    """Cells of the reference row read other than its data, and REF_UPSETS at time at."""
    rows, _ = latched_rows(table, vdd, strobe=strobe, first=REFERENCE_ROW, count=1)
    wrong = sum(1 for bit, want in zip(rows[0], reference_pattern(invert)) if bit != want)
    return wrong, word(table, "ref_upsets", 5, at, vdd)


def mismatches(read, expected):
    return [(row, col) for row in range(ROWS) for col in range(COLUMNS) if read[row][col] != expected[row][col]]


# CRITICAL CHARGE
def critical_charge(ladder, flipped, clean_errors):
    """Least charge of a ladder above which every struck cell flipped, once the bracket is shown.

    ladder maps a cell to its strike charge; flipped tells whether that cell read upset. clean_errors counts the
    cells with no strike that read wrong. Returns the critical charge and the number of cells that flipped below
    a charge that held (the ladder's disorder). A cell that flips below one that holds can't lower the figure,
    because the figure is the first step above the highest charge that held.
    """
    if clean_errors:
        raise BenchError(f"{clean_errors} cells with no strike read wrong")
    if not ladder:
        raise BenchError("the ladder is empty")
    charges = sorted(set(ladder.values()))
    kept = [ladder[cell] for cell in ladder if not flipped(cell)]
    upset = [ladder[cell] for cell in ladder if flipped(cell)]
    if any(charge == charges[-1] for charge in kept):
        raise BenchError(f"the largest strike, {charges[-1]:.4g}, does not flip its cell")
    if any(charge == charges[0] for charge in upset):
        raise BenchError(f"the smallest strike, {charges[0]:.4g}, already flips its cell")
    highest_kept = max(kept)
    disorder = sum(1 for charge in upset if charge < highest_kept)
    return min(charge for charge in upset if charge > highest_kept), disorder


def geometric_ladder(low, high, steps):
    ratio = (high / low) ** (1 / (steps - 1))
    return [low * ratio ** step for step in range(steps)]


def strike_current(charge, tau, time):
    """Substrate pulse of charge Q and time constant tau: Q/(tau - tau/2) (exp(-t/tau) - exp(-2t/tau))."""
    if time < 0:
        return 0.0
    return charge / (tau - 0.5 * tau) * (math.exp(-time / tau) - math.exp(-2 * time / tau))


# LADDERS OF THE CRITICAL-CHARGE BENCHES
LADDER_ROWS = 8          # the '0' cells of rows 0 to 7 take the fine ladder, once in even and once in odd rows
LADDER_FC = (0.5, 3.0)   # total charge 1.5 Q of the smallest and largest fine strike
UPPER_ROWS = 3           # rows 8 to 10 take a coarse ladder above it, and the rest stay unstruck
UPPER_FC = 15.0
# The 6T cell needed 27 to over 40 fC in the first release, so its ladder runs to 100 fC and the flip lies several
# steps below the top at every corner. Its steps are 15% apart, which bounds the ratio to one step.
REFERENCE_FC = (4.0, 100.0)
REFERENCE_STEPS = 24


def spread(cells, charges):
    """Each cell its step, so that neighbouring steps sit in other rows."""
    return {cell: charges[(index * 7) % len(cells)] for index, cell in enumerate(cells)}


def ladder_cells(invert=0):
    """Strike charge in coulombs for each ladder cell.

    Even and odd rows each take the whole fine ladder, because a '0' in an even row is written a step earlier than
    one in an odd row and their levels differ. The coarse steps up to 15 fC keep a cell that needs several times
    the usual charge inside the bracket. They sit in rows of their own, because a row's '1' cells load its RSL and
    so move the trip of the fine steps' cells.
    """
    pattern = checkerboard(invert)
    zeros = [(row, col) for row in range(ROWS) for col in range(COLUMNS) if not pattern[row][col]]
    fine = geometric_ladder(LADDER_FC[0] * 1e-15, LADDER_FC[1] * 1e-15, LADDER_ROWS * COLUMNS // 4)
    ladder = {}
    for parity in (0, 1):
        ladder.update(spread([cell for cell in zeros if cell[0] < LADDER_ROWS and cell[0] % 2 == parity], fine))
    coarse = [cell for cell in zeros if LADDER_ROWS <= cell[0] < LADDER_ROWS + UPPER_ROWS]
    high = geometric_ladder(LADDER_FC[1] * 1e-15, UPPER_FC * 1e-15, len(coarse) + 1)[1:]
    ladder.update(spread(coarse, high))
    return ladder


def reference_charges():
    return geometric_ladder(REFERENCE_FC[0] * 1e-15, REFERENCE_FC[1] * 1e-15, REFERENCE_STEPS)
