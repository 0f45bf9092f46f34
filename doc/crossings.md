# Corner crossings

ketrad is signed off at five corners, each of which ties a supply and a temperature to a process (slow and cold at 1.08 V, fast and hot at 1.32 V). The supply range of 1.08 to 1.32 V and the temperature range of -40 to 125 C also allow the crossings: slow and cold at the high supply, fast and hot at the low supply, and kit passives (the MIM of every storage node, the VREF buffer's Miller and decoupling capacitors, its zero resistor and the bias mirror's poly resistor) at the other end from the transistors. We ran each block's shortest bench once at these crossings, outside CI.

The runs use sweeps/crossings.toml. It has the [library] and [[cell]] entries of the sign-off configuration, so the periphery is simulated from its schematics and the drawn array (build/layout/array.gds) is extracted by Magic wherever a bench instantiates it (qcrit, read, scan). The supply crossings are locked corners moved with `--at vdd=`, and the passive crossings are corners of that file. `make crossings` reruns the whole set.

| crossing | transistors | supply | temperature | res, cap, hbt | reached by |
|---|---|---|---|---|---|
| ss_cold at 1.32 V | ss | 1.32 V | -40 C | wcs | `--corner ss_cold --at vdd=1.32` |
| sf_cold at 1.32 V | sf | 1.32 V | -40 C | typical | `--corner sf_cold --at vdd=1.32` |
| ff_hot at 1.08 V | ff | 1.08 V | 125 C | bcs | `--corner ff_hot --at vdd=1.08` |
| fs_hot at 1.08 V | fs | 1.08 V | 125 C | typical | `--corner fs_hot --at vdd=1.08` |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs | corner of sweeps/crossings.toml |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs | corner of sweeps/crossings.toml |
| tt_wcs | tt | 1.2 V | 27 C | wcs | corner of sweeps/crossings.toml |
| tt_bcs | tt | 1.2 V | 27 C | bcs | corner of sweeps/crossings.toml |

Every figure below comes from the schematic, except those of qcrit, read and scan, whose array is the extracted one and whose periphery is the schematic. The short benches run two or four crossings in one command, and the table rows of a command name it in full.

## Bias mirror

benches/bias_start.sp enables the mirror 100 ns into the run with sixteen read loads on pbias and prints each load's current, the NMOS unit current, the time from EN to pbias settling within 2%, and a load's current while EN is low. pbias must settle before the first strobe, which comes 128 cycles (1.28 us) after EN, and each load must source about 5 uA.

| crossing | load (uA) | unit (uA) | pbias settled (ns) | load off (nA) | result | command |
|---|---|---|---|---|---|---|
| ss_cold at 1.32 V | 4.86 | 1.008 | 146 | 0.0001 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/bias_start_cold_1v32` |
| sf_cold at 1.32 V | 5.01 | 1.019 | 136 | 0.0017 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/bias_start_cold_1v32` |
| ff_hot at 1.08 V | 5.42 | 1.075 | 134 | 12.3 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/bias_start_hot_1v08` |
| fs_hot at 1.08 V | 5.28 | 1.065 | 146 | 1.49 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/bias_start_hot_1v08` |
| ss_cold_bcs | 4.61 | 1.006 | 152 | 0.0001 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/bias_start_passives` |
| ff_hot_wcs | 5.61 | 1.078 | 131 | 12.3 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/bias_start_passives` |
| tt_wcs | 5.12 | 1.041 | 142 | 0.03 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/bias_start_passives` |
| tt_bcs | 5.12 | 1.041 | 142 | 0.03 | pass | `signoff sim sweeps/crossings.toml bias_start --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/bias_start_passives` |

The load current follows the transistors and the supply (4.61 to 5.61 uA), and the passives do not move it, because the mirror's only resistor drops 1.4 mV. Start-up is never the limit, since pbias settles in at most 152 ns.

## Comparator

benches/comparator.sp strobes one StrongARM against a source that stands for VREF and prints strobe to q for both outputs, the kickback charge into the VREF input, the current at rest and the nominal offset from a 1 mV staircase. The block's budget is 3 ns from strobe to q.

| crossing | strobe to q (ns) | kickback (fC) | rest current (nA) | offset (mV) | result | command |
|---|---|---|---|---|---|---|
| ss_cold at 1.32 V | 0.32 | 3.77 | 0.48 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/comparator_cold_1v32` |
| sf_cold at 1.32 V | 0.27 | 3.96 | 0.60 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/comparator_cold_1v32` |
| ff_hot at 1.08 V | 0.34 | 3.49 | 47.5 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/comparator_hot_1v08` |
| fs_hot at 1.08 V | 0.42 | 3.32 | 10.8 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/comparator_hot_1v08` |
| ss_cold_bcs | 0.56 | 2.52 | 0.48 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/comparator_passives` |
| ff_hot_wcs | 0.24 | 4.86 | 56.0 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/comparator_passives` |
| tt_wcs | 0.34 | 3.57 | 0.78 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/comparator_passives` |
| tt_bcs | 0.34 | 3.57 | 0.78 | 1 | pass | `signoff sim sweeps/crossings.toml comparator --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/comparator_passives` |

