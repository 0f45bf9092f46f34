"""Average supply current of one scan every 100 us, from the scan's charge and the settled idle current."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402

PERIOD = 100e-6
IDLE_WINDOW = 300e-9
# The controller draws nothing in d_cosim, so its budgeted share is added until a gate-level estimate exists.
CONTROLLER_BUDGET = 1.0e-6


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise readout.BenchError("the window holds too few points")
    return float(np.trapezoid(current[inside], time[inside]))


def figures(table, vdd, start, period=PERIOD):
    time = readout.column(table, "time")
    current = readout.column(table, "i(vmeter)")
    done = readout.rising_edges(time, readout.column(table, "done"), vdd / 2)
    if not done:
        raise readout.BenchError("DONE never rose")
    stop = done[0] + 50e-9
    end = time[-1]
    if end - IDLE_WINDOW < stop:
        raise readout.BenchError("the run ends before an idle window after the scan")
    half = IDLE_WINDOW / 2
    early = charge(time, current, end - IDLE_WINDOW, end - half) / half
    late = charge(time, current, end - half, end) / half
    if abs(early - late) > 0.1 * abs(late) + 1e-9:
        raise readout.BenchError(f"idle current has not settled ({early:.4g} A then {late:.4g} A)")
    scan = charge(time, current, start, stop)
    analog = (scan + late * (period - (stop - start))) / period
    return {"t_scan_ns": (stop - start) * 1e9, "q_scan_pc": scan * 1e12, "i_idle_ua": late * 1e6,
            "i_analog_ua": analog * 1e6, "i_avg_ua": (analog + CONTROLLER_BUDGET) * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = readout.load(folder / "power.raw")
        values = figures(table, float(os.environ["SIGNOFF_VDD"]), start=50e-9)
    except (readout.BenchError, KeyError) as error:
        print(f"ERROR power: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
