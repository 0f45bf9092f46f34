# ketrad datasheet

ketrad counts particle upsets in a 16 by 16 array of two-transistor floating-node cells on IHP SG13G2. A scan writes a checkerboard, leaves every storage node floating for a hold time set by the host, reads every cell back and reports how many cells changed and where the first one is. Nothing restores a written node, so a '0' cell is upset by about a femtocoulomb on its storage node, a small fraction of what a minimum 6T cell needs. The macro runs from one 1.08 to 1.32 V supply from -40 to 125 C, with a 1 uA master current and a 100 MHz clock from outside, and draws about 7 uA on average at one scan every 100 us.

Each cell is a PMOS write device MW and an NMOS read device MR on one storage node SN, with the kit's smallest MIM stacked over it. A '1' is written as VDD and a '0' as the degraded level that MW passes (about 0.45 V at tt). At read, RSL of the selected row falls, a mirror load sources 5 uA into each bitline, and a StrongARM comparator per column decides against VREF one clock cycle later. A cell whose MR sinks more than the load reads '1'. A SystemVerilog scan controller sequences the array and also searches for the longest hold that still reads clean.

Figures in this sheet come from the CI run of `signoff run signoff/ketrad.toml` on a clean clone of commit bea084b, unless a line names another run. The plots in doc/plots/ are drawn from that run's folder (build/signoff/ketrad) by scripts/plot_datasheet.py, and the layout picture by scripts/plot_layout.py. Each figure says whether it comes from the extracted array (Magic, capacitance only, beside the periphery's schematics), the schematic, the model or a gate-level estimate.

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | master current, 1 uA into the bias mirror |
| VREF_IN | in | read reference, VDD - 0.3 V, high impedance |
| CLK | in | 100 MHz, must run from before START until BUSY falls, and may stop after that |
| RST_N | in | asynchronous reset, active low |
| START | in | starts one scan, or one hold search when MODE = 1; held until BUSY rises; ignored while BUSY; in a host-timed hold, wakes the read once it has been low |
| MODE[1:0] | in | 0 scan, 1 hold search, 2 host-timed scan (3 is taken as 0), latched at START |
| HOLD[15:0] | in | hold in cycles (scan, at least 3), or the ceiling of the search, latched at START |
| INVERT | in | writes the inverse checkerboard, latched at START |
| BUSY, DONE | out | scan state |
| UPSETS[8:0] | out | cells of the last scan that read other than written |
| UPSET_ADDR[7:0] | out | row (high nibble) and column of the first upset |
| HOLD_FOUND[15:0], FAIL_FIRST, CEILING | out | result of the hold search |
| HOLDING | out | a host-timed hold is under way; rises on the edge that drops BUSY after the write, falls as DONE rises |

## Timing

All times are in cycles of CLK (10 ns).

| phase | length | what happens |
|---|---|---|
| wake | 128 cycles from EN rising to row 0's strobe | EN enables the VREF buffer and the read bias. For a hold of 116 cycles or less EN rises at START and the write waits. For a longer hold the write starts at START and EN stays low until 128 cycles before the strobe. |
| write | 3 steps of 2 cycles | every cell '1', then pattern A on every row, then its inverse on the odd rows, so every '0' is reached from VDD |
| hold | HOLD cycles to row 0's strobe | WWLB and RSL at VDD, every WBL at VSS |
| read | 3 cycles a row | precharge, RSL low with the loads on, strobe; RSL and the loads are released half a cycle after the strobe rises |

Row r is strobed exactly HOLD + 3r cycles after the write ends, which the logic bench checks on every strobe. HOLD = 0 is the shortest hold, 3 cycles.

In a host-timed scan (MODE = 2) the controller writes, parks every analog control and drops BUSY with HOLDING raised on the same edge, 13 cycles after the edge that takes START. The host may then stop CLK. With CLK running again, the next START that follows a low START raises BUSY and EN, and row 0 is strobed 128 cycles later, so row 0's hold is the host's wait plus at least 128 cycles. That START latches nothing, and INVERT and MODE keep the values of the first. HOLDING falls as DONE rises. A scan with HOLD = 10 takes 1.80 us from START to DONE at tt (`power`). Read time, from the selected RSL at 50% to the last q at 50% with the controller's timing, is 10.19 to 10.45 ns over the corners against the specification's 50 ns (`read`, extracted array). The bitline crosses VREF within about 1 ns, so the clock cycle, not the cell, sets it.

In a hold search the hold doubles from 8 cycles up to the ceiling on HOLD, each trial scanning both checkerboards, and then bisects to one cycle. HOLD_FOUND = floor(0.75 (H + 45)) - 45, where H is the longest clean hold, because row 15 floats H + 45 cycles. At ff_hot the search on transistors found 36 cycles (360 ns) with CEILING set at 64 cycles (`make holdsearch`, sweeps/holdsearch_ff_hot.txt, extracted array), against the stretch goal of 300 ns.

## Figures

