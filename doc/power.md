# Supply current

ketrad runs one scan every 100 us. Between scans it is idle with the host's clock stopped, or, in a host-timed scan (MODE = 2), it holds the written array with the clock stopped. Its average supply current is the charge of one scan's busy part plus the idle or hold current over the rest of the period, divided by the period. The power bench (benches/power_run.py, figures in benches/power_post.py) measures the analog part on transistors and adds the scan controller's share from a gate-level estimate. It prints the figure for a plain scan with HOLD = 10 (i_avg_hold10_ua) and for a host-timed scan whose hold fills the period (i_avg_hosted_ua), and the row's figure, i_avg_ua, is the larger.

## Analog part

The bench is a command that runs two decks side by side, each in its own ngspice with one thread, on the corner's netlist from signoff: the periphery from its schematics and the drawn array from its extracted netlist, with the controller in d_cosim. Both start from power-up at tt.

- benches/power_scan.sp runs a plain scan, HOLD = 10, MODE = 0 and INVERT = 1, from 50 ns, and DONE rises at 1.83 us. Its window runs from START to 50 ns after DONE, and its idle current is the mean over the later half of the last 300 ns of the 2.19 us run, once both halves agree within 10%.
- benches/power_hosted.sp runs a host-timed scan (host pins in benches/rig_hosted.spice). START at 50 ns writes with MODE = 2 and INVERT = 0, and MODE and INVERT then move to 0 and 1, which the waking START must not latch. The host stops CLK in its low phase from 247.5 ns to 1.2475 us, and the START at 1.26 us wakes the read, which ends at 3.04 us. Its window runs from START to 50 ns after DONE and holds the 1 us of stopped clock. The hold current is read over the last 300 ns of the stop in the same way and continued for the rest of the period, so the hold fills the 100 us.

The hold current is read late in the stop because the macro still settles from power-up for about 800 ns. In a first version the host-timed scan came first in one deck, and the current 450 to 750 ns after power-up still fell by 11% between the halves of its window. The two decks run side by side, because one deck of both scans took about 870 s of one core and started last among the whole-macro benches, which set CI's wall time.

The bench also reads both scans back: every cell must read its checkerboard, the reference row included, and UPSETS and REF_UPSETS must be 0, so the inverse checkerboard is read on transistors in CI.

Each block draws through its own 0 V meter, so the bench splits the same average by block. The meters are placed by scripts/gen_top.py (inside the periphery) and scripts/gen_rig.py (master current and array). They change no node of the other benches. The bench fails if the blocks do not add up to the whole within 1%.

| figure | block | meters |
|---|---|---|
| i_bias_ua | master current, bias mirror and the EN buffer | Vmeter_master, Vmeter_bias |
| i_vref_ua | VREF buffer | Vmeter_vref |
| i_read_ua | read paths, their PRE_B and REN buffers, and the array's own supply | Vmeter_read, Vmeter_array |
| i_drivers_ua | row drivers (WWLB and RSL), column drivers and their input buffers | Vmeter_drivers |
| i_comparators_ua | StrongARM comparators and the strobe buffer | Vmeter_comparators |

Note that the read current of the '1' cells appears under the drivers. It enters through the RSL pull-ups of the unselected rows' drivers, not through the read paths. In the run below the drivers drew 261 pC between 1.1 us and 1.85 us, where their current exceeds 1 mA during each row read, and under 1 pC during the writes before that.

## Controller estimate

The controller draws nothing in d_cosim, so benches/controller_power.py estimates its share and the bench runs it into the run folder's `controller/`:

- Yosys synthesises rtl/scan_ctrl.sv from source on the kit's standard cells with the typical Liberty (sg13g2_stdcell_typ_1p20V_25C.lib). The kit's clock-gate cells in the RTL are kept as instances. One sg13g2_buf_8 is placed on the CLK port to stand for the clock tree, so the clock net's wire and pin charge is counted.
- Icarus simulates the netlist with the kit's Verilog cell models and the behavioural macro model (rtl/macro_model.sv) answering q, in benches/tb_controller_power.sv, once for each scan. HOLD and the host's times come from the .param lines of the two decks, and the clock period and phase from the rig's d_osc. Each VCD covers the window of its deck, and the clock stops at its end. OpenSTA charges the clock network at the clock's own frequency even where the VCD shows CLK stopped (about 40 uW, 20 pJ for each 0.5 us of stop in a trial), so the gate-level host-timed run stops CLK for two periods only and runs the rest of its scan that much earlier. Its DONE is compared with the deck's after that shift, and the rest of the hold counts as leakage like the rest of the period.
- OpenSTA (`sta`, benches/controller_power.tcl) reads the VCD and reports the power at tt. Wire loads come from the Liberty's wire-load selection for the synthesised area (5k for about 19,400 um2), and each control output is loaded with the input pin of the periphery buffer it drives.
- The current is the window's energy (total power times the window) plus the leakage over the rest of the 100 us, divided by 1.2 V and the period. In a host-timed hold CLK is stopped, so the leakage stands for the whole hold.

