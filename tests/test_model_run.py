import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_run  # noqa: E402

VDD = 1.2


def linear_read(root, slope=-4.0):
    """A read that flips at root, with a bitline margin falling through zero there."""
    runs = []

    def measure(charge):
        runs.append(charge)
        return charge >= root, slope * (charge - root)

    return measure, runs


@pytest.mark.parametrize("root", [0.35, 0.9, 2.7])
def test_search_brackets_the_flip(root):
    measure, runs = linear_read(root)
    charge, count, low, high = model_run.search(measure, 3.0)
    assert low < root <= high and charge == (low + high) / 2
    assert charge == pytest.approx(root, rel=0.01)
    assert count == len(runs) <= model_run.STRIKE_LIMIT
    assert runs[:2] == [0.0, 3.0]


@pytest.mark.parametrize("guess", [0.899, 0.901])
def test_a_close_guess_closes_in_two_strikes(guess):
    measure, runs = linear_read(0.9)
    charge, count, _, _ = model_run.search(measure, 3.0, guess=guess)
    assert charge == pytest.approx(0.9, rel=0.01)
    assert count == 4


@pytest.mark.parametrize("guess", [0.6, 1.4])
def test_a_poor_guess_on_either_side_still_brackets_the_flip(guess):
    measure, _ = linear_read(0.9)
    assert model_run.search(measure, 3.0, guess=guess)[0] == pytest.approx(0.9, rel=0.01)


def test_search_ignores_a_margin_of_the_wrong_sign():
    def measure(charge):
        return charge >= 1.1, 0.3

    assert model_run.search(measure, 3.0, guess=1.05)[0] == pytest.approx(1.1, rel=0.01)


def test_search_refuses_a_cell_that_reads_one_without_a_strike():
    with pytest.raises(model_run.BenchError, match="no strike"):
        model_run.search(lambda charge: (True, -0.3), 3.0)


def test_search_refuses_a_top_strike_that_reads_zero():
    measure, _ = linear_read(3.5)
    with pytest.raises(model_run.BenchError, match="still reads '0'"):
        model_run.search(measure, 3.0)


def test_search_refuses_to_run_past_its_limit():
    def measure(charge):
        return charge >= 1.1, -0.6 * np.tanh((charge - 1.1) / 0.05)

    with pytest.raises(model_run.BenchError, match="did not close"):
        model_run.search(measure, 3.0, limit=6)


@pytest.mark.parametrize("bits, index", [([0, 0, 1, 1], 2), ([0, 1], 1), ([0, 0, 0, 1], 3)])
def test_first_one(bits, index):
    assert model_run.first_one(bits) == index


@pytest.mark.parametrize("bits", [[1, 1, 1], [0, 0, 0], [0, 1, 0, 1], []])
def test_first_one_refuses_a_broken_staircase(bits):
    with pytest.raises(model_run.BenchError):
        model_run.first_one(bits)


def staircase_table(levels, flip):
    """SN at each step's level from the write on, q high after the strobe from step flip on."""
    time = np.arange(0, model_run.T0 + len(levels) * model_run.STEP + 5e-9, 0.1e-9)
    sn = np.zeros_like(time)
    q = np.zeros_like(time)
    for k, level in enumerate(levels):
        start = model_run.T0 + k * model_run.STEP
        sn[time >= start + 10e-9] = level
        if k >= flip:
            q[(time >= start + 31e-9) & (time < start + 35e-9)] = VDD
    return {"time": time, "v(xs.sn)": sn, "v(q)": q, "v(rbl_a)": 1.1 - sn}


def test_staircase_reads_each_step():
    levels = [0.70, 0.72, 0.74, 0.76]
    found, bits, bitlines = model_run.staircase_reads(staircase_table(levels, 2), "v(xs.sn)", "v(q)", 4, VDD,
                                                      rbl="v(rbl_a)")
    assert found == pytest.approx(levels)
    assert list(bits) == [False, False, True, True]
    assert bitlines == pytest.approx([0.40, 0.38, 0.36, 0.34])


def test_staircase_refuses_a_missing_vector():
    with pytest.raises(model_run.BenchError):
        model_run.staircase_reads(staircase_table([0.7, 0.8], 1), "v(xs.sn)", "v(qq)", 2, VDD)


def test_staircase_refuses_a_step_past_the_run():
    with pytest.raises(model_run.BenchError):
        model_run.staircase_reads(staircase_table([0.7, 0.8], 1), "v(xs.sn)", "v(q)", 3, VDD)