| row | limit | figure | corners | source |
|---|---|---|---|---|
| function_typical, function | 0 misread cells | 0 at every corner, one upset counted at (9, 5) | all five | extracted array, `scan` |
| qcrit | at most 2 fC | 1.34 tt, 1.00 ss_cold, 1.68 ff_hot, 1.50 sf_cold, 1.19 fs_hot | all five | extracted array, `qcrit` |
| qcrit_ratio (stretch 10) | at least 4 | 16.5 (sf_cold) to 31.6 (fs_hot) | all five | extracted array and the 6T cell on transistors, `qcrit` |
| offset | 3 sigma within 50 mV | sigma 10.7 mV, band -29.3 to +35.0 mV | tt, 30 samples | schematic, `offset` |
| read_time | at most 50 ns | 10.19 (ff_hot) to 10.45 ns (ss_cold) | all five | extracted array, `read` |
| vref_pm | at least 60 deg | 75 (ss_cold) to 100 deg (tt) | all five | schematic, `vref_loop` |
| avg_current | at most 10 uA | 7.08 uA (HOLD = 10), 5.92 uA (host-timed hold of the whole period) | tt | extracted array and schematic periphery, controller as a gate-level estimate, `power` |
| model_qcrit | within 15% | 0.04 (ff_hot) to 0.67% (sf_cold) | all five | model against the schematic, `model` |
| hold_found (stretch) | at least 300 ns | 360 ns, CEILING set at 64 cycles | ff_hot | extracted array, `make holdsearch` outside CI |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | Icarus, `logic` |
| flow_violations | 0 | 0 | slow and fast | stock ORFS flow, `flow` |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.72 ns setup (slow, 1.08 V, 125 C), 0.18 ns hold (fast, 1.32 V, -40 C), 5% derate | slow and fast | OpenSTA on the routed controller, `flow` |

## Critical charge

![Critical charge against hold time and collection depth](plots/model.png)

The model states the critical charge as Q_crit(t) = C_SN (V_trip - V_0(t)), with V_trip the pre-read level at which a floating node reads '1' and V_0(t) the '0' level at the read after a hold t (doc/model.md). Every term comes from short runs of one column on the schematic at the same corner, and the same bench strikes the cell on transistors and bisects the charge that flips it. LET_crit = Q_crit / (15 d_s), because the strike's total charge is 1.5 Q with Q = 10 LET d_s (fC, MeV cm²/mg, um).

| corner | model (fC) | transistors (fC) | error | C_SN (fF) | V_0 at read (mV) | V_trip floating (mV) | V_trip forced (mV) | LET_crit at 1 um | offset sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.897 | 0.895 | 0.26% | 3.53 | 473 | 727 | 488 | 0.060 | 14.0 |
| ss_cold | 0.806 | 0.802 | 0.51% | 3.75 | 581 | 796 | | 0.054 | 13.2 |
| ff_hot | 0.998 | 0.999 | 0.04% | 3.31 | 334 | 636 | | 0.067 | 11.3 |
| sf_cold | 1.153 | 1.145 | 0.67% | 3.54 | 459 | 785 | | 0.077 | 12.7 |
| fs_hot | 0.666 | 0.670 | 0.57% | 3.51 | 456 | 646 | 388 | 0.044 | 11.3 |

The forced trip, with SN held by a source, sits 240 to 260 mV below the floating one, because the fall of RSL pulls a floating node down through MR's gate. A model on the forced trip would give 0.05 fC at tt, and at fs_hot it would call a '0' upset with no strike. The offset sigma here is the model bench's own eight-sample estimate, and the row's figure is the offset bench's 30 samples.

