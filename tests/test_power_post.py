import numpy as np
import pytest

import power_post
import readout
from test_readout import VDD, strobed_table

# HOST SEQUENCES OF THE TWO RUNS (s)
SETTINGS = {"scan": {"hold": 10, "mode": 0, "invert": 1, "t_reset": 20e-9, "t_start": 50e-9},
            "hosted": {"hold": 10, "t_reset": 20e-9, "t_hosted": 50e-9, "t_mode": 100e-9, "t_clk_stop": 250e-9,
                       "t_clk_run": 1.25e-6, "t_wake": 1.26e-6}}
DONE = {"scan": 1.80e-6, "hosted": 3.01e-6}
END = {"scan": 2.16e-6, "hosted": 3.08e-6}
TAIL = power_post.TAIL
PERIOD = power_post.PERIOD
LATENCY = 10e-9   # START to the first edge that acts on it

# Shares of the supply current by meter: the master current, then the blocks in the order of power_post.BLOCKS
SHARES = {"i(vmeter_master)": 0.1, "i(v.xtop.vmeter_bias)": 0.05, "i(v.xtop.vmeter_vref)": 0.05,
          "i(vmeter_array)": 0.3, "i(v.xtop.vmeter_read)": 0.2, "i(v.xtop.vmeter_drivers)": 0.1,
          "i(v.xtop.vmeter_comparators)": 0.2}


def power_table(name, busy_current, idle_current, done=None):
    """The scan draws busy_current from the edge after START to DONE, and idle_current elsewhere, in the stopped
    clock's hold too."""
    start = SETTINGS[name]["t_start" if name == "scan" else "t_hosted"]
    done = DONE[name] if done is None else done
    time = np.linspace(0, END[name], int(END[name] / 0.1e-9) + 1)
    current = np.full_like(time, idle_current)
    current[(time >= start + LATENCY) & (time <= done)] = busy_current
    if name == "hosted":
        current[(time >= SETTINGS[name]["t_clk_stop"]) & (time <= SETTINGS[name]["t_clk_run"])] = idle_current
    table = {"time": time, "i(vmeter)": current, "done": np.where(time >= done, VDD, 0.0)}
    for meter, share in SHARES.items():
        table[meter] = share * current
    return table


def tables(scan_current=100e-6, hosted_current=60e-6, idle_current=2e-6):
    return {"scan": power_table("scan", scan_current, idle_current),
            "hosted": power_table("hosted", hosted_current, idle_current)}


def expected(name, busy_current, idle_current):
    """Busy charge from the edge after START to DONE, and the idle current for the rest of the period."""
    start = SETTINGS[name]["t_start" if name == "scan" else "t_hosted"]
    busy = DONE[name] - start - LATENCY
    if name == "hosted":
        busy -= SETTINGS[name]["t_clk_run"] - SETTINGS[name]["t_clk_stop"]
    return (busy_current * busy + idle_current * (PERIOD - busy)) / PERIOD


@pytest.mark.parametrize("scan_current, hosted_current", [(100e-6, 60e-6), (60e-6, 100e-6)])
def test_power_known_answer_takes_the_larger_scan(scan_current, hosted_current):
    values = power_post.figures(tables(scan_current, hosted_current), VDD, SETTINGS, {"scan": 3e-6, "hosted": 1e-6})
    plain = expected("scan", scan_current, 2e-6)
    hosted = expected("hosted", hosted_current, 2e-6)
    assert values["i_analog_ua"] == pytest.approx(plain * 1e6, rel=0.01)
    assert values["i_analog_hosted_ua"] == pytest.approx(hosted * 1e6, rel=0.01)
    assert values["i_idle_ua"] == pytest.approx(2.0, rel=0.01)
    assert values["i_idle_hosted_ua"] == pytest.approx(2.0, rel=0.01)
    assert values["i_avg_hold10_ua"] == pytest.approx(values["i_analog_ua"] + 3.0)
    assert values["i_avg_hosted_ua"] == pytest.approx(values["i_analog_hosted_ua"] + 1.0)
    assert values["i_avg_ua"] == max(values["i_avg_hosted_ua"], values["i_avg_hold10_ua"])
    assert values["i_read_ua"] == pytest.approx(0.5 * plain * 1e6, rel=0.01)
    assert values["i_bias_hosted_ua"] == pytest.approx(0.15 * hosted * 1e6, rel=0.01)
    assert values["t_scan_ns"] == pytest.approx((DONE["scan"] + TAIL - 50e-9) * 1e9, rel=1e-3)
    assert values["t_scan_hosted_ns"] == pytest.approx((DONE["hosted"] + TAIL - 50e-9) * 1e9, rel=1e-3)


