import numpy as np
import pytest

import readout
import reference_cell as bench
from rawfile import write_raw

VDD = 1.2
FC = 1e-15


def threshold_measure(thresholds, runs=None):
    """Each case flips from its threshold up."""
    def measure(asked):
        if runs is not None:
            runs.append(asked)
        return {case: [charge >= thresholds[case] for charge in charges] for case, charges in asked.items()}
    return measure


def reference_ranges():
    return {case: bench.RANGES[bench.CASES[case][0]] for case in bench.CASES}


# SEARCH
@pytest.mark.parametrize("threshold", [3.1 * FC, 62 * FC, 410 * FC])
def test_search_closes_on_a_known_threshold(threshold):
    thresholds = {case: threshold for case in bench.CASES}
    thresholds["paper_d"] = 0.041 * FC
    runs = []
    results, count = bench.search(threshold_measure(thresholds, runs), reference_ranges())
    for case, (charge, bound, disorder) in results.items():
        assert thresholds[case] <= charge <= thresholds[case] * (1 + bench.RESOLUTION)
        assert not bound and disorder == 0
    assert count == len(runs) <= 5
    assert runs[0]["q_high"] == list(bench.RANGES["reference"])


def test_a_node_that_holds_at_the_top_is_a_lower_bound():
    thresholds = {case: 50 * FC for case in bench.CASES}
    thresholds["qb_low"] = 5000 * FC
    thresholds["paper_d"] = 0.3 * FC
    results, _ = bench.search(threshold_measure(thresholds), reference_ranges())
    assert results["qb_low"] == (bench.RANGES["reference"][1], True, 0)
    assert not results["qb_high"][1]


def test_a_bottom_that_flips_fails():
    thresholds = {case: 50 * FC for case in bench.CASES}
    thresholds["q_low"] = 0.5 * FC
    with pytest.raises(readout.BenchError):
        bench.search(threshold_measure(thresholds), reference_ranges())


def test_a_run_without_every_result_fails():
    def short(asked):
        return {case: [True] for case in asked}
    with pytest.raises(readout.BenchError):
        bench.search(short, reference_ranges())


def test_bracket_counts_from_the_highest_charge_that_held():
    assert bench.bracket([(1, False), (4, True), (2, False), (8, True)]) == (2, 4)
    assert bench.bracket([(1, False), (2, False)]) == (2, None)
    assert bench.bracket([(3, True)]) == (None, 3)


# FIGURES
def results(q_high, q_low, qb_high, qb_low, paper=0.2, bounds=()):
    found = {"q_high": q_high, "q_low": q_low, "qb_high": qb_high, "qb_low": qb_low, "paper_d": paper}
    return {case: (charge * FC, case in bounds, 0) for case, charge in found.items()}


def test_figures_known_answer():
    lines = bench.figures(results(90, 70, 300, 400), 30 * FC)
    assert lines["qcrit_q_fc"] == pytest.approx(70)
    assert lines["qcrit_qb_fc"] == pytest.approx(300)
    assert lines["qcrit_ref_fc"] == pytest.approx(70)
    assert lines["qcrit_6t_fc"] == pytest.approx(30)
    assert lines["qcrit_ratio"] == pytest.approx(70 / 30)
    assert lines["qcrit_paper_d_fc"] == pytest.approx(0.2)
    assert lines["qcrit_ref_lower_bound"] == 0


@pytest.mark.parametrize("q_pair, qb_pair, node, weakest", [
    ((80, 120), (300, 200), "q", 80),
    ((120, 80), (200, 300), "q", 80),
    ((300, 200), (80, 120), "qb", 80),
    ((200, 300), (120, 80), "qb", 80),
])
def test_the_weaker_case_and_node_set_the_figure(q_pair, qb_pair, node, weakest):
    lines = bench.figures(results(*q_pair, *qb_pair), 40 * FC)
    assert lines[f"qcrit_{node}_fc"] == pytest.approx(weakest)
    assert lines["qcrit_ref_fc"] == pytest.approx(weakest)
    assert lines["qcrit_ratio"] == pytest.approx(weakest / 40)


def test_lower_bounds_are_flagged_only_where_they_set_the_figure():
    lines = bench.figures(results(1000, 1000, 1000, 640, bounds={"q_high", "q_low", "qb_high"}), 30 * FC)
    assert lines["qcrit_q_lower_bound"] == 1 and lines["qcrit_q_fc"] == pytest.approx(1000)
    assert lines["qcrit_qb_lower_bound"] == 0 and lines["qcrit_ref_lower_bound"] == 0
    assert lines["qcrit_ref_fc"] == pytest.approx(640)
    lines = bench.figures(results(1000, 1000, 1000, 1000, bounds={"q_high", "q_low", "qb_high", "qb_low"}), 30 * FC)
    assert lines["qcrit_ref_lower_bound"] == 1 and lines["qcrit_ref_fc"] == pytest.approx(1000)


