import numpy as np
import pytest

import holdsearch_post
import power_post
import qcrit_post
import readout
import scan_post
from test_readout import VDD, strobed_table


def with_results(table, upsets, address, done_at):
    time = table["time"]
    for bit in range(9):
        table[f"upsets{bit}"] = np.where(time >= done_at, VDD * ((upsets >> bit) & 1), 0.0)
    for bit in range(8):
        table[f"upset_addr{bit}"] = np.where(time >= done_at, VDD * ((address >> bit) & 1), 0.0)
    table["done"] = np.where(time >= done_at, VDD, 0.0)
    table["xtop.vref"] = np.full_like(time, 0.9)
    for row in range(16):
        for col in range(16):
            table[f"xarray.xr{row}c{col}.sn"] = np.full_like(time, 1.1 if (row ^ col) & 1 else 0.5)
    return table


def scan_table(rows, upsets, address):
    table = strobed_table(rows)
    return with_results(table, upsets, address, table["time"][-1] - 5e-9)


def struck_map():
    rows = readout.checkerboard()
    rows[9][5] = 1
    return rows


def test_scan_with_the_strike_reported_is_clean():
    values = scan_post.figures(scan_table(struck_map(), 1, 0x95), VDD)
    assert values["misreads"] == 0
    assert (values["upset_row"], values["upset_column"]) == (9, 5)
    assert values["row0_lowest_one_v"] == pytest.approx(1.1) and values["row0_highest_zero_v"] == pytest.approx(0.5)


def test_scan_counts_missed_strike_and_wrong_count():
    # missed strike: the cell, the count and the address are each wrong
    assert scan_post.figures(scan_table(readout.checkerboard(), 0, 0), VDD)["misreads"] == 3
    assert scan_post.figures(scan_table(struck_map(), 2, 0x95), VDD)["misreads"] == 1
    flipped = struck_map()
    flipped[3][4] ^= 1
    assert scan_post.figures(scan_table(flipped, 2, 0x34), VDD)["misreads"] == 3


def test_scan_counts_an_address_other_than_the_struck_cell():
    assert scan_post.figures(scan_table(struck_map(), 1, 0x59), VDD)["misreads"] == 1
    assert scan_post.figures(scan_table(struck_map(), 1, 0x94), VDD)["misreads"] == 1
    assert scan_post.figures(scan_table(struck_map(), 1, 0x95), VDD)["misreads"] == 0


def test_scan_without_done_fails():
    table = scan_table(struck_map(), 1, 0x95)
    table["done"] = table["done"] * 0
    with pytest.raises(readout.BenchError):
        scan_post.figures(table, VDD)


def ladder_rows(threshold, odd_threshold=None):
    """Ladder cells read '1' from threshold up, or from odd_threshold up in odd rows."""
    rows = readout.checkerboard()
    for (row, col), charge in readout.ladder_cells().items():
        limit = odd_threshold if odd_threshold is not None and row % 2 else threshold
        rows[row][col] = int(charge >= limit)
    return rows


def fine_steps():
    return sorted({charge for (row, _), charge in readout.ladder_cells().items() if row < readout.LADDER_ROWS})


def test_qcrit_finds_the_first_flipping_step():
    steps = fine_steps()
    found = qcrit_post.two_transistor(strobed_table(ladder_rows(steps[12])), VDD)
    assert found["even"] == (pytest.approx(steps[12]), 0)
    assert found["odd"] == (pytest.approx(steps[12]), 0)


@pytest.mark.parametrize("even_step, odd_step", [(10, 20), (20, 10)])
def test_qcrit_keeps_each_row_parity_apart(even_step, odd_step):
    steps = fine_steps()
    found = qcrit_post.two_transistor(strobed_table(ladder_rows(steps[even_step], steps[odd_step])), VDD)
    assert found["even"][0] == pytest.approx(steps[even_step])
    assert found["odd"][0] == pytest.approx(steps[odd_step])


def test_qcrit_reaches_the_coarse_steps():
    coarse = sorted(charge for (row, _), charge in readout.ladder_cells().items() if row >= readout.LADDER_ROWS)
    found = qcrit_post.two_transistor(strobed_table(ladder_rows(coarse[10])), VDD)
    assert max(charge for charge, _ in found.values()) >= coarse[10] > 2.9e-15


def test_qcrit_refuses_a_cell_that_reads_one_with_no_strike():
    rows = ladder_rows(1e-15)
    rows[12][0] = 1
    with pytest.raises(readout.BenchError):
        qcrit_post.two_transistor(strobed_table(rows), VDD)


def test_reference_ladder_and_ratio_direction():
    time = np.array([0, 1e-9])
    charges = readout.reference_charges()
    table = {"time": time}
    for index, charge in enumerate(charges):
        table[f"xref{index}.q"] = np.array([0, VDD if charge >= charges[9] else 0])
    reference, _ = qcrit_post.six_transistor(table, VDD)
    assert reference == pytest.approx(charges[9])
    table["xref3.q"] = np.array([0, VDD / 2])
    with pytest.raises(readout.BenchError):
        qcrit_post.six_transistor(table, VDD)


