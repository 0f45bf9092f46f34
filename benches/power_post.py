"""Average supply current of one scan every 100 us, plain and host-timed, by block, with the controller's share from a gate-level estimate."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_power  # noqa: E402
import readout  # noqa: E402

PERIOD = 100e-6
IDLE_WINDOW = 300e-9
TAIL = 50e-9          # a scan's window closes this long after DONE rises
DONE_MATCH = 1e-9     # gate-level DONE against the transistor-level one
SETTLED = 0.1         # the two halves of an idle window agree within this share
BLOCKS = {
    "bias": ["i(vmeter_master)", "i(v.xtop.vmeter_bias)"],
    "vref": ["i(v.xtop.vmeter_vref)"],
    "read": ["i(vmeter_array)", "i(v.xtop.vmeter_read)"],
    "drivers": ["i(v.xtop.vmeter_drivers)"],
    "comparators": ["i(v.xtop.vmeter_comparators)"],
}
# SCANS, EACH IN ITS OWN RUN, WITH THE CHECKERBOARD IT WRITES
CHECKERBOARDS = {"scan": 1, "hosted": 0}
RAW = {"scan": "power_scan.raw", "hosted": "power_hosted.raw"}


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise readout.BenchError("the window holds too few points")
    return float(np.trapezoid(current[inside], time[inside]))


def settled_current(time, current, window, check=True):
    """Mean current over the later half of an idle window, once both halves agree.

    Only the whole macro's current is checked: a block's idle current of a few nA may still drift by more than
    its share while the total has settled."""
    start, stop = window
    half = (stop - start) / 2
    early = charge(time, current, start, start + half) / half
    late = charge(time, current, start + half, stop) / half
    if check and abs(early - late) > SETTLED * abs(late) + 1e-9:
        raise readout.BenchError(f"idle current has not settled ({early:.4g} A then {late:.4g} A)")
    return late


def average(time, current, start, stop, idle, period=PERIOD):
    """Charge of the scan window, plus the idle current over the rest of the period, over the period."""
    scan = charge(time, current, start, stop)
    return (scan + idle * (period - (stop - start))) / period, scan


def done_edge(table, vdd):
    done = readout.rising_edges(readout.column(table, "time"), readout.column(table, "done"), vdd / 2)
    if len(done) != 1:
        raise readout.BenchError(f"DONE rose {len(done)} times, not once")
    return done[0]


def window(name, table, vdd, settings):
    """Scan window and idle window of one run.

    The plain scan's rest of the period is the idle macro, read at the end of its run. The host-timed scan's is
    its hold, whose current is read where CLK is stopped.
    """
    end = readout.column(table, "time")[-1]
    stop = done_edge(table, vdd) + TAIL
    if name == "scan":
        if end - IDLE_WINDOW < stop:
            raise readout.BenchError("the plain scan runs into the idle window at the end of its run")
        return {"start": settings["t_start"], "stop": stop, "idle": (end - IDLE_WINDOW, end)}
    if end < stop:
        raise readout.BenchError("the host-timed scan ends past its run")
    if settings["t_clk_run"] - settings["t_clk_stop"] < IDLE_WINDOW:
        raise readout.BenchError("the stopped clock leaves no idle window in the hold")
    return {"start": settings["t_hosted"], "stop": stop, "idle": (settings["t_clk_run"] - IDLE_WINDOW,
                                                                   settings["t_clk_run"])}


def scan_figures(table, span, controller, period=PERIOD):
    """Analog average of one scan over its span from window(), each block's share, and the total with the
    controller's current (A)."""
    time = readout.column(table, "time")
    current = readout.column(table, "i(vmeter)")
    start, stop = span["start"], span["stop"]
    idle = settled_current(time, current, span["idle"])
    analog, scan = average(time, current, start, stop, idle, period)
    if controller < 0:
        raise readout.BenchError("the controller's current is negative")

    values = {"t_scan_ns": (stop - start) * 1e9, "q_scan_pc": scan * 1e12, "i_idle_ua": idle * 1e6}
    blocks = 0.0
    for block, meters in BLOCKS.items():
        share = 0.0
        for meter in meters:
            meter_current = readout.column(table, meter)
            idle_share = settled_current(time, meter_current, span["idle"], check=False)
            share += average(time, meter_current, start, stop, idle_share, period)[0]
        values[f"i_{block}_ua"] = share * 1e6
        blocks += share
    if abs(blocks - analog) > 0.01 * abs(analog) + 1e-9:
        raise readout.BenchError(f"the block meters add up to {blocks:.4g} A against {analog:.4g} A in all")
    values["i_controller_ua"] = controller * 1e6
    values["i_analog_ua"] = analog * 1e6
    values["i_avg_ua"] = (analog + controller) * 1e6
    return values


