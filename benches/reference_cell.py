"""Critical charge and reads of the hardened reference cell, against the minimum 6T and the paper's 7T."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import qcrit_post  # noqa: E402
import readout  # noqa: E402
from readout import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# TIMING (s)
DATA_AT = 10e-9        # WDATA and WEN settle
WL_AT = 20e-9
WL_PULSE = 20e-9       # two 100 MHz cycles
PARK_AT = 50e-9        # WEN falls a cycle after WL and parks WBL and WBLB at VSS
EDGE = 0.2e-9
STRIKE_AT = 140e-9     # 100 ns into the hold
SETTLE = 60e-9         # over ten R*C of the delay at ss_cold
READS_AT = (100e-9, 130e-9)
READ_PULSE = 10e-9
PRECHARGE_OFF = 1e-9   # before RSL falls
STROBE_LEAD = 0.2e-9   # before RSL rises
SIX_T_STRIKE = 300e-9  # rig_reference.spice writes its cells from 200 to 210 ns
TAU = 0.225e-9
STEP = 0.5e-9

# READ LOAD
# The load's current falls to zero over the last 50 mV below VDD, as the mirror's does when it leaves saturation,
# so a '0' bitline can't be pushed above VDD.
LOAD_CURRENT = 5e-6
LOAD_KNEE = 0.05
C_RBL = 40e-15
VREF_BELOW = 0.3

# STRIKE SEARCH
# case: cell, stored Q, struck node
CASES = {
    "q_high": ("reference", 1, "q"),
    "q_low": ("reference", 0, "q"),
    "qb_high": ("reference", 0, "qb"),
    "qb_low": ("reference", 1, "qb"),
    "paper_d": ("paper", 1, "d"),
}
RANGES = {"reference": (1e-15, 1000e-15), "paper": (0.002e-15, 2e-15)}
POINTS = 3             # strikes of one case in each run
RESOLUTION = 0.05
RUN_LIMIT = 8
CHECK_CHARGE = 1e-15   # into 1 fF, so v(check) ends at 1 V
CHECK_TOLERANCE = 0.02

SHAPE = ("(1/(0.5*tau_strike))*(exp(-max(time-t_strike,0)/tau_strike)"
         "-exp(-2*max(time-t_strike,0)/tau_strike))")


# CASES
def node_level(case):
    """The level, 1 or 0, that the struck node holds."""
    _, stored, node = CASES[case]
    return 1 - stored if node == "qb" else stored


def strike_line(name, node, charge, level):
    """A node at '1' is pulled down into VSS, a node at '0' pushed up from VDD."""
    if charge <= 0:
        raise BenchError(f"no strike of {charge} C")
    plus, minus = (node, "0") if level else ("vdd", node)
    return f"B{name} {plus} {minus} I={charge:.6e}*{SHAPE}"


def cell_state(stored, vdd):
    return {"q": stored * vdd, "qb": (1 - stored) * vdd, "d": stored * vdd}


# DECKS
def write_sources():
    wen = f"PWL(0 0 {DATA_AT:g} 0 {DATA_AT + EDGE:g} {{vdd}} {PARK_AT:g} {{vdd}} {PARK_AT + EDGE:g} 0)"
    wl_end = WL_AT + WL_PULSE
    wl = f"PWL(0 0 {WL_AT:g} 0 {WL_AT + EDGE:g} {{vdd}} {wl_end:g} {{vdd}} {wl_end + EDGE:g} 0)"
    return ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", f"Vwen wen 0 {wen}", f"Vwl wl 0 {wl}"]


def strike_grid(start):
    """A PWL of the unit pulse, whose corners force time points across every strike, and the charge check."""
    x = np.concatenate([np.arange(0, 1, 0.05), np.arange(1, 3, 0.1), np.arange(3, 6, 0.25), np.arange(6, 12.01, 0.5)])
    shape = np.exp(-x) - np.exp(-2 * x)
    points = " ".join(f"{start + t * TAU:.6e} {v:.5f}" for t, v in zip(x, shape))
    return [f"Vgrid grid 0 PWL(0 0 {points})", f"Bcheck 0 check I={CHECK_CHARGE:.4e}*{SHAPE}",
            "Ccheck check 0 1f", "Rcheck check 0 1e15"]


def written_copy(name, kind, stored, vdd, rbl="vdd", rsl="vdd"):
    """One cell with its own pair of column drivers, written to stored from the opposite state."""
    data, inverse = ("hi", "0") if stored else ("0", "hi")
    lines = [f"X{name}_wbl {data} wen {name}_wbl vdd 0 column_driver",
             f"X{name}_wblb {inverse} wen {name}_wblb vdd 0 column_driver"]
    if kind == "reference":
        lines.append(f"X{name} {name}_wbl {name}_wblb wl {rbl} {rsl} vdd 0 reference_cell")
    else:
        lines.append(f"X{name} {name}_wbl {name}_wblb wl vdd 0 sram7t_nmos_delay")
    start = cell_state(1 - stored, vdd)
    lines.append(".ic " + " ".join(f"v(x{name}.{node})={value:.4g}" for node, value in start.items()))
    return lines


def deck(title, header, netlist, body, saves, t_strike, end, raw):
    text = [f"ketrad reference cell {title}", header.rstrip(), f".include {netlist}",
            f".include {BENCHES / 'ref' / 'sram7t_nmos_delay.spice'}",
            f".param tau_strike={TAU:g} t_strike={t_strike:g}"]
    text += write_sources() + strike_grid(t_strike) + body
    text += [".save v(check) " + " ".join(f"v({node})" for node in saves), ".control", "set num_threads=1",
             f"tran {STEP:g} {end:g}", f"write {raw}", "rusage time", ".endc", ".end"]
    return "\n".join(text) + "\n"


def copy_name(case, index):
    return f"{case}{index}"


def search_body(asked, vdd):
    body, saves = [], []
    for case, charges in asked.items():
        kind, stored, node = CASES[case]
        for index, charge in enumerate(charges):
            name = copy_name(case, index)
            body += written_copy(name, kind, stored, vdd)
            body.append(strike_line(name, f"x{name}.{node}", charge, node_level(case)))
            saves += [f"x{name}.q", f"x{name}.qb", f"x{name}.d"]
    return body, saves


def fixture_body(vdd):
    """The two read cells and the 6T ladder of the qcrit bench."""
    rsl, pre_b = ["0 {vdd}"], ["0 0"]
    for start in READS_AT:
        stop = start + READ_PULSE
        rsl.append(f"{start:g} {{vdd}} {start + EDGE:g} 0 {stop:g} 0 {stop + EDGE:g} {{vdd}}")
        off = start - PRECHARGE_OFF
        pre_b.append(f"{off:g} 0 {off + EDGE:g} {{vdd}} {stop:g} {{vdd}} {stop + EDGE:g} 0")
    body = [f"Vrsl rsl 0 PWL({' '.join(rsl)})", f"Vpre pre_b 0 PWL({' '.join(pre_b)})"]
    saves = []
    for stored in (1, 0):
        name = f"read{stored}"
        rbl = f"{name}_rbl"
        body += written_copy(name, "reference", stored, vdd, rbl=rbl, rsl="rsl")
        body += [f"X{name}_pre {rbl} pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u",
                 f"C{name}_rbl {rbl} 0 {C_RBL:g}",
                 f"B{name}_load vdd {rbl} I={LOAD_CURRENT:g}*max(0,min(1,(v(vdd)-v({rbl}))/{LOAD_KNEE:g}))"]
        saves += [f"x{name}.q", rbl]
    rig = (BENCHES / "rig_reference.spice").read_text().replace("$ROOT", str(ROOT))
    body.append(rig)
    return body, saves


# RESULTS
def level(table, node, at, vdd, strict=True):
    """0 or 1 at time at, which must be a clear level when strict."""
    value = readout.sample(readout.column(table, "time"), readout.column(table, node), at)
    if strict and vdd * 0.2 < value < vdd * 0.8:
        raise BenchError(f"{node} is at {value:.3f} V at {at:.4g} s, between levels")
    return int(value > vdd / 2)


def was_written(table, name, stored, vdd, after):
    """The cell held the opposite value when WL rose and holds stored at time after."""
    node = f"x{name}.q"
    return level(table, node, WL_AT - 1e-9, vdd) == 1 - stored and level(table, node, after, vdd) == stored


def check_charge(table):
    """The charge that the strike's expression delivers at the run's time points, against the asked charge."""
    delivered = readout.column(table, "check")[-1] * 1e-15
    if abs(delivered / CHECK_CHARGE - 1) > CHECK_TOLERANCE:
        raise BenchError(f"a strike of {CHECK_CHARGE:.3g} C delivered {delivered:.4g} C at the run's time points")


def flips(table, asked, vdd):
    """Whether each struck copy ends with Q inverted, once its write and the strike's charge are shown."""
    check_charge(table)
    found = {}
    for case, charges in asked.items():
        kind, stored, _ = CASES[case]
        found[case] = []
        for index in range(len(charges)):
            name = copy_name(case, index)
            if not was_written(table, name, stored, vdd, STRIKE_AT - 1e-9):
                raise BenchError(f"{name} was not written to {stored}")

            # The paper's D floats in the hold, so its loop is open and a D left near the trip holds Q between
            # levels for good. Its Q counts as flipped once past VDD/2.
            end = level(table, f"x{name}.q", STRIKE_AT + SETTLE, vdd, strict=kind == "reference")
            found[case].append(end != stored)
    return found


