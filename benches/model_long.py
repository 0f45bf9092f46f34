"""Critical charge and read margins of the '0' cell over holds to 100 us, by the model and on transistors."""
import csv
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
from model_run import BenchError  # noqa: E402

import model  # noqa: E402

US = 1e-6

# HOLDS (s)
SPAN = 100.05 * US     # the hold deck runs past the last read's 20 ns lead
MAX_STEP = 10e-9
HOLDS = (0.1 * US, 1 * US, 10 * US, 30 * US, 50 * US, 75 * US, 100 * US)
POINTS = (10 * US, 40 * US)
CURVE = np.geomspace(0.1 * US, 100 * US, 31)
SAFE_GRID = np.linspace(0, 100 * US, 1001)
SAFE_SIGMAS = 6.0

# DROOP OF THE '1' CELLS
# The row's '1' cells droop over a hot hold, draw less current through RSL at the read and so lower the trip.
# A second trip staircase with every '1' written this much under VDD gives the trip's slope against that droop.
DROOP_PROBE = 0.15     # V

# BREAKPOINT GRID
# ngspice has one maximum step for a whole run, so a dummy source with a corner every 0.1 ns forces short steps
# through the write and the read, and the quiet hold between them takes steps of MAX_STEP.
GRID = 0.1e-9
WRITE_WINDOW = 20e-9   # past the write's end
READ_WINDOW = 36e-9    # from the strike to the end of the strike deck

# STEP CHECK
# At these corners the hold runs again with a four times smaller maximum step, and the bracket strikes of each
# transistor point are repeated with it.
CHECK_CORNERS = ("ff_hot",)
CHECK_DIVIDER = 4
CHECK_HOLDS = (1 * US, 10 * US, 50 * US)
CHECK_LIMIT = 1e-3     # V


def label(hold):
    """Hold as it appears in a figure's name: 0.1 us is 0p1us."""
    try:
        micro = round(float(hold) / US, 6)
    except (TypeError, ValueError):
        raise BenchError(f"a hold is not a number: {hold!r}") from None
    if not math.isfinite(micro) or micro <= 0:
        raise BenchError(f"no label for a hold of {hold!r}")
    return f"{micro:g}".replace(".", "p") + "us"


def grid_windows(deck, values):
    """Windows that get the breakpoint grid: none unless the run sets its own maximum step."""
    if "t_max" not in values:
        return []
    write = (0.0, model_run.T_END + WRITE_WINDOW)
    if deck == "model_hold.sp":
        return [write]
    if deck == "model_strike.sp":
        start = model_run.T_END + values["hold"]
        return [write, (start, start + READ_WINDOW)]
    return []


def with_grid(body, windows, step=GRID):
    """The deck's body with a dummy PWL source whose corners lie every step inside the windows."""
    times = np.concatenate([np.arange(start, stop + step / 2, step) for start, stop in windows])
    times = np.unique(np.round(times, 13))
    source = "Vgrid grid 0 PWL(" + " ".join(f"{t:.9e} 0" for t in times) + ")\nRgrid grid 0 1k"
    body, count = re.subn(r"(?m)^\.control\s*$", lambda _: source + "\n.control", body)
    if count != 1:
        raise BenchError("the deck has no single .control line to put the breakpoint grid before")
    return body


class GridRunner(model_run.Runner):
    def run(self, name, deck, values=None, header=None, fixture=True, edit=None):
        windows = grid_windows(deck, values or {})
        if windows:
            first = edit
            edit = lambda body: with_grid(first(body) if first else body, windows)  # noqa: E731
        return super().run(name, deck, values, header, fixture, edit)


class Strikes:
    """Strikes at one hold by total charge in fC, each simulated once."""

    def __init__(self, simulate, prefix):
        self.simulate, self.prefix = simulate, prefix
        self.done = {}

    def __call__(self, total_fc):
        if total_fc not in self.done:
            self.done[total_fc] = self.simulate(f"{self.prefix}_{len(self.done) + 1}", total_fc)
        bit, margin, _ = self.done[total_fc]
        return bit, margin

    def level(self, total_fc):
        return self.done[total_fc][2]


def transistor_point(measure, guess):
    """Critical charge, runs and bracket of the strike search, or None when the cell reads '1' with no strike."""
    if measure(0.0)[0]:
        return None
    return model_run.search(measure, model_run.TOP_FC, guess if guess and guess > 0 else None)


