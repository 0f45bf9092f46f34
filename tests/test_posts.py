import sys

import numpy as np
import pytest

import holdsearch_post
import qcrit_post
import readout
import scan_post
from rawfile import write_raw
from test_readout import VDD, strobed_table


def with_results(table, upsets, address, done_at, reference_upsets=0):
    time = table["time"]
    for bit in range(9):
        table[f"upsets{bit}"] = np.where(time >= done_at, VDD * ((upsets >> bit) & 1), 0.0)
    for bit in range(8):
        table[f"upset_addr{bit}"] = np.where(time >= done_at, VDD * ((address >> bit) & 1), 0.0)
    for bit in range(5):
        table[f"ref_upsets{bit}"] = np.where(time >= done_at, VDD * ((reference_upsets >> bit) & 1), 0.0)
    table["done"] = np.where(time >= done_at, VDD, 0.0)
    table["xtop.vref"] = np.full_like(time, 0.9)
    for row in range(16):
        for col in range(16):
            table[f"xarray.xr{row}c{col}.sn"] = np.full_like(time, 0.5 if (row ^ col) & 1 else 1.1)
    for col in range(16):
        table[f"xarray.xr16c{col}.q"] = np.full_like(time, VDD if col & 1 == 0 else 0.0)
    return table


def scan_table(rows, upsets, address, reference=None, reference_upsets=0):
    """A scan of the inverted checkerboard: rows 0 to 15, then the reference row."""
    reference = readout.reference_pattern(1) if reference is None else reference
    table = strobed_table(rows + [reference])
    return with_results(table, upsets, address, table["time"][-1] - 5e-9, reference_upsets)


def struck_map():
    rows = readout.checkerboard(1)
    rows[9][4] = 1
    return rows


def test_scan_with_the_strike_reported_is_clean():
    values = scan_post.figures(scan_table(struck_map(), 1, 0x94), VDD)
    assert values["misreads"] == 0
    assert (values["upset_row"], values["upset_column"]) == (9, 4)
    assert values["row0_lowest_one_v"] == pytest.approx(1.1) and values["row0_highest_zero_v"] == pytest.approx(0.5)
    assert values["reference_lowest_one_v"] == pytest.approx(VDD)
    assert values["reference_highest_zero_v"] == pytest.approx(0.0)


def test_scan_counts_missed_strike_and_wrong_count():
    # missed strike: the cell, the count and the address are each wrong
    assert scan_post.figures(scan_table(readout.checkerboard(1), 0, 0), VDD)["misreads"] == 3
    assert scan_post.figures(scan_table(struck_map(), 2, 0x94), VDD)["misreads"] == 1
    flipped = struck_map()
    flipped[3][4] ^= 1
    assert scan_post.figures(scan_table(flipped, 2, 0x34), VDD)["misreads"] == 3


def test_scan_counts_an_address_other_than_the_struck_cell():
    assert scan_post.figures(scan_table(struck_map(), 1, 0x49), VDD)["misreads"] == 1
    assert scan_post.figures(scan_table(struck_map(), 1, 0x95), VDD)["misreads"] == 1
    assert scan_post.figures(scan_table(struck_map(), 1, 0x94), VDD)["misreads"] == 0


def test_scan_counts_reference_misreads_and_reference_upsets():
    # row 16 of the inverted board is '1' in the even columns
    assert readout.reference_pattern(1)[:4] == [1, 0, 1, 0]
    flipped = readout.reference_pattern(1)
    flipped[6] ^= 1
    values = scan_post.figures(scan_table(struck_map(), 1, 0x94, reference=flipped, reference_upsets=1), VDD)
    assert (values["reference_wrong"], values["ref_upsets"], values["misreads"]) == (1, 1, 2)
    values = scan_post.figures(scan_table(struck_map(), 1, 0x94, reference_upsets=3), VDD)
    assert (values["reference_wrong"], values["cells_wrong"], values["misreads"]) == (0, 0, 3)


def test_scan_reads_the_plain_checkerboard_when_asked():
    rows = readout.checkerboard(0)
    rows[9][5] = 1
    table = strobed_table(rows + [readout.reference_pattern(0)])
    table = with_results(table, 1, 0x95, table["time"][-1] - 5e-9)
    assert scan_post.figures(table, VDD, invert=0, struck=(9, 5))["misreads"] == 0
    assert scan_post.figures(table, VDD)["misreads"] > 16


def test_scan_refuses_a_strike_on_a_one():
    with pytest.raises(readout.BenchError):
        scan_post.figures(scan_table(struck_map(), 1, 0x95), VDD, struck=(9, 5))


def test_scan_without_done_or_reference_row_fails():
    table = scan_table(struck_map(), 1, 0x94)
    table["done"] = table["done"] * 0
    with pytest.raises(readout.BenchError):
        scan_post.figures(table, VDD)
    table = strobed_table(struck_map())
    table = with_results(table, 1, 0x94, table["time"][-1] - 5e-9)
    with pytest.raises(readout.BenchError):
        scan_post.figures(table, VDD)
    table = scan_table(struck_map(), 1, 0x94)
    del table["ref_upsets4"]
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


def qcrit_table(rows, reference=None, reference_upsets=0):
    """A qcrit run: rows 0 to 15, the reference row in the plain checkerboard, DONE and REF_UPSETS after it."""
    table = strobed_table(rows + [readout.reference_pattern(0) if reference is None else reference])
    done_at = table["time"][-1] - 5e-9
    table["done"] = np.where(table["time"] >= done_at, VDD, 0.0)
    for bit in range(5):
        table[f"ref_upsets{bit}"] = np.where(table["time"] >= done_at, VDD * ((reference_upsets >> bit) & 1), 0.0)
    return table


