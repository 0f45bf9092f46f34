import re

import pytest

import controller_power
import gen_rig
from controller_power import ROOT, EstimateError

DECK = """ketrad supply current: a plain scan
.include $ROOT/benches/rig.spice
.param mode=0 invert=1 hold=12 t_reset=20n t_start=50n
.end
"""

HOSTED = """ketrad supply current: a host-timed scan
.include $ROOT/benches/rig_hosted.spice
.param hold=12 t_reset=20n t_hosted=50n t_mode=100n
.param t_clk_stop=247.5n t_clk_run=1.2475u t_wake=1.26u
.end
"""

RIG = """* CLOCK
.model clock_source d_osc cntl_array=[0 2] freq_array=[100meg 100meg] duty_cycle=0.5 init_phase={phase}
+ rise_delay=10p fall_delay=10p
Aclk clk_rate clk_d clock_source
"""

LIBERTY = """library (demo) {
  cell (flop) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "D";
        rise_power (scalar) { values ("1"); }
      }
      internal_power () {
        when : "!D";
        rise_power (scalar) { values ("2"); }
      }
      internal_power () {
        rise_power (scalar) { values ("DEFAULT_CLK"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        rise_power (scalar) { values ("ONLY_D"); }
      }
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ("3"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("DEFAULT_Q"); }
      }
    }
  }
  wire_load_selection ("routing") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 3175, 0_5k);
    wire_load_from_area (3175, 6350, 1k);
  }
  default_wire_load_selection : "routing";
}
"""

REPORT = """Annotated 5565 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-04 1.000000e-05 5.000000e-08 2.100500e-04  70.0%
------------------------------------------------------------------------
Total                3.000000e-04 2.000000e-04 2.000000e-07 5.002000e-04 100.0%
                            60.0%        40.0%         0.0%
"""

VCD = """$timescale
\t1ps
$end
$scope module tb_controller_power $end
$var wire 1 ! clk $end
$upscope $end
$enddefinitions $end
#50000
$dumpvars
0!
$end
#55000
1!
#1845000
"""


# DECK SETTINGS
@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("100meg", 100e6), ("1m", 1e-3), ("1.5u", 1.5e-6),
                                         ("10", 10.0), ("2.5e-9", 2.5e-9), ("50ns", 50e-9)])
def test_spice_number_known_answers(text, value):
    assert controller_power.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n20", "1..2", "vdd"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(EstimateError):
        controller_power.spice_number(text)


def test_scan_settings_known_answer():
    settings = controller_power.scan_settings(DECK)
    assert settings == {"hold": 12, "mode": 0, "invert": 1, "t_reset": pytest.approx(20e-9),
                        "t_start": pytest.approx(50e-9)}


@pytest.mark.parametrize("broken", [DECK.replace("hold=12 ", ""), DECK.replace("hold=12", "hold=1.5"),
                                    DECK.replace("t_start=50n", "t_start=10n"), "no parameters\n"])
def test_scan_settings_refuse_missing_or_broken(broken):
    with pytest.raises(EstimateError):
        controller_power.scan_settings(broken)


def test_hosted_settings_known_answer():
    settings = controller_power.hosted_settings(HOSTED)
    assert settings == {"hold": 12, "t_reset": pytest.approx(20e-9), "t_hosted": pytest.approx(50e-9),
                        "t_mode": pytest.approx(100e-9), "t_clk_stop": pytest.approx(247.5e-9),
                        "t_clk_run": pytest.approx(1.2475e-6), "t_wake": pytest.approx(1.26e-6)}


@pytest.mark.parametrize("broken", [HOSTED.replace("t_mode=100n", ""), HOSTED.replace("t_wake=1.26u", "t_wake=1.2u"),
                                    HOSTED.replace("t_hosted=50n", "t_hosted=10n"), DECK])
def test_hosted_settings_refuse_missing_or_out_of_order(broken):
    with pytest.raises(EstimateError):
        controller_power.hosted_settings(broken)


def test_scan_runs_shorten_the_stopped_clock_only():
    runs = controller_power.scan_runs(controller_power.scan_settings(DECK), controller_power.hosted_settings(HOSTED))
    assert list(runs) == ["scan", "hosted"]
    plain, plain_shift = runs["scan"]
    assert plain == controller_power.scan_settings(DECK) and plain_shift == 0
    hosted, shift = runs["hosted"]
    assert shift == pytest.approx(1e-6 - controller_power.GATE_LEVEL_STOP)
    assert hosted["mode"] == 2 and hosted["invert"] == 0 and hosted["mode_next"] == 0 and hosted["invert_next"] == 1
    assert hosted["t_start"] == pytest.approx(50e-9) and hosted["t_clk_stop"] == pytest.approx(247.5e-9)
    assert hosted["t_clk_run"] - hosted["t_clk_stop"] == pytest.approx(controller_power.GATE_LEVEL_STOP)
    assert hosted["t_wake"] + shift == pytest.approx(1.26e-6)


def test_scan_runs_refuse_a_stop_shorter_than_the_gate_level_one():
    short = HOSTED.replace("t_clk_run=1.2475u", "t_clk_run=257.5n").replace("t_wake=1.26u", "t_wake=270n")
    with pytest.raises(EstimateError):
        controller_power.scan_runs(controller_power.scan_settings(DECK), controller_power.hosted_settings(short))


@pytest.mark.parametrize("phase, first_rise", [(180, 0.0), (0, 5e-9), (90, 2.5e-9), (270, 7.5e-9)])
def test_clock_settings_follow_the_oscillator(phase, first_rise):
    clock = controller_power.clock_settings(RIG.format(phase=phase))
    assert clock["period"] == pytest.approx(10e-9)
    assert clock["first_rise"] == pytest.approx(first_rise, abs=1e-15)


