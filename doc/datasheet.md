# ketrad datasheet

ketrad counts particle upsets in a 16 by 16 array of two-transistor floating-node cells on IHP SG13G2. A scan writes a checkerboard, leaves every storage node floating for a hold time set by the host, reads every cell back and reports how many cells changed and where the first one is. Nothing restores a written node, so a '0' cell is upset by about a femtocoulomb on its storage node, a small fraction of what a minimum 6T cell needs. The macro runs from one 1.08 to 1.32 V supply from -40 to 125 C, with a 1 uA master current and a 100 MHz clock from outside, and draws about 7.2 uA on average at one scan every 100 us with CLK stopped between scans. With a 100 MHz CLK left running, the controller's clocked cells alone take the average over the specification's 10 uA.

Each cell is a PMOS write device MW and an NMOS read device MR on one storage node SN, with the kit's smallest MIM stacked over it. A '1' is written as VDD and a '0' as the degraded level that MW passes (about 0.45 V at tt). At read, RSL of the selected row falls, a mirror load sources 5 uA into each bitline, and a StrongARM comparator per column decides against VREF one clock cycle later. A cell whose MR sinks more than the load reads '1'. A SystemVerilog scan controller sequences the array and also searches for the longest hold that still reads clean. A seventeenth row of sixteen delay-hardened 7T cells is written, held and read in every scan as a reference, and its misreads are counted apart (Reference row, below).

Figures in this sheet come from the CI run of `signoff run signoff/ketrad.toml` and `signoff/read_slice.toml` on a clean clone of commit 2802ca8, unless a line names another run. The plots in doc/plots/ are drawn from that run's folder (build/signoff/ketrad) by scripts/plot_datasheet.py, and the layout picture by scripts/plot_layout.py. Each figure says whether it comes from the extracted array and read slices (Magic, capacitance only, beside the schematics of the rest of the periphery), the schematic, the model or a gate-level estimate.

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | master current, 1 uA into the bias mirror |
| VREF_IN | in | read reference, VDD - 0.3 V, high impedance |
| CLK | in | 100 MHz, must run from before START until BUSY falls; must be stopped once BUSY falls to meet the average supply current |
| RST_N | in | asynchronous reset, active low |
| START | in | starts one scan, or one hold search when MODE = 1; held until BUSY rises; ignored while BUSY; in a host-timed hold, wakes the read once it has been low |
| MODE[1:0] | in | 0 scan, 1 hold search, 2 host-timed scan (3 is taken as 0), latched at START |
| HOLD[15:0] | in | hold in cycles (scan, at least 3), or the ceiling of the search, latched at START |
| INVERT | in | writes the inverse checkerboard, latched at START |
| BUSY, DONE | out | scan state |
| UPSETS[8:0] | out | cells of the last scan that read other than written |
| UPSET_ADDR[7:0] | out | row (high nibble) and column of the first upset |
| REF_UPSETS[4:0] | out | reference-row cells of the last scan that read other than written, saturating at 31 |
| HOLD_FOUND[15:0], FAIL_FIRST, CEILING | out | result of the hold search |
| HOLDING | out | a host-timed hold is under way; rises on the edge that drops BUSY after the write, falls as DONE rises |

## Timing

All times are in cycles of CLK (10 ns).

| phase | length | what happens |
|---|---|---|
| wake | 128 cycles from EN rising to row 0's strobe | EN enables the VREF buffer and the read bias. For a hold of 112 cycles or less EN rises at START and the write waits. For a longer hold the write starts at START and EN stays low until 128 cycles before the strobe. |
| write | 16 cycles, 4 steps | the reference row with pattern A on WBL and its inverse on WBLB, then every 2T cell '1', then pattern A on the even rows, then its inverse on the odd rows, so every '0' is reached from VDD and no cell rises beside a written '0'; each select is high for two cycles |
| hold | HOLD cycles to row 0's strobe | WWLB and RSL at VDD, every WBL at VSS, every RBL precharged to VDD from the start of the write |
| read | 3 cycles a row, 17 rows | precharge, RSL low with the loads on, strobe; RSL and the loads are released half a cycle after the strobe rises; the reference row is read after row 15 and compared with row 0's pattern |

