"""Critical charge of the '0' cell by the model, from block runs at one corner, against a strike on transistors."""
import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import readout  # noqa: E402
from readout import BenchError  # noqa: E402

BENCHES = ROOT / "benches"

# DECK TIMING (s)
T_END = 110e-9         # write end in model_strike.sp and model_hold.sp
HOLD = 100e-9          # hold of the qcrit row
LEAD = 20e-9           # strike to RSL falling
PRECHARGE_LEAD = 10e-9
T0 = 130e-9            # first staircase step
STEP = 30e-9
PRE_READ = 19.85e-9    # in a staircase step, just before RSL falls
BEFORE_STROBE = 29.8e-9
AFTER_STROBE = 34.5e-9

# STAIRCASES, WRITTEN LEVELS (V)
COARSE = {"v0": 0.35, "dv": 0.05, "nstep": 15}
FINE_DV = 0.0045
FINE_STEPS = 12
# The samples' cells are schematic and lift less after the write than the drawn window's, so a coarse staircase
# finds their trips before the fine one.
OFFSET_COARSE = {"below": 0.15, "dv": 0.025, "nstep": 14}
OFFSET_DV = 0.008
OFFSET_STEP_LIMIT = 30
OFFSET_SAMPLES = 8

# STRIKE SEARCH
DEPTH_UM = 1.0
TOP_FC = 2.5           # total charge of the largest strike
TOLERANCE = 0.005      # bracket width against its top
STRIKE_LIMIT = 16
CHARGE_CHECK = 0.02

# NOISE BAND
# The bitline integrates for the 10 ns from RSL falling to the strobe.
NOISE_BAND = (1e3, 1 / (2 * 10e-9))

# COMPARATOR NOISE
# The latch nodes' noise is integrated to 100 GHz, where the regeneration pole has taken it 20 dB down.
LATCH_BAND = (1e3, 100e9)
STEP_INPUT = 1e-3                # vstep of model_noise.sp
GROWTH_FIT = (5e-3, 100e-3)      # latch imbalance over which the regeneration is fitted
LATCHED = 1e-3                   # imbalance at the balance point that means the latch has tipped

# CURVES AND TRANSISTOR POINTS
# The transistor points and the forced trip run only at the corners named here.
HOLD_CURVE = np.arange(0, 1.0001e-6, 25e-9)
DEPTH_CURVE = (0.25, 0.5, 1.0, 2.0, 4.0)
HOLD_POINTS = (30e-9, 300e-9)
FORCED_CORNERS = ("tt", "fs_hot")
POINTS_CORNERS = ("tt",)
DEPTH_POINTS = (0.5, 2.0)


# STRUCK CELL AND ITS '1' NEIGHBOUR IN THE DRAWN WINDOW
STRUCK = "xw.xr1c1.sn"
NEIGHBOUR = "xw.xr1c0.sn"


def read_table(path):
    """Columns of a wrdata file with its vector names in the first line."""
    try:
        lines = Path(path).read_text().split("\n")
        names = lines[0].split()
        rows = [line for line in lines[1:] if line.strip()]
        values = np.loadtxt(rows, ndmin=2) if len(rows) >= 2 else np.zeros((0, 0))
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise BenchError(f"{path} holds {values.shape[1]} columns under {len(names)} names")
    return {name: values[:, index] for index, name in enumerate(names)}


def at(table, name, time):
    if name not in table:
        raise BenchError(f"the run wrote no {name}")
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{name} is not simulated at {time:.4g} s")
    return float(np.interp(time, times, table[name]))


def set_params(body, values):
    """The deck's body with each .param set; a deck without exactly one line for it fails."""
    for name, value in values.items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value:.6g}", body)
        if count != 1:
            raise BenchError(f"the deck has no single .param {name}")
    return body