The comparator has no passive device, so ss_cold_bcs, ff_hot_wcs, tt_wcs and tt_bcs repeat the figures of ss_cold, ff_hot and tt. The slowest decision is at ss_cold itself (0.56 ns), and the low supply when hot costs less than the slow corner does. Strobe to q is the larger of the two edges, and the offset is that of a device without mismatch, one staircase step.

## Read path offset

The offset bench (benches/offset_run.py around benches/offset.sp) reads one floating cell through the bitline, mirror load and comparator while its written level climbs in steps, and prints the storage-node level before the read at which it first reads '1'. With `--samples 0` it simulates the corner without mismatch, so trip_mv is 0 by construction and the figure is the nominal trip. The offset row itself is a 30-sample statistic, and CI runs it at tt only. These crossing runs were made with commit 1435542, whose bench climbed one staircase of 4 mV steps from 0.5 to 1.3 V. The bench now reads each trip to 2 mV with a coarse and a fine staircase (doc/notes/read-offset-load.md).

The nominal trip must lie between the '0' and '1' levels, with room on the '0' side for the read path's offset band (-28.9 to +36.5 mV at fs_hot, doc/notes/read-offset-load.md). The bench refuses a staircase that does not bracket the trip, and every crossing bracketed it.

| crossing | nominal trip (mV) | load current (uA) | precharge 40 fF (ns) | result | command |
|---|---|---|---|---|---|
| ss_cold at 1.32 V | 833.3 | 4.79 | 0.50 | pass | `signoff sim sweeps/crossings.toml offset --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/offset_cold_1v32` |
| sf_cold at 1.32 V | 824.0 | 4.94 | 0.40 | pass | `signoff sim sweeps/crossings.toml offset --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/offset_cold_1v32` |
| ff_hot at 1.08 V | 611.9 | 5.35 | 0.48 | pass | `signoff sim sweeps/crossings.toml offset --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/offset_hot_1v08` |
| fs_hot at 1.08 V | 621.1 | 5.19 | 0.68 | pass | `signoff sim sweeps/crossings.toml offset --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/offset_hot_1v08` |
| ss_cold_bcs | 827.4 | 4.52 | 0.71 | pass | `signoff sim sweeps/crossings.toml offset --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/offset_passives` |
| ff_hot_wcs | 609.6 | 5.54 | 0.40 | pass | `signoff sim sweeps/crossings.toml offset --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/offset_passives` |
| tt_wcs | 723.3 | 5.04 | 0.52 | pass | `signoff sim sweeps/crossings.toml offset --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/offset_passives` |
| tt_bcs | 750.2 | 5.04 | 0.52 | pass | `signoff sim sweeps/crossings.toml offset --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/offset_passives` |

For comparison, the same bench at the locked corners gave 736.7 mV (tt), 804.9 (ss_cold), 640.8 (ff_hot), 791.1 (sf_cold) and 649.5 (fs_hot) (`signoff sim sweeps/crossings.toml offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 -j 3 --out build/crossings/offset_locked`).
- The trip moves with the supply by 28 to 33 mV over the 0.24 V of the range, upwards at the cold crossings and downwards at the hot ones.
- The lowest trip, 609.6 mV at ff_hot_wcs, is 31 mV under that of ff_hot. The wcs MIM alone lowers it there by as much as the low supply does.
- The MIM corner moves the trip by 13 to 14 mV either way at tt. A larger C_SN dilutes MR's gate coupling to RSL, so wcs lowers the trip and bcs raises it.

