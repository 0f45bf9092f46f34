# Scan controller

The scan controller (rtl/scan_ctrl.sv) sequences the wake, write, hold and read of every scan and runs the hold search. A plain scan with a hold of 100 cycles takes 175 clock cycles from START to DONE, and a monitor holds for most of its period, so the controller must cost little while it waits. Most of its registers hold still for nearly all cycles, so we clock them through the kit's integrated clock gate, sg13g2_lgcp_1, instantiated in the RTL so that synthesis keeps it. The cell's latch is open while CLK is low, so an enable computed from the state register is sampled before the next rising edge.

## Waits and the VREF enable

Every wait runs on a 4-bit prescaler: the settle before a short hold's write, the hold itself and the 128-cycle wake of a host-timed scan. A wait of N cycles loads N mod 16 into the prescaler and N / 16 into a block count, and the sequencer group is clocked only on the edges where the prescaler reaches zero. A wait therefore keeps its one-cycle resolution, and only the prescaler's four flip-flops and the gate cells see every edge.

EN rises exactly 128 cycles before row 0's strobe. For a hold of 116 cycles or less it rises at START and the write waits. For a longer hold the write starts at once and EN rises during the write (holds of 117 to 128 cycles) or on the hold edge that sees the prescaler at 14 in block 7. Between the trials of a hold search EN stays high when the next hold is at most 128 cycles, because VREF is then already settled.

With MODE = 2 the write ends in PARK instead of HOLD. The edge after the write end parks the write drivers, drops BUSY and raises HOLDING, so the host may stop CLK from there. PARK wakes on a START that comes after START has been seen low, loads a 125-cycle wait and runs it as a hold, so row 0 is strobed 128 cycles after that edge. That START latches nothing.

## Register groups

| group | registers | flip-flops | clock |
|---|---|---|---|
| prescaler | tick | 4 | free-running |
| sequencer | state, count, blocks, pre_b, en, armed | 24 | START in IDLE, the prescaler at zero in a wait, START or START low in PARK, every edge otherwise |
| search and status | lower, upper, hold_found, search, hosted, pass, trial_failed, bisect, found, busy, done, holding, fail_first, ceiling | 59 | START in IDLE, DECIDE, FINISH, the last row's compare, the first PARK edge and the waking START |
| upset count | upsets, upset_addr | 17 | START in IDLE, the write's start, each row's compare |
| row select and release | row_select, load_on, strobe_on, released (falling edge) | 19 | READ |
| write drivers | wsel, wdata (one flop per half), wen | 5 | the write's start, WRITE, the first edge of HOLD or PARK |

Each group's always_ff block assigns its registers only in the states that its enable covers. A new assignment in another state needs the enable widened too, or the register will not load there. The release flop samples on the falling edge of the gated read clock, which still pulses on the edge that ends the read.

The controller's current comes from the gate-level estimate in the power bench (doc/power.md). `python3 benches/controller_power.py FOLDER --hold N` runs the same estimate for another HOLD of the plain scan. It gave 338 pJ for the scan of HOLD = 10 and 382 pJ for the host-timed scan, 993 pJ at HOLD = 1010 and 1716 pJ at HOLD = 2010, so a long internal hold costs about 0.72 pJ a cycle (doc/notes/controller-wait-energy.md). With the precharge held from the start of the write, the CI run of commit f4d38eb gave 336 and 361 pJ.

## Simulation models

The logic bench (benches/logic.sh) compiles the RTL with the kit's Verilog model of the cell from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog, read as a library. The d_cosim build (`make rtl`) uses a copy of that model in build/rtl/sg13g2_cells.v with its timescale set to 1ns/1ns. The kit writes 1ns/10ps, and a 10 ps precision would shrink the d_cosim shim's tolerance for a rejected analog step from 1 ns to 10 ps (doc/notes/cosim-clock.md). The cell models have no delays, so nothing else changes.

The whole macro was run once with the gated controller in d_cosim, `signoff sim signoff/ketrad.toml scan --corner tt --out build/ctrl_wip/scan` after `make all`. It printed misreads = 0 and upsets = 1 in 8 min of wall time.

## Logic bench

The bench runs its cases around rtl/macro_model.sv, among them never-fails, first-fails, START while BUSY, a stopped clock, a cell that fails in one polarity only, holds on both sides of each block of 16 up to 2047 cycles, MODE = 1 with HOLD = 0, HOLD_FOUND = 0 written back as HOLD, a second scan after an idle window with CLK stopped, and host-timed scans (CLK stopped for 20 and 30 us in the hold, START held high through the write, and a retention failure). Each case checks that DONE rises, and every scan's settle is checked at 128 cycles. A monitor also checks every strobe of every scan. Row r must be the row after the last one strobed, and it must be strobed exactly HOLD + 3r cycles after the write end (the last fall of wsel). A plain scan takes HOLD from the host (at least 3), and a search takes row 0's own hold, which run_search compares with the reference trial. The macro model also counts a cell that rises beside a written '0' of an unselected row, a write step that starts with the precharge off, and a read of row 0 whose precharge began after the write end. Each miss counts into `failures`.

| figure | value | run |
|---|---|---|
| logic.failures | 0 (3008 strobes checked) | `bash benches/logic.sh` |
| logic.unknown_outputs | 0 | same run |

The planted fault tests/faults/hold_count_one_late.patch loads the hold wait with one cycle too many, write_order_lifts_even_rows.patch selects every row for the pattern step again, and precharge_only_before_read.patch leaves the bitlines floating until the cycle before row 0's read. In the CI run of commit f4d38eb the bench printed failures = 1168, 34 and 71 under them.

## Flow

flow/run.sh runs the kit's stock ORFS flow (platform ihp-sg13g2) from rtl/scan_ctrl.sv to the filled, routed layout, as the command bench `flow`. It works in $SIGNOFF_DIR, or build/ctrl_wip/flow without it, and starts from RTL every time. The flow's own `make lvs` fails as installed, so the script stops at `finish` and no LVS of the controller is run.

| setting | value |
|---|---|
| clock | 10 ns on clk |
| input delay | 4 ns, because the comparators settle 3 ns after the strobe edge |
| output delay | 2 ns |
| CORNERS | slow fast, from the kit's sg13g2_stdcell_slow_1p08V_125C and fast_1p32V_m40C Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.65 |

The kit's Liberty is a later revision than the platform's copy, so the flow and the slack runs both read the kit's. After the flow, OpenROAD checks antennas on 6_final.odb. OpenSTA then reads 6_final.v and 6_final.spef with one corner loaded at a time, with the project's SDC, propagated clocks and a 5% derate (early 0.95, late 1.05). The violations figure is the sum of the detailed router's DRC report and the antenna nets, and the report's count must match the router's last iteration. flow/figures.py reads the reports and refuses a missing or garbled one.

Synthesis gives 133 flip-flops, 5 clock gates and 2,388 cells in all.

| figure | value |
|---|---|
| flow.violations | 0 |
| flow.setup_slack_ns (slow, 5% derate) | 0.748 |
| flow.hold_slack_ns (fast, 5% derate) | 0.166 |

The figures are those of the `flow` bench in the CI run of commit f4d38eb. The controller with prescaled waits and the host-timed mode, before the write order and the precharge changed, gave 0.724 and 0.176 ns (`bash flow/run.sh` with SIGNOFF_DIR=build/lead/flow, 7 min 33 s of wall time on 2 cores), and the first release's controller 0.712 and 0.176 ns. The worst setup path runs from the falling-edge flop `released` to an rsel output, which has half a cycle less the output delay.