# Shares of the supply current by meter: the master current, then the blocks in the order of power_post.BLOCKS
SHARES = {"i(vmeter_master)": 0.1, "i(v.xtop.vmeter_bias)": 0.05, "i(v.xtop.vmeter_vref)": 0.05,
          "i(vmeter_array)": 0.3, "i(v.xtop.vmeter_read)": 0.2, "i(v.xtop.vmeter_drivers)": 0.1,
          "i(v.xtop.vmeter_comparators)": 0.2}


def power_table(scan_current, idle_current, done_at=1e-6, end=2e-6):
    time = np.linspace(0, end, 20001)
    current = np.where((time >= 50e-9) & (time <= done_at), scan_current, idle_current)
    table = {"time": time, "i(vmeter)": current, "done": np.where(time >= done_at, VDD, 0.0)}
    for meter, share in SHARES.items():
        table[meter] = share * current
    return table


def test_power_average_known_answer():
    values = power_post.figures(power_table(100e-6, 2e-6), VDD, start=50e-9, controller=2e-6)
    scan_time = 1e-6 + 50e-9 - 50e-9
    expected = (100e-6 * (1e-6 - 50e-9) + 2e-6 * (50e-9 + 100e-6 - scan_time)) / 100e-6
    assert values["i_analog_ua"] == pytest.approx(expected * 1e6, rel=0.01)
    assert values["i_idle_ua"] == pytest.approx(2.0, rel=0.01)
    assert values["i_controller_ua"] == pytest.approx(2.0)
    assert values["i_avg_ua"] == pytest.approx(values["i_analog_ua"] + 2.0)
    assert values["i_read_ua"] == pytest.approx(0.5 * expected * 1e6, rel=0.01)
    assert values["i_bias_ua"] == pytest.approx(0.15 * expected * 1e6, rel=0.01)
    assert values["i_comparators_ua"] == pytest.approx(0.2 * expected * 1e6, rel=0.01)


def test_power_refuses_unsettled_idle_and_missing_done():
    table = power_table(100e-6, 2e-6)
    table["i(vmeter)"] = table["i(vmeter)"] * np.where(table["time"] > 1.9e-6, 1.5, 1.0)
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, start=50e-9, controller=1e-6)
    table = power_table(100e-6, 2e-6)
    table["done"] = table["done"] * 0
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, start=50e-9, controller=1e-6)


@pytest.mark.parametrize("meter", ["i(vmeter_array)", "i(v.xtop.vmeter_drivers)"])
def test_power_refuses_meters_that_miss_current(meter):
    table = power_table(100e-6, 2e-6)
    table[meter] = table[meter] * 0.5
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, start=50e-9, controller=1e-6)
    del table[meter]
    with pytest.raises(readout.BenchError):
        power_post.figures(table, VDD, start=50e-9, controller=1e-6)


def test_power_refuses_negative_controller():
    with pytest.raises(readout.BenchError):
        power_post.figures(power_table(100e-6, 2e-6), VDD, start=50e-9, controller=-1e-6)


def test_power_gate_level_done_must_match():
    table = power_table(100e-6, 2e-6, done_at=1.8e-6, end=2.4e-6)
    power_post.check_done(table, VDD, 1.8e-6 + 0.1e-9)
    for gate_level in (1.8e-6 + 5e-9, 1.8e-6 - 5e-9):
        with pytest.raises(readout.BenchError):
            power_post.check_done(table, VDD, gate_level)
    table["done"] = table["done"] * 0
    with pytest.raises(readout.BenchError):
        power_post.check_done(table, VDD, 1.8e-6)


def search_table(found, fail_first, ceiling, done_at=8e-6):
    time = np.linspace(0, 10e-6, 1001)
    table = {"time": time, "done": np.where(time > done_at, VDD, 0.0)}
    for bit in range(16):
        table[f"hold_found{bit}"] = np.full_like(time, VDD * ((found >> bit) & 1))
    table["fail_first"] = np.full_like(time, VDD * fail_first)
    table["ceiling"] = np.full_like(time, VDD * ceiling)
    return table


def test_holdsearch_known_answer():
    values = holdsearch_post.figures(search_table(30, 0, 0), VDD)
    assert values["hold_found_cycles"] == 30
    assert values["t_hold_ns"] == pytest.approx(300)
    assert (values["fail_first"], values["ceiling"]) == (0, 0)
    assert values["t_search_us"] == pytest.approx(8.0, abs=0.02)


@pytest.mark.parametrize("fail_first, ceiling", [(1, 0), (0, 1)])
def test_holdsearch_flags_kept_apart(fail_first, ceiling):
    values = holdsearch_post.figures(search_table(0, fail_first, ceiling), VDD)
    assert (values["fail_first"], values["ceiling"]) == (fail_first, ceiling)


def test_holdsearch_without_done_or_flag_fails():
    with pytest.raises(readout.BenchError):
        holdsearch_post.figures(search_table(30, 0, 0, done_at=20e-6), VDD)
    table = search_table(30, 0, 0)
    del table["fail_first"]
    with pytest.raises((readout.BenchError, KeyError)):
        holdsearch_post.figures(table, VDD)
