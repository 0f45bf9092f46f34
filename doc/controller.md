# Scan controller

The scan controller (rtl/scan_ctrl.sv) sequences the wake, write, hold and read of every scan and runs the hold search. Besides the 16 x 16 array of 2T cells it writes and reads the hardened reference row, row 16, whose sixteen 7T latch cells sit beside row 15 and whose misreads are counted apart. A plain scan with a hold of 100 cycles takes 178 clock cycles from START to DONE, and a monitor holds for most of its period, so the controller must cost little while it waits. Most of its registers hold still for nearly all cycles, so we clock them through the kit's integrated clock gate, sg13g2_lgcp_1, instantiated in the RTL so that synthesis keeps it. The cell's latch is open while CLK is low, so an enable computed from the state register is sampled before the next rising edge.

## Ports

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | in | clock, 10 ns period |
| rst_n | 1 | in | asynchronous reset, active low |
| start | 1 | in | starts a run from IDLE, or wakes a host-timed hold |
| mode | 2 | in | 0 scan, 1 hold search, 2 host-timed scan |
| hold | 16 | in | hold in cycles (3 at least), or the ceiling of a search |
| invert | 1 | in | checkerboard polarity of a scan |
| q | 16 | in | comparator outputs of the row being read |
| busy | 1 | out | a run is under way |
| done | 1 | out | the last run has ended |
| upsets | 9 | out | 2T misreads of the last scan, saturating at 511 |
| upset_addr | 8 | out | {row, column} of the first 2T misread of the last scan |
| ref_upsets | 5 | out | reference row misreads of the run, saturating at 31 |
| hold_found | 16 | out | result of a hold search |
| fail_first | 1 | out | the search's first trial failed, or no margin was left |
| ceiling | 1 | out | the search was clean up to its ceiling |
| holding | 1 | out | host-timed hold under way |
| wsel | 16 | out | write select of each 2T row |
| wsel_ref | 1 | out | write select of the reference row (WL_REF) |
| wdata | 16 | out | write data of each column |
| wen | 1 | out | write drivers on |
| rsel | 16 | out | read select of each 2T row |
| rsel_ref | 1 | out | read select of the reference row (RSL_REF) |
| pre_b | 1 | out | bitline precharge, active low |
| ren | 1 | out | mirror loads on |
| strobe | 1 | out | comparator strobe |
| en | 1 | out | VREF buffer enable |

## Write

