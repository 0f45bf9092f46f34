import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_long  # noqa: E402
import model_run  # noqa: E402

FF = 1e-15
US = 1e-6
BODY = "Vclk clk_src 0 0\n.options method=gear reltol=1e-4\n.control\ntran 0.2n $&t_stop 0 $&t_limit\n.endc\n"


@pytest.mark.parametrize("hold, text", [(0.1e-6, "0p1us"), (1e-6, "1us"), (10e-6, "10us"), (75e-6, "75us"),
                                        (100e-6, "100us"), (2.5e-6, "2p5us")])
def test_label(hold, text):
    assert model_long.label(hold) == text


@pytest.mark.parametrize("hold", [0, -1e-6, float("nan"), "ten", None])
def test_label_refuses_a_garbled_hold(hold):
    with pytest.raises(model_run.BenchError):
        model_long.label(hold)


def test_grid_only_where_the_run_sets_its_own_step():
    write_end = model_run.T_END + 20e-9
    assert model_long.grid_windows("model_hold.sp", {}) == []
    assert model_long.grid_windows("model_strike.sp", {"hold": 100e-9}) == []
    assert model_long.grid_windows("model_trip.sp", {"t_max": 10e-9}) == []
    assert model_long.grid_windows("model_hold.sp", {"t_hold": 100e-6, "t_max": 10e-9}) == [(0.0, write_end)]
    strike = model_long.grid_windows("model_strike.sp", {"hold": 40e-6, "t_max": 10e-9})
    assert strike[0] == (0.0, write_end)
    assert strike[1] == pytest.approx((model_run.T_END + 40e-6, model_run.T_END + 40e-6 + 36e-9))


def grid_times(body):
    line = next(line for line in body.split("\n") if line.startswith("Vgrid "))
    values = np.array(line.split("PWL(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert not values[:, 1].any()
    return values[:, 0]


def test_grid_puts_a_corner_every_step_before_the_control_section():
    body = model_long.with_grid(BODY, [(0.0, 70e-9), (40.05e-6, 40.086e-6)])
    assert body.index("Vgrid ") < body.index("Rgrid ") < body.index(".control")
    times = grid_times(body)
    assert times.size == 701 + 361
    assert times[0] == 0 and times[700] == pytest.approx(70e-9) and times[-1] == pytest.approx(40.086e-6)
    assert np.diff(times[:701]) == pytest.approx(np.full(700, 0.1e-9))


def test_grid_merges_windows_that_overlap():
    times = grid_times(model_long.with_grid(BODY, [(0.0, 10e-9), (5e-9, 12e-9)]))
    assert times.size == 121 and np.all(np.diff(times) > 0)


def test_grid_refuses_a_deck_without_one_control_section():
    with pytest.raises(model_run.BenchError):
        model_long.with_grid(BODY.replace(".control\n", ""), [(0.0, 10e-9)])
    with pytest.raises(model_run.BenchError):
        model_long.with_grid(BODY + ".control\n", [(0.0, 10e-9)])


def fake_strikes(root):
    """Strikes that read '1' from root on, each logged with its name and charge."""
    runs = []

    def simulate(name, total):
        runs.append((name, total))
        return total >= root, root - total, 0.5 + total / 3.5

    return model_long.Strikes(simulate, "strike_10us"), runs


def test_each_strike_runs_once():
    strikes, runs = fake_strikes(0.6)
    assert strikes(0.7) == (True, pytest.approx(-0.1))
    assert strikes(0.0)[0] is False and strikes(0.7)[0] is True
    assert runs == [("strike_10us_1", 0.7), ("strike_10us_2", 0.0)]
    assert strikes.level(0.7) == pytest.approx(0.7)


def test_point_brackets_the_flip_from_the_model_guess():
    strikes, runs = fake_strikes(0.6)
    charge, _, low, high = model_long.transistor_point(strikes, 0.59)
    assert low < 0.6 <= high and charge == pytest.approx(0.6, rel=0.01)
    charges = [total for _, total in runs]
    assert charges[0] == 0.0 and len(charges) == len(set(charges))


def test_point_of_a_cell_upset_with_no_strike():
    strikes, runs = fake_strikes(0.0)
    assert model_long.transistor_point(strikes, 0.0) is None
    assert runs == [("strike_10us_1", 0.0)]


def test_point_without_a_model_guess_still_searches():
    strikes, _ = fake_strikes(0.3)
    assert model_long.transistor_point(strikes, 0.0)[0] == pytest.approx(0.3, rel=0.01)


def test_model_charge_and_a_zero_past_the_trip():
    levels = np.linspace(0, 1.2, 25)
    caps = np.full(25, 3.5 * FF)
    assert model_long.model_charge(levels, caps, 0.64, 0.38) == pytest.approx(0.91 * FF, rel=1e-9)
    assert model_long.model_charge(levels, caps, 0.64, 0.64) == 0.0
    assert model_long.model_charge(levels, caps, 0.64, 0.74) == 0.0


def hold_run(zero, one):
    times = np.linspace(0, 100 * US, 1001)
    return {"times": times, "zero": zero(times), "one": one(times)}


@pytest.mark.parametrize("late", [False, True])
def test_largest_change_in_either_order(late):
    first = hold_run(lambda t: 0.3 + 5e3 * t, lambda t: np.full_like(t, 1.2))
    bump = (lambda t: 0.3 + 5e3 * t + 0.8e-3 * (t > 40 * US)) if late else \
        (lambda t: 0.3 + 5e3 * t + 0.8e-3 * (t < 5 * US))
    second = hold_run(bump, lambda t: np.full_like(t, 1.2))
    holds = (1 * US, 10 * US, 50 * US)
    assert model_long.largest_change(first, second, "zero", holds) == pytest.approx(0.8e-3)
    assert model_long.largest_change(second, first, "zero", holds) == pytest.approx(0.8e-3)
    assert model_long.largest_change(first, second, "one", holds) == 0


def test_largest_change_refuses_a_hold_past_the_run():
    first = hold_run(lambda t: 0.3 + 5e3 * t, lambda t: np.full_like(t, 1.2))
    with pytest.raises(model_run.BenchError):
        model_long.largest_change(first, first, "zero", (1 * US, 120 * US))
    with pytest.raises(model_run.BenchError):
        model_long.largest_change(first, first, "zero", ())


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_long.main() == 1
    assert capsys.readouterr().out.startswith("ERROR")


def test_trip_after_droop_falls_with_the_ones():
    assert model_long.trip_after_droop(0.66, 0.2, 0.15) == pytest.approx(0.63)
    assert model_long.trip_after_droop(0.66, 0.2, 0.0) == pytest.approx(0.66)


def test_trip_after_droop_ignores_a_one_that_rose():
    assert model_long.trip_after_droop(0.66, 0.2, -0.01) == pytest.approx(0.66)


@pytest.mark.parametrize("slope, droop", [(1.2, 0.1), (float("nan"), 0.1), (0.2, float("inf"))])
def test_trip_after_droop_refuses_a_broken_slope_or_droop(slope, droop):
    with pytest.raises(model_long.BenchError):
        model_long.trip_after_droop(0.66, slope, droop)
