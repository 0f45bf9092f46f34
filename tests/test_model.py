import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402

FF = 1e-15


def test_charge_is_capacitance_times_distance():
    assert model.critical_charge(3.5 * FF, 0.73, 0.47) == pytest.approx(0.91 * FF, rel=1e-9)


@pytest.mark.parametrize("c_sn, v_trip, v_zero", [(3.5e-15, 0.47, 0.73), (3.5e-15, 0.5, 0.5), (0, 0.73, 0.47),
                                                  (-1e-15, 0.73, 0.47), (None, 0.73, 0.47), ("3.5f", 0.73, 0.47),
                                                  (3.5e-15, float("nan"), 0.47)])
def test_charge_refuses_a_zero_that_already_reads_one_or_a_garbled_value(c_sn, v_trip, v_zero):
    with pytest.raises(model.ModelError):
        model.critical_charge(c_sn, v_trip, v_zero)


def test_constant_capacitance_is_its_own_weighted_value():
    levels = np.linspace(0, 1.2, 25)
    assert model.charge_weighted_capacitance(levels, np.full(25, 3.5 * FF), 0.47, 0.73) == pytest.approx(3.5 * FF)


def test_weighted_capacitance_is_the_mean_over_the_swing():
    # C(V) = 2 fF + 2 fF/V x V averages to 2 fF + 1 fF/V x (low + high) from low to high.
    levels = np.linspace(0, 1.2, 61)
    caps = (2 + 2 * levels) * FF
    assert model.charge_weighted_capacitance(levels, caps, 0.2, 0.8) == pytest.approx(3.0 * FF, rel=1e-6)
    assert model.charge_weighted_capacitance(levels, caps, 0.0, 0.2) == pytest.approx(2.2 * FF, rel=1e-6)


@pytest.mark.parametrize("levels, caps, low, high", [
    ([], [], 0.4, 0.7),
    ([0.0, 1.2], [3e-15], 0.4, 0.7),
    ([0.0, 0.6, 0.5, 1.2], [3e-15] * 4, 0.4, 0.7),
    ([0.0, 0.6, 1.2], [3e-15, -1e-15, 3e-15], 0.4, 0.7),
    ([0.0, 0.6, 1.2], [3e-15, float("nan"), 3e-15], 0.4, 0.7),
    ([0.0, 0.6, 1.2], [3e-15] * 3, 0.4, 1.3),
    ([0.0, 0.6, 1.2], [3e-15] * 3, 0.7, 0.4),
])
def test_weighted_capacitance_refuses_a_broken_table_or_swing(levels, caps, low, high):
    with pytest.raises(model.ModelError):
        model.charge_weighted_capacitance(levels, caps, low, high)


def test_let_of_a_known_charge_and_its_depth():
    assert model.let_crit(1.5, 1.0) == pytest.approx(0.1)
    assert model.let_crit(0.9, 2.0) == pytest.approx(model.let_crit(0.9, 1.0) / 2)
    assert model.let_crit(0.9, 0.5) == pytest.approx(0.12)


@pytest.mark.parametrize("charge, depth", [(0, 1), (1, 0), (-1, 1), (1, -0.5), (None, 1), ("one", 1)])
def test_let_refuses_a_garbled_input(charge, depth):
    with pytest.raises(model.ModelError):
        model.let_crit(charge, depth)


def test_strike_time_constant_at_one_micron_and_its_scaling():
    assert model.strike_tau(1.0) == pytest.approx(0.225e-9, rel=0.01)
    assert model.strike_tau(2.0) == pytest.approx(4 * model.strike_tau(1.0))
    with pytest.raises(model.ModelError):
        model.strike_tau(0)


def waveforms():
    times = np.linspace(0, 1.2e-6, 121)
    zero = 0.45 + 0.01 * times / 1e-6     # rises 10 mV a microsecond
    bitline = np.full_like(times, 1.08)
    return times, zero, bitline