def reads(table, vdd):
    """Wrong reads of the '1' and '0' read cells plus read cells that lost their data, and failed writes."""
    wrong = unwritten = 0
    time = readout.column(table, "time")
    for stored in (1, 0):
        name = f"read{stored}"
        unwritten += not was_written(table, name, stored, vdd, READS_AT[0] - PRECHARGE_OFF)
        for start in READS_AT:
            bitline = readout.sample(time, readout.column(table, f"{name}_rbl"), start + READ_PULSE - STROBE_LEAD)
            wrong += int(bitline < vdd - VREF_BELOW) != stored
        wrong += level(table, f"x{name}.q", time[-1], vdd) != stored
    return wrong, unwritten


# SEARCH
def bracket(trials):
    """The highest charge that held and the least charge above it that flipped, None where there is none."""
    held = [charge for charge, flipped in trials if not flipped]
    low = max(held) if held else None
    above = [charge for charge, flipped in trials if flipped and (low is None or charge > low)]
    return low, (min(above) if above else None)


def search(measure, ranges, points=POINTS, resolution=RESOLUTION, limit=RUN_LIMIT):
    """Critical charge of each case, the least charge seen to flip within resolution of one that held.

    measure takes {case: [charges]} and gives {case: [flipped]}. The first run strikes each case's bottom and top.
    A case whose top holds keeps the top as a lower bound. Returns {case: (charge, lower_bound, disorder)}, where
    disorder counts the strikes that flipped below a charge that held, and the number of runs.
    """
    trials = {case: [] for case in ranges}
    asked = {case: list(span) for case, span in ranges.items()}
    runs = 0
    while asked:
        runs += 1
        if runs > limit:
            raise BenchError(f"the search has not closed in {limit} runs")
        found = measure(asked)
        for case, charges in asked.items():
            if len(found.get(case, ())) != len(charges):
                raise BenchError(f"the run gave no result for every strike of {case}")
            trials[case] += list(zip(charges, found[case]))
        asked = {}
        for case, (bottom, _) in ranges.items():
            low, high = bracket(trials[case])
            if low is None:
                raise BenchError(f"{case}: the smallest strike, {bottom:.4g} C, already flips")
            if high is not None and high / low > 1 + resolution:
                asked[case] = [low * (high / low) ** (step / (points + 1)) for step in range(1, points + 1)]
    results = {}
    for case, (_, top) in ranges.items():
        low, high = bracket(trials[case])
        disorder = sum(1 for charge, flipped in trials[case] if flipped and charge < low)
        results[case] = (top, True, disorder) if high is None else (high, False, disorder)
    return results, runs