def test_power_hold_current_comes_from_the_stopped_clock():
    found = tables()
    time = found["hosted"]["time"]
    in_stop = (time >= 250e-9) & (time <= 1.25e-6)
    for meter in ["i(vmeter)"] + list(SHARES):
        share = 1.0 if meter == "i(vmeter)" else SHARES[meter]
        found["hosted"][meter] = np.where(in_stop, share * 1e-6, found["hosted"][meter])
    values = power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})
    assert values["i_idle_hosted_ua"] == pytest.approx(1.0, rel=0.01)
    assert values["i_idle_ua"] == pytest.approx(2.0, rel=0.01)


def test_power_larger_controller_share_decides():
    found = tables(80e-6, 80e-6)
    low = power_post.figures(found, VDD, SETTINGS, {"scan": 5e-6, "hosted": 1e-6})
    high = power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 5e-6})
    assert low["i_avg_ua"] == pytest.approx(low["i_avg_hold10_ua"])
    assert high["i_avg_ua"] == pytest.approx(high["i_avg_hosted_ua"])
    assert high["i_avg_hosted_ua"] - low["i_avg_hosted_ua"] == pytest.approx(4.0)


@pytest.mark.parametrize("name, settling", [("scan", (1.9e-6, 2.0e-6)), ("hosted", (1.0e-6, 1.1e-6))])
def test_power_refuses_an_unsettled_idle_or_hold(name, settling):
    found = tables()
    time = found[name]["time"]
    found[name]["i(vmeter)"] = found[name]["i(vmeter)"] * np.where((time > settling[0]) & (time < settling[1]),
                                                                   1.5, 1.0)
    with pytest.raises(readout.BenchError, match="settled"):
        power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})


@pytest.mark.parametrize("name, done", [("scan", 2.0e-6), ("hosted", 3.05e-6)])
def test_power_refuses_a_scan_that_runs_into_its_idle_window_or_past_its_run(name, done):
    found = tables()
    found[name] = power_table(name, 60e-6, 2e-6, done=done)
    with pytest.raises(readout.BenchError):
        power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})


def test_power_refuses_a_second_done_or_none():
    found = tables()
    found["scan"]["done"] = np.where(found["scan"]["time"] > 1.0e-6, VDD, 0.0) * (found["scan"]["time"] < 1.1e-6)
    found["scan"]["done"] += np.where(found["scan"]["time"] >= DONE["scan"], VDD, 0.0)
    with pytest.raises(readout.BenchError, match="not once"):
        power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})
    found = tables()
    found["hosted"]["done"] = found["hosted"]["done"] * 0
    with pytest.raises(readout.BenchError, match="not once"):
        power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})


@pytest.mark.parametrize("meter", ["i(vmeter_array)", "i(v.xtop.vmeter_drivers)"])
def test_power_refuses_meters_that_miss_current(meter):
    found = tables()
    found["scan"][meter] = found["scan"][meter] * 0.5
    with pytest.raises(readout.BenchError):
        power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})
    del found["scan"][meter]
    with pytest.raises(readout.BenchError):
        power_post.figures(found, VDD, SETTINGS, {"scan": 1e-6, "hosted": 1e-6})


def test_power_refuses_negative_controller_and_a_short_stopped_clock():
    with pytest.raises(readout.BenchError):
        power_post.figures(tables(), VDD, SETTINGS, {"scan": 1e-6, "hosted": -1e-6})
    short = {"scan": SETTINGS["scan"], "hosted": dict(SETTINGS["hosted"], t_clk_stop=1.0e-6)}
    with pytest.raises(readout.BenchError):
        power_post.figures(tables(), VDD, short, {"scan": 1e-6, "hosted": 1e-6})