def pulse(charge, tau, start):
    """PWL of Q/(tau - 0.5 tau) (exp(-t/tau) - exp(-2t/tau)) from start, scaled to hold exactly its charge."""
    if charge < 0 or tau <= 0:
        raise BenchError(f"no pulse of {charge} C with tau {tau} s")
    x = np.concatenate([np.arange(0, 1, 0.05), np.arange(1, 3, 0.1), np.arange(3, 6, 0.25), np.arange(6, 12.01, 0.5)])
    times = start + x * tau
    current = (np.exp(-x) - np.exp(-2 * x)) / (0.5 * tau)
    current *= charge / np.trapezoid(current, times) if charge > 0 else 0
    points = [(0.0, 0.0)] + list(zip(times, current))
    return " ".join(f"{t:.9e} {i:.6e}" for t, i in points)


def strike_sources(body, charge, tau, start):
    """Both strike pulses written into the strike deck: substrate Q and drain 0.5 Q."""
    for name, share in (("Isubstrate", 1.0), ("Idrain", 0.5)):
        line = f"{name} strike {STRUCK} PWL({pulse(share * charge, tau, start)})"
        body, count = re.subn(rf"(?m)^{name} .*$", lambda _: line, body)
        if count != 1:
            raise BenchError(f"the strike deck has no single {name}")
    return body


def mismatch_header(header):
    """The same corner's header with the MOS sections swapped for their mismatch ones."""
    swapped, count = re.subn(r"(?m)^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_[a-z]+)\s*$", r"\1_mismatch", header)
    if count == 0:
        raise BenchError("the header names no MOS corner section to draw mismatch from")
    return swapped


def staircase_reads(table, sn, q, steps, vdd, rbl=None):
    """For each staircase step: the pre-read SN level, the latched read, and the bitline just before the strobe."""
    levels, bits, bitlines = [], [], []
    for k in range(steps):
        start = T0 + k * STEP
        levels.append(at(table, sn, start + PRE_READ))
        bits.append(at(table, q, start + AFTER_STROBE) > vdd / 2)
        if rbl:
            bitlines.append(at(table, rbl, start + BEFORE_STROBE))
    return np.array(levels), np.array(bits), np.array(bitlines)


def first_one(bits):
    """Index of the first step that reads '1'; the reads must run '0' ... '0' '1' ... '1'."""
    bits = [bool(bit) for bit in bits]
    if not bits or bits[0]:
        raise BenchError("the first step of the staircase already reads '1'")
    if not bits[-1]:
        raise BenchError("no step of the staircase reads '1'")
    index = bits.index(True)
    if not all(bits[index:]):
        raise BenchError("the staircase reads '1' and then '0' again")
    return index


def column(table, name):
    if name not in table:
        raise BenchError(f"the run wrote no {name}")
    return table[name]


def flat_window(netlist):
    """Whether the window in this netlist is the extracted one, whose cells' nodes are flat (xr1c1_sn)."""
    match = re.search(r"(?ims)^\.subckt\s+window\b(.*?)^\.ends", netlist)
    if not match:
        raise BenchError("the netlist holds no window")
    if re.search(r"\bxr1c1_sn\b", match.group(1), re.IGNORECASE):
        return True
    if re.search(r"(?im)^xr1c1\s", match.group(1)):
        return False
    raise BenchError("the window holds no struck cell xr1c1")