Row r is strobed exactly HOLD + 3r cycles after the write ends, which the logic bench checks on every strobe. HOLD = 0 is the shortest hold, 3 cycles.

In a host-timed scan (MODE = 2) the controller writes, parks every analog control with the bitlines precharged and drops BUSY with HOLDING raised on the same edge, 17 cycles after the edge that takes START. The host may then stop CLK. With CLK running again, the next START that follows a low START raises BUSY and EN, and row 0 is strobed 128 cycles later, so row 0's hold is the host's wait plus at least 128 cycles. That START latches nothing, and INVERT and MODE keep the values of the first. HOLDING falls as DONE rises. At 125 C the host's wait should stay under 74 us, set by retention (Long holds, below), and at room temperature it may fill the 100 us period. A scan with HOLD = 10 takes 1.83 us from START to DONE at tt (`power`). Read time, from the selected RSL at 50% to the last q at 50% with the controller's timing, is 10.22 to 10.57 ns over the corners against the specification's 50 ns (`read`, extracted array and read slices). The bitline crosses VREF within about 1 ns, so the clock cycle, not the cell, sets it.

In a hold search the hold doubles from 8 cycles up to the ceiling on HOLD, each trial scanning both checkerboards, and then bisects to one cycle. HOLD_FOUND = floor(0.75 (H + 45)) - 45, where H is the longest clean hold, because row 15 floats H + 45 cycles. At ff_hot the search on transistors found 36 cycles (360 ns) with CEILING set at 64 cycles (`make holdsearch`, sweeps/holdsearch_ff_hot.txt, extracted array), against the stretch goal of 300 ns.

## Figures

| row | limit | figure | corners | source |
|---|---|---|---|---|
| function_typical, function | 0 misread cells | 0 at every corner with the inverse checkerboard, one upset counted at (9, 4), the reference row read right and REF_UPSETS = 0 | all five | extracted array with its reference row and extracted read slices, `scan` |
| qcrit | at most 2 fC | 1.50 tt, 1.26 ss_cold, 1.78 ff_hot, 1.78 sf_cold, 1.42 fs_hot | all five | extracted array and read slices, `qcrit` |
| qcrit_ratio (stretch 10) | at least 4 | 13.8 (sf_cold) to 26.5 (fs_hot), the 6T struck on its '0' node by the same pulse as the 2T's '0', d_s = 1 um (tau 0.225 ns); the same pulse on its '1' node flips it at less charge, and with that node the ratio misses the stretch's 10 at sf_cold and falls under 4 at d_s = 0.5 um | all five | extracted array and the 6T cell on transistors, `qcrit` |
| offset | 3 sigma within 50 mV | sigma 10.5 mV, band -26.5 to +36.2 mV | tt, 30 samples | extracted read slice with the cell and bias on the schematic, `offset` |
| read_time | at most 50 ns | 10.22 (ff_hot) to 10.57 ns (ss_cold) | all five | extracted array and read slices, `read` |
| vref_pm | at least 60 deg | 75 (ss_cold) to 100 deg (tt) | all five | schematic, `vref_loop` |
| avg_current | at most 10 uA | 7.20 uA (HOLD = 10), 6.52 uA (host-timed hold of the whole period), with CLK stopped once BUSY falls; with a 100 MHz CLK left running, the controller's clocked cells alone take the average over 10 uA | tt | extracted array and read slices, the rest of the periphery on the schematic, controller as a gate-level estimate, `power` |
| model_qcrit | within 15% | 0.2 (ff_hot) to 3.1% (fs_hot) | all five | model against the extracted window's cell, `model` |
| hold_found (stretch) | at least 300 ns | 360 ns, CEILING set at 64 cycles | ff_hot | extracted array, `make holdsearch` outside CI, RTL of commit b4f50d6 |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | Icarus, `logic` |
| flow_violations | 0 | 0 | slow and fast | stock ORFS flow, `flow` |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.70 ns setup (slow, 1.08 V, 125 C), 0.17 ns hold (fast, 1.32 V, -40 C), 5% derate | slow and fast | OpenSTA on the routed controller, `flow` |
| reference_qcrit_ratio (project) | at least 2 | 5.57 (ff_hot) to 40.5 (ss_cold), lower bounds at tt and ss_cold | all five | reference cell and 6T on the schematic, `reference_cell` |
| reference_cell_reads, reference_cell_writes (project) | 0 cells | 0 and 0 | all five | schematic, `reference_cell` |
| reference_function (project) | 0 cells | 0, the reference row read right in the plain checkerboard with REF_UPSETS = 0 | all five | extracted array with its reference row, `qcrit` |
| slice_comparator_offset (project, signoff/read_slice.toml) | 3 sigma within 75 mV | sigma 12.0 mV, band -9.5 to +62.6 mV | tt, 30 samples | extracted read slice, `read_slice` |