def test_zero_level_at_a_hold_of_zero():
    times, zero, bitline = waveforms()
    # 0.45 V floating at 20 ns plus 0.16 of the 0.12 V precharge step
    level = model.read_zero_level(0.0, times, zero, times, bitline, 1.2, 0.16)
    assert level == pytest.approx(0.45 + 0.0002 + 0.16 * 0.12, abs=1e-6)


def test_zero_level_follows_the_hold():
    times, zero, bitline = waveforms()
    early = model.read_zero_level(100e-9, times, zero, times, bitline, 1.2, 0.0)
    late = model.read_zero_level(900e-9, times, zero, times, bitline, 1.2, 0.0)
    assert late - early == pytest.approx(0.008, rel=1e-6)


@pytest.mark.parametrize("hold", [-1e-9, 1.19e-6, float("nan"), None])
def test_zero_level_refuses_a_hold_outside_the_waveform(hold):
    times, zero, bitline = waveforms()
    with pytest.raises(model.ModelError):
        model.read_zero_level(hold, times, zero, times, bitline, 1.2, 0.16)


def test_zero_level_refuses_a_broken_waveform():
    times, zero, bitline = waveforms()
    zero[5] = float("nan")
    with pytest.raises(model.ModelError):
        model.read_zero_level(100e-9, times, zero, times, bitline, 1.2, 0.16)
    with pytest.raises(model.ModelError):
        model.read_zero_level(100e-9, times[:1], zero[:1], times, bitline, 1.2, 0.16)


def test_false_upset_is_the_gaussian_tail():
    assert model.false_upset(0.01, 0.01) == pytest.approx(0.158655, rel=1e-5)
    assert model.false_upset(0.03, 0.01) == pytest.approx(1.3499e-3, rel=1e-3)


@pytest.mark.parametrize("margin, sigma", [(0.1, 0), (0.1, -0.01), (-0.01, 0.01), (0, 0.01), (None, 0.01)])
def test_false_upset_refuses_a_garbled_input(margin, sigma):
    with pytest.raises(model.ModelError):
        model.false_upset(margin, sigma)


def test_array_takes_the_worse_margin_in_either_order():
    sigma = 0.01
    worse = model.false_upset(0.03, sigma)
    both = model.array_false_upset(0.03, 0.08, sigma)
    assert both == model.array_false_upset(0.08, 0.03, sigma)
    # 128 cells at the worse margin dominate, the other 128 add nearly nothing
    assert both == pytest.approx(1 - (1 - worse) ** 128, rel=1e-6)
    assert both == pytest.approx(128 * worse, rel=0.1)


def test_array_keeps_tiny_probabilities():
    p = model.array_false_upset(0.25, 0.4, 0.012)
    assert 0 < p == pytest.approx(128 * model.false_upset(0.25, 0.012), rel=1e-6)
    assert math.isfinite(p)


def test_array_refuses_an_odd_checkerboard():
    with pytest.raises(model.ModelError):
        model.array_false_upset(0.2, 0.2, 0.01, cells=255)


def test_storage_node_noise_refers_the_comparator_through_the_bitline_gain():
    assert model.qcrit.storage_node_noise(0.3e-3, 0.8e-3, 2.0) == pytest.approx(0.5e-3, rel=1e-9)
    assert model.qcrit.storage_node_noise(0.0, 0.8e-3, 0.5) == pytest.approx(1.6e-3, rel=1e-9)
    assert model.qcrit.storage_node_noise(0.2e-3, 0.0, 2.0) == pytest.approx(0.2e-3, rel=1e-9)


@pytest.mark.parametrize("read, comparator, gain", [(0.2e-3, 0.8e-3, 0), (0.2e-3, 0.8e-3, -2.0),
                                                    (-0.2e-3, 0.8e-3, 2.0), (0.2e-3, -0.8e-3, 2.0),
                                                    (None, 0.8e-3, 2.0), (0.2e-3, float("nan"), 2.0)])
def test_storage_node_noise_refuses_a_garbled_input(read, comparator, gain):
    with pytest.raises(model.ModelError):
        model.qcrit.storage_node_noise(read, comparator, gain)