def flatten(text):
    """Window nodes as the extracted netlist names them: xw.xr1c1.sn becomes xw.xr1c1_sn."""
    return re.sub(r"\b(xw\.xr\d+c\d+)\.(\w+)", r"\1_\2", text, flags=re.IGNORECASE)


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.fixture = (BENCHES / "model_window.sp").read_text().split("\n", 1)[1]
        self.flat = flat_window(Path(netlist).read_text())
        self.one_level = None
        self.counts = {}

    def fixture_text(self):
        """The fixture, with the '1' columns' drivers writing one_level when it is set."""
        if self.one_level is None:
            return self.fixture
        text, count = re.subn(r"(?m)^Vone vone 0 \{vdd\}", f"Vone vone 0 {self.one_level:.6g}", self.fixture)
        if count != 1:
            raise BenchError("the fixture has no single Vone source to set the '1' level on")
        return text

    def probe(self, node):
        """The voltage vector of a fixture node as the run writes it."""
        return f"v({flatten(node) if self.flat else node})"

    def run(self, name, deck, values=None, header=None, fixture=True, edit=None):
        body = (BENCHES / deck).read_text().split("\n", 1)[1]
        body = set_params(body, values or {})
        if edit:
            body = edit(body)
        if fixture and self.flat:
            body = flatten(body)
        text = f"ketrad model {name}\n{header or self.header}\n.include {self.netlist}\n"
        text += (self.fixture_text() if fixture else "") + "\n" + body
        (self.folder / f"{name}.sp").write_text(text)
        return readout.run_deck(self.folder, name)


def hold_levels(runner, span=None, max_step=None, name="hold"):
    """V_0(t), V_1(t) and the floating bitlines from the end of the write."""
    values = {key: value for key, value in (("t_hold", span), ("t_max", max_step)) if value is not None}
    runner.run(name, "model_hold.sp", values)
    table = read_table(runner.folder / "hold.txt")
    keep = table["time"] >= T_END
    found = {"times": table["time"][keep] - T_END}
    for cell, bitline, name in ((STRUCK, "v(rbl_a)", "zero"), (NEIGHBOUR, "v(rbl_n)", "one")):
        found[name] = column(table, runner.probe(cell))[keep]
        found[f"{name}_bitline"] = table[bitline][keep]
    return found


def level_at_read(hold, levels, coupling, vdd, time, name):
    """Level of the struck '0' (name "zero") or its '1' neighbour ("one") just before RSL falls, for a strike at the
    end of a hold of this time, and the share of the bitline's step that reaches SN there."""
    floating = float(np.interp(time + LEAD, hold["times"], hold[name]))
    share = float(np.interp(floating, levels, coupling))
    return model.read_zero_level(time, hold["times"], hold[name], hold["times"], hold[f"{name}_bitline"], vdd,
                                 share, LEAD, PRECHARGE_LEAD), share


def trip(runner, vdd, forced=False, one_level=None):
    """Pre-read SN level at which the struck cell reads '1': a coarse staircase, then a fine one over its last '0' step.

    With one_level, every '1' of the fixture is written at that level instead of VDD.
    """
    name = "forced" if forced else "floating"
    edit = (lambda body: body.replace("Rwbl wbl_src wbl_a 1k", f"Rwbl wbl_src wbl_a 1k\nRforce wbl_src {STRUCK} 100")) \
        if forced else None
    extra = {}
    if one_level is not None:
        name += f"_one_{one_level * 1e3:.0f}mv"
        extra = {"v_one": one_level}
    runner.one_level = one_level
    try:
        runner.run(f"trip_{name}_coarse", "model_trip.sp", {**COARSE, **extra}, edit=edit)
        table = read_table(runner.folder / "trip.txt")
        _, bits, _ = staircase_reads(table, runner.probe(STRUCK), "v(q)", COARSE["nstep"], vdd)
        index = first_one(bits)
        fine = {"v0": COARSE["v0"] + (index - 1) * COARSE["dv"], "dv": FINE_DV, "nstep": FINE_STEPS}
        runner.run(f"trip_{name}", "model_trip.sp", {**fine, **extra}, edit=edit)
    finally:
        runner.one_level = None
    table = read_table(runner.folder / "trip.txt")
    levels, bits, bitlines = staircase_reads(table, runner.probe(STRUCK), "v(q)", FINE_STEPS, vdd, rbl="v(rbl_a)")
    index = first_one(bits)
    gain = (bitlines[index - 1] - bitlines[index]) / (levels[index] - levels[index - 1])
    return {"trip": (levels[index - 1] + levels[index]) / 2, "written": fine["v0"] + (index - 0.5) * FINE_DV,
            "gain": gain}