def weaker(*figures):
    """The lower of (charge, lower_bound) figures; at equal charge a measured one beats a bound."""
    if not figures:
        raise BenchError("no figure to compare")
    return min(figures)


def figures(results, six_t):
    """Printed figures from the search's results and the 6T's critical charge, both in coulombs."""
    if six_t <= 0:
        raise BenchError(f"the 6T's critical charge is {six_t}")
    node = {}
    for name in ("q", "qb"):
        node[name] = weaker(*(results[case][:2] for case in (f"{name}_high", f"{name}_low")))
    reference = weaker(node["q"], node["qb"])
    lines = {f"qcrit_{case}_fc": results[case][0] * 1e15 for case in CASES if case != "paper_d"}
    lines.update({
        "qcrit_q_fc": node["q"][0] * 1e15, "qcrit_qb_fc": node["qb"][0] * 1e15,
        "qcrit_ref_fc": reference[0] * 1e15, "qcrit_6t_fc": six_t * 1e15, "qcrit_ratio": reference[0] / six_t,
        "qcrit_q_lower_bound": int(node["q"][1]), "qcrit_qb_lower_bound": int(node["qb"][1]),
        "qcrit_ref_lower_bound": int(reference[1]),
        "qcrit_paper_d_fc": results["paper_d"][0] * 1e15, "qcrit_paper_d_lower_bound": int(results["paper_d"][1]),
        "strike_disorder": sum(result[2] for result in results.values()),
    })
    return lines