## Critical charge

benches/qcrit.sp writes the checkerboard through the scan controller in d_cosim, strikes '0' cells 100 ns after the write and reads every row. Rows 0 to 7 carry a fine ladder of 0.5 to 3.0 fC (32 steps of 6%), once on even and once on odd rows, and rows 8 to 10 a coarse one up to 15 fC. The figure is the larger of the even-row and odd-row critical charges. For the runs in this table each was the smallest charge whose cell reads '1' once the bracket is shown. The deck now takes the least charge above which every cell of the parity flipped, which is the same where the ladder has no disorder. The array is the extracted one. We ran it where the critical charge is largest (sf at 1.32 V cold, where the '0' is low and the trip high) and where the '0' margin is least (fs at 1.08 V hot).

| crossing | qcrit (fC) | even rows (fC) | odd rows (fC) | ladder disorder | result | command |
|---|---|---|---|---|---|---|
| sf_cold at 1.32 V | 1.59 | 1.19 | 1.59 | 0 | pass (at most 2 fC) | `signoff sim sweeps/crossings.toml qcrit --corner sf_cold --at vdd=1.32 --out build/crossings/qcrit_sf_cold_1v32` |
| fs_hot at 1.08 V | 1.19 | 0.79 | 1.19 | 1 | pass (at most 2 fC) | `signoff sim sweeps/crossings.toml qcrit --corner fs_hot --at vdd=1.08 --out build/crossings/qcrit_fs_hot_1v08` |

At the locked corners the same bench gave 1.34 fC at tt and 1.50 fC at sf_cold (doc/notes/plate-coupling.md), so the high supply adds one ladder step at sf. The odd rows need 0.4 fC more than the even rows at both crossings, because the odd-row write step lifts the even-row '0' cells through the neighbouring plates and WBL.

### Time step and RSL resistance

The whole-macro transients run with a maximum step of 0.5 ns. `make qcrit_checks` reruns the qcrit deck twice outside CI, through sweeps/qcrit_checks.toml with the sign-off's KLU solver and the extracted array:

- benches/qcrit_step.sp, the same deck with a maximum step of 0.25 ns, at tt.
- benches/qcrit_rsl.sp at ff_hot, with each RSL line's resistance between its driver and the array. Extraction is capacitance only, so that resistance is otherwise missing. Each RSL is 0.2 um of Metal3 over 54.4 um, 272 squares, so 28 ohm at the extraction deck's highest 103 mohm a square. It is lumped at the driver, which gives every column more drop than the far column of the real line, where the cells' current spreads along it.

| run | qcrit (fC) | even rows (fC) | odd rows (fC) | ladder disorder | 6T cell (fC) | ratio | CPU |
|---|---|---|---|---|---|---|---|
| tt, 0.25 ns step | 1.34 | 0.94 | 1.34 | 0 | 32.6 | 24.4 | 598 s |
| tt, 0.5 ns step (CI of bea084b) | 1.34 | 0.94 | 1.34 | 0 | 32.6 | 24.4 | |
| ff_hot, 28 ohm on each RSL | 1.78 | 1.42 | 1.78 | 0 | 37.5 | 21.1 | 423 s |
| ff_hot, no RSL resistance (CI of bea084b) | 1.68 | 1.42 | 1.68 | 2 | 37.5 | 22.3 | |

The finer step gives the same figures to the last digit, so the 0.5 ns step stands. The RSL resistance lifts the odd rows by one ladder step (6%), to 1.78 fC against the 2 fC row, and leaves the even rows where they were. The runs are `make qcrit_checks` on commit bea084b, in build/qcrit_step and build/qcrit_rsl.

## VREF loop

benches/vref_loop.sp breaks the buffer's loop at its input with the 3 pF decoupling and sixteen comparator inputs on VREF, and prints the phase margin, unity-gain frequency, DC gain and the closed-loop offset. The row asks for 60 degrees.