def test_pulse_holds_its_charge_and_starts_at_the_strike():
    text = model_run.pulse(0.6e-15, 0.225e-9, 150e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(0.6e-15, rel=1e-9)
    assert values[1, 0] == pytest.approx(150e-9) and values[1, 1] == 0
    # The double exponential peaks at t = tau ln 2.
    assert values[np.argmax(values[:, 1]), 0] - 150e-9 == pytest.approx(0.225e-9 * np.log(2), abs=0.02e-9)


def test_strike_sources_split_one_and_a_half():
    body = "Isubstrate strike xs.sn PWL(0 0 1 0)\nIdrain strike xs.sn PWL(0 0 1 0)\n"
    written = model_run.strike_sources(body, 1e-15, 0.225e-9, 150e-9).split("\n")
    charges = []
    for line in written[:2]:
        values = np.array(line.split("PWL(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
        charges.append(np.trapezoid(values[:, 1], values[:, 0]))
    assert charges == pytest.approx([1e-15, 0.5e-15], rel=1e-9)


def test_strike_sources_refuse_a_deck_without_its_pulse():
    with pytest.raises(model_run.BenchError):
        model_run.strike_sources("Isubstrate strike xs.sn PWL(0 0 1 0)\n", 1e-15, 0.225e-9, 150e-9)


def test_set_params_sets_one_line_and_refuses_a_missing_one():
    body = ".param hold=100n\n.param holdover=1\n"
    assert model_run.set_params(body, {"hold": 3e-7}).startswith(".param hold=3e-07\n.param holdover=1")
    with pytest.raises(model_run.BenchError):
        model_run.set_params(body, {"charge": 1e-15})


def test_mismatch_header_swaps_only_the_mos_sections():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerRES.lib res_wcs\n.option seed=1 klu\n")
    swapped = model_run.mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in swapped and "cornerMOShv.lib mos_ss_mismatch\n" in swapped
    assert "res_wcs\n" in swapped and "seed=1" in swapped
    with pytest.raises(model_run.BenchError):
        model_run.mismatch_header(".lib /kit/nokit.lib typical\n")


def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(q)\n 0 0.1\n 1e-9 0.2\n")
    table = model_run.read_table(path)
    assert table["v(q)"] == pytest.approx([0.1, 0.2])


@pytest.mark.parametrize("text", ["", " time v(q)\n", " time v(q)\n 0 0.1 7\n 1 0.2 8\n", " time v(q)\n 0 x\n 1 y\n"])
def test_read_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(model_run.BenchError):
        model_run.read_table(path)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(model_run.BenchError):
        model_run.read_table(tmp_path / "none.txt")


def test_spread_takes_off_the_step():
    trips = [0.70, 0.72, 0.74, 0.76, 0.78]
    expected = np.sqrt(np.var(trips, ddof=1) - 0.008 ** 2 / 12)
    assert model_run.spread(trips, 0.008) == pytest.approx(expected)
    with pytest.raises(model_run.BenchError):
        model_run.spread([0.7, 0.71], 0.008)
    with pytest.raises(model_run.BenchError):
        model_run.spread([0.7, 0.7, 0.7], 0.008)


def test_integrated_noise_of_a_flat_density():
    frequency = np.geomspace(1e3, 1e10, 141)
    density = np.full_like(frequency, 10e-9)
    sigma = model_run.integrated_noise(frequency, density, 1e3, 50e6)
    assert sigma == pytest.approx(10e-9 * np.sqrt(50e6 - 1e3), rel=1e-3)
    with pytest.raises(model_run.BenchError):
        model_run.integrated_noise(frequency[:50], density[:50], 1e3, 50e6)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_run.main() == 1
    assert capsys.readouterr().out.startswith("ERROR")


def strobe(tau=40e-12, start_imbalance=1.5e-3, vdd=VDD, balance=0.6, sign=1):
    """A latch whose common level falls linearly from VDD to balance over 0.1 to 0.3 ns and whose imbalance
    grows from start_imbalance at the halfway point, 0.2 ns, with time constant tau."""
    time = np.arange(0, 0.8e-9, 1e-12)
    common = np.interp(time, [0.1e-9, 0.3e-9], [vdd, balance])
    imbalance = np.where(time >= 0.1e-9, start_imbalance * np.exp((time - 0.2e-9) / tau), 0.0)
    return time, sign * np.minimum(imbalance, vdd), common


@pytest.mark.parametrize("sign", [1, -1])
def test_regeneration_finds_tau_and_the_starting_imbalance(sign):
    time, imbalance, common = strobe(sign=sign)
    tau, start = model_run.regeneration(time, imbalance, common, VDD, 0.6)
    assert tau == pytest.approx(40e-12, rel=1e-3)
    assert start == pytest.approx(1.5e-3, rel=1e-3)


def test_regeneration_starts_at_the_halfway_level():
    time, imbalance, common = strobe(start_imbalance=3e-3)
    assert model_run.regeneration(time, imbalance, common, VDD, 0.6)[1] == pytest.approx(3e-3, rel=1e-3)
    # A balance point at 0.4 V puts halfway at 0.8 V, reached 33.3 ps later on the 3 V/ns fall.
    later = model_run.regeneration(time, imbalance, common, VDD, 0.4)[1]
    assert later == pytest.approx(3e-3 * np.exp(100 / 3 / 40), rel=2e-3)


def test_regeneration_refuses_a_latch_that_never_grows():
    time, imbalance, common = strobe()
    with pytest.raises(model_run.BenchError, match="never reached"):
        model_run.regeneration(time, np.full_like(time, 2e-3), common, VDD, 0.6)
    with pytest.raises(model_run.BenchError, match="never fell"):
        model_run.regeneration(time, imbalance, np.full_like(time, VDD), VDD, 0.6)
    with pytest.raises(model_run.BenchError):
        model_run.regeneration(time[:2], imbalance[:2], common[:2], VDD, 0.6)


def test_balance_level_refuses_a_latched_or_missing_point(capsys):
    assert model_run.balance_level("v(xcb.xn) = 5.968e-01\nv(xcb.xp) = 5.970e-01\n") == pytest.approx(0.5969)
    with pytest.raises(model_run.BenchError, match="latched"):
        model_run.balance_level("v(xcb.xn) = 2.0e-02\nv(xcb.xp) = 1.19e+00\n")
    with pytest.raises(model_run.BenchError, match="latched"):
        model_run.balance_level("v(xcb.xn) = 1.19e+00\nv(xcb.xp) = 2.0e-02\n")
    with pytest.raises(model_run.BenchError, match="no balance level"):
        model_run.balance_level("v(xcb.xn) = 5.968e-01\n")


def test_fine_staircase_spans_every_sample():
    coarse = {"v0": 0.5, "dv": 0.025, "nstep": 14}
    values = model_run.fine_staircase(coarse, [5, 3, 4], dv=0.008)
    levels = [values["v0"] + k * values["dv"] for k in range(values["nstep"])]
    assert levels[0] < 0.5 + 2 * 0.025 <= levels[1]
    assert levels[-1] >= 0.5 + 5 * 0.025 + 0.008
    assert values["nstep"] == 13


def test_fine_staircase_refuses_a_spread_past_its_limit():
    with pytest.raises(model_run.BenchError, match="more than"):
        model_run.fine_staircase({"v0": 0.5, "dv": 0.025, "nstep": 14}, [1, 13], dv=0.008, limit=30)


WINDOW = """.subckt window wbl0 wbl1 wbl2 wwlb0 wwlb1 wwlb2 rbl0 rbl1 rbl2 rsl0 rsl1 rsl2 vdd vss
{body}
.ends window
"""


@pytest.mark.parametrize("body, flat", [("Xr1c1 wbl1 wwlb1 rbl1 rsl1 vdd vss cell", False),
                                        ("X3 vss xr1c1_sn cap_cmim l=1.145u w=1.145u", True)])
def test_flat_window(body, flat):
    assert model_run.flat_window(WINDOW.format(body=body)) is flat


@pytest.mark.parametrize("text", ["", WINDOW.format(body="Xr0c1 wbl1 wwlb0 rbl1 rsl0 vdd vss cell")])
def test_flat_window_refuses_a_netlist_without_the_struck_cell(text):
    with pytest.raises(model_run.BenchError):
        model_run.flat_window(text)


def test_flatten_renames_only_window_nodes():
    text = ".save v(xw.xr1c1.sn) v(xs.sn) v(xcs.xn)\nIsub strike xw.xr1c0.sn PWL(0 0)"
    assert model_run.flatten(text) == ".save v(xw.xr1c1_sn) v(xs.sn) v(xcs.xn)\nIsub strike xw.xr1c0_sn PWL(0 0)"


def test_level_at_read_adds_the_bitline_step_at_the_level_20_ns_after_the_strike():
    hold = {"times": np.array([0.0, 1e-6]), "zero": np.array([0.40, 0.50]), "zero_bitline": np.array([1.0, 1.0])}
    levels, coupling = np.array([0.0, 1.2]), np.array([0.10, 0.10])
    level, share = model_run.level_at_read(hold, levels, coupling, 1.2, 0.5e-6, "zero")
    assert share == pytest.approx(0.10)
    assert level == pytest.approx(0.40 + 0.10 * (0.5e-6 + model_run.LEAD) / 1e-6 + 0.10 * 0.2)


def test_level_at_read_refuses_a_hold_past_the_run():
    hold = {"times": np.array([0.0, 1e-6]), "one": np.array([1.1, 1.0]), "one_bitline": np.array([1.2, 1.2])}
    with pytest.raises(model_run.model.ModelError, match="does not cover"):
        model_run.level_at_read(hold, np.array([0.0, 1.2]), np.array([0.1, 0.1]), 1.2, 2e-6, "one")