A write takes WRITE_CYCLES = 16 clock edges, from its start (edge 0, the last edge of the settle) to its end (edge 15, which drops the odd rows' select). Edge 0 raises wen, sets wdata to pattern A and starts the precharge. Pattern A is row 0's part of the checkerboard (0xAAAA, column 0 at '0', when INVERT is low or in the first pass of a search trial). Each step sets its data one edge ahead and holds its select high for two cycles.

| step | wdata | select high | rows |
|---|---|---|---|
| reference | A from the write's start | edges 1 to 3 | reference row (wsel_ref) |
| all '1' | '1' from edge 4 | edges 5 to 7 | every 2T row |
| pattern | A from edge 8 | edges 9 to 11 | even rows |
| inverse | ~A from edge 12 | edges 13 to 15 | odd rows |

The hold counts from edge 15, the write end. We put the reference step first for two reasons:

- The 2T steps keep their timing to the write end, so every 2T row floats as long as it would without the reference step (HOLD + 3r at its strobe, four cycles more for an even row).
- The reference step's swing on WBL and WBLB is over before any 2T cell is written, so it cannot move a written '0'.

wsel_ref is high only in its own step, while wen is high and no wsel bit is. The reference cell's access pair is on only then, because a select with WBL and WBLB parked at VSS would destroy a stored '1'. The macro drives each column's WBLB with ~wdata for row 16 alone, so the reference row is written from the same wdata and wen as the array. pre_b is low from the write's start until row 0's RSL falls.

## Read

The rows are read in order, 0 to 15 and then row 16, three cycles each (precharge, select, strobe). Row r is strobed exactly HOLD + 3r cycles after the write end, so row 16 is strobed at HOLD + 48. rsel_ref rises and is released like an rsel bit, half a cycle after its strobe. Row 16 is compared with row 0's pattern, so INVERT and the second pass of a search trial apply to it as they do to row 0. DONE rises on the edge that compares row 16.

Row 16's misreads go to REF_UPSETS alone:

- UPSETS and UPSET_ADDR count the 2T array only. They are cleared at the start of every scan.
- REF_UPSETS is cleared when a run starts and by reset, but not between the scans of a search. After a search it holds the sum over every pass, saturating at 31. One scan can give at most 16.
- Row 16 never fails a trial of the search. The margin is still taken on row 15, with LAST_ROW_SPAN = 45.
- A host-timed scan reads row 16 after the host's wait like the other rows.
- REF_UPSETS holds its value after DONE until the next run starts, like UPSETS.

| cycle count | value |
|---|---|
| write, start edge to end edge | 16 edges (0 to 15) |
| EN rise to row 0's strobe | 128 cycles |
| row 0's strobe to row 16's strobe | 48 cycles |
| plain scan, START to DONE, HOLD of 112 or less | 178 cycles |
| plain scan, START to DONE, HOLD above 112 | HOLD + 66 cycles |

START to DONE counts from the host raising START a cycle before the edge that takes it, as the power decks do. DONE rises 177 edges after that edge for a hold of 112 cycles or less.

## Waits and the VREF enable

Every wait runs on a 4-bit prescaler: the settle before a short hold's write, the hold itself and the 128-cycle wake of a host-timed scan. A wait of N cycles loads N mod 16 into the prescaler and N / 16 into a block count, and the sequencer group is clocked only on the edges where the prescaler reaches zero. A wait therefore keeps its one-cycle resolution, and only the prescaler's four flip-flops and the gate cells see every edge.

EN rises exactly 128 cycles before row 0's strobe. For a hold of 112 cycles or less it rises at START and the write waits. For a longer hold the write starts at once and EN rises during the write (holds of 113 to 128 cycles) or on the hold edge that sees the prescaler at 14 in block 7. Between the trials of a hold search EN stays high when the next hold is at most 128 cycles, because VREF is then already settled.

With MODE = 2 the write ends in PARK instead of HOLD. The edge after the write end parks the write drivers, drops BUSY and raises HOLDING, so the host may stop CLK from there. PARK wakes on a START that comes after START has been seen low, loads a 125-cycle wait and runs it as a hold, so row 0 is strobed 128 cycles after that edge. That START latches nothing.

## Register groups

| group | registers | flip-flops | clock |
|---|---|---|---|
| prescaler | tick | 4 | free-running |
| sequencer | state, count, blocks, pre_b, en, armed | 25 | START in IDLE, the prescaler at zero in a wait, START or START low in PARK, every edge otherwise |
| search and status | lower, upper, hold_found, search, hosted, pass, trial_failed, bisect, found, busy, done, holding, fail_first, ceiling | 59 | START in IDLE, DECIDE, FINISH, row 16's compare, the first PARK edge and the waking START |
| upset count | upsets, upset_addr, ref_upsets | 22 | START in IDLE, the write's start, each row's compare |
| row select and release | row_select, reference_select, load_on, strobe_on, released (falling edge) | 20 | READ |
| write drivers | wsel_ref, wsel, wdata (one flop per half), wen | 6 | the write's start, WRITE, the first edge of HOLD or PARK |

Each group's always_ff block assigns its registers only in the states that its enable covers. A new assignment in another state needs the enable widened too, or the register will not load there. The release flop samples on the falling edge of the gated read clock, which still pulses on the edge that ends the read.

The controller's current comes from the gate-level estimate in the power bench (doc/power.md). `python3 benches/controller_power.py FOLDER --hold N` runs the same estimate for another HOLD of the plain scan. It gave 338 pJ for the scan of HOLD = 10 and 382 pJ for the host-timed scan, 993 pJ at HOLD = 1010 and 1716 pJ at HOLD = 2010, so a long internal hold costs about 0.72 pJ a cycle (doc/notes/controller-wait-energy.md). With the precharge held from the start of the write, the CI run of commit f4d38eb gave 336 and 361 pJ. The controller that reads the reference row gave 654 pJ at HOLD = 500, about 0.59 pJ a cycle over the scan of HOLD = 10 (`python3 benches/controller_power.py build/lead/ctl_h500 --hold 500` on the RTL of commit af63636).

The reference row's write step, its read and eight more flip-flops add about 8%. The estimate (gate-level simulation of the synthesised netlist at the typical corner) gave these figures for one scan every 100 us:

| controller | flip-flops | plain scan | host-timed scan | run |
|---|---|---|---|---|
| without the reference row | 133 | 336 pJ, 3.00 uA | 361 pJ, 3.21 uA | `power` in the CI run of commit f4d38eb |
| with the reference row | 141 | 364 pJ, 3.24 uA | 391 pJ, 3.47 uA | `power` in the CI run of commit af63636 |

wsel_ref is loaded like a wsel bit and rsel_ref like an rsel bit.

## Simulation models

The logic bench (benches/logic.sh) compiles the RTL with the kit's Verilog model of the cell from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog, read as a library. The d_cosim build (`make rtl`) compiles rtl/scan_ctrl_cosim.sv, which flattens the ports into a 39-bit input vector and a 98-bit output vector. ref_upsets is at output nodes 91 to 95 (LSB first), wsel_ref at 96 and rsel_ref at 97. The build uses a copy of that model in build/rtl/sg13g2_cells.v with its timescale set to 1ns/1ns. The kit writes 1ns/10ps, and a 10 ps precision would shrink the d_cosim shim's tolerance for a rejected analog step from 1 ns to 10 ps (doc/notes/cosim-clock.md). The cell models have no delays, so nothing else changes.

The whole macro was run once with the gated controller in d_cosim, `signoff sim signoff/ketrad.toml scan --corner tt --out build/ctrl_wip/scan` after `make all`. It printed misreads = 0 and upsets = 1 in 8 min of wall time.

## Logic bench

The bench runs its cases around rtl/macro_model.sv, among them never-fails, first-fails, START while BUSY, a stopped clock, a cell that fails in one polarity only, holds on both sides of each block of 16 up to 2047 cycles, MODE = 1 with HOLD = 0, HOLD_FOUND = 0 written back as HOLD, a second scan after an idle window with CLK stopped, and host-timed scans (CLK stopped for 20 and 30 us in the hold, START held high through the write, and a retention failure). Each case checks that DONE rises, and every scan's settle is checked at 128 cycles. A monitor also checks every strobe of every scan. Row r (row 16 for the reference row) must be the row after the last one strobed, and it must be strobed exactly HOLD + 3r cycles after the write end (the last fall of wsel). A plain scan takes HOLD from the host (at least 3), and a search takes row 0's own hold, which run_search compares with the reference trial. The macro model also counts a cell that rises beside a written '0' of an unselected row, a write step that starts with the precharge off, and a read of row 0 whose precharge began after the write end. Each miss counts into `failures`.

The model keeps row 16 as sixteen latch cells that are written from wdata while wsel_ref and wen are high and hold through any hold. It counts as errors wsel_ref high with wen low, wsel_ref with a wsel bit, rsel_ref with an rsel bit, and the same data and precharge rules as for a 2T step. A reference cell can be flipped after the write or stuck at a value. The reference cases are:

- every scan, search and host-timed scan reads row 16 as row 0's pattern of its own checkerboard, in both polarities, and row 16 is strobed HOLD + 48 cycles after the write end and 12 cycles more after its own step
- one and sixteen flipped reference cells give REF_UPSETS = 1 and 16 with UPSETS and UPSET_ADDR at 0, also in a host-timed scan
- a 2T strike together with two reference upsets gives UPSETS = 1 with its own address and REF_UPSETS = 2, and every 2T strike or retention failure leaves REF_UPSETS at 0
- a stuck reference cell in a search of ceiling 100 gives REF_UPSETS = 5 (one misread in each of five trials) with HOLD_FOUND unchanged at 63, and a stuck row saturates at 31
- a scan after reference upsets reads REF_UPSETS = 0
- holds of 112 and 113 cycles, on both sides of the EN rise at START, and the 177 edges from START to DONE at HOLD = 10

| figure | value | run |
|---|---|---|
| logic.failures | 0 (3655 strobes checked) | `logic` in the CI run of commit af63636 |
| logic.unknown_outputs | 0 | same run |

The planted fault tests/faults/hold_count_one_late.patch loads the hold wait with one cycle too many, write_order_lifts_even_rows.patch selects every row for the pattern step again, precharge_only_before_read.patch leaves the bitlines floating until the cycle before row 0's read, and reference_upsets_reach_upsets.patch counts a reference misread into UPSETS as well. signoff applies each to a copy of the project and runs the bench there. The counts are those of the CI run of commit af63636.

| fault | failures |
|---|---|
| hold_count_one_late | 1425 |
| write_order_lifts_even_rows | 40 |
| precharge_only_before_read | 84 |
| reference_upsets_reach_upsets | 16 |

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

With the reference row, synthesis gives 141 flip-flops, 5 clock gates and 2,354 cells in all (synth_stat.txt of the `flow` bench in the CI run of commit af63636). Yosys encodes the eight states one-hot, so there are five more flip-flops than the register table lists.

| figure | value |
|---|---|
| flow.violations | 0 |
| flow.setup_slack_ns (slow, 5% derate) | 0.6996 |
| flow.hold_slack_ns (fast, 5% derate) | 0.1748 |

The figures come from the routed layout with its extracted parasitics, in the `flow` bench of the CI run of commit af63636. Without the reference row, the CI run of commit f4d38eb gave 133 flip-flops, 2,388 cells, 0.748 ns and 0.166 ns. The controller with prescaled waits and the host-timed mode, before the write order and the precharge changed, gave 0.724 and 0.176 ns (`bash flow/run.sh` with SIGNOFF_DIR=build/lead/flow, 7 min 33 s of wall time on 2 cores), and the first release's controller 0.712 and 0.176 ns. The worst setup path runs from the falling-edge flop `released` to an rsel output, which has half a cycle less the output delay.
