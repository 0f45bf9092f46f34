"""Average supply current of one scan every 100 us, by block, with the controller's share from a gate-level estimate."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import readout  # noqa: E402

PERIOD = 100e-6
IDLE_WINDOW = 300e-9
DONE_MATCH = 1e-9     # gate-level DONE against the transistor-level one
BLOCKS = {
    "bias": ["i(vmeter_master)", "i(v.xtop.vmeter_bias)"],
    "vref": ["i(v.xtop.vmeter_vref)"],
    "read": ["i(vmeter_array)", "i(v.xtop.vmeter_read)"],
    "drivers": ["i(v.xtop.vmeter_drivers)"],
    "comparators": ["i(v.xtop.vmeter_comparators)"],
}


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise readout.BenchError("the window holds too few points")
    return float(np.trapezoid(current[inside], time[inside]))


def scan_window(table, vdd, start):
    """From the scan's start to 50 ns after DONE rises."""
    time = readout.column(table, "time")
    done = readout.rising_edges(time, readout.column(table, "done"), vdd / 2)
    if not done:
        raise readout.BenchError("DONE never rose")
    stop = done[0] + 50e-9
    if time[-1] - IDLE_WINDOW < stop:
        raise readout.BenchError("the run ends before an idle window after the scan")
    return start, stop


def average(time, current, start, stop, period=PERIOD):
    """Scan charge plus the settled idle current over the rest of the period, and that idle current."""
    end = time[-1]
    half = IDLE_WINDOW / 2
    idle = charge(time, current, end - half, end) / half
    scan = charge(time, current, start, stop)
    return (scan + idle * (period - (stop - start))) / period, idle, scan


def figures(table, vdd, start, controller, period=PERIOD):
    """Analog figures from the run, each block's share, and the total with the controller's current (A)."""
    time = readout.column(table, "time")
    current = readout.column(table, "i(vmeter)")
    start, stop = scan_window(table, vdd, start)
    end = time[-1]
    half = IDLE_WINDOW / 2
    early = charge(time, current, end - IDLE_WINDOW, end - half) / half
    analog, late, scan = average(time, current, start, stop, period)
    if abs(early - late) > 0.1 * abs(late) + 1e-9:
        raise readout.BenchError(f"idle current has not settled ({early:.4g} A then {late:.4g} A)")
    if controller < 0:
        raise readout.BenchError("the controller's current is negative")

    values = {"t_scan_ns": (stop - start) * 1e9, "q_scan_pc": scan * 1e12, "i_idle_ua": late * 1e6}
    blocks = 0.0
    for block, meters in BLOCKS.items():
        share = sum(average(time, readout.column(table, meter), start, stop, period)[0] for meter in meters)
        values[f"i_{block}_ua"] = share * 1e6
        blocks += share
    if abs(blocks - analog) > 0.01 * abs(analog) + 1e-9:
        raise readout.BenchError(f"the block meters add up to {blocks:.4g} A against {analog:.4g} A in all")
    values["i_controller_ua"] = controller * 1e6
    values["i_analog_ua"] = analog * 1e6
    values["i_avg_ua"] = (analog + controller) * 1e6
    return values


def check_done(table, vdd, gate_level_done):
    time = readout.column(table, "time")
    done = readout.rising_edges(time, readout.column(table, "done"), vdd / 2)
    if not done or abs(done[0] - gate_level_done) > DONE_MATCH:
        seen = f"{done[0] * 1e9:.2f} ns" if done else "never"
        raise readout.BenchError(f"the gate-level scan ends at {gate_level_done * 1e9:.2f} ns, the deck's at {seen}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        if os.environ.get("SIGNOFF_PROCESS", "").lower() != "tt":
            raise readout.BenchError("the controller's estimate has only the typical Liberty, so it runs at tt alone")
        vdd = float(os.environ["SIGNOFF_VDD"])
        deck = controller_power.ROOT / "benches" / "power.sp"
        start = controller_power.scan_settings(deck.read_text())["t_start"]
        table = readout.load(folder / "power.raw")
        controller = controller_power.estimate(folder / "controller", vdd, PERIOD, deck=deck)
        check_done(table, vdd, controller["t_done"])
        values = figures(table, vdd, start, controller["current"])
    except (readout.BenchError, controller_power.EstimateError, KeyError, ValueError, OSError) as error:
        print(f"ERROR power: {error}")
        return 1
    values["controller_flops"] = controller["flops"]
    values["e_controller_scan_pj"] = controller["power"]["total"] * controller["window"] * 1e12
    values["p_controller_leakage_nw"] = controller["power"]["leakage"] * 1e9
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
