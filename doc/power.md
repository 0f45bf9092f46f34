# Supply current

ketrad runs one scan every 100 us and is idle in between, with the host's clock stopped. Its average supply current is the charge of one scan plus the idle current over the rest of the period, divided by the period. The power bench (benches/power.sp, post script benches/power_post.py) measures the analog part on transistors and adds the scan controller's share from a gate-level estimate made in the same post script.

## Analog part

The deck runs the rig of the whole macro from power-up at tt: the periphery from its schematics, the drawn array from its extracted netlist, and the controller in d_cosim with HOLD = 10, MODE = 0 and INVERT = 0. The whole macro draws through Vmeter. The scan window runs from START (50 ns) to 50 ns after DONE rises, and the idle current is the mean over the last 150 ns of the 2.4 us run, once the two halves of the last 300 ns agree within 10%.

Each block draws through its own 0 V meter, so the post script splits the same average by block. The meters are placed by scripts/gen_top.py (inside the periphery) and scripts/gen_rig.py (master current and array). They change no node of the other benches. The post script fails if the blocks do not add up to the whole within 1%.

| figure | block | meters |
|---|---|---|
| i_bias_ua | master current, bias mirror and the EN buffer | Vmeter_master, Vmeter_bias |
| i_vref_ua | VREF buffer | Vmeter_vref |
| i_read_ua | read paths, their PRE_B and REN buffers, and the array's own supply | Vmeter_read, Vmeter_array |
| i_drivers_ua | row drivers (WWLB and RSL), column drivers and their input buffers | Vmeter_drivers |
| i_comparators_ua | StrongARM comparators and the strobe buffer | Vmeter_comparators |

Note that the read current of the '1' cells appears under the drivers. It enters through the RSL pull-ups of the unselected rows' drivers, not through the read paths. In the run below the drivers drew 261 pC between 1.1 us and 1.85 us, where their current exceeds 1 mA during each row read, and under 1 pC during the writes before that.

## Controller estimate

The controller draws nothing in d_cosim, so benches/controller_power.py estimates its share and the post script runs it into the run folder's `controller/`:

- Yosys synthesises rtl/scan_ctrl.sv from source on the kit's standard cells with the typical Liberty (sg13g2_stdcell_typ_1p20V_25C.lib). The kit's clock-gate cells in the RTL are kept as instances. One sg13g2_buf_8 is placed on the CLK port to stand for the clock tree, so the clock net's wire and pin charge is counted.
- Icarus simulates the netlist with the kit's Verilog cell models and the behavioural macro model (rtl/macro_model.sv) answering q, in benches/tb_controller_power.sv. HOLD, MODE, INVERT, the reset and start times come from the .param line of benches/power.sp, and the clock period and phase from the rig's d_osc. The VCD covers the same window as the analog part, and the clock stops at its end.
- OpenSTA (`sta`, benches/controller_power.tcl) reads the VCD and reports the power at tt. Wire loads come from the Liberty's wire-load selection for the synthesised area (5k for about 19,400 um2), and each control output is loaded with the input pin of the periphery buffer it drives.
- The current is the window's energy (total power times the window) plus the leakage over the rest of the 100 us, divided by 1.2 V and the period.

The post script fails if any step fails, if a report is missing or can't be read, if any pin lacks activity from the VCD, if the gate-level scan breaks the macro model's protocol or strobes other than 16 rows, or if its DONE is more than 1 ns from the transistor-level DONE. The estimate exists only at tt, because only the typical Liberty is used, and the post script refuses other corners.

OpenSTA counts the clock pins of the flip-flops about twice with the kit's Liberty, so it reads a copy without the default internal_power groups of input pins (doc/notes/controller-power-liberty.md).

What is left out:

- glitches, because the gate-level simulation has no delays,
- the buffers of a real clock tree beyond the one port buffer, and routed wire, for which the wire-load model stands,
- the 2 C between the tt corner (27 C) and the Liberty (25 C).

## Results at tt

Run: the `power` bench in the CI run of commit 4fa36bb, with the clock-gated rtl/scan_ctrl.sv (four sg13g2_lgcp_1 groups). A `signoff sim signoff/ketrad.toml power --corner tt` run before that commit gave the same figures. The analog figures are from the transistor-level run with the extracted array and the periphery's schematics. The controller is a gate-level estimate.

| part | average current (uA) | source |
|---|---|---|
| master current, bias mirror | 1.019 | transistor level |
| VREF buffer | 0.087 | transistor level |
| read paths and array | 0.164 | transistor level, extracted array |
| row and column drivers | 2.651 | transistor level |
| comparators | 0.134 | transistor level |
| analog part (i_analog_ua) | 4.055 | transistor level |
| scan controller (i_controller_ua) | 4.015 | gate-level estimate |
| total (i_avg_ua) | 8.070 | against at most 10 |

The scan window was 1800.1 ns with 304.1 pC, and the idle current was 1.033 uA. The gated controller has 122 flip-flops and used 459 pJ in the window (255 uW, of which 58 uW in the clock network), and it leaks 228 nW.

The ungated controller of commit 2f3d211, estimated the same way (`python3 benches/controller_power.py build/power_wip/ctl_ungated --rtl build/power_wip/scan_ctrl_ungated.sv` on a copy of that RTL), used 959 pJ a scan (533 uW) for 8.18 uA, which would bring the total to 12.2 uA.

The bench took 8.5 minutes of one core, of which ngspice's analysis was 500 s. Synthesis, the gate-level simulation and OpenSTA together take about 3 s.
