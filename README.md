# ketrad

ketrad is a soft-error monitor macro on IHP SG13G2. A 16 by 16 array of two-transistor floating-node cells is written with a checkerboard, left floating for a hold time and read back, and every cell that changed is counted as an upset. Nothing restores a written node, so a particle strike of about a femtocoulomb flips a cell that holds '0', where a minimum 6T cell needs several times more. A SystemVerilog scan controller sequences the array, counts upsets, reports the first upset's address and searches for the longest safe hold time. The macro runs from one 1.08 to 1.32 V supply, from -40 to 125 C, with a 1 uA master current and a clock from outside.

Each cell holds one storage node SN. A PMOS write device MW passes the column's WBL onto SN while the row's WWLB is low, and an NMOS read device MR has SN as its gate, the column's RBL as drain and the row's RSL as source. A '1' is written as VDD and a '0' as the degraded level that MW passes (about 0.45 V). The kit's smallest MIM sits on SN, stacked over the cell, because MR's gate alone couples SN to RSL by about half of RSL's swing at read (doc/notes/rsl-coupling.md).

## Block diagram

```
 CLK RST_N START MODE HOLD[15:0] INVERT           IBIAS (1 uA in)       VREF_IN
   |    |     |    |     |         |                  |                    |
 +-v----v-----v----v-----v---------v-----+      +-----v------+ nbias  +----v-------+
 | scan_ctrl (rtl/scan_ctrl.sv)           | en   | bias       |------->| vref_buffer|
 | checkerboard, hold, row reads, upsets, |----->| mirror     | pbias  | 2-stage    |
 | reference row, hold search, VREF wake  |      +------------+   |    | Miller     |
 +--+--------+---------+----------+-------+                       |    +----+-------+
    |wsel    |wdata    |rsel      |pre_b, ren, strobe             |         | VREF
    |wsel_ref|         |rsel_ref  |                               |         |
 +--v------+ +--v-----------+ +---v-------------------------+     |         |
 | row drv | | column drv   | | read_slice x16, drawn:      |<----+         |
 | WWLB,RSL| | WBL, and WBLB| | precharge and mirror load   |               |
 | WL_REF, | | for row 16   | | on RBL, StrongARM with its  |<--------------+
 | RSL_REF | +--+-----------+ | latch against VREF          |
 +--+------+    |             +---+------------+------------+
    |           |                 ^ RBL[15:0]  | Q[15:0] to scan_ctrl
 +--v-----------v--------------+  |            v
 | array 16x16 2T cells, drawn |--+
 | with dummy ring             |
 | row 16: 16 hardened 7T cells|
 +-----------------------------+
```

Row 16, the reference row, holds sixteen delay-hardened 7T latch cells beside row 15 on the same WBL and RBL. It is written in its own step, read after row 15 through the same read paths with the polarity of a 2T '1', and its misreads are counted apart on REF_UPSETS. A reference cell needs over a hundred times the charge of a 2T '0', so a reference misread points at the read path or the write rather than at a strike.

## Results

The array with its reference row and each column's read slice (read path and comparator) are drawn (doc/layout.md). Every whole-macro bench simulates the netlists that Magic extracts from build/layout/array.gds and build/layout/read_slice.gds, beside the schematics of the drivers, the bias block and the VREF buffer. The offset bench simulates one extracted slice with its cell and bias on the schematic, and the model bench takes its cell from a drawn 3 by 3 window of the array, extracted the same way (build/layout/window.gds). The VREF loop, the model's read path and the reference cell's own bench are schematic. The table is that of `.ci/run` on a clean clone of commit 2802ca8 (build/signoff/ketrad/spec/table.md and build/signoff/read_slice), which ended in SIGNOFF PASS for all three configurations in 22.3 minutes of wall time on 8 cores, with 126.4 CPU-minutes of ngspice analysis (doc/notes/ci-time.md). doc/datasheet.md gives the figures with their plots.