def readback(table, vdd, invert):
    """Cells of one run read other than its checkerboard, the reference row's too, and the UPSETS and REF_UPSETS
    it reported."""
    rows, _ = readout.latched_rows(table, vdd, strobe="xtop.strobe_b")
    wrong = len(readout.mismatches(rows, readout.checkerboard(invert)))
    at = done_edge(table, vdd) + 2e-9
    reference_wrong, reference_upsets = readout.reference_readback(table, vdd, invert, at)
    return wrong + readout.word(table, "upsets", 9, at, vdd) + reference_wrong + reference_upsets


def figures(tables, vdd, settings, controllers, period=PERIOD):
    """Figures of both scans; the row's figure is the larger average."""
    values = {}
    for name in CHECKERBOARDS:
        found = window(name, tables[name], vdd, settings[name])
        for key, value in scan_figures(tables[name], found, controllers[name], period).items():
            if name == "scan":
                values[key] = value
            else:
                head, unit = key.rsplit("_", 1)
                values[f"{head}_{name}_{unit}"] = value
    values["i_avg_hold10_ua"] = values.pop("i_avg_ua")
    values["i_avg_ua"] = max(values["i_avg_hold10_ua"], values["i_avg_hosted_ua"])
    return values


def check_done(tables, vdd, gate_level_done):
    """DONE of each gate-level run against its deck's."""
    for name in CHECKERBOARDS:
        deck_done = done_edge(tables[name], vdd)
        if abs(deck_done - gate_level_done[name]) > DONE_MATCH:
            raise readout.BenchError(f"the gate-level {name} run ends at {gate_level_done[name] * 1e9:.2f} ns, "
                                     f"the deck's at {deck_done * 1e9:.2f} ns")


def evaluate(folder, vdd):
    """Every figure of the bench from the two runs in folder, with the controller's estimate made there."""
    decks = controller_power.DECKS
    settings = {"scan": controller_power.scan_settings(decks["scan"].read_text()),
                "hosted": controller_power.hosted_settings(decks["hosted"].read_text())}
    tables = {name: readout.load(Path(folder) / raw) for name, raw in RAW.items()}
    controller = controller_power.estimate(Path(folder) / "controller", vdd, PERIOD)
    check_done(tables, vdd, {name: controller[name]["t_done"] for name in CHECKERBOARDS})
    misreads = sum(readback(tables[name], vdd, invert) for name, invert in CHECKERBOARDS.items())
    if misreads:
        raise readout.BenchError(f"{misreads} cells read wrong or counted as upsets in the two scans")
    values = figures(tables, vdd, settings, {name: controller[name]["current"] for name in CHECKERBOARDS})
    values["controller_flops"] = controller["flops"]
    for name in CHECKERBOARDS:
        values[f"e_controller_{name}_pj"] = controller[name]["power"]["total"] * controller[name]["window"] * 1e12
    values["p_controller_leakage_nw"] = controller["scan"]["power"]["leakage"] * 1e9
    return values