## Critical charge

![Critical charge against hold time and collection depth](plots/model.png)

The model states the critical charge as Q_crit(t) = C_SN (V_trip - V_0(t)), with V_trip the pre-read level at which a floating node reads '1' and V_0(t) the '0' level at the read after a hold t (doc/model.md). Every term comes from short runs at the same corner of the centre cell of a drawn 3 by 3 window of the array, extracted like the array, with the rest of its row and column around it, and the same bench strikes that cell on transistors and bisects the charge that flips it. LET_crit = Q_crit / (15 d_s), because the strike's total charge is 1.5 Q with Q = 10 LET d_s (fC, MeV cm²/mg, um). The plot sets the model's curves beside the window cell's strikes and the whole array's qcrit row of both row parities.

| corner | model (fC) | window cell (fC) | error | array, even / odd rows (fC) | C_SN (fF) | V_0 at read (mV) | V_trip floating (mV) | LET_crit at 1 um | offset sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.449 | 1.482 | 2.2% | 1.50 / 1.50 | 5.19 | 454 | 733 | 0.097 | 12.8 |
| ss_cold | 1.174 | 1.194 | 1.7% | 1.26 / 1.26 | 5.40 | 570 | 788 | 0.078 | 13.2 |
| ff_hot | 1.718 | 1.721 | 0.2% | 1.78 / 1.78 | 4.97 | 315 | 661 | 0.115 | 13.1 |
| sf_cold | 1.697 | 1.731 | 2.0% | 1.78 / 1.68 | 5.19 | 444 | 771 | 0.113 | 14.5 |
| fs_hot | 1.271 | 1.311 | 3.1% | 1.42 / 1.34 | 5.18 | 432 | 677 | 0.085 | 12.8 |

The model lies between 0.8% over (sf_cold, odd rows) and 10.2% under the array's figure of either parity, within about one step of the array's 6% ladder, whose figure is the first step above the highest charge that held. Both parities need the same charge within one ladder step, because the write puts pattern A on the even rows and its inverse on the odd rows, so no '0' sees a neighbour rise after its own write, and the bitlines stay precharged from the start of the write until row 0's read (doc/notes/plate-coupling.md, doc/notes/bitline-precharge-hold.md). The forced trip, with SN held by a source, sits about 190 mV below the floating one at tt and fs_hot, because the fall of RSL pulls a floating node down through MR's gate. The offset sigma here is the model bench's own eight-sample estimate, and the row's figure is the offset bench's 30 samples.

The false-upset probability of one scan follows from the margins to V_trip and the read path's offset and noise. It is below 1e-58 at every corner at a hold of 100 ns, so a made array is not expected to hold a cell that reads wrong with no strike. The offset is fixed for each cell, and only the noise draws again at every read. The noise at the storage node, an estimate from .noise that includes the comparator referred through its regeneration and the bitline's gain, is 0.18 mV (sf_cold) to 0.75 mV (ff_hot), 17 to 80 times below the offset.