| row | limit | figure | corners | source |
|---|---|---|---|---|
| function_typical, function | 0 misread cells | 0 at every corner with the inverse checkerboard, UPSETS = 1 at (9, 4), the reference row read right with REF_UPSETS = 0 | all five | extracted array with its reference row and extracted read slices, `scan` |
| qcrit | at most 2 fC | 1.50 fC tt, 1.26 ss_cold, 1.78 sf_cold, 1.78 ff_hot, 1.42 fs_hot, the worse of even and odd rows, each the least charge above which every cell of the row parity flipped (ladder steps of 6%) | all five | extracted array and read slices, `qcrit` |
| qcrit_ratio (stretch 10) | at least 4 | 21.8 tt, 19.6 ss_cold, 13.8 sf_cold, 21.1 ff_hot, 26.5 fs_hot, the minimum 6T cell's ladder running to 100 fC in steps of 15%, the 6T struck on its '0' node by the same pulse as the 2T's '0', d_s = 1 um (tau 0.225 ns). The same pulse on the 6T's '1' node flips it at less charge: with that node the ratio misses the stretch's 10 at sf_cold, and at d_s = 0.5 um it falls under the row's 4 | all five | extracted array and read slices, and the 6T cell on transistors, `qcrit` |
| offset | 3 sigma at most 50 mV | sigma 10.5 mV, band -26.5 to +36.2 mV (schematic of the first release: sigma 10.7 mV, -29.3 to +35.0 mV) | tt, 30 samples | extracted read slice, cell and bias on the schematic, `offset` |
| read_time | at most 50 ns | 10.31 ns tt, 10.57 ss_cold, 10.42 sf_cold, 10.22 ff_hot, 10.28 fs_hot | all five | extracted array and read slices, `read` |
| vref_pm | at least 60 deg | 100 tt, 75 ss_cold, 91 sf_cold, 81 ff_hot, 91 fs_hot | all five | schematic, `vref_loop` |
| avg_current | at most 10 uA | 7.20 uA for a scan of HOLD = 10 (3.96 uA on the analog macro, 3.24 uA for the controller), 6.52 uA for a host-timed hold that fills the period (3.05 and 3.47 uA); the figure is the larger. Both hold with CLK stopped once BUSY falls: with a 100 MHz CLK left running, the controller's clocked cells alone take the average over the specification's 10 uA | tt | extracted array and read slices, `power`; the controller's share is a gate-level estimate (doc/power.md) |
| model_qcrit | within 15% | 2.2% tt, 1.7 ss_cold, 0.2 ff_hot, 2.0 sf_cold, 3.1 fs_hot | all five | model against the struck cell of the extracted window, schematic read path, `model` (doc/model.md) |
| hold_found (stretch) | at least 300 ns | 360 ns (36 cycles), CEILING set at 64 cycles | ff_hot | extracted array, `make holdsearch` outside CI with the RTL of commit b4f50d6 (sweeps/holdsearch_ff_hot.txt), not rerun with the controller that reads the reference row |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | Icarus, `logic` |
| flow_violations | 0 | 0 DRC and antenna violations | slow and fast | stock ORFS flow on rtl/scan_ctrl.sv, `flow` (doc/controller.md) |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.70 ns setup at the slow corner, 0.17 ns hold at the fast corner, 5% derate | slow and fast | OpenSTA on the routed controller, `flow` |
| reference_qcrit_ratio (project) | at least 2 | 30.6 or more tt, 40.5 or more ss_cold, 5.57 ff_hot, 39.5 sf_cold, 13.9 fs_hot, the reference cell's weaker node over the minimum 6T, search stopped at 1 pC | all five | schematic, `reference_cell` |
| reference_cell_reads, reference_cell_writes (project) | 0 cells | 0 and 0 | all five | schematic, `reference_cell` |
| reference_function (project) | 0 cells | 0, the reference row read right in the plain checkerboard | all five | extracted array with its reference row, `qcrit` |
| slice_comparator_offset (project, signoff/read_slice.toml) | 3 sigma within 75 mV | sigma 12.0 mV, band -9.5 to +62.6 mV, trip about 25 mV above VREF on the schematic as on the layout | tt, 30 samples | extracted read slice, `read_slice` |