def with_reference(table, flipped):
    """6T columns that end high where flipped(step) holds."""
    for index in range(readout.REFERENCE_STEPS):
        final = VDD if flipped(index) else 0.0
        table[f"xref{index}.q"] = np.where(table["time"] >= table["time"][-1] - 1e-9, final, 0.0)
    return table


def disordered_rows(disordered_parity):
    """One parity flips from fine step 10 up, except step 14, and also at step 6; the other from step 12 up."""
    steps = fine_steps()
    rows = readout.checkerboard()
    for (row, col), charge in readout.ladder_cells().items():
        if row % 2 == disordered_parity:
            index = steps.index(charge) if row < readout.LADDER_ROWS else len(steps)
            rows[row][col] = int((index >= 10 and index != 14) or index == 6)
        else:
            rows[row][col] = int(charge >= steps[12])
    return rows


@pytest.mark.parametrize("disordered_parity", [0, 1])
def test_qcrit_takes_the_step_above_the_highest_hold(disordered_parity):
    steps = fine_steps()
    charges = readout.reference_charges()
    table = with_reference(qcrit_table(disordered_rows(disordered_parity)), lambda index: index >= 15 and index != 19)
    values = qcrit_post.figures(table, VDD)
    names = ("qcrit_even_fc", "qcrit_odd_fc") if disordered_parity == 0 else ("qcrit_odd_fc", "qcrit_even_fc")
    assert values[names[0]] == pytest.approx(steps[15] * 1e15, rel=1e-9)
    assert values[names[1]] == pytest.approx(steps[12] * 1e15, rel=1e-9)
    assert values["qcrit_fc"] == pytest.approx(steps[15] * 1e15, rel=1e-9)
    assert values["ladder_disorder"] == 5
    assert values["qcrit_6t_fc"] == pytest.approx(charges[20] * 1e15, rel=1e-9)
    assert values["qcrit_ratio"] == pytest.approx(charges[20] / steps[15], rel=1e-9)


def test_qcrit_figures_in_femtocoulombs():
    table = with_reference(qcrit_table(ladder_rows(fine_steps()[20])), lambda index: index >= 12)
    values = qcrit_post.figures(table, VDD)
    assert 1.5 < values["qcrit_fc"] < 2.0
    assert 20 < values["qcrit_6t_fc"] < 30
    assert values["qcrit_ratio"] == pytest.approx(values["qcrit_6t_fc"] / values["qcrit_fc"])


def test_qcrit_counts_the_reference_row():
    flipped = readout.reference_pattern(0)
    assert flipped[:4] == [0, 1, 0, 1]
    flipped[0] ^= 1
    flipped[9] ^= 1
    rows = ladder_rows(fine_steps()[20])
    table = with_reference(qcrit_table(rows, reference=flipped, reference_upsets=2), lambda index: index >= 12)
    assert qcrit_post.figures(table, VDD)["reference_misreads"] == 4
    table = with_reference(qcrit_table(rows, reference=readout.reference_pattern(1)), lambda index: index >= 12)
    assert qcrit_post.figures(table, VDD)["reference_misreads"] == 16
    table = with_reference(qcrit_table(rows, reference_upsets=1), lambda index: index >= 12)
    assert qcrit_post.figures(table, VDD)["reference_misreads"] == 1


def test_qcrit_without_the_reference_row_fails():
    table = with_reference(strobed_table(ladder_rows(fine_steps()[20])), lambda index: index >= 12)
    with pytest.raises(readout.BenchError):
        qcrit_post.figures(table, VDD)


def test_reference_ladder_refuses_a_top_that_holds():
    table = with_reference(qcrit_table(ladder_rows(fine_steps()[20])), lambda index: 5 <= index < 23)
    with pytest.raises(readout.BenchError, match="largest"):
        qcrit_post.figures(table, VDD)


def run_qcrit_post(monkeypatch, folder, vdd=str(VDD)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setattr(sys, "argv", ["qcrit_post.py", "qcrit.raw"])
    return qcrit_post.main()


def test_qcrit_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    table = with_reference(qcrit_table(disordered_rows(1)), lambda index: index >= 15 and index != 19)
    write_raw(tmp_path / "qcrit.raw", table)
    assert run_qcrit_post(monkeypatch, tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert list(printed) == ["qcrit_fc", "qcrit_even_fc", "qcrit_odd_fc", "ladder_disorder", "qcrit_6t_fc",
                             "qcrit_ratio", "reference_misreads"]
    assert printed["reference_misreads"] == "0"
    assert float(printed["qcrit_fc"]) == pytest.approx(fine_steps()[15] * 1e15, rel=1e-4)
    assert float(printed["qcrit_6t_fc"]) == pytest.approx(readout.reference_charges()[20] * 1e15, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_reference", "no_vdd", "bad_vdd"])
def test_qcrit_post_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, capsys, damage):
    table = with_reference(qcrit_table(ladder_rows(fine_steps()[12])), lambda index: index >= 15)
    if damage == "no_reference":
        del table["xref7.q"]
    if damage != "missing":
        path = write_raw(tmp_path / "qcrit.raw", table)
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-800])
    vdd = {"no_vdd": None, "bad_vdd": "x"}.get(damage, str(VDD))
    assert run_qcrit_post(monkeypatch, tmp_path, vdd) == 1
    out = capsys.readouterr().out
    assert out.startswith("ERROR") and " = " not in out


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