### Long holds

![Critical charge against hold to 100 us](plots/long_holds.png)

A host-timed hold may last the whole scan period. At 125 C the floating '0' rises through MW's n-well junction and the '1' cells droop, which lowers the trip, so the critical charge falls and the '0' margin closes. The model carries V_0, V_1 and V_trip to 100 us on the same window, and the window cell is struck at holds of 10 and 40 us (`make longhold`, build/longhold, outside CI). The safe hold is where a read margin falls to 6 sigma of the read's error (doc/model.md).

| corner | Q_crit at 10 us, model / strikes (fC) | at 40 us (fC) | at 100 us, model (fC) | safe hold (us) | longest safe host wait (us) |
|---|---|---|---|---|---|
| tt | 1.444 / 1.470 | 1.437 / 1.456 | 1.420 | 100 or more | 98 or more |
| ss_cold | 1.183 / 1.199 | 1.215 / 1.231 | 1.278 | 100 or more | 98 or more |
| ff_hot | 1.480 / 1.475 | 0.936 / 0.949 | 0.102 | 77.1 | 75 |
| sf_cold | 1.695 / 1.725 | 1.693 / 1.723 | 1.690 | 100 or more | 98 or more |
| fs_hot | 1.143 / 1.139 | 0.783 / 0.783 | 0.168 | 76.2 | 74 |

The host's wait excludes the 128-cycle wake and row 15's 45 cycles, 1.73 us together. Over the whole temperature range a host-timed wait should therefore stay under 74 us, and at room temperature the whole 100 us period is safe. A hold near the limit at 125 C still reads right, but its cells need much less charge to flip (0.10 to 0.17 fC at 100 us), so counts from such holds over-count against the 100 ns figures.

![Critical charge and storage-node levels over the corners](plots/corners.png)

The left plot is the qcrit row on the extracted array, the worse of even and odd rows. The right plot gives the lowest '1' and the highest '0' of all 256 cells at their strobes in the `scan` run of each corner, the struck cell left out.

## Reference row