def test_figures_without_a_6t_figure_fail():
    with pytest.raises(readout.BenchError):
        bench.figures(results(90, 70, 300, 400), 0.0)


# STRIKES
@pytest.mark.parametrize("case, level", [("q_high", 1), ("q_low", 0), ("qb_high", 1), ("qb_low", 0), ("paper_d", 1)])
def test_each_node_is_struck_in_the_direction_its_junctions_collect(case, level):
    assert bench.node_level(case) == level
    node = f"x{case}0.{bench.CASES[case][2]}"
    words = bench.strike_line(f"{case}0", node, 5 * FC, level).split()
    assert words[1:3] == ([node, "0"] if level else ["vdd", node])


def test_strike_has_the_qcrit_bench_form():
    assert bench.SHAPE in (bench.BENCHES / "rig_reference.spice").read_text()
    with pytest.raises(readout.BenchError):
        bench.strike_line("x", "n", 0.0, 1)


# RUN TABLES
def step(time, at, before, after):
    return np.where(time < at, before, after)


def search_table(path, ends, check=1.0):
    """A run of one copy of each case in asked, each written from the opposite value and ending at ends[case]."""
    time = np.linspace(0, bench.STRIKE_AT + bench.SETTLE + 5e-9, 2001)
    columns = {"time": time, "check": step(time, bench.STRIKE_AT, 0.0, check)}
    for case, end in ends.items():
        stored = bench.CASES[case][1]
        written = step(time, bench.WL_AT + 2e-9, (1 - stored) * VDD, stored * VDD)
        columns[f"x{case}0.q"] = np.where(time < bench.STRIKE_AT + 1e-9, written, end)
    return readout.load(write_raw(path / "search.raw", columns))


def test_flips_reads_the_end_of_each_copy(tmp_path):
    ends = {"q_high": 0.0, "q_low": 0.0, "qb_high": VDD, "qb_low": VDD, "paper_d": 0.45 * VDD}
    asked = {case: [10 * FC] for case in ends}
    found = bench.flips(search_table(tmp_path, ends), asked, VDD)
    assert found == {"q_high": [True], "q_low": [False], "qb_high": [True], "qb_low": [False], "paper_d": [True]}


def test_a_reference_copy_between_levels_fails(tmp_path):
    ends = {"q_high": 0.5 * VDD}
    with pytest.raises(readout.BenchError):
        bench.flips(search_table(tmp_path, ends), {"q_high": [10 * FC]}, VDD)


def test_a_strike_of_the_wrong_charge_fails(tmp_path):
    ends = {"q_high": VDD}
    with pytest.raises(readout.BenchError):
        bench.flips(search_table(tmp_path, ends, check=0.5), {"q_high": [10 * FC]}, VDD)


def test_a_missing_copy_fails(tmp_path):
    with pytest.raises(readout.BenchError):
        bench.flips(search_table(tmp_path, {"q_high": VDD}), {"q_low": [10 * FC]}, VDD)


def test_a_garbled_run_fails(tmp_path):
    path = tmp_path / "search.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(readout.BenchError):
        readout.load(path)


def read_table(path, one_reads=(0.05, 0.05), zero_reads=(VDD, VDD), one_end=VDD, zero_end=0.0):
    time = np.linspace(0, 400e-9, 4001)
    columns = {"time": time}
    for stored, bitlines, end in ((1, one_reads, one_end), (0, zero_reads, zero_end)):
        written = step(time, bench.WL_AT + 2e-9, (1 - stored) * VDD, stored * VDD)
        columns[f"xread{stored}.q"] = step(time, 350e-9, written, end)
        rbl = np.full_like(time, VDD)
        for start, level in zip(bench.READS_AT, bitlines):
            rbl = np.where((time >= start) & (time <= start + bench.READ_PULSE), level, rbl)
        columns[f"read{stored}_rbl"] = rbl
    return readout.load(write_raw(path / "fixture.raw", columns))


def test_reads_known_answer(tmp_path):
    assert bench.reads(read_table(tmp_path), VDD) == (0, 0)


def test_wrong_reads_and_lost_data_count(tmp_path):
    assert bench.reads(read_table(tmp_path, one_reads=(0.05, VDD)), VDD) == (1, 0)
    assert bench.reads(read_table(tmp_path, zero_reads=(0.6, 0.6)), VDD) == (2, 0)
    assert bench.reads(read_table(tmp_path, one_end=0.0), VDD) == (1, 0)


def test_reads_without_a_bitline_fail(tmp_path):
    table = read_table(tmp_path)
    del table["read0_rbl"]
    with pytest.raises(readout.BenchError):
        bench.reads(table, VDD)
