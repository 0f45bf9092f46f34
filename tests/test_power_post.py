import numpy as np
import pytest

import power_post
import readout
from test_readout import VDD, strobed_table

# HOST SEQUENCE OF THE TABLES (s)
SETTINGS = {"hold": 10, "t_reset": 20e-9, "t_scan": 50e-9, "t_hosted": 2.16e-6, "t_mode": 2.22e-6,
            "t_clk_stop": 2.35e-6, "t_clk_run": 2.85e-6, "t_wake": 2.86e-6}
DONE = (1.80e-6, 4.61e-6)
END = 4.7e-6
TAIL = power_post.TAIL
LATENCY = 10e-9   # START to the first edge that acts on it
PERIOD = power_post.PERIOD

# Shares of the supply current by meter: the master current, then the blocks in the order of power_post.BLOCKS
SHARES = {"i(vmeter_master)": 0.1, "i(v.xtop.vmeter_bias)": 0.05, "i(v.xtop.vmeter_vref)": 0.05,
          "i(vmeter_array)": 0.3, "i(v.xtop.vmeter_read)": 0.2, "i(v.xtop.vmeter_drivers)": 0.1,
          "i(v.xtop.vmeter_comparators)": 0.2}


def power_table(scan_current, hosted_current, idle_current, hold_current, done=DONE):
    """Each scan draws its current from its START to DONE, the idle macro and the stopped clock's hold theirs."""
    time = np.linspace(0, END, 47001)
    current = np.full_like(time, idle_current)
    current[(time >= SETTINGS["t_scan"]) & (time <= done[0])] = scan_current
    current[(time >= SETTINGS["t_hosted"] + LATENCY) & (time <= done[1])] = hosted_current
    current[(time >= SETTINGS["t_clk_stop"]) & (time <= SETTINGS["t_clk_run"])] = hold_current
    done_pin = np.zeros_like(time)
    done_pin[((time >= done[0]) & (time < SETTINGS["t_hosted"])) | (time >= done[1])] = VDD
    table = {"time": time, "i(vmeter)": current, "done": done_pin}
    for meter, share in SHARES.items():
        table[meter] = share * current
    return table


def plain_average(scan_current, idle_current):
    """The scan's window to DONE + TAIL, the idle current for the rest of the period."""
    scan = scan_current * (DONE[0] - SETTINGS["t_scan"])
    return (scan + idle_current * (PERIOD - (DONE[0] - SETTINGS["t_scan"]))) / PERIOD


def hosted_average(hosted_current, hold_current, idle_current):
    """The host-timed window holds the stopped clock's hold, and its tail runs to the end at the idle current."""
    span = SETTINGS["t_clk_run"] - SETTINGS["t_clk_stop"]
    busy = DONE[1] - SETTINGS["t_hosted"] - LATENCY - span
    charge = hosted_current * busy + hold_current * span + idle_current * (TAIL + LATENCY)
    return (charge + hold_current * (PERIOD - (DONE[1] + TAIL - SETTINGS["t_hosted"]))) / PERIOD


@pytest.mark.parametrize("scan_current, hosted_current", [(100e-6, 60e-6), (60e-6, 100e-6)])
def test_power_known_answer_takes_the_larger_scan(scan_current, hosted_current):
    table = power_table(scan_current, hosted_current, idle_current=2e-6, hold_current=1.5e-6)
    values = power_post.figures(table, VDD, SETTINGS, {"scan": 3e-6, "hosted": 1e-6})
    plain = plain_average(scan_current, 2e-6)
    hosted = hosted_average(hosted_current, 1.5e-6, 2e-6)
    assert values["i_analog_ua"] == pytest.approx(plain * 1e6, rel=0.01)
    assert values["i_analog_hosted_ua"] == pytest.approx(hosted * 1e6, rel=0.01)
    assert values["i_idle_ua"] == pytest.approx(2.0, rel=0.01)
    assert values["i_idle_hosted_ua"] == pytest.approx(1.5, rel=0.01)
    assert values["i_avg_hold10_ua"] == pytest.approx(values["i_analog_ua"] + 3.0)
    assert values["i_avg_hosted_ua"] == pytest.approx(values["i_analog_hosted_ua"] + 1.0)
    assert values["i_avg_ua"] == max(values["i_avg_hosted_ua"], values["i_avg_hold10_ua"])
    assert values["i_read_ua"] == pytest.approx(0.5 * plain * 1e6, rel=0.01)
    assert values["i_bias_hosted_ua"] == pytest.approx(0.15 * hosted * 1e6, rel=0.01)
    assert values["t_scan_ns"] == pytest.approx((DONE[0] + TAIL - SETTINGS["t_scan"]) * 1e9, rel=1e-3)
    assert values["t_scan_hosted_ns"] == pytest.approx((DONE[1] + TAIL - SETTINGS["t_hosted"]) * 1e9, rel=1e-3)