def capacitance(runner):
    """C(V) of SN in hold from 0 V to VDD, and the share of a bitline step that reaches SN at each level."""
    log = runner.run("cv", "model_cv.sp")
    rows = re.findall(r"(?m)^cv\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(rows) < 5:
        raise BenchError(f"the C(V) run printed {len(rows)} levels")
    try:
        levels, caps, bitline_caps = np.array(rows, dtype=float).T
    except ValueError:
        raise BenchError("the C(V) run printed a level that is not a number") from None
    coupling = bitline_caps / caps
    if not np.all((coupling > 0) & (coupling < 1)):
        raise BenchError("the bitline coupling of SN is outside 0 to 1")
    return levels, caps, coupling


def noise_sigma(runner, vtrip, vdd):
    """RMS noise of the read path referred to SN, and the comparator's estimate referred to its input."""
    log = runner.run("noise", "model_noise.sp", {"vtrip": vtrip, "vstep": STEP_INPUT})
    table = read_table(runner.folder / "noise_read.txt")
    read = integrated_noise(table["frequency"], table["inoise_spectrum"], *NOISE_BAND)
    balance = balance_level(log)
    table = read_table(runner.folder / "noise_comparator.txt")
    latch = integrated_noise(table["frequency"], table["onoise_spectrum"], *LATCH_BAND)
    table = read_table(runner.folder / "noise_strobe.txt")
    if "v(xcs.xn)" not in table or "v(xcs.xp)" not in table:
        raise BenchError("the strobe run wrote no latch nodes")
    tau, imbalance = regeneration(table["time"], table["v(xcs.xp)"] - table["v(xcs.xn)"],
                                  (table["v(xcs.xp)"] + table["v(xcs.xn)"]) / 2, vdd, balance)
    return read, latch * STEP_INPUT / imbalance, tau


def balance_level(log):
    """Latch level of the comparator held at its balance point; a latched or missing point fails."""
    found = {}
    for name in ("xn", "xp"):
        match = re.search(rf"(?m)^v\(xcb\.{name}\)\s*=\s*(\S+)\s*$", log)
        if not match:
            raise BenchError(f"the noise run printed no balance level of {name}")
        found[name] = float(match.group(1))
    print(f"# comparator balance point |v(xn)-v(xp)| = {abs(found['xn'] - found['xp']):.3g} V")
    if abs(found["xn"] - found["xp"]) > LATCHED:
        raise BenchError(f"the comparator's noise point is latched, xn {found['xn']:.4g} V against xp "
                         f"{found['xp']:.4g} V")
    return (found["xn"] + found["xp"]) / 2


def regeneration(times, imbalance, common, vdd, balance, fit=GROWTH_FIT):
    """Regeneration time constant and the latch imbalance where regeneration starts, from one strobe.

    The growth of the imbalance is fitted as an exponential over the fit range and taken back to the instant
    at which the latch's common level has fallen halfway from VDD to the balance point.
    """
    times, imbalance, common = (np.asarray(x, dtype=float) for x in (times, imbalance, common))
    if times.size < 3 or times.shape != imbalance.shape or times.shape != common.shape:
        raise BenchError("the strobe run is empty or broken")
    size = np.abs(imbalance)
    grown = np.flatnonzero(size > fit[1])
    if grown.size == 0:
        raise BenchError(f"the latch imbalance never reached {fit[1] * 1e3:g} mV")
    below = np.flatnonzero(size[:grown[0]] < fit[0])
    inside = np.arange(below[-1] + 1 if below.size else 0, grown[0])
    if inside.size < 3:
        raise BenchError("the latch grew through its fit range in fewer than three points")
    slope, intercept = np.polyfit(times[inside], np.log(size[inside]), 1)
    if slope <= 0:
        raise BenchError("the latch imbalance does not grow")
    halfway = np.flatnonzero(common[:grown[0]] <= (vdd + balance) / 2)
    if halfway.size == 0:
        raise BenchError("the latch's common level never fell halfway to its balance point")
    level, index = (vdd + balance) / 2, halfway[0]
    start = times[index]
    if index > 0:
        start -= (times[index] - times[index - 1]) * (level - common[index]) / (common[index - 1] - common[index])
    return 1 / slope, math.exp(intercept + slope * start)


def integrated_noise(frequency, density, low, high):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency[0] > low or frequency[-1] < high or not np.all(np.isfinite(density)):
        raise BenchError("the noise spectrum does not cover its band")
    grid = np.geomspace(low, high, 400)
    return math.sqrt(np.trapezoid(np.interp(grid, frequency, density) ** 2, grid))


def offset_sigma(runner, vdd, written_trip):
    """Trip spread of eight mismatch samples, each drawn with its own bias, read path and comparator."""
    header = mismatch_header(runner.header)
    coarse = {"v0": written_trip - OFFSET_COARSE["below"], "dv": OFFSET_COARSE["dv"], "nstep": OFFSET_COARSE["nstep"]}
    _, indices = sample_trips(runner, "offset_coarse", coarse, header, vdd)
    values = fine_staircase(coarse, indices)
    trips, _ = sample_trips(runner, "offset", values, header, vdd)
    return spread(trips, OFFSET_DV)


def fine_staircase(coarse, indices, dv=OFFSET_DV, limit=OFFSET_STEP_LIMIT):
    """A staircase of step dv from one step under the earliest sample's last '0' to one over the latest '1'."""
    low = coarse["v0"] + (min(indices) - 1) * coarse["dv"]
    high = coarse["v0"] + max(indices) * coarse["dv"]
    steps = int(math.ceil((high - low) / dv)) + 3
    if steps > limit:
        raise BenchError(f"the mismatch samples trip over {high - low:.3g} V, more than {limit} steps of {dv:g} V")
    return {"v0": low - dv, "dv": dv, "nstep": steps}


def sample_trips(runner, name, values, header, vdd):
    """Pre-read trip and staircase index of the first '1' of every mismatch sample."""
    runner.run(name, "model_offset.sp", values, header=header, fixture=False)
    table = read_table(runner.folder / "offset.txt")
    trips, indices = [], []
    for sample in range(1, OFFSET_SAMPLES + 1):
        levels, bits, _ = staircase_reads(table, f"v(xs{sample}.xc.sn)", f"v(xs{sample}.q)", values["nstep"], vdd)
        try:
            index = first_one(bits)
        except BenchError as error:
            raise BenchError(f"{name}, mismatch sample {sample}: {error}") from None
        trips.append((levels[index - 1] + levels[index]) / 2)
        indices.append(index)
    return trips, indices


def spread(trips, step):
    """Sample sigma of the trips, less the variance that a staircase of this step adds (Sheppard)."""
    trips = np.asarray(trips, dtype=float)
    if trips.size < 3:
        raise BenchError("a sigma needs three or more samples")
    variance = trips.var(ddof=1) - step ** 2 / 12
    if variance <= 0:
        raise BenchError("the samples spread less than the staircase step")
    return math.sqrt(variance)


def strike(runner, name, total, hold, tau, vdd, max_step=None):
    """One write, hold and read with a strike of this total charge: the read, the bitline margin, the SN level."""
    start = T_END + hold
    edit = lambda body: strike_sources(body, total / model.qcrit.STRIKE_TOTAL, tau, start)  # noqa: E731
    values = {"hold": hold} if max_step is None else {"hold": hold, "t_max": max_step}
    runner.run(name, "model_strike.sp", values, edit=edit)
    table = read_table(runner.folder / "strike.txt")
    deposited = abs(np.trapezoid(table["i(vstrike)"], table["time"]))
    if abs(deposited - total) > CHARGE_CHECK * max(total, 0.1e-15):
        raise BenchError(f"{name} put {deposited:.4g} C on SN for a strike of {total:.4g} C")
    read = start + LEAD
    bit = at(table, "v(q)", read + 14.5e-9) > vdd / 2
    margin = at(table, "v(rbl_a)", read + 9.9e-9) - at(table, "v(vref)", read + 9.9e-9)
    return bit, margin, at(table, runner.probe(STRUCK), read - 0.15e-9)


def search(measure, top, guess=None, tolerance=TOLERANCE, limit=STRIKE_LIMIT):
    """Critical charge between a strike that reads '0' and one that reads '1', from the latched reads alone.

    The bracket is checked first: no strike must read '0' and the top strike '1'. A guess, when given, is
    straddled by two strikes a third of the tolerance either side, and the step from it doubles until the read
    changes; bisection then closes the bracket. The guess saves runs but not accuracy, since the answer is the
    bracket. The bitline margin that measure also returns is not used, because near the trip the comparator's
    own offset can give it the wrong sign.
    """
    low, high = 0.0, float(top)
    if measure(low)[0]:
        raise BenchError("the cell reads '1' with no strike")
    if not measure(high)[0]:
        raise BenchError(f"the largest strike, {high:.4g}, still reads '0'")
    runs = 2
    queue = []
    if guess is not None and low < guess < high:
        queue = [guess * (1 - tolerance / 3), guess * (1 + tolerance / 3)]
    step = 2 * tolerance * (guess or 0)
    while high - low > tolerance * high:
        if runs >= limit:
            raise BenchError(f"the search did not close within {limit} runs")
        if queue:
            charge = queue.pop(0)
            if not low < charge < high:
                continue
        elif guess is not None and step and (high == top or low == 0):
            # Walk away from the guess on the side the reads point to, doubling each time.
            step *= 2
            charge = guess - step if low == 0 else guess + step
        else:
            charge = (low + high) / 2
        if not low < charge < high:
            charge = (low + high) / 2
        read = measure(charge)[0]
        runs += 1
        if read:
            high = charge
        else:
            low = charge
    return (low + high) / 2, runs, low, high


def transistor_qcrit(runner, label, hold, depth_um, vdd, guess=None):
    tau = model.strike_tau(depth_um)
    count = {"n": 0}

    def measure(total_fc):
        count["n"] += 1
        read, margin, _ = strike(runner, f"strike_{label}_{count['n']}", total_fc * 1e-15, hold, tau, vdd)
        return read, margin

    return search(measure, TOP_FC, guess)


def signoff_run():
    """Run folder, header text, netlist path, VDD and corner that signoff hands a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return folder, header, os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


def main():
    try:
        folder, header, netlist, vdd, corner = signoff_run()
        runner = Runner(folder, header, netlist)

        # BLOCK PARAMETERS
        hold = hold_levels(runner)
        floating = trip(runner, vdd)
        forced = trip(runner, vdd, forced=True) if corner in FORCED_CORNERS else None
        levels, caps, coupling = capacitance(runner)
        read_noise, comparator_noise, tau = noise_sigma(runner, floating["trip"], vdd)
        sigma_noise = model.qcrit.storage_node_noise(read_noise, comparator_noise, floating["gain"])
        sigma_offset = offset_sigma(runner, vdd, floating["written"])

        # MODEL
        def read_level(time, name):
            return level_at_read(hold, levels, coupling, vdd, time, name)

        def model_qcrit(time):
            v_zero, _ = read_level(time, "zero")
            c_sn = model.charge_weighted_capacitance(levels, caps, v_zero, floating["trip"])
            return model.critical_charge(c_sn, floating["trip"], v_zero), c_sn, v_zero

        qcrit_model, c_sn, v_zero = model_qcrit(HOLD)
        _, share = read_level(HOLD, "zero")
        v_one, _ = read_level(HOLD, "one")
        sigma = math.hypot(sigma_offset, sigma_noise)
        zero_margin, one_margin = floating["trip"] - v_zero, v_one - floating["trip"]
        p_read = max(model.false_upset(zero_margin, sigma), model.false_upset(one_margin, sigma))
        p_scan = model.array_false_upset(zero_margin, one_margin, sigma)

        # TRANSISTORS
        # The row's search takes no guess from the model, so that its answer owes nothing to the model.
        qcrit_fc, runs, low, high = transistor_qcrit(runner, "100ns", HOLD, DEPTH_UM, vdd)

        rows = [("hold_ns", t * 1e9, "model", model_qcrit(t)[0] * 1e15, "", "") for t in HOLD_CURVE]
        rows += [("depth_um", d, "model_let", model.let_crit(qcrit_model * 1e15, d), "", "") for d in DEPTH_CURVE]
        lets = [model.let_crit(q, DEPTH_UM) for q in (qcrit_fc, low, high)]
        rows += [("hold_ns", HOLD * 1e9, "transistor", qcrit_fc, low, high),
                 ("depth_um", DEPTH_UM, "transistor_let", *lets)]
        if corner in POINTS_CORNERS:
            for time in HOLD_POINTS:
                found = transistor_qcrit(runner, f"{time * 1e9:.0f}ns", time, DEPTH_UM, vdd, qcrit_fc)
                rows.append(("hold_ns", time * 1e9, "transistor", found[0], *found[2:]))
            for depth in DEPTH_POINTS:
                found = transistor_qcrit(runner, f"{depth:g}um", HOLD, depth, vdd, qcrit_fc)
                lets = [model.let_crit(q, depth) for q in (found[0], *found[2:])]
                rows.append(("depth_um", depth, "transistor_let", *lets))
    except (KeyError, OSError, ValueError, BenchError) as error:
        print(f"ERROR model: {error}")
        return 1

    with open(folder / "model_curves.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["axis", "x", "source", "value", "bracket_low", "bracket_high"])
        for axis, x, source, *values in rows:
            writer.writerow([axis, f"{x:.6g}", source] + [f"{v:.6g}" if v != "" else "" for v in values])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "qcrit_error_pct": abs(qcrit_model * 1e15 - qcrit_fc) / qcrit_fc * 100,
        "qcrit_model_fc": qcrit_model * 1e15,
        "qcrit_transistor_fc": qcrit_fc,
        "c_sn_ff": c_sn * 1e15,
        "c_sn_small_ff": float(np.interp(v_zero, levels, caps)) * 1e15,
        "v0_mv": float(np.interp(HOLD, hold["times"], hold["zero"])) * 1e3,
        "v0_read_mv": v_zero * 1e3,
        "v1_read_mv": v_one * 1e3,
        "vtrip_floating_mv": floating["trip"] * 1e3,
        "precharge_coupling": share,
        **({"vtrip_forced_mv": forced["trip"] * 1e3} if forced else {}),
        "let_crit_mev_cm2_mg": model.let_crit(qcrit_model * 1e15, DEPTH_UM),
        "offset_sigma_mv": sigma_offset * 1e3,
        "read_noise_mv": read_noise * 1e3,
        "comparator_noise_mv": comparator_noise * 1e3,
        "regeneration_ps": tau * 1e12,
        "bitline_gain": floating["gain"],
        "noise_sigma_mv": sigma_noise * 1e3,
        "p_false_read": p_read,
        "p_false_scan": p_scan,
        "strike_runs": runs,
        "cpu_s": used.ru_utime + used.ru_stime,
    }
    print("# read_noise_mv is from .noise of the read path over 1 kHz to 50 MHz, referred to SN")
    print("# comparator_noise_mv is an estimate from .noise at the latch's balance point, referred to its input")
    print("# noise_sigma_mv adds both at SN, the comparator's through bitline_gain")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
