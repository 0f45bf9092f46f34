# Scan controller

The scan controller (rtl/scan_ctrl.sv) sequences the wake, write, hold and read of every scan and runs the hold search. A plain scan with a hold of 100 cycles takes 175 clock cycles from START to DONE. Most of its registers hold still for nearly all of them, so we clock them through the kit's integrated clock gate, sg13g2_lgcp_1, instantiated in the RTL so that synthesis keeps it. The cell's latch is open while CLK is low, so an enable computed from the state register is sampled before the next rising edge.

## Register groups

| group | registers | flip-flops | enable | edges in one scan |
|---|---|---|---|---|
| sequencer | state, count, pre_b | 20 | free-running | 175 |
| read release | released (falling edge) | 1 | free-running | 175 |
| search and status | lower, upper, hold_found, search, pass, trial_failed, bisect, found, busy, done, en, fail_first, ceiling | 58 | START in IDLE, DECIDE, FINISH, the last row's compare | 2 |
| upset count | upsets, upset_addr | 17 | START in IDLE, the write's start, each row's compare | 18 |
| row select | row_select, load_on, strobe_on | 18 | READ | 48 |
| write drivers | wsel, wdata (one flop per half), wen | 5 | the write's start, WRITE, the first HOLD cycle | 13 |

The edge counts come from a plain scan of HOLD = 100 in Icarus with the kit's cell model, counted on each gated clock between START and DONE by a scratch testbench (build/ctrl_wip/gates/gate_count.sv, not part of the project). Ungated, the 119 flip-flops of the RTL would see 20,825 edges in that scan. Gated, they see 5,026, and the four gate cells see 175 each. The controller's current itself comes from the gate-level estimate in the power bench.

Each group's always_ff block assigns its registers only in the states that its enable covers. A new assignment in another state needs the enable widened too, or the register will not load there.

## Simulation models

The logic bench (benches/logic.sh) compiles the RTL with the kit's Verilog model of the cell from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog, read as a library. The d_cosim build (`make rtl`) uses a copy of that model in build/rtl/sg13g2_cells.v with its timescale set to 1ns/1ns. The kit writes 1ns/10ps, and a 10 ps precision would shrink the d_cosim shim's tolerance for a rejected analog step from 1 ns to 10 ps (doc/notes/cosim-clock.md). The cell models have no delays, so nothing else changes.

The whole macro was run once with the gated controller in d_cosim, `signoff sim signoff/ketrad.toml scan --corner tt --out build/ctrl_wip/scan` after `make all`. It printed misreads = 0 and upsets = 1 in 8 min of wall time.

## Logic bench

The bench runs the cases of the plan around rtl/macro_model.sv, among them never-fails, first-fails, START while BUSY, a stopped clock and a cell that fails in one polarity only. A monitor also checks every strobe of every scan. Row r must be the row after the last one strobed, and it must be strobed exactly HOLD + 3r cycles after the write end (the last fall of wsel). A plain scan takes HOLD from the host (at least 3), and a search takes row 0's own hold, which run_search compares with the reference trial. Each miss counts into `failures`.

| figure | value | run |
|---|---|---|
| logic.failures | 0 (2736 strobes checked) | `bash benches/logic.sh` |
| logic.unknown_outputs | 0 | same run |

The planted fault tests/faults/hold_count_one_late.patch loads the hold countdown with one cycle too many. Applied to a copy of the tree (build/ctrl_wip/fault/copy), the bench printed failures = 620.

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

Synthesis gives 122 flip-flops, 4 clock gates and 2,215 cells in all.

| figure | value |
|---|---|
| flow.violations | 0 |
| flow.setup_slack_ns (slow, 5% derate) | 0.712 |
| flow.hold_slack_ns (fast, 5% derate) | 0.176 |
| wall time on 2 cores | 8 min 56 s, 6 min 41 s of it detailed routing |

The figures are those of the `flow` bench in the CI run of commit 4fa36bb (8 min 6 s of flow), and a `signoff sim` run of the same bench before it was added to signoff/ketrad.toml gave the same three. A second run, `bash flow/run.sh` with HOME set to an empty folder (build/ctrl_wip/flow), gave the same three figures in 8 min 3 s. The worst setup path runs from the falling-edge flop `released` to an rsel output, which has half a cycle less the output delay.
