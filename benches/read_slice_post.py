"""Input-referred offset and strobe to q of the read slice's comparator, from the trials of benches/read_slice.sp."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402

TRIALS = 12             # two overdrive trials and ten halvings
SETTLE = 0.2e-9         # inputs are read this long before the strobe crosses half
DECIDED = 4e-9          # q is read this long after it, while the strobe is still high
RESOLUTION = 2e-3       # widest bracket that gives a figure


def strobe_edges(table, vdd):
    edges = readout.rising_edges(readout.column(table, "time"), readout.column(table, "strobe"), vdd / 2)
    if len(edges) != 2:
        raise readout.BenchError(f"{len(edges)} strobes in a trial, 2 expected")
    return edges


def input_difference(table, edge):
    """RBL - VREF just before a strobe."""
    time, at = readout.column(table, "time"), edge - SETTLE
    return readout.sample(time, readout.column(table, "rbl"), at) - readout.sample(time, readout.column(table, "vref"), at)


def strobe_to_q(table, vdd, edge):
    """Time from the strobe at half to q at half, and whether q rose."""
    time, q = readout.column(table, "time"), readout.column(table, "q")
    inside = (time >= edge) & (time <= edge + DECIDED)
    time, q = time[inside], q[inside]
    rises = readout.rising_edges(time, q, vdd / 2)
    falls = readout.rising_edges(time, -q, -vdd / 2)
    if len(rises) + len(falls) != 1:
        raise readout.BenchError(f"q crossed half {len(rises) + len(falls)} times after the strobe at {edge:.4g} s")
    return (rises or falls)[0] - edge, bool(rises)


def trial(table):
    """Input difference, decision and time of each of the two strobes of one trial."""
    vdd = float(readout.column(table, "vdd")[-1])
    strobes = []
    for edge in strobe_edges(table, vdd):
        strobes.append((input_difference(table, edge), readout.flag(table, "q", edge + DECIDED, vdd), edge))
    return table, vdd, strobes


def overdrive(trials):
    """Strobe to q on both edges and the decision that an RBL far below VREF gives, from trials 0 and 1."""
    (_, _, upward), (_, _, downward) = trials[:2]
    if not (upward[0][0] < 0 < upward[1][0] and downward[1][0] < 0 < downward[0][0]):
        raise readout.BenchError("the first two trials do not drive RBL through VREF both ways")
    low = upward[0][1]
    if upward[1][1] == low or downward[1][1] != low or downward[0][1] == low:
        raise readout.BenchError("q does not follow RBL through the first two trials")
    times = {}
    for table, vdd, strobes in trials[:2]:
        delay, rose = strobe_to_q(table, vdd, strobes[1][2])
        times[rose] = delay
    return times[True], times[False], low


def offset(trials, low):
    """RBL - VREF halfway between the highest level that kept the low decision and the lowest that changed it."""
    kept, changed = [], []
    for number, (_, _, strobes) in enumerate(trials):
        if number > 1 and (strobes[0][0] >= 0 or strobes[0][1] != low):
            raise readout.BenchError(f"trial {number} does not start from RBL below VREF and q at its low decision")
        difference, bit, _ = strobes[1]
        (kept if bit == low else changed).append(difference)
    below, above = max(kept), min(changed)
    if below >= above:
        raise readout.BenchError(f"q kept its low decision at {1e3 * below:.1f} mV and changed at {1e3 * above:.1f} mV")
    if above - below > RESOLUTION:
        raise readout.BenchError(f"the trip is only known between {1e3 * below:.1f} and {1e3 * above:.1f} mV")
    return (below + above) / 2


def figures(tables):
    if len(tables) != TRIALS:
        raise readout.BenchError(f"{len(tables)} trials, {TRIALS} expected")
    trials = [trial(table) for table in tables]
    rise, fall, low = overdrive(trials)
    return {"offset_mv": 1e3 * offset(trials, low), "t_strobe_q_ns": 1e9 * max(rise, fall),
            "t_q_rise_ns": 1e9 * rise, "t_q_fall_ns": 1e9 * fall}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stem", help="the trials are STEM_0.raw to STEM_11.raw")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures([readout.load(folder / f"{options.stem}_{number}.raw") for number in range(TRIALS)])
    except (readout.BenchError, ValueError) as error:
        print(f"ERROR read slice: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
