# Supply current

ketrad runs one scan every 100 us. Between scans it is idle with the host's clock stopped, or, in a host-timed scan (MODE = 2), it holds the written array with the clock stopped. Its average supply current is the charge of one scan's busy part plus the idle or hold current over the rest of the period, divided by the period. The power bench (benches/power.sp, post script benches/power_post.py) measures the analog part on transistors and adds the scan controller's share from a gate-level estimate made in the same post script. It prints the figure for a plain scan with HOLD = 10 (i_avg_hold10_ua) and for a host-timed scan whose hold fills the period (i_avg_hosted_ua), and the row's figure, i_avg_ua, is the larger.

## Analog part

The deck runs the rig of the whole macro from power-up at tt: the periphery from its schematics, the drawn array from its extracted netlist, and the controller in d_cosim. The host pins come from benches/rig_power.spice:

- The plain scan, HOLD = 10, MODE = 0 and INVERT = 1, starts at 50 ns and DONE rises at 1.80 us. Its window runs from START to 50 ns after DONE, and its idle current is the mean over the later half of the 300 ns before the host-timed scan starts, once both halves agree within 10%.
- The host-timed scan starts at 2.16 us with MODE = 2 and INVERT = 0. MODE and INVERT then move back to 0 and 1, which the waking START must not latch. The host stops CLK in its low phase from 2.3475 to 2.8475 us, and the START at 2.86 us wakes the read, which ends at 4.61 us. Its window runs from START to 50 ns after DONE and includes the 500 ns of hold with CLK stopped. Its hold current is read over the last 300 ns of that stop in the same way and continued for the rest of the period, so the hold fills the 100 us.

The plain scan comes first because the macro still settles from power-up for about 500 ns after the first write, which an earlier order put into the hold current. The post script also reads both scans back: every cell must read its checkerboard and UPSETS must be 0, so the inverse checkerboard is read on transistors in CI.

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
- Icarus simulates the netlist with the kit's Verilog cell models and the behavioural macro model (rtl/macro_model.sv) answering q, in benches/tb_controller_power.sv, once for each scan. HOLD and the host's times come from the .param lines of benches/power.sp, and the clock period and phase from the rig's d_osc. Each VCD covers the same window as the analog part, the host-timed one with the same stop of CLK, and the clock stops at its end.
- OpenSTA (`sta`, benches/controller_power.tcl) reads the VCD and reports the power at tt. Wire loads come from the Liberty's wire-load selection for the synthesised area (5k for about 19,400 um2), and each control output is loaded with the input pin of the periphery buffer it drives.
- The current is the window's energy (total power times the window) plus the leakage over the rest of the 100 us, divided by 1.2 V and the period. In a host-timed hold CLK is stopped, so the leakage stands for the whole hold.

The post script fails if any step fails, if a report is missing or can't be read, if any pin lacks activity from the VCD, if a gate-level scan breaks the macro model's protocol or strobes other than 16 rows, or if its DONE is more than 1 ns from the transistor-level DONE of the same scan. The estimate exists only at tt, because only the typical Liberty is used, and the post script refuses other corners.

OpenSTA counts the clock pins of the flip-flops about twice with the kit's Liberty, so it reads a copy without the default internal_power groups of input pins (doc/notes/controller-power-liberty.md).

What is left out:

- glitches, because the gate-level simulation has no delays,
- the buffers of a real clock tree beyond the one port buffer, and routed wire, for which the wire-load model stands,
- the 2 C between the tt corner (27 C) and the Liberty (25 C).

## Results at tt

Run: `signoff sim signoff/ketrad.toml power --corner tt --out build/lead/power_tt`, with the controller of prescaled waits. The analog figures are from the transistor-level run with the extracted array and the periphery's schematics. The controller is a gate-level estimate.

| part | plain scan, HOLD = 10 (uA) | host-timed scan (uA) | source |
|---|---|---|---|
| master current, bias mirror | 1.020 | 1.016 | transistor level |
| VREF buffer | 0.088 | 0.060 | transistor level |
| read paths and array | 0.154 | 0.165 | transistor level, extracted array |
| row and column drivers | 2.662 | 2.252 | transistor level |
| comparators | 0.138 | 0.127 | transistor level |
| analog part | 4.062 | 3.619 | transistor level |
| scan controller | 3.019 | 3.379 | gate-level estimate |
| total | 7.081 | 6.998 | against at most 10 |

The plain scan's window was 1800.1 ns with 304.1 pC, and the idle current was 1.039 uA. The host-timed window was 2500.1 ns with 261.6 pC, and the hold current with CLK stopped was 1.029 uA. The controller has 133 flip-flops and 5 clock gates, used 338 pJ in the plain scan's window and 382 pJ in the host-timed one, and leaks 245 nW. Both scans read back right. avg_current is 7.08 uA, from the plain scan.

A longer internal hold adds about 0.72 pJ a cycle in the controller, while EN stays low through it, so the analog part hardly moves. With the analog part of the HOLD = 10 scan, the estimate (`python3 benches/controller_power.py build/lead/ctl_h --hold N`) crosses 10 uA between HOLD = 590 (5.938 uA for the controller, 9.9995 uA in all) and HOLD = 591 (10.01 uA). The longest internal hold under 10 uA is therefore 590 cycles, 5.9 us. Longer holds are timed by the host with CLK stopped, at 7.0 uA whatever their length.

The first release's controller, ungated through the hold and with EN high from START, used 459 pJ for the scan of HOLD = 10 (4.01 uA, CI run of commit 4fa36bb).

ngspice's analysis took 882 s at tt. Synthesis, the two gate-level simulations and OpenSTA together take about 5 s.