# RUNS
class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.runs = 0
        self.seconds = 0.0

    def simulate(self, name, body, saves, t_strike, end):
        raw = f"{name}.raw"
        (self.folder / f"{name}.sp").write_text(deck(name, self.header, self.netlist, body, saves, t_strike, end, raw))
        log = readout.run_deck(self.folder, name)
        seconds = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
        self.seconds += float(seconds[-1]) if seconds else 0.0
        return readout.load(self.folder / raw)

    def fixture(self):
        body, saves = fixture_body(self.vdd)
        table = self.simulate("fixture", body, saves, SIX_T_STRIKE, SIX_T_STRIKE + 100e-9)
        check_charge(table)
        return table

    def measure(self, asked):
        self.runs += 1
        body, saves = search_body(asked, self.vdd)
        table = self.simulate(f"search{self.runs}", body, saves, STRIKE_AT, STRIKE_AT + SETTLE + 5e-9)
        return flips(table, asked, self.vdd)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        runner = Runner(folder, header, os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))

        table = runner.fixture()
        reads_wrong, writes_wrong = reads(table, runner.vdd)
        print(f"reads_wrong = {reads_wrong}")
        print(f"writes_wrong = {writes_wrong}")
        if writes_wrong:
            raise BenchError("the read cells were not written, so no strike is run")
        six_t, _ = qcrit_post.six_transistor(table, runner.vdd)

        ranges = {case: RANGES[CASES[case][0]] for case in CASES}
        results, runs = search(runner.measure, ranges)
        lines = figures(results, six_t)
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"ERROR reference cell: {error}")
        return 1
    for name, value in lines.items():
        if name.endswith("_lower_bound") and value:
            print(f"# {name[:-len('_lower_bound')]}_fc is the top of its search: no strike up to it flipped the cell")
    for name, value in lines.items():
        print(f"{name} = {value:.5g}")
    print(f"search_runs = {runs}")
    print(f"cpu_s = {runner.seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