def trip_after_droop(v_trip, slope, droop):
    """The trip once the '1' cells have drooped by droop volts, for a trip that falls by slope volts a volt."""
    for name, value in (("trip", v_trip), ("slope", slope), ("droop", droop)):
        if not math.isfinite(value):
            raise BenchError(f"the {name} is not finite: {value!r}")
    if abs(slope) >= 1:
        raise BenchError(f"a trip that moves {slope:.3g} V for each volt of droop is outside -1 to 1")
    return v_trip - slope * max(droop, 0.0)


def model_charge(levels, caps, v_trip, v_zero):
    """The model's Q_crit for a '0' read at v_zero, and 0 where that level already reads '1'."""
    if v_zero >= v_trip:
        return 0.0
    c_sn = model.charge_weighted_capacitance(levels, caps, v_zero, v_trip)
    return model.critical_charge(c_sn, v_trip, v_zero)


def largest_change(first, second, name, holds):
    """Largest difference of one level between two hold runs at the given holds."""
    changes = []
    for hold in holds:
        for run in (first, second):
            if not run["times"][0] <= hold <= run["times"][-1]:
                raise BenchError(f"a hold run ends before {hold:.4g} s")
        changes.append(abs(np.interp(hold, first["times"], first[name])
                           - np.interp(hold, second["times"], second[name])))
    if not changes:
        raise BenchError("no hold to compare the runs at")
    return max(changes)