| crossing | phase margin (deg) | unity gain (MHz) | DC gain (dB) | result | command |
|---|---|---|---|---|---|
| ss_cold at 1.32 V | 80.0 | 8.08 | 60.0 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/vref_loop_cold_1v32` |
| sf_cold at 1.32 V | 88.1 | 7.12 | 60.5 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/vref_loop_cold_1v32` |
| ff_hot at 1.08 V | 80.6 | 1.59 | 55.0 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/vref_loop_hot_1v08` |
| fs_hot at 1.08 V | 90.3 | 1.55 | 54.1 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/vref_loop_hot_1v08` |
| ss_cold_bcs | 90.8 | 6.64 | 59.6 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/vref_loop_passives` |
| ff_hot_wcs | 97.5 | 1.81 | 55.6 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/vref_loop_passives` |
| tt_wcs | 97.6 | 4.03 | 57.8 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/vref_loop_passives` |
| tt_bcs | 95.7 | 2.7 | 57.8 | pass | `signoff sim sweeps/crossings.toml vref_loop --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/vref_loop_passives` |

The least phase margin, 80 degrees, is at the cold crossing of the high supply and the hot crossing of the low one, well above the row. The unity-gain frequency falls about fivefold when hot.

## Read

benches/read.sp reads row 15 of the checkerboard, with seven unselected '1' cells in every '1' column, five times: once with the controller's timing and four times with RSL and the loads released ahead of the strobe (R15 of the design review). It prints the read time from RSL at 50% to the last q at 50%, the '1' and '0' margins against VREF at the strobe, the '1' margin with the release about 1 ns early, and VREF around the strobes. The array is the extracted one.

| crossing | read time (ns) | '1' margin (mV) | '0' margin (mV) | early release (ns) | '1' margin, early (mV) | VREF dip (mV) | VREF before next strobe (mV) | result | command |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold at 1.32 V | 10.24 | 522 | 298 | 1.07 | 226 | 18.7 | 2.4 | pass | `signoff sim sweeps/crossings.toml read --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/read_cold_1v32` |
| sf_cold at 1.32 V | 10.2 | 508 | 300 | 1.08 | 200 | 21.3 | 2.7 | pass | `signoff sim sweeps/crossings.toml read --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2 --out build/crossings/read_cold_1v32` |
| ff_hot at 1.08 V | 10.27 | 328 | 298 | 1.07 | 57.5 | 20.5 | 3.2 | pass | `signoff sim sweeps/crossings.toml read --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/read_hot_1v08` |
| fs_hot at 1.08 V | 10.35 | 322 | 291 | 1.06 | 30.8 | 17.8 | 2.8 | pass | `signoff sim sweeps/crossings.toml read --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2 --out build/crossings/read_hot_1v08` |
| ss_cold_bcs | 10.45 | 412 | 298 | 1.04 | 212 | 15.6 | 1.8 | pass | `signoff sim sweeps/crossings.toml read --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/read_passives` |
| ff_hot_wcs | 10.19 | 433 | 293 | 1.08 | 77.4 | 23.2 | 3.7 | pass | `signoff sim sweeps/crossings.toml read --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/read_passives` |
| tt_wcs | 10.26 | 425 | 299 | 1.07 | 124 | 17.6 | 2.8 | pass | `signoff sim sweeps/crossings.toml read --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/read_passives` |
| tt_bcs | 10.26 | 424 | 299 | 1.07 | 126 | 21.3 | 3.0 | pass | `signoff sim sweeps/crossings.toml read --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3 --out build/crossings/read_passives` |

Every read of every crossing returned the right word, the early reads included. The least '1' margin with the release about 1 ns early is 30.8 mV at fs_hot at 1.08 V, the case in which R15 of the design review found a '1' reading '0' before the strobe led the release. The read time stays within 10.19 to 10.45 ns against 50 ns.

## Whole-macro scan

`scan` ran once, at fs_hot at 1.08 V, where the block runs put the least '0' margin and the lowest '1' (`signoff sim sweeps/crossings.toml scan --corner fs_hot --at vdd=1.08 --out build/crossings/scan_fs_hot_1v08`). It reported misreads = 0 and exactly one upset, at (9, 5). At the strobes, with RSL low, the lowest '1' was 0.847 V and the highest '0' 0.367 V (even rows) and 0.307 V (odd rows). VREF was 1.9 mV under VREF_IN 0.2 ns before the first strobe.

## Not run

- qcrit and scan were not run at the passive crossings. The passives move the offset bench's nominal trip by 13 to 31 mV, less than the '0' margin left at fs_hot at 1.08 V.
- The offset bench ran without mismatch at the crossings, so it gives the nominal trip and no 3-sigma figure there.