The schematic figures before the array was drawn, from the CI run of the first circuit, were qcrit 1.10 to 1.45 fC and read_time 0.27 to 0.65 ns. That read_time left out the cycle between the bitline crossing and the strobe, and the present figure runs from RSL at 50% to the last q at 50% with the controller's timing.

Other figures:
- Offset at ss_cold and fs_hot (30 samples each, outside CI, on the schematic read path of the first release, `signoff sim signoff/ketrad.toml offset --corner ss_cold,fs_hot --samples 30`): sigma 10.7 and 10.9 mV, bands -28.7 to +35.8 and -28.9 to +36.5 mV (doc/notes/read-offset-load.md).
- The read slice's comparator offset at the other four corners (30 samples each, outside CI, extracted, `signoff sim signoff/read_slice.toml read_slice`): sigma 10.7 to 13.2 mV, 3 sigma about the mean at most +70.4 mV (fs_hot), and the extracted trip within 0.6 mV of the schematic's at every corner (doc/datasheet.md, Read path).
- The model lies between 0.8% over (sf_cold, odd rows) and 10.2% under the qcrit row's figure of either row parity, and both parities need the same charge within one ladder step (doc/model.md).
- At the rows' strobes (RSL low) in the `scan` run at tt, with the inverse checkerboard, the lowest '1' was 0.90 V in even rows and 0.94 V in odd rows, and the highest '0' 0.31 V in both. The reference row's '1' sat at 1.20 V and its '0' at 0 V.
- Longest safe hold, where a read margin falls to 6 sigma of the read's error (model on the extracted window with strikes at 10 and 40 us, `make longhold` outside CI, doc/model.md): 77.1 us at ff_hot and 76.2 us at fs_hot, at least 100 us at tt, ss_cold and sf_cold. A host-timed wait should stay under 74 us at 125 C.
- The strobe leads the RSL release by half a cycle. With RSL released about 1 ns ahead of the strobe every read was still right, with the '1' bitlines 70 mV under VREF at ff_hot and 72 mV at fs_hot (`read`, doc/notes/read-release.md), and 31 mV at fs, 125 C, 1.08 V in the crossings run of the schematic periphery (doc/crossings.md).
- VREF sits within 0.5 mV of VREF_IN before the first strobe (`read`), and up to 5.3 mV above it before later strobes (ff_hot). By the offset deck's measure in doc/notes/vref-strobe-ripple.md, the trip moves by about a quarter of that.
- Each block's shortest bench was run at the crossings of supply, temperature and passives (doc/crossings.md), and every one passed.
- Internal holds stay under 10 uA up to 564 cycles (gate-level estimate with the analog part of the HOLD = 10 scan, doc/power.md). Longer holds are host-timed (MODE = 2).
- The storage-node capacitance of the drawn array is 4.97 to 5.37 fF over the corners, against a project row of 6 fF in signoff/array.toml (`array_loads`).

![Whole-macro scan at tt](doc/scan_tt.png)

The figure shows storage nodes and bitlines of a `scan` run at tt on the schematic of the first circuit, before the array was drawn: the write ending at 1240 ns, the strike into (9, 5) at 1290 ns, and the sixteen row reads. It is drawn by scripts/plot_scan.py from that run's rawfile.

## Set-up

Two commands on a fresh machine of this kind do all the set-up and work:

```
make scan        # builds the Python environment, the netlists and the controller, runs one whole-macro scan at tt
bash .ci/run     # installs what is missing, runs the tests and the whole sign-off
```