@pytest.mark.parametrize("broken", [RIG.format(phase=180).replace("[100meg 100meg]", "[100meg 50meg]"),
                                    RIG.format(phase=180).replace(" init_phase=180", ""),
                                    "Vclk clk 0 1\n"])
def test_clock_settings_refuse_a_broken_clock(broken):
    with pytest.raises(EstimateError):
        controller_power.clock_settings(broken)


# LIBERTY
def test_default_input_power_dropped_only_beside_conditions():
    text, dropped = controller_power.drop_default_input_power(LIBERTY)
    assert dropped == 1
    assert "DEFAULT_CLK" not in text
    assert "ONLY_D" in text and "DEFAULT_Q" in text
    assert text.count("{") == text.count("}")
    assert controller_power.drop_default_input_power(text)[1] == 0


@pytest.mark.parametrize("broken", [LIBERTY + "}", LIBERTY[:-3]])
def test_unbalanced_liberty_fails(broken):
    with pytest.raises(EstimateError):
        controller_power.drop_default_input_power(broken)


@pytest.mark.parametrize("area, model", [(100, "0_1k"), (700, "0_5k"), (3175, "1k")])
def test_wire_load_follows_area(area, model):
    assert controller_power.wire_load_for_area(LIBERTY, area) == model


def test_wire_load_refuses_area_outside_table_or_no_selection():
    with pytest.raises(EstimateError):
        controller_power.wire_load_for_area(LIBERTY, 7000)
    with pytest.raises(EstimateError):
        controller_power.wire_load_for_area(LIBERTY.replace("default_wire_load_selection", "other"), 100)


# REPORTS
def test_synthesis_area_takes_the_controller():
    log = "Chip area for module '\\other': 5.0\nChip area for module '\\scan_ctrl': 19305.2916\n"
    assert controller_power.synthesis_area(log) == pytest.approx(19305.2916)
    with pytest.raises(EstimateError):
        controller_power.synthesis_area("Chip area for module '\\other': 5.0\n")


def test_power_report_known_answer():
    power = controller_power.power_report(REPORT)
    assert power == {"internal": pytest.approx(3e-4), "switching": pytest.approx(2e-4),
                     "leakage": pytest.approx(2e-7), "total": pytest.approx(5.002e-4)}


@pytest.mark.parametrize("broken", ["", REPORT.replace("3.000000e-04", "n/a"), REPORT + REPORT,
                                    REPORT.replace("5.002000e-04", "1.000400e-03")])
def test_power_report_refuses_missing_garbled_or_inconsistent(broken):
    with pytest.raises(EstimateError):
        controller_power.power_report(broken)


def test_vcd_span_known_answer():
    assert controller_power.vcd_span(VCD) == (pytest.approx(50e-9), pytest.approx(1845e-9))
    assert controller_power.vcd_span(VCD.replace("1ps", "1ns")) == (pytest.approx(50e-6), pytest.approx(1845e-6))


@pytest.mark.parametrize("broken", [VCD.replace("1ps", "1 furlong"), VCD.replace("#50000\n", ""), ""])
def test_vcd_span_refuses_broken_files(broken):
    with pytest.raises(EstimateError):
        controller_power.vcd_span(broken)


def test_figure_read_once():
    assert controller_power.figure("t_done_ns = 1800.000\nupsets = 0\n", "t_done_ns") == pytest.approx(1800)
    with pytest.raises(EstimateError):
        controller_power.figure("t_done_ns = 1\nt_done_ns = 2\n", "t_done_ns")
    with pytest.raises(EstimateError):
        controller_power.figure("upsets = 0\n", "t_done_ns")


# CURRENT
def test_average_current_known_answer():
    power = {"total": 500e-6, "leakage": 0.2e-6}
    current = controller_power.average_current(power, 1.8e-6, 100e-6, 1.2)
    assert current == pytest.approx((500e-6 * 1.8e-6 + 0.2e-6 * 98.2e-6) / (1.2 * 100e-6))
    assert current == pytest.approx(7.664e-6, rel=1e-3)
    swapped = controller_power.average_current({"total": 0.2e-6, "leakage": 500e-6}, 1.8e-6, 100e-6, 1.2)
    assert swapped > 10 * current


@pytest.mark.parametrize("window, period, vdd", [(200e-6, 100e-6, 1.2), (0.0, 100e-6, 1.2), (1e-6, 100e-6, 0.0)])
def test_average_current_refuses_impossible_windows(window, period, vdd):
    with pytest.raises(EstimateError):
        controller_power.average_current({"total": 1e-4, "leakage": 1e-7}, window, period, vdd)


# LOADS
def loaded_ports(tcl):
    ports = set()
    for listed, single in re.findall(r"^set_load\s.*\[get_ports (?:\{([^}]*)\}|([^\s\]]+))\]", tcl, re.M):
        ports |= {name.replace("[*]", "") for name in (listed or single).split()}
    return ports


def test_loaded_ports_known_answer():
    tcl = "set_load 2 [get_ports {wsel[*] en}]\nset_load 3 [get_ports strobe]\n# set_load 1 [get_ports busy]\n"
    assert loaded_ports(tcl) == {"wsel", "en", "strobe"}
    assert loaded_ports("set_load 2 [all_outputs]\n") == set()


def test_every_control_into_the_macro_is_loaded():
    controls = {re.sub(r"\d+$", "", name) for name in gen_rig.CONTROLS}
    assert {"wsel", "wsel_ref", "rsel", "rsel_ref", "strobe"} <= controls
    assert loaded_ports((ROOT / "benches" / "controller_power.tcl").read_text()) == controls