![Critical charge of the reference cell, the minimum 6T, the 2T array and the paper's 7T](plots/reference.png)

Row 16 holds sixteen delay-hardened cells (circuits/reference_cell.spice) on the array's WBL and RBL, with their own WBLB, WL_REF and RSL_REF. Each is two cross-coupled inverters whose loop runs through a delay from Q to the input D of the inverter that drives QB, as in the 7T cell of "The Effects of Total Ionizing Dose on the SEU Cross-section of SOI SRAMs" (Figure 1(b)). The delay is 86 squares of rhigh (117 kohm at tt) into a 29 fF MIM, so R·C is 3.4 ns at tt, 5.5 ns at ss_cold and 1.9 ns at ff_hot. A strike on Q or QB must outlast it to flip the cell. D is poly, gate and MIM only, so a strike can reach Q and QB alone. An access pair on WL_REF writes the cell from WBL and WBLB, and a read device on Q, sized as the 2T cell's MR, reads it through RSL_REF with the polarity of a 2T '1'. The controller writes the row in its own step before the 2T rows, reads it after row 15 and counts its misreads on REF_UPSETS, not on UPSETS.

The reference cell bench (benches/reference_cell.py) writes the cell at each corner through the column drivers, bisects the charge that flips it at Q and at QB, each in the direction that its junctions collect, with the specification's strike, and strikes the minimum 6T of the qcrit bench in the same run. The 6T is struck as in the qcrit row, on its '0' node, lifted by the same pulse as the 2T's '0' at d_s = 1 um (tau 0.225 ns). The same pulse on its '1' node, pulled down through the off NMOS's drain, flips it at less charge. With that node the qcrit_ratio row misses the stretch's 10 at sf_cold, and at d_s = 0.5 um it falls under the row's 4. The search stops at 1 pC, so a top figure is a lower bound. It also reads a '1' and a '0' cell twice without a rewrite.

| corner | reference, weaker node (fC) | minimum 6T (fC) | ratio | 2T array, qcrit row (fC) | paper's 7T, strike at D (fC) |
|---|---|---|---|---|---|
| tt | 1000 or more | 32.6 | 30.6 or more | 1.50 | 0.172 |
| ss_cold | 1000 or more | 24.7 | 40.5 or more | 1.26 | 0.039 |
| ff_hot | 209 (QB) | 37.5 | 5.57 | 1.78 | 0.337 |
| sf_cold | 973 (Q) | 24.7 | 39.5 | 1.78 | 0.048 |
| fs_hot | 523 (Q) | 37.5 | 13.9 | 1.42 | 0.319 |

The project row asks for at least twice the 6T at every corner. ff_hot sets the margin, because the short R·C there lets D pass the trip of its inverter about 1.5 ns after a strike that holds QB below VSS (doc/notes/reference-cell.md). Every read and write was right at every corner. In the whole-macro runs, with the row extracted, it was read right in both checkerboards at every corner, the inverse in `scan` and the plain one in `qcrit`, with REF_UPSETS = 0.

The paper's cell, with an NMOS delay transistor on the wordline, was not used. That transistor is off in the hold, so D floats, and a strike on D's junction flips the cell at 0.04 to 0.34 fC, below the 2T array's '0' (bench copy benches/ref/sram7t_nmos_delay.spice, struck at D in the same runs). The design review also found that a read through the access pair destroys a stored '1' (R27 in doc/design_review.rst), so the row has its own read device.

## Read path

![Read-path offset of 30 samples](plots/offset.png)

The offset row holds one cell and its bitline on the schematic, and the drawn read slice extracted (precharge, mirror load and comparator), fed by the bias block. It finds the written level at which the floating node first reads '1', for 30 fixed-seed mismatch samples and for the corner without mismatch. Two more read paths on the schematic serve as fixtures, one for the precharge time and one for the load current. MR carries most of the spread, and the comparator's share reaches the storage node divided by the bitline's gain. There is no trim.

| offset row at tt, 30 samples | extracted slice (CI run of 2802ca8) | schematic (CI run of af63636) |
|---|---|---|
| nominal trip | 732.6 mV | 734.7 mV |
| sigma | 10.5 mV | 10.7 mV |
| samples about the nominal trip | -17.1 to +31.6 mV | |
| 3 sigma about the mean | -26.5 to +36.2 mV | -29.3 to +35.0 mV |

The drawn slice leaves the macro's offset where the schematic had it. Outside CI the same bench on the schematic gave a sigma of 10.7 mV at ss_cold and 10.9 mV at fs_hot (doc/notes/read-offset-load.md).

### Comparator of the drawn slice

The slice's own row (signoff/read_slice.toml) drives RBL from 20 kohm and 40 fF and VREF from 1 kohm and 200 fF, strobes the comparator with the read path parked, and halves RBL - VREF to 0.6 mV in twelve short trials a sample. The trip sits about 25 mV above VREF at tt on the schematic as well as on the layout, because the pair's kickback moves the high-impedance RBL more than the decoupled VREF. The CI row runs at tt. The other corners come from `signoff sim signoff/read_slice.toml read_slice --corner ... --samples 30` on the same circuits (build/lead/rs_corners2, and build/lead/rs_corners2_nom and rs_corners2_sch_nom for the nominal trips).

| corner | nominal, extracted (mV) | nominal, schematic (mV) | 30 samples, extracted (mV) | sigma (mV) | strobe to q, extracted (ns) |
|---|---|---|---|---|---|
| tt | +24.1 | +24.6 | +3.7 to +51.0 | 12.0 | 0.36 |
| ss_cold | +19.3 | +19.8 | +2.4 to +44.9 | 10.8 | 0.63 |
| ff_hot | +28.7 | +29.0 | +6.5 to +54.3 | 12.4 | 0.25 |
| sf_cold | +19.9 | +20.4 | +2.4 to +45.0 | 10.7 | 0.49 |
| fs_hot | +28.4 | +28.2 | +5.7 to +55.2 | 13.2 | 0.30 |

3 sigma about the mean spans -9.5 to +62.6 mV at tt and reaches +70.4 mV at fs_hot, against the row's 75 mV. The first drawing of the slice put the comparator's two sides on unequal wiring and tripped at -58 mV, 84 mV from the schematic. The drawn halves are now mirror images, and the extracted trip is within 0.6 mV of the schematic's at every corner (doc/notes/slice-offset-balance.md).

## VREF buffer

![VREF buffer loop gain and phase](plots/vref_loop.png)

The two-stage Miller buffer drives VREF with its 3 pF of decoupling and the sixteen comparators as load. The loop is broken at the feedback input for AC. The phase margin is 75 deg at ss_cold, the worst corner, and 100 deg at tt, with a unity-gain frequency of 3.3 MHz and 58 dB of DC loop gain at tt. VREF sits within 0.5 mV of VREF_IN before the first strobe, and up to 5.3 mV above it before later strobes at ff_hot (`read`, doc/notes/vref-strobe-ripple.md).

## Supply current

![Supply current by block at tt](plots/current.png)

The power bench runs two whole-macro scans at tt side by side, a plain scan of the inverse checkerboard with HOLD = 10 and a host-timed scan, and averages each over 100 us. The plain scan's rest of the period is the idle macro. The host-timed scan's is its hold with CLK stopped, continued from a simulated window of 1 us, so that the hold fills the period. Each block draws through its own meter (doc/power.md). The row takes the larger of the two.

| part | plain scan, HOLD = 10 (uA) | host-timed scan (uA) | source |
|---|---|---|---|
| master current and bias mirror | 1.02 | 1.02 | transistors |
| VREF buffer | 0.09 | 0.09 | transistors |
| read paths and array | 0.19 | 0.21 | extracted array and read slices |
| row and column drivers, with the '1' cells' read current through the RSL pull-ups | 2.48 | 1.56 | transistors, reference row included |
| comparators | 0.18 | 0.17 | extracted read slices |
| scan controller | 3.24 | 3.47 | gate-level estimate |
| total | 7.20 | 6.52 | against at most 10 |

The controller's share comes from its netlist synthesised on the kit's cells, the activity of the same scans in Icarus and OpenSTA's power at the typical Liberty. Its registers are clock-gated in five groups with the kit's sg13g2_lgcp_1, and every wait runs on a 4-bit prescaler (doc/controller.md).

An internal hold costs the controller about 0.59 pJ a cycle, while EN stays low through it. With the analog part of the HOLD = 10 scan the average stays under 10 uA for internal holds up to 564 cycles (5.6 us, gate-level estimate at tt). A longer hold should be timed by the host in a host-timed scan, whose average does not grow with the hold, because CLK is stopped and the macro draws its idle current of about 1.03 uA. How long a host-timed hold may be is set by retention at the hot corners, not by current (Long holds, above).

## Layout

![Lower left corner of the drawn array](layout_array.png)

The array, its reference row and its dummy ring are drawn by layout/array.py at a column pitch of 3.345 um, 4729 um² in all, with DRC clean on the kit's KLayout deck and LVS matched against the array's schematic with row 16 in it (`signoff run signoff/array.toml`). doc/layout.md describes the cell, the lines and the ties. The same script draws a 3 by 3 window of the array in its own dummy ring (323 um², 75 devices, DRC clean and LVS matched in the same run), whose centre cell the model bench takes extracted. The controller goes through the kit's stock OpenROAD flow on its own (doc/controller.md): 141 flip-flops and 5 clock gates, routed with no DRC or antenna violation, 0.70 ns of setup slack at the slow corner and 0.17 ns of hold slack at the fast corner with a 5% derate. The bias block, the VREF buffer and the row and column drivers are not drawn.

![Left end of the reference row](layout_reference_row.png)

Row 16 is 13.9 um tall. Each reference cell has its seven transistors at the bottom, the rhigh resistor above them and the 1.9 by 10 um MIM over the resistor, with D on the MIM's bottom plate, so D touches poly, gates and the MIM only. The row's WL_REF and RSL_REF run on Metal3 and its WBLB on Metal2 beside WBL.

![The read slice](layout_read_slice.png)

Each column's read path and comparator are one drawn leaf, read_slice (layout/read_slice.py), 3.345 by 34.33 um, placed sixteen times under the array in the same orientation, so that each slice meets its RBL. The precharge and the load switch sit next to RBL, the twenty fingers of the mirror load in one column, and the input pair beside them in four fingers a device, interdigitated AABBBBAA with a dummy at each end. The rest of the comparator is drawn as two halves mirrored about the middle of the pitch. The slice is DRC clean, matches LVS and passes the project's LU.b and wide-line check (layout/rules.py), in `signoff run signoff/read_slice.toml`.

## Planted faults

Each fault is a designer's slip kept as a patch in tests/faults/. `signoff run` applies it to a copy of the project and must see a passing row fail.

| fault | slip | caught by | figure under the fault |
|---|---|---|---|
| cell_capacitor_ten_times | the storage-node MIM drawn at ten times its area, in the netlist and in the array (signoff/array.toml) | sn_capacitance of the drawn array, at most 6 fF | 22.6 to 26.6 fF |
| comparator_pair_long | the comparator's input pair drawn at L = 1 um as if for matching, in the schematic and in the drawn slice (signoff/read_slice.toml) | slice_comparator_offset, 3 sigma within 75 mV | 3 sigma band +30.5 to +113.7 mV at tt |
| hold_count_one_late | the hold wait loaded one cycle late, so every row is strobed late | logic_bench | 1425 failures |
| write_order_lifts_even_rows | the pattern step selects every row again, so the odd rows' inverse lifts the even rows' '0' cells | logic_bench | 40 failures |
| precharge_only_before_read | the bitlines float through the write and the hold and are precharged only before row 0's read | logic_bench | 84 failures |
| reference_upsets_reach_upsets | a reference-row misread is counted into UPSETS as well as REF_UPSETS | logic_bench | 16 failures |
| middle_tap_column_dropped | the array's middle tap column left out (signoff/array.toml) | DRC of the array | caught |

The former comparator fault, comparator_pair_minimum, is kept in tests/faults/ as a listed miss that no configuration plants. It cuts the pair to four of the kit's minimum fingers a device, in the schematic and the drawn slice, and widens the slice's offset from a sigma of 12.0 to 17.3 mV at tt, but the band stays inside both rows: -42.0 to +61.6 mV on the slice's row and -25.0 to +36.8 mV on the macro's offset row, which sees the comparator through the bitline's gain (`signoff sim` at tt on a patched copy of this tree). No row bounds the comparator's spread alone.

## Not covered

- The offset row simulates the extracted slice with the cell, the bias block and two fixture read paths on the schematic. The model's offset samples and the VREF loop keep the schematic read path and comparator, and the model's window is the only drawn part of its fixture. Both offset rows are judged at tt in CI. The slice's row was run at the other four corners outside CI, and the macro's offset row at ss_cold and fs_hot only on the schematic of the first release (doc/notes/read-offset-load.md).
- Extraction is capacitance only, so the slice's and the reference row's wire resistance is not simulated.
- The slices and the array are drawn and checked as separate leaves. Their placement together, with each slice's RBL meeting the array's, is not drawn, so no LVS covers the joint.
- Comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
- The controller's current is a gate-level estimate at tt only, with a wire-load model and one port buffer for the clock tree.
- The hold search at ff_hot was cut by its ceiling of 64 cycles, so the longest safe hold there was not searched.
- The controller's `make lvs` in the stock flow fails as installed and is not run.
- The model's fixture leaves the reference row out.
- The hold search was not rerun on transistors with the controller that reads the reference row. The hold_found figure comes from the RTL of commit b4f50d6.
- The safe length of a host-timed hold comes from the model with transistor points at 10 and 40 us, outside CI, and internal holds past 564 cycles are estimated only for the controller's share.