The Makefile builds the project's own Python environment in build/venv from requirements.txt on its first run, and every script and post script runs in it, so `make scan` needs no set-up of its own and works with an empty HOME.

`make scan` prints `upsets = 1`, `upset_row = 9` and `upset_column = 4` for the strike that the scan bench injects into the inverted checkerboard, `ref_upsets = 0`, and `misreads = 0` when every other cell, the reference row's too, reads its written value.

The project needs `signoff`, the sign-off tool installed on this machine, and ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with OpenSTA (`sta`), OpenROAD-flow-scripts at $FLOW_HOME (/opt/orfs/flow unless set) and the IHP SG13G2 kit at $PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run signoff/ketrad.toml` is signed off. An item not met stands in signoff/pending with its reason, and CI prints that list. It is empty: a clean-clone run of commit 24f4a27 held to two cores (taskset) ended in SIGNOFF PASS in 75.7 minutes, against the plan's 100 (doc/notes/ci-time.md).

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | master current, 1 uA into the bias mirror |
| VREF_IN | in | read reference, VDD - 0.3 V, high impedance |
| CLK | in | 100 MHz, must run from before START is asserted until BUSY falls; must be stopped once BUSY falls to meet the average supply current |
| RST_N | in | asynchronous reset, active low |
| START | in | starts one scan, or one hold search when MODE = 1; must be held until BUSY rises and dropped before BUSY falls; ignored while BUSY; in a host-timed hold, wakes the read |
| MODE[1:0] | in | 0 scan, 1 hold search, 2 host-timed scan (3 is taken as 0) |
| HOLD[15:0] | in | hold in cycles (scan), or the ceiling of the search, latched at START |
| INVERT | in | writes the inverse checkerboard, latched at START |
| BUSY, DONE | out | scan state |
| UPSETS[8:0] | out | cells of the last scan that read other than written |
| UPSET_ADDR[7:0] | out | row (high nibble) and column of the first upset |
| HOLD_FOUND[15:0], FAIL_FIRST, CEILING | out | result of the hold search |
| HOLDING | out | a host-timed hold is under way, from the edge that drops BUSY after the write until DONE rises |
| REF_UPSETS[4:0] | out | reference-row cells that read other than written, summed over every scan of a run, saturating at 31 |

A host that gates CLK with BUSY can never start a scan, because the controller needs a clock edge to see START. Every analog control is parked by the edge that clears BUSY, so the clock can stop there, and it must stop for the average supply current to stay within its row.

## Operation

- Wake. EN enables the VREF buffer and the read bias. It rises exactly 128 cycles before row 0's strobe, so for a hold of 112 cycles or less it rises at START and the write waits, and for a longer hold the write starts at once and EN stays low through most of the hold. A short hold is never stretched to cover the wake.
- Write. The reference row is written first with pattern A, through its access pair on WL_REF with each column's WBL and a complementary WBLB. Then every 2T cell is written '1', the even rows take pattern A and the odd rows its inverse, so that every '0' is reached from VDD and no cell rises beside a '0' that is already written (doc/notes/plate-coupling.md). Each step selects rows for two cycles. WWLB rises a full cycle before WDATA or WEN change, and WDATA settles a cycle before a row is selected. WL_REF is high only in the reference step, so the access pair is never on while WBL and WBLB are parked at VSS.
- Hold. WWLB and RSL stay at VDD and every WBL is parked at VSS. Every RBL is precharged from the start of the write until row 0's RSL falls, so no '0' sees a bitline step after its own write, whatever the bitline held before (doc/notes/bitline-precharge-hold.md). Row r is strobed HOLD + 3r cycles after the last write step ends. The hold, the settle and the wake are counted by a 4-bit prescaler, and the rest of the controller is clocked once every 16 cycles of a wait, so an internal hold costs about 0.7 pJ a cycle (doc/notes/controller-wait-energy.md).
- Host-timed hold. With MODE = 2 the controller writes, parks every analog control with the bitlines precharged and drops BUSY with HOLDING raised on the same edge. The host may then stop CLK for as long as it wants. Once START has been seen low, the next START (with CLK running) raises BUSY and EN, and row 0 is strobed 128 cycles later. That START latches nothing, so INVERT and MODE keep the values of the first one. HOLDING falls as DONE rises. Row 0's hold is the host's wait plus the wake, at least 128 cycles.
- Read. Each row takes three cycles: RBL precharge (for row 0 the last cycle of the hold's), RSL low with the mirror loads on, and the strobe. RSL and the loads are released, and the strobe ends, on the falling edge half a cycle after the strobe rises, so the comparators have latched before the unselected '1' cells can pull a bitline back up (doc/notes/read-release.md). A cell that sinks more than the load pulls RBL under VREF and reads '1'. Row 16 is read last, through its own read device and RSL_REF, and compared with row 0's pattern.
- Hold search. The hold doubles from 8 cycles to the ceiling on HOLD, and each trial scans both checkerboards. After the first failing trial the controller bisects to one cycle. HOLD_FOUND = floor(0.75 (H + 45)) - 45, where H is the longest clean hold, because row 15 floats H + 45 cycles. FAIL_FIRST is set when that is not positive, and CEILING when the ceiling itself was clean. EN stays high from one trial into the next when the next hold is at most 128 cycles, and otherwise falls until 128 cycles before the next trial's first strobe. HOLD = 0 is the shortest hold, 3 cycles, in a scan and as a ceiling.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one ngspice subcircuit per block; read_slice.spice joins the read path and the comparator of one column; array.spice (the sixteen 2T rows and the reference row), window.spice and periphery.spice (every block but the array, with the array's lines as ports) are written by scripts/gen_array.py and scripts/gen_top.py |
| layout/ | array.py, the gdstk script that draws the array with its reference row and a 3 by 3 window of it for the model bench, read_slice.py, which draws one column's read path and comparator (both `make layout`), and rules.py, the project's own LU.b and wide-line spacing check |
| rtl/ | scan_ctrl.sv, its d_cosim wrapper, and the logic testbench with its model of the macro |
| flow/ | run.sh, the `flow` bench that takes scan_ctrl.sv through the kit's stock OpenROAD flow, with its configuration, constraints and slack scripts |
| model/ | the critical-charge model (doc/model.md), fed by the `model` bench, benches/model_run.py |
| benches/ | ngspice decks and their measurement scripts; rig*.spice are written by scripts/gen_rig.py |
| scripts/ | netlist generators, sizing tables (scripts/sizing_tables.py, `make tables`), CPU-time report, the datasheet's plots (scripts/plot_datasheet.py) |
| signoff/ | the sign-off configurations (ketrad.toml for the macro, array.toml for the drawn array alone, read_slice.toml for the drawn read slice alone), the locked limits and the pending list |
| sweeps/ | runs outside CI: the hold search at ff_hot (`make holdsearch`), the row reads (`make read_row`), the crossings of the ranges (`make crossings`), the qcrit deck with a finer step and with RSL's resistance (`make qcrit_checks`), and the model's holds to 100 us (`make longhold`) |
| doc/ | datasheet, design review table, notes on the model, the controller and the supply current, and design notes |
| tests/ | tests of the measurement scripts, and the planted faults |

## Design notes

The findings of the design review and the runs that cover them are in doc/design_review.rst. Each design failure met on the way is a short note in doc/notes/. The critical charge follows the strike model of "A Compact High-Sensitivity 2-Transistor Radiation Sensor Array" (Tang, Kumar, Kim and Fulkerson), Section IV: a substrate pulse of charge Q and a drain pulse of 0.5 Q, Q = 10 LET d_s fC, tau = (4/pi^2) d_s^2 / D_a. The test sequence and the hold-time pre-calibration follow its Section III.