def test_power_gate_level_done_must_match_its_own_deck():
    found = tables()
    power_post.check_done(found, VDD, {"scan": DONE["scan"] + 0.1e-9, "hosted": DONE["hosted"] - 0.1e-9})
    for shifted in ({"scan": DONE["scan"] + 5e-9, "hosted": DONE["hosted"]},
                    {"scan": DONE["scan"], "hosted": DONE["hosted"] - 5e-9},
                    {"scan": DONE["hosted"], "hosted": DONE["scan"]}):
        with pytest.raises(readout.BenchError):
            power_post.check_done(found, VDD, shifted)


# READBACK
def readback_table(rows, upsets=0, reference=None, reference_upsets=0, invert=None):
    """Rows 0 to 15, then the reference row with the data of the board's row 0 unless given."""
    if reference is None:
        reference = list(rows[0]) if invert is None else readout.reference_pattern(invert)
    table = strobed_table(rows + [reference])
    time = table["time"]
    done = 100e-9 + 16 * 30e-9 + 10e-9
    table["done"] = np.where(time >= done, VDD, 0.0)
    for bit in range(9):
        table[f"upsets{bit}"] = np.where(time >= done, VDD * ((upsets >> bit) & 1), 0.0)
    for bit in range(5):
        table[f"ref_upsets{bit}"] = np.where(time >= done, VDD * ((reference_upsets >> bit) & 1), 0.0)
    return table


@pytest.mark.parametrize("invert", [0, 1])
def test_readback_of_its_own_checkerboard(invert):
    assert power_post.readback(readback_table(readout.checkerboard(invert)), VDD, invert) == 0
    assert power_post.readback(readback_table(readout.checkerboard(invert)), VDD, 1 - invert) == 256 + 16


def test_readback_counts_cells_and_upsets():
    one_wrong = readout.checkerboard(1)
    one_wrong[4][7] ^= 1
    assert power_post.readback(readback_table(one_wrong, upsets=1, invert=1), VDD, 1) == 2


def test_readback_counts_the_reference_row():
    reference = readout.reference_pattern(1)
    reference[3] ^= 1
    table = readback_table(readout.checkerboard(1), reference=reference, reference_upsets=1)
    assert power_post.readback(table, VDD, 1) == 2
    assert power_post.readback(readback_table(readout.checkerboard(0), reference_upsets=4), VDD, 0) == 4


def test_readback_needs_done_and_every_strobe():
    table = readback_table(readout.checkerboard(0))
    table["done"] = table["done"] * 0
    with pytest.raises(readout.BenchError):
        power_post.readback(table, VDD, 0)
    with pytest.raises(readout.BenchError):
        power_post.readback(readback_table(readout.checkerboard(0)[:15]), VDD, 0)
    table = readback_table(readout.checkerboard(0))
    del table["ref_upsets2"]
    with pytest.raises(readout.BenchError):
        power_post.readback(table, VDD, 0)


# DECKS OF THE COMMAND BENCH
def test_expand_writes_includes_in_and_leaves_out_cells_of_the_netlist(tmp_path):
    import power_run
    (tmp_path / "leaf.spice").write_text(".subckt array a b\nR1 a b 1\n.ends array\n")
    (tmp_path / "upper.spice").write_text(".subckt upper a b\nXa a b array\n.ends upper\n")
    (tmp_path / "rig.spice").write_text(f".include {tmp_path}/leaf.spice\n.include {tmp_path}/upper.spice\n"
                                        "Acosim [a] [b] model_with sim_args=[\"$ROOT/build/x.vvp\"]\n")
    (tmp_path / "deck.sp").write_text(f"title\n.include {tmp_path}/rig.spice\n.end\n")
    text = power_run.expand(tmp_path / "deck.sp", {"array"})
    assert ".subckt upper" in text and ".subckt array" not in text
    assert "leaf.spice: from the netlist" in text
    assert f"{power_run.ROOT}/build/x.vvp" in text and "$ROOT" not in text
    assert ".subckt array" in power_run.expand(tmp_path / "deck.sp", set())


def test_expand_refuses_a_missing_file(tmp_path):
    import power_run
    (tmp_path / "deck.sp").write_text(f"title\n.include {tmp_path}/none.spice\n")
    with pytest.raises(readout.BenchError):
        power_run.expand(tmp_path / "deck.sp", set())