The false-upset probability of one scan follows from the margins to V_trip and the read path's offset and noise. It is below 1e-57 at every corner (8e-72 at tt, 1e-61 at fs_hot), so a made array is not expected to hold a cell that reads wrong with no strike. The offset is fixed for each cell, and only the noise draws again at every read. The noise at the storage node, an estimate from .noise that includes the comparator referred through its regeneration and the bitline's gain, is 0.22 mV (sf_cold) to 0.91 mV (ff_hot), 0.27 mV at tt (`signoff sim signoff/ketrad.toml model` at all five corners, with the noise deck of this sheet's commit), 12 to 60 times below the offset.

The model's column is the schematic cell with estimated wire loads, whose C_SN is about 3.5 fF. The qcrit row takes the drawn array, whose extracted C_SN is 5.2 fF at tt with the plates' wiring, so the row's figure is larger than the model bench's.

![Critical charge and storage-node levels over the corners](plots/corners.png)

The left plot is the qcrit row on the extracted array, the worse of even and odd rows. The right plot gives the lowest '1' and the highest '0' of all 256 cells at their strobes in the `scan` run of each corner, the struck cell left out.

## Read path

![Read-path offset of 30 samples](plots/offset.png)

The offset row holds one cell, its bitline, the mirror load with its bias and the comparator on the schematic, and finds the written level at which the floating node first reads '1', for 30 fixed-seed mismatch samples and for the corner without mismatch. At tt the 30 samples spread with a sigma of 10.7 mV about the nominal trip of 734.7 mV, and 3 sigma about their mean spans -29.3 to +35.0 mV against the specification's 50 mV. Outside CI the same bench gave 10.7 mV at ss_cold and 10.9 mV at fs_hot (doc/notes/read-offset-load.md). MR carries most of it, and the comparator's share reaches the storage node divided by the bitline's gain. There is no trim.

## VREF buffer

![VREF buffer loop gain and phase](plots/vref_loop.png)

The two-stage Miller buffer drives VREF with its 3 pF of decoupling and the sixteen comparators as load. The loop is broken at the feedback input for AC. The phase margin is 75 deg at ss_cold, the worst corner, and 100 deg at tt, with a unity-gain frequency of 3.3 MHz and 58 dB of DC loop gain at tt. VREF sits within 0.4 mV of VREF_IN before the first strobe, and up to 4.5 mV above it before later strobes (`read`, doc/notes/vref-strobe-ripple.md).

## Supply current

![Supply current by block at tt](plots/current.png)

The power bench runs two whole-macro scans at tt side by side, a plain scan of the inverse checkerboard with HOLD = 10 and a host-timed scan, and averages each over 100 us. The plain scan's rest of the period is the idle macro. The host-timed scan's is its hold with CLK stopped, continued from a simulated window of 1 us, so that the hold fills the period. Each block draws through its own meter (doc/power.md). The row takes the larger of the two.

| part | plain scan, HOLD = 10 (uA) | host-timed scan (uA) | source |
|---|---|---|---|
| master current and bias mirror | 1.02 | 1.02 | transistors |
| VREF buffer | 0.09 | 0.09 | transistors |
| read paths and array | 0.15 | 0.21 | transistors, extracted array |
| row and column drivers, with the '1' cells' read current through the RSL pull-ups | 2.66 | 1.24 | transistors |
| comparators | 0.14 | 0.13 | transistors |
| scan controller | 3.02 | 3.23 | gate-level estimate |
| total | 7.08 | 5.92 | against at most 10 |

The controller's share comes from its netlist synthesised on the kit's cells, the activity of the same scans in Icarus and OpenSTA's power at the typical Liberty. Its registers are clock-gated in five groups with the kit's sg13g2_lgcp_1, and every wait runs on a 4-bit prescaler (doc/controller.md).

An internal hold costs the controller about 0.72 pJ a cycle, while EN stays low through it. With the analog part of the HOLD = 10 scan the average stays under 10 uA for internal holds up to 590 cycles (5.9 us, gate-level estimate at tt). A longer hold should be timed by the host in a host-timed scan, whose average does not grow with the hold, because CLK is stopped and the macro draws its idle current of about 1.04 uA. How long a host-timed hold may be is set by retention at the hot corners, not by current, and is not characterised here.

## Layout

![Lower left corner of the drawn array](layout_array.png)

The array and its dummy ring are drawn by layout/array.py at a pitch of 3.345 um, 3842 um² in all, with DRC clean on the kit's KLayout deck and LVS matched (`signoff run signoff/array.toml`). doc/layout.md describes the cell, the lines and the ties. The periphery and the controller are not drawn. The controller goes through the kit's stock OpenROAD flow on its own (doc/controller.md): 133 flip-flops and 5 clock gates, routed with no DRC or antenna violation, 0.72 ns of setup slack at the slow corner and 0.18 ns of hold slack at the fast corner with a 5% derate.

## Planted faults

Each fault is a designer's slip kept as a patch in tests/faults/. `signoff run` applies it to a copy of the project and must see a passing row fail.

| fault | slip | caught by | figure under the fault |
|---|---|---|---|
| cell_capacitor_ten_times | the storage-node MIM drawn at ten times its area, in the netlist and in the array (signoff/array.toml) | sn_capacitance of the drawn array, at most 6 fF | 22.6 to 26.6 fF |
| comparator_pair_minimum | the comparator's input pair left at the kit's minimum device | offset | 3 sigma band -45.8 to +56.3 mV |
| hold_count_one_late | the hold wait loaded one cycle late, so every row is strobed late | logic_bench | 1168 failures |
| middle_tap_column_dropped | the array's middle tap column left out (signoff/array.toml) | DRC of the array | caught |

The comparator's pair also moves the model, which takes the read path's offset. Under that patch the model bench at tt (`signoff sim signoff/ketrad.toml model --corner tt` on a patched copy of commit cf1d156) gave an offset sigma of 15.2 mV against 14.0, a floating trip of 741 mV against 727 and a model charge of 0.940 fC against 0.897, with the model still within 0.4% of the transistors.

## Not covered

- The model and the offset row are schematic. The read path's offset is judged at tt in CI, and at ss_cold and fs_hot outside it (doc/notes/read-offset-load.md).
- Comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The controller's current is a gate-level estimate at tt only, with a wire-load model and one port buffer for the clock tree.
- The hold search at ff_hot was cut by its ceiling of 64 cycles, so the longest safe hold there was not searched.
- The controller's `make lvs` in the stock flow fails as installed and is not run.
- The safe length of a host-timed hold at the hot corners is not characterised, and internal holds past 590 cycles are estimated only for the controller's share.