def main():
    try:
        folder, header, netlist, vdd, corner = model_run.signoff_run()
        runner = GridRunner(folder, header, netlist)

        # BLOCK PARAMETERS
        hold = model_run.hold_levels(runner, SPAN, MAX_STEP)
        floating = model_run.trip(runner, vdd)
        drooped = model_run.trip(runner, vdd, one_level=vdd - DROOP_PROBE)
        v_trip = floating["trip"]
        slope = (floating["trip"] - drooped["trip"]) / DROOP_PROBE
        levels, caps, coupling = model_run.capacitance(runner)
        read_noise, comparator_noise, _ = model_run.noise_sigma(runner, v_trip, vdd)
        sigma_noise = model.qcrit.storage_node_noise(read_noise, comparator_noise, floating["gain"])
        sigma_offset = model_run.offset_sigma(runner, vdd, floating["written"])
        sigma = math.hypot(sigma_offset, sigma_noise)

        # MODEL
        def read_level(time, name, run=hold):
            return model_run.level_at_read(run, levels, coupling, vdd, time, name)[0]

        fresh_one = read_level(0.0, "one")

        def trip_at(time):
            return trip_after_droop(v_trip, slope, fresh_one - read_level(time, "one"))

        def model_qcrit(time):
            return model_charge(levels, caps, trip_at(time), read_level(time, "zero"))

        zeros = [read_level(time, "zero") for time in SAFE_GRID]
        ones = [read_level(time, "one") for time in SAFE_GRID]
        trips = [trip_at(time) for time in SAFE_GRID]
        safe, bound = model.safe_hold(SAFE_GRID, zeros, ones, trips, sigma, SAFE_SIGMAS)

        # TRANSISTORS
        # Each search is seeded with the model's figure, and a cell that reads '1' with no strike is an upset.
        tau = model.strike_tau(model_run.DEPTH_UM)

        def strikes_at(time, max_step, prefix):
            def simulate(name, total_fc):
                return model_run.strike(runner, name, total_fc * 1e-15, time, tau, vdd, max_step)
            return Strikes(simulate, prefix)

        points = {}
        for time in POINTS:
            strikes = strikes_at(time, MAX_STEP, f"strike_{label(time)}")
            points[time] = (transistor_point(strikes, model_qcrit(time) * 1e15), strikes)

        # STEP CHECK
        checks = {}
        if corner in CHECK_CORNERS:
            fine = model_run.hold_levels(runner, SPAN, MAX_STEP / CHECK_DIVIDER, name="hold_fine")
            checks["step_check_v0_mv"] = largest_change(hold, fine, "zero", CHECK_HOLDS) * 1e3
            checks["step_check_v1_mv"] = largest_change(hold, fine, "one", CHECK_HOLDS) * 1e3
            short = model_run.hold_levels(runner, name="hold_short")
            checks["v0_read_100ns_shift_mv"] = (read_level(model_run.HOLD, "zero")
                                                - read_level(model_run.HOLD, "zero", short)) * 1e3
            strike_change = 0.0
            for time, (found, strikes) in points.items():
                if found is None:
                    continue
                finer = strikes_at(time, MAX_STEP / CHECK_DIVIDER, f"strike_{label(time)}_fine")
                for charge in found[2:]:
                    if finer(charge)[0] != strikes(charge)[0]:
                        raise BenchError(f"a strike of {charge:.4g} fC at {label(time)} reads otherwise with a "
                                         f"{CHECK_DIVIDER} times smaller step")
                    strike_change = max(strike_change, abs(finer.level(charge) - strikes.level(charge)))
            checks["step_check_strike_mv"] = strike_change * 1e3
            for name in ("step_check_v0_mv", "step_check_strike_mv"):
                if checks[name] > CHECK_LIMIT * 1e3:
                    raise BenchError(f"{name} is {checks[name]:.3g} mV, over {CHECK_LIMIT * 1e3:g} mV")

        # FIGURES
        figures = {"vtrip_floating_mv": v_trip * 1e3, "vtrip_drooped_mv": drooped["trip"] * 1e3,
                   "vtrip_droop_slope": slope}
        for time in HOLDS:
            name = label(time)
            figures[f"vtrip_{name}_mv"] = trip_at(time) * 1e3
            figures[f"qcrit_model_{name}_fc"] = model_qcrit(time) * 1e15
            figures[f"v0_read_{name}_mv"] = read_level(time, "zero") * 1e3
            figures[f"v1_read_{name}_mv"] = read_level(time, "one") * 1e3

        notes = []
        rows = [("model", time / US, model_qcrit(time) * 1e15, "", "", read_level(time, "zero") * 1e3,
                 read_level(time, "one") * 1e3) for time in CURVE]
        for time, (found, strikes) in points.items():
            name = label(time)
            qcrit_model = model_qcrit(time) * 1e15
            figures.setdefault(f"qcrit_model_{name}_fc", qcrit_model)
            figures.setdefault(f"v0_read_{name}_mv", read_level(time, "zero") * 1e3)
            figures[f"upset_no_strike_{name}"] = 1 if found is None else 0
            figures[f"v0_read_strike_{name}_mv"] = strikes.level(0.0) * 1e3
            if found is None:
                notes.append(f"# {name}: upset with no strike, the cell reads '1' after the hold alone; the model "
                             f"gives {qcrit_model:.4g} fC")
                rows.append(("transistor_upset", time / US, 0.0, "", "", strikes.level(0.0) * 1e3, ""))
                continue
            qcrit_fc, _, low, high = found
            figures[f"qcrit_transistor_{name}_fc"] = qcrit_fc
            figures[f"qcrit_transistor_{name}_low_fc"] = low
            figures[f"qcrit_transistor_{name}_high_fc"] = high
            figures[f"strike_runs_{name}"] = len(strikes.done)
            if qcrit_model > 0:
                figures[f"qcrit_error_{name}_pct"] = abs(qcrit_model - qcrit_fc) / qcrit_fc * 100
            else:
                notes.append(f"# {name}: the model reads '1' with no strike, the transistors need {qcrit_fc:.4g} fC")
            rows.append(("transistor", time / US, qcrit_fc, low, high, strikes.level(0.0) * 1e3, ""))

        figures.update({
            "offset_sigma_mv": sigma_offset * 1e3,
            "noise_sigma_mv": sigma_noise * 1e3,
            "margin_limit_mv": SAFE_SIGMAS * sigma * 1e3,
            "safe_hold_us": safe / US,
            "safe_hold_is_bound": int(bound),
            **checks,
        })

        with open(folder / "long_curves.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["source", "hold_us", "qcrit_fc", "bracket_low_fc", "bracket_high_fc", "v0_read_mv",
                             "v1_read_mv"])
            for source, *values in rows:
                writer.writerow([source] + [f"{v:.6g}" if v != "" else "" for v in values])
    except (KeyError, OSError, ValueError, BenchError) as error:
        print(f"ERROR model_long: {error}")
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    print("# v0_read and v1_read are the levels just before RSL falls, for a strike at the end of the hold")
    print(f"# safe_hold_us is the shortest hold at which either read margin falls below {SAFE_SIGMAS:g} sigma")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