def test_power_larger_controller_share_decides():
    table = power_table(80e-6, 80e-6, idle_current=2e-6, hold_current=2e-6)
    low = power_post.figures(table, VDD, SETTINGS, {"scan": 5e-6, "hosted": 1e-6})
    high = power_post.figures(table, VDD, SETTINGS, {"scan": 1e-6, "hosted": 5e-6})
    assert low["i_avg_ua"] == pytest.approx(low["i_avg_hold10_ua"])
    assert high["i_avg_ua"] == pytest.approx(high["i_avg_hosted_ua"])
    assert high["i_avg_hosted_ua"] - low["i_avg_hosted_ua"] == pytest.approx(4.0)


@pytest.mark.parametrize("settling", [(1.9e-6, 2.0e-6), (2.7e-6, 2.8e-6)])
def test_power_refuses_an_unsettled_idle_or_hold(settling):
    table = power_table(100e-6, 60e-6, 2e-6, 1.5e-6)
    time = table["time"]
    table["i(vmeter)"] = table["i(vmeter)"] * np.where((time > settling[0]) & (time < settling[1]), 1.5, 1.0)
    with pytest.raises(readout.BenchError, match="settled"):
        power_post.figures(table, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})


@pytest.mark.parametrize("done", [(DONE[0],), (2.0e-6, DONE[1]), (DONE[0], 4.68e-6)])
def test_power_refuses_missing_or_misplaced_scans(done):
    table = power_table(100e-6, 60e-6, 2e-6, 1.5e-6)
    time = table["time"]
    table["done"] = np.zeros_like(time)
    for index, at in enumerate(done):
        last = index == len(done) - 1
        table["done"][(time >= at) & ((time < SETTINGS["t_hosted"]) | last)] = VDD
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})


@pytest.mark.parametrize("meter", ["i(vmeter_array)", "i(v.xtop.vmeter_drivers)"])
def test_power_refuses_meters_that_miss_current(meter):
    table = power_table(100e-6, 60e-6, 2e-6, 1.5e-6)
    table[meter] = table[meter] * 0.5
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, SETTINGS, {"hosted": 1e-6, "scan": 1e-6})
    del table[meter]
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, SETTINGS, {"hosted": 1e-6, "scan": 1e-6})


def test_power_refuses_negative_controller_and_a_short_stopped_clock():
    table = power_table(100e-6, 60e-6, 2e-6, 1.5e-6)
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, SETTINGS, {"scan": 1e-6, "hosted": -1e-6})
    short = dict(SETTINGS, t_clk_stop=2.7e-6)
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, short, {"hosted": 1e-6, "scan": 1e-6})


def test_power_gate_level_done_must_match_in_order():
    table = power_table(100e-6, 60e-6, 2e-6, 1.5e-6)
    power_post.check_done(table, VDD, {"scan": DONE[0] + 0.1e-9, "hosted": DONE[1] - 0.1e-9})
    for shifted in ({"scan": DONE[0] + 5e-9, "hosted": DONE[1]}, {"scan": DONE[0], "hosted": DONE[1] - 5e-9},
                    {"scan": DONE[1], "hosted": DONE[0]}):
        with pytest.raises(readout.BenchError):
            power_post.check_done(table, VDD, shifted)


# READBACK OF BOTH SCANS
def readback_table(first, second, upsets=(0, 0)):
    table = strobed_table(first + second)
    time = table["time"]
    done = (100e-9 + 15 * 30e-9 + 10e-9, 100e-9 + 31 * 30e-9 + 10e-9)
    table["done"] = np.where(((time >= done[0]) & (time < done[0] + 20e-9)) | (time >= done[1]), VDD, 0.0)
    for bit in range(9):
        table[f"upsets{bit}"] = np.where(time >= done[1], VDD * ((upsets[1] >> bit) & 1),
                                         np.where(time >= done[0], VDD * ((upsets[0] >> bit) & 1), 0.0))
    return table


def test_readback_of_both_checkerboards():
    assert power_post.readback(readback_table(readout.checkerboard(1), readout.checkerboard(0)), VDD) == 0


def test_readback_counts_swapped_checkerboards_cells_and_upsets():
    swapped = readback_table(readout.checkerboard(0), readout.checkerboard(1))
    assert power_post.readback(swapped, VDD) == 512
    one_wrong = readout.checkerboard(0)
    one_wrong[4][7] ^= 1
    assert power_post.readback(readback_table(readout.checkerboard(1), one_wrong, upsets=(0, 1)), VDD) == 2


def test_readback_needs_both_scans():
    table = readback_table(readout.checkerboard(1), readout.checkerboard(0))
    table["done"] = np.where(table["time"] >= 1.03e-6, VDD, 0.0)
    with pytest.raises(readout.BenchError):
        power_post.readback(table, VDD)