# SAFE HOLD
US = 1e-6
HOLDS = np.linspace(0, 100 * US, 101)


def test_safe_hold_where_the_zero_comes_within_six_sigma():
    # The '0' rises 5 mV/us from 0.3 V, so it is 60 mV under a 0.64 V trip at 56 us.
    zero = 0.3 + 5e-3 * HOLDS / US
    hold, bound = model.qcrit.safe_hold(HOLDS, zero, np.full_like(HOLDS, 1.2), 0.64, 10e-3)
    assert hold == pytest.approx(56 * US, rel=1e-9) and not bound
    assert model.qcrit.safe_hold(HOLDS, zero, np.full_like(HOLDS, 1.2), 0.64, 10e-3, sigmas=3)[0] == \
        pytest.approx(62 * US, rel=1e-9)


@pytest.mark.parametrize("one_slope, expected", [(7e-3, 56 * US), (20e-3, 30 * US)])
def test_safe_hold_takes_the_margin_that_closes_first(one_slope, expected):
    # The '1' falls from 1.3 V and comes within 60 mV of the trip at 85.7 us, or at 30 us when it falls faster.
    zero = 0.3 + 5e-3 * HOLDS / US
    one = 1.3 - one_slope * HOLDS / US
    assert model.qcrit.safe_hold(HOLDS, zero, one, 0.64, 10e-3)[0] == pytest.approx(expected, rel=1e-9)
    assert model.qcrit.safe_hold(HOLDS, np.full_like(HOLDS, 0.3), one, 0.64, 10e-3)[0] == \
        pytest.approx(0.6 / one_slope * US, rel=1e-9)


def test_safe_hold_is_a_bound_when_the_span_runs_out():
    hold, bound = model.qcrit.safe_hold(HOLDS, np.full_like(HOLDS, 0.47), np.full_like(HOLDS, 1.2), 0.73, 14e-3)
    assert hold == pytest.approx(100 * US) and bound


def test_safe_hold_refuses_a_margin_short_from_the_start():
    with pytest.raises(model.ModelError, match="shortest hold"):
        model.qcrit.safe_hold(HOLDS, np.full_like(HOLDS, 0.6), np.full_like(HOLDS, 1.2), 0.64, 10e-3)


@pytest.mark.parametrize("holds, zero, one, sigma", [
    (HOLDS[::-1], np.full(101, 0.4), np.full(101, 1.2), 10e-3),
    (HOLDS, np.full(100, 0.4), np.full(101, 1.2), 10e-3),
    (HOLDS, np.full(101, np.nan), np.full(101, 1.2), 10e-3),
    (HOLDS[:1], np.full(1, 0.4), np.full(1, 1.2), 10e-3),
    (HOLDS, np.full(101, 0.4), np.full(101, 1.2), 0.0),
    (HOLDS, np.full(101, 0.4), np.full(101, 1.2), "10m"),
])
def test_safe_hold_refuses_a_garbled_input(holds, zero, one, sigma):
    with pytest.raises(model.ModelError):
        model.qcrit.safe_hold(holds, zero, one, 0.64, sigma)


def test_safe_hold_follows_a_trip_that_falls_with_the_hold():
    holds = [0.0, 1.0, 2.0, 3.0]
    zeros, ones = [0.40] * 4, [1.2] * 4
    fixed = model.qcrit.safe_hold(holds, zeros, ones, 0.60, 0.01, 6.0)
    falling = model.qcrit.safe_hold(holds, zeros, ones, [0.60, 0.55, 0.50, 0.45], 0.01, 6.0)
    assert fixed == (3.0, True)
    assert falling[0] == pytest.approx(2.8) and falling[1] is False


def test_safe_hold_refuses_a_trip_list_of_the_wrong_length():
    with pytest.raises(model.ModelError):
        model.qcrit.safe_hold([0.0, 1.0, 2.0], [0.4] * 3, [1.2] * 3, [0.6, 0.6], 0.01)