The bench fails if any step fails, if a report is missing or can't be read, if any pin lacks activity from the VCD, if a gate-level scan breaks the macro model's protocol or strobes other than 16 rows, or if its DONE is more than 1 ns from the transistor-level DONE of the same scan. The estimate exists only at tt, because only the typical Liberty is used, and the bench refuses other corners.

OpenSTA counts the clock pins of the flip-flops about twice with the kit's Liberty, so it reads a copy without the default internal_power groups of input pins (doc/notes/controller-power-liberty.md).

What is left out:

- glitches, because the gate-level simulation has no delays,
- the buffers of a real clock tree beyond the one port buffer, and routed wire, for which the wire-load model stands,
- the 2 C between the tt corner (27 C) and the Liberty (25 C).

## Results at tt

Run: the `power` bench in the CI run of commit 2802ca8 (build/signoff/ketrad/spec/power/tt). The analog figures are from the transistor-level runs with the extracted array and its reference row, the sixteen extracted read slices and the schematics of the rest of the periphery. The controller is a gate-level estimate.

| part | plain scan, HOLD = 10 (uA) | host-timed scan (uA) | source |
|---|---|---|---|
| master current, bias mirror | 1.019 | 1.017 | transistor level |
| VREF buffer | 0.089 | 0.089 | transistor level |
| read paths and array | 0.186 | 0.212 | transistor level, extracted array and read slices |
| row and column drivers | 2.483 | 1.562 | transistor level |
| comparators | 0.178 | 0.171 | transistor level, extracted read slices |
| analog part | 3.956 | 3.050 | transistor level |
| scan controller | 3.240 | 3.468 | gate-level estimate |
| total | 7.196 | 6.518 | against at most 10 |

The plain scan's window was 1830.1 ns with 292.7 pC, and the idle current was 1.048 uA. The host-timed window was 3040.1 ns with 204.7 pC, and the hold current with CLK stopped was 1.035 uA. Both scans read back right. avg_current is 7.20 uA, from the plain scan. The drawn read slices added about 0.05 uA to the read paths and comparators against the schematic blocks of the CI run of af63636 (7.149 and 6.477 uA in all). The controller has 141 flip-flops and 5 clock gates, used 364 pJ in the plain scan's window and 391 pJ in the host-timed one (with CLK stopped for two periods), and leaks 253 nW.

Before the reference row, the CI run of commit f4d38eb gave 6.574 and 5.567 uA, with the drivers at 2.183 and 0.936 uA and the controller at 2.997 and 3.208 uA. The row adds a write step, a seventeenth read and sixteen WBLB gates, and the drivers' share rose by 0.30 uA in the plain scan and 0.63 uA in the host-timed one. A reference '1' holds its read gate at full VDD and sinks more than a 2T '1' from RSL, which the drivers' meter carries, but we did not trace the rise further.

The drivers drew less in the run of f4d38eb than in the first CI run of the microwatt hold (2.66 and 1.24 uA, commit bea084b). Between those two runs the bitlines came to stay precharged from the write into the read (doc/notes/bitline-precharge-hold.md).

The host-timed scan's read drew less charge than the plain scan's. The row drivers carry the read current of the '1' cells, so a '1' read after a hold of about 2.4 us, which has drooped, sinks less charge.

A longer internal hold adds about 0.59 pJ a cycle in the controller (654 pJ at HOLD = 500), and EN stays low through it. With the analog part of the HOLD = 10 scan (3.956 uA), which was not simulated at longer holds, the estimate (`python3 benches/controller_power.py build/lead/ctl_hN --hold N` on the RTL of commit 2802ca8) crosses 10 uA between HOLD = 564 (6.031 uA for the controller, 9.987 uA in all) and HOLD = 565 (10.001 uA). The prescaler makes the controller's share step a little, so HOLD = 568 gives 10.006 uA, and every hold that was run from 565 to 572, and 576, lies above 10 uA. The longest internal hold under 10 uA is therefore 564 cycles, 5.6 us. Longer holds are timed by the host with CLK stopped, at about 6.5 uA whatever their length.

The first release's controller, ungated through the hold and with EN high from START, used 459 pJ for the scan of HOLD = 10 (4.01 uA, CI run of commit 4fa36bb).

ngspice's analysis took 15.6 CPU-minutes for the two decks together in the same CI run (scripts/cpu_time.py), which run at the same time. Synthesis, the two gate-level simulations and OpenSTA together take about 5 s.
