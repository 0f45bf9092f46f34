import numpy as np
import pytest

import readout
from rawfile import write_raw

VDD = 1.2


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = readout.load(write_raw(tmp_path / "a.raw", {"time": time, "Xtop.Q3": 2 * time, "i(vsupply)": -time}))
    assert table["xtop.q3"][-1] == pytest.approx(2e-9)
    assert table["i(vsupply)"][5] == pytest.approx(-0.5e-9)


def test_wrdata_text(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time q0\n0 0\n1e-9 1.2\n")
    assert list(readout.load(path)["q0"]) == [0, 1.2]


@pytest.mark.parametrize("text", ["", "time q0\n0 0\n", "time q0\n0 0\n1e-9 x\n", "time q0\n0 0\n1e-9\n",
                                  "q0 time\n0 0\n1 1\n", "time q0\n1e-9 0\n0 1\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(readout.BenchError):
        readout.load(path)


def test_missing_and_truncated_raw_fail(tmp_path):
    with pytest.raises(readout.BenchError):
        readout.load(tmp_path / "none.raw")
    path = write_raw(tmp_path / "a.raw", {"time": np.linspace(0, 1, 5), "q0": np.zeros(5)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(readout.BenchError):
        readout.load(path)


def test_rising_edges_only_rising_and_interpolated():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    value = np.array([0, 0, 1, 1, 0, 0.0])
    assert readout.rising_edges(time, value, 0.5) == [pytest.approx(1.5)]
    assert readout.rising_edges(time, -value, -0.5) == [pytest.approx(3.5)]


def strobed_table(rows, period=30e-9, first=100e-9):
    """Strobe pulses of 10 ns every period, comparator outputs holding row k from strobe k on."""
    time = np.arange(0, first + period * (len(rows) + 1), 0.1e-9)
    table = {"time": time, "xtop.strobe_b": np.zeros_like(time)}
    for column in range(16):
        table[f"q{column}"] = np.zeros_like(time)
    for index, row in enumerate(rows):
        edge = first + index * period
        table["xtop.strobe_b"][(time >= edge) & (time < edge + 10e-9)] = VDD
        for column in range(16):
            table[f"q{column}"][time >= edge + 0.5e-9] = VDD * row[column]
    return table


def test_latched_rows_follow_strobes():
    expected = readout.checkerboard(1)
    rows, edges = readout.latched_rows(strobed_table(expected), VDD, strobe="xtop.strobe_b")
    assert rows == expected
    assert edges[1] - edges[0] == pytest.approx(30e-9, rel=1e-3)
    assert readout.mismatches(rows, readout.checkerboard(0)) != []


def test_latched_rows_need_every_strobe_and_clean_levels():
    table = strobed_table(readout.checkerboard()[:15])
    with pytest.raises(readout.BenchError):
        readout.latched_rows(table, VDD, strobe="xtop.strobe_b")
    table = strobed_table(readout.checkerboard())
    table["q3"] = table["q3"] * 0 + VDD / 2
    with pytest.raises(readout.BenchError):
        readout.latched_rows(table, VDD, strobe="xtop.strobe_b")


def test_checkerboard_polarity():
    plain = readout.checkerboard(0)
    assert plain[0][0] == 0 and plain[0][1] == 1 and plain[1][0] == 1
    assert readout.checkerboard(1)[0][0] == 1


def test_word_reads_lsb_first():
    time = np.array([0, 1.0])
    table = {"time": time, "w0": np.array([VDD, VDD]), "w1": np.zeros(2), "w2": np.array([VDD, VDD])}
    assert readout.word(table, "w", 3, 0.5, VDD) == 5


def test_flag_reads_one_pin():
    table = {"time": np.array([0, 1.0]), "up": np.array([0, VDD]), "down": np.array([VDD, 0])}
    assert readout.flag(table, "up", 0.9, VDD) == 1
    assert readout.flag(table, "down", 0.9, VDD) == 0


def test_flag_refuses_a_level_between_and_a_missing_pin():
    table = {"time": np.array([0, 1.0]), "up": np.array([0, VDD])}
    with pytest.raises(readout.BenchError):
        readout.flag(table, "up", 0.5, VDD)
    with pytest.raises((readout.BenchError, KeyError)):
        readout.flag(table, "fail_first", 0.9, VDD)


@pytest.mark.parametrize("reverse", [False, True])
def test_critical_charge_in_either_order(reverse):
    ladder = {(0, column): 0.1e-15 * (column + 1) for column in range(8)}
    if reverse:
        ladder = dict(reversed(list(ladder.items())))
    qcrit, disorder = readout.critical_charge(ladder, lambda cell: ladder[cell] >= 0.45e-15, 0)
    assert qcrit == pytest.approx(0.5e-15)
    assert disorder == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_critical_charge_is_the_step_above_the_highest_hold(reverse):
    ladder = {index: 1e-15 * (index + 1) for index in range(8)}
    flipped = {0: False, 1: True, 2: False, 3: True, 4: False, 5: True, 6: True, 7: True}
    if reverse:
        ladder = dict(reversed(list(ladder.items())))
    qcrit, disorder = readout.critical_charge(ladder, flipped.get, 0)
    assert qcrit == pytest.approx(6e-15, rel=1e-9)
    assert disorder == 2


def test_critical_charge_of_unequal_steps():
    ladder = {"a": 0.7e-15, "b": 1.3e-15, "c": 1.1e-15, "d": 2.9e-15, "e": 0.9e-15, "f": 1.7e-15}
    held = {"a", "c"}
    qcrit, disorder = readout.critical_charge(ladder, lambda cell: cell not in held, 0)
    assert qcrit == pytest.approx(1.3e-15, rel=1e-9)
    assert disorder == 1
    held = {"a", "e", "b"}
    assert readout.critical_charge(ladder, lambda cell: cell not in held, 0) == (pytest.approx(1.7e-15), 1)


def test_critical_charge_ignores_a_flip_beside_a_hold_at_the_same_charge():
    ladder = {"a": 1e-15, "b": 2e-15, "c": 2e-15, "d": 3e-15}
    qcrit, disorder = readout.critical_charge(ladder, lambda cell: cell in ("c", "d"), 0)
    assert qcrit == pytest.approx(3e-15)
    assert disorder == 0


@pytest.mark.parametrize("flips, clean", [(lambda q: True, 0), (lambda q: False, 0), (lambda q: q > 2e-15, 3),
                                         (lambda q: q < 2.5e-15, 0), (lambda q: q < 1.5e-15, 0)])
def test_critical_charge_refuses_a_broken_bracket(flips, clean):
    ladder = {index: 1e-15 * (index + 1) for index in range(4)}
    with pytest.raises(readout.BenchError):
        readout.critical_charge(ladder, lambda cell: flips(ladder[cell]), clean)


def test_critical_charge_refuses_an_empty_ladder_and_a_split_top_step():
    with pytest.raises(readout.BenchError):
        readout.critical_charge({}, lambda cell: True, 0)
    ladder = {"a": 1e-15, "b": 2e-15, "c": 2e-15}
    with pytest.raises(readout.BenchError, match="largest"):
        readout.critical_charge(ladder, lambda cell: cell == "b", 0)


def test_ladder_covers_zero_cells_once():
    ladder = readout.ladder_cells()
    pattern = readout.checkerboard()
    assert len(ladder) == 88 and all(pattern[row][col] == 0 for row, col in ladder)
    for parity in (0, 1):
        fine = sorted(charge for (row, _), charge in ladder.items() if row < 8 and row % 2 == parity)
        assert len(fine) == len(set(fine)) == 32
        assert fine[0] == pytest.approx(0.5e-15) and fine[-1] == pytest.approx(3.0e-15)
    coarse = sorted(charge for (row, _), charge in ladder.items() if row >= 8)
    assert len(coarse) == 24 and coarse[0] > 3.0e-15 and coarse[-1] == pytest.approx(15e-15)
    assert all(row < 11 for row, _ in ladder)


def test_reference_ladder_reaches_100_fc_in_fine_steps():
    charges = readout.reference_charges()
    assert len(charges) == readout.REFERENCE_STEPS
    assert charges[-1] == pytest.approx(100e-15)
    assert charges[0] < 10e-15
    assert max(high / low for low, high in zip(charges, charges[1:])) < 1.2


def test_strike_current_integrates_to_its_charge():
    tau = 0.225e-9
    time = np.linspace(0, 30 * tau, 20001)
    current = [readout.strike_current(1e-15, tau, moment) for moment in time]
    assert np.trapezoid(current, time) == pytest.approx(1e-15, rel=1e-3)
    assert readout.strike_current(1e-15, tau, -1e-12) == 0
    assert time[int(np.argmax(current))] == pytest.approx(tau * np.log(2), rel=0.02)


def test_storage_node_on_schematic_and_extracted_names():
    schematic = {"xarray.xr9c5.sn": np.array([0.4]), "xarray.xr9c4.sn": np.array([1.1])}
    extracted = {"xarray.xr9c5_sn": np.array([0.5])}
    assert readout.storage_node(schematic, 9, 5)[0] == pytest.approx(0.4)
    assert readout.storage_node(schematic, 9, 4)[0] == pytest.approx(1.1)
    assert readout.storage_node(extracted, 9, 5)[0] == pytest.approx(0.5)
    with pytest.raises(readout.BenchError):
        readout.storage_node(extracted, 5, 9)


def test_reference_node_is_row_16_of_the_array():
    schematic = {"xarray.xr16c3.q": np.array([1.2]), "xarray.xr15c3.sn": np.array([0.4])}
    extracted = {"xarray.xr16c4_q": np.array([0.1])}
    assert readout.reference_node(schematic, 3)[0] == pytest.approx(1.2)
    assert readout.reference_node(extracted, 4)[0] == pytest.approx(0.1)
    with pytest.raises(readout.BenchError):
        readout.reference_node(extracted, 3)
    with pytest.raises(readout.BenchError):
        readout.reference_node({"xrefrow.xc3.q": np.array([1.2])}, 3)
