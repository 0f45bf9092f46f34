# CI time on the extracted array

## What was seen

The first CI run with the array drawn took 54.5 minutes of wall time and 372 CPU-minutes of ngspice analysis, against 45 minutes and 240 CPU-minutes. Every whole-macro transient (scan, qcrit, ratio, read at five corners, power at tt, and the planted fault's five qcrit reruns) took 12 to 15 minutes of one core. Three other simulations ran on the machine at the same time.

## Cause

The extracted array adds 4649 wiring capacitors, most of them couplings between nets, and the ring of 68 dummy cells. ngspice's default SPARSE solver spends most of each time point factoring that matrix.

## Fix

signoff/ketrad.toml passes `klu` in its [spice] options, so every bench of the sign-off uses ngspice's KLU solver. On the qcrit deck at tt the transient took 409 s against 744 s, and the figures were identical (qcrit_fc = 1.3357, both parities, disorder 0). The configurations under sweeps/ keep SPARSE, so that the commands recorded with their results still make the same runs.

## After the fix

A clean clone of commit 1435542, run by `.ci/run` with an empty HOME and nothing else on the machine, took 34.0 minutes of wall time. The ngspice analysis of its benches came to 227.1 CPU-minutes (`scripts/cpu_time.py`: offset 40.9, ratio 39.2, read 39.0, qcrit 34.5, the fault's qcrit 34.2, scan 31.7, power 6.6, vref_loop 1.0), and every figure matched the SPARSE run of commit b8bed0d. That run failed on the VREF loop's operating point at ss_cold (doc/notes/vref-loop-operating-point.md).

The next clean-clone run, of commit 3f9638a with that bench mended, passed (SIGNOFF OPEN, exit 0) in 37.2 minutes of wall time. Its benches took 246.7 CPU-minutes (offset 44.4, read 43.4, scan 38.8, qcrit 38.2, ratio 38.0, the fault's qcrit 36.8, power 7.1), over the budget. The same benches ran up to 22% slower than in the run before (scan 22%, qcrit and read 11%, ratio 3% faster), with eight transients sharing the machine's memory, so the budget needs room for that spread.

## Second fix

The offset bench ran two 200-step staircases for each of its 30 samples, a sample and the nominal corner, at about 44 s each. It now places each trip with a coarse staircase of 20 mV steps (44 steps) and reads it with a fine one of 2 mV steps (20 steps) around it, which reads the trip twice as finely for a third of the time. `signoff sim signoff/ketrad.toml offset --corner tt -j 8` took 14.8 CPU-minutes against 44.4 in CI, and gave sigma 10.7 mV and a band of -29.3 to +35.0 mV (10.6 mV and -30.2 to +33.3 mV with the 4 mV staircase). The clean-clone `.ci/run` of commit 310b2cf, with this bench, passed (SIGNOFF OPEN, exit 0) in 32.7 minutes of wall time and 209.0 CPU-minutes of analysis (read 43.4, ratio 38.5, the fault's qcrit 36.2, qcrit 35.1, scan 33.8, offset 14.8, power 7.1), and every other figure was the same as in the run before.

We also tried a maximum time step of 2 ns in place of the 0.5 ns that the whole-macro transients take by default (their print step). qcrit and scan at tt then diverged: storage nodes reached hundreds of volts and scan read 129 cells wrong. The step stays as it was.

## Model, flow and two more faults

The model bench, the flow bench, the offset fault and the logic fault came in together with the sizing tables in `make check`. The clean-clone `.ci/run` of commit 4fa36bb ended in SIGNOFF PASS, exit 0, but took 56.1 minutes of wall time. For its first 25 minutes two other single-threaded ngspice jobs shared the machine, so the wall time is an upper bound. Its benches took 257.2 CPU-minutes of ngspice analysis (read 45.3, ratio 43.8, qcrit 40.6, scan 39.6, the capacitor fault's qcrit 38.5, offset 16.0, the comparator fault's offset 15.6, model 9.7, power 8.0). The flow adds about 6 CPU-minutes of OpenROAD on two threads (486 s of wall time), and the sizing tables about 2.

The faults start while the last spec benches still run, and the capacitor fault's five qcrit runs took 23 minutes there, against about 9 minutes alone.

## Third fix

The offset bench's coarse staircase climbed from 0.45 to 1.31 V, far past every written trip seen (0.6 to 0.85 V at the corners and crossings). It now stops at 1.05 V, 28 steps in place of 44, on the same 20 mV grid, so the fine staircase reads the same levels. `signoff sim signoff/ketrad.toml offset --corner tt --samples 30 -j 8` gave the same band, -29.271 to +35.025 mV, in 10.8 CPU-minutes against 16.0. The offset row and the comparator fault's rerun of it together save about 10 CPU-minutes, which leaves the analysis at about 247 CPU-minutes and the whole check, with the flow and tables, at about 255. That is over the plan's 240 CPU-minutes. The largest parts are now the four whole-macro benches on the extracted array (read, ratio, qcrit and scan, 40 to 45 CPU-minutes each) and the capacitor fault's rerun of qcrit.

## Bench order

The clean-clone `.ci/run` of commit 6c1c3c1 failed on the model bench at ss_cold (doc/notes/model-noise-strobe-window.md). Its spec benches took 29 minutes, and the flow ran alone for its final 8 minutes. The capacitor fault's qcrit reruns then ran two corners at a time, about 15 minutes.

We moved the flow and power benches to the top of signoff/ketrad.toml to start them first, but the clean-clone run of commit bdf6d7b showed that benches start in the order of the rows in the locked limits file (scan, qcrit, ratio, read, vref_loop, power, model, logic, flow), whatever the order of the [[bench]] entries. The flow again started last, at 25 minutes. The order of the entries is left as it is, and the wall time stays over 45 minutes (signoff/pending).

## Second release

The clean-clone `.ci/run` of commit 565f665 took 43.6 minutes and 193 CPU-minutes, over the second release's budget of 30 minutes on 8 cores and 160 CPU-minutes. Three changes bring it under:

- The ratio runs in the qcrit deck, so the whole-macro qcrit transient runs once a corner. The 6T ladder's 24 cells add little to it.
- The read bench steps at most 0.5 ns with its 0.1 ns print step. At ss_cold and fs_hot the figures matched those of the 0.1 ns maximum step within 2 ps and 0.2 mV (`signoff sim` of both decks at each corner, build/lead/wip_read*), in 210 s against 521 s and 192 s against 483 s, because most of the run is the VREF buffer's wake.
- The capacitor fault fails the drawn array's storage-node capacitance in signoff/array.toml in seconds, instead of rerunning the whole-macro qcrit deck at five corners (doc/notes/capacitor-fault-bench.md).

The first clean-clone run with these, of commit e9db9ff, still had the capacitor fault on qcrit and one power deck of both scans. It failed on the hold-count fault, whose patch no longer applied, after 51.3 minutes. Its timeline showed two more costs. Signoff starts the faults only once every spec run has ended, and ran the capacitor fault's five qcrit reruns two at a time, for 21 minutes. The power bench, which comes after the offset row's 31 runs in the locked order, started 14 minutes in and ran 14.5 minutes alone. The power bench now runs its plain and host-timed scans as two decks side by side (doc/power.md), about 7 minutes of wall time, and `make check` builds the sizing tables beside the tests and the sign-off.

The clean-clone `.ci/run` of commit bea084b, with an empty HOME and nothing else on the machine, ended in SIGNOFF PASS for both configurations, exit 0, in 25.7 minutes of wall time. The spec rows took 22.3 minutes, the faults 2.8 minutes, and the array's configuration 15 s. `scripts/cpu_time.py` printed 142.9 CPU-minutes of ngspice analysis: qcrit 42.6, scan 38.4, read 16.8, power 15.8, the comparator fault's offset 9.9, model 9.8, offset 9.6, and under 0.1 for vref_loop and the array's benches. The flow ran 7.5 minutes on two threads beside them. The whole-macro benches took about 20% more CPU than in the clean-clone run of 565f665 (scan 38.4 against 31.3). The first wave runs nine threads on eight cores, which may account for it, but we did not measure that.

The clean-clone run of commit 28f0010, with the same benches, gave the same figures and SIGNOFF PASS in 23.1 minutes of wall time and 125.2 CPU-minutes (qcrit 35.9, scan 32.9, power 14.6, read 13.7), so the CPU of one run varies by about an eighth on this machine.

A clean clone held to two cores was not run. At 143 CPU-minutes of ngspice it needs at least 72 minutes there, and more with the flow beside it.

## Model of the drawn array

The model bench now takes its cell from the extracted window and runs two offset staircases and more cells around the window, and three faults of the logic bench cost seconds each. The clean-clone `.ci/run` of commit f4d38eb ended in SIGNOFF PASS for both configurations, exit 0, in 24.9 minutes of wall time, with the spec rows at 19.1 minutes and the faults at 5.3 minutes. A hold search ran beside it on one core for its first 20 minutes, and a long-hold model run on another for its first 9. `scripts/cpu_time.py` printed 128.2 CPU-minutes of ngspice analysis: qcrit 35.8, scan 35.8, model 13.2, read 13.2, power 11.9, the comparator fault's offset 9.8, offset 8.2, and 0.2 for the array's configuration. The model bench's share is inside the plan's 15 CPU-minutes.

The clean-clone run of commit 85a0c2d, which changed only documents and the two model scripts' reading of signoff's environment, ran with nothing else on the machine. It gave the same figures and SIGNOFF PASS for both configurations in 27.2 minutes of wall time (spec rows 21.4, faults 5.1) with 143.6 CPU-minutes of ngspice analysis: qcrit 41.7, scan 35.6, read 16.9, model 14.6, power 14.3, offset 11.0, the comparator fault's offset 9.4. Between these two runs the same benches differ by an eighth in CPU, as between the runs of bea084b and 28f0010, so the model bench stands within about 0.4 CPU-minutes of the plan's 15 and the whole check within 17 of its 160.

The clean-clone run of commit cd7b5e8, which moved one function of the model scripts and gave the same figures, ran alone on the machine too. It ended in SIGNOFF PASS for both configurations, exit 0, but took 31.8 minutes of wall time (spec rows 24.7, faults 6.4) and 167.5 CPU-minutes: qcrit 47.9, scan 44.6, read 19.3, model 16.5, power 15.8, the comparator fault's offset 11.8, offset 11.4. Every bench took 15 to 25% more than in the run of 85a0c2d, with the same decks, so the spread is the machine's. It is over the plan's 30 minutes and 160 CPU-minutes, and the model bench over its 15, so the budget stands in signoff/pending as ci_time until the benches' simulated time or solver give back a margin of about a third.

A clean clone held to two cores was not run. At 128 CPU-minutes of ngspice it needs at least 64 minutes there, and more with the flow beside it.

## Reference row

The reference row put sixteen 7T cells, sixteen WBLB gates and a seventeenth read into every whole-macro bench. At tt a standalone scan with the controller in d_cosim took 506 s of analysis against 419 s before the row (build/lead/prof/scan2_tt and base_scan_tt), with 8% more Newton iterations (39756 against 36753) and 12% more time per iteration for the added devices. The same scan without the controller running took 110 s, so the controller's activity, not the wake, sets the cost.

With any XSPICE device in a deck, ngspice sets trtol to 1, so the benches with the controller in d_cosim ran with a truncation error limit seven times tighter than the others. `set xtrtol=7` in signoff/ketrad.toml's [spice] init keeps 7 for them. At tt it gave the same figures in less time:

| bench at tt | trtol 1 | xtrtol 7 | figures |
|---|---|---|---|
| scan | 506 s | 327 s | equal, levels within 0.6 mV (build/lead/prof/x7) |
| qcrit | 582 s | 393 s | equal: 1.4993 fC on both parities, 6T 32.641 fC, ratio 21.77 (build/lead/qcrit_x7_tt against qcrit_tt) |
| power | | | 7.1485 uA against 7.1479 uA (build/lead/power_x7_tt against power_x1_tt) |

xtrtol = 3 took 410 s on the scan. The clean-clone `.ci/run` of commit af63636, with the row and xtrtol = 7, ended in SIGNOFF PASS for both configurations, exit 0, in 31.4 minutes of wall time (spec rows 19.8 minutes, faults 10.9 minutes) with 134.7 CPU-minutes of ngspice analysis: qcrit 33.9, scan 31.0, read 20.2, model 15.4, power 12.2, offset 10.2, the comparator fault's offset 10.2, reference_cell 1.3, and 0.2 for the array's configuration. Two other jobs, the drawing of the read slice and of the reference row with their DRC, LVS and single-corner benches, ran beside it for most of its time, so its wall time says little about the budget. The CPU total is inside the plan's 160, but the model bench stands at 15.4 against its 15, and ci_time stays in signoff/pending until a run alone on the machine gives the budget a margin.

## Read slices and step limits

The sixteen extracted read slices and the extracted reference row made every whole-macro bench slower. We tried longer time steps where the macro sits still in each of them, and kept a change only where every printed figure stayed close to the old deck's at tt and ss_cold and the run gave no new warning. Only the read deck changed. Its step limit went from 0.5 to 5 ns, and the bench now takes about a third less CPU. The run folders named below are under build/b/.

A change was kept when every figure stayed within these limits of the old deck at the same corner:

- levels within 1 mV
- times within 1%, or 1 ps where the deck prints whole picoseconds
- currents and charges within 1%
- counts, flags and ladder steps equal

The CPU time of one run moves by about a tenth with the machine's load (the old scan deck took 433 and 445 s in two runs at tt), so the transient iterations are given beside it where the run printed them.

### Read deck

The read deck has no XSPICE device, so its steps are free of the controller's tick. Most of its run is the VREF buffer's wake, which now takes steps of up to 5 ns. Through the write and the reads the PWL sources put a breakpoint at every control edge, and the truncation error keeps the steps short while the signals move.

| corner | CPU before (s) | CPU after (s) | iterations before | iterations after | runs before, after |
|---|---|---|---|---|---|
| tt | 275.6 | 180.5 | | 11796 | read_base_tt, read_t1_tt |
| ss_cold | 324.5 | 222.0 | 18472 | 12787 | read_base_ss_cold, read_t1_ss_cold |

Every read was right at both corners. read_time went from 10.355 to 10.354 ns at tt and stayed 10.676 ns at ss_cold. The margins and VREF offsets moved by at most 0.11 mV, and the leads and t_select_ns by at most 1 ps. A 10 ns limit took under 2% fewer iterations at tt (read_t2_tt), so the deck keeps 5 ns.

### Decks with the controller in d_cosim

The scan, qcrit and power decks step at most 0.5 ns, their print step, through the whole run, although the macro only waits for the VREF buffer from about 60 ns to 1.05 us. We tried 1 ns, the longest step that the controller's 1 ns tick allows, with trtol kept at 7. It saved 11 to 16% and kept every figure but one, yet it is not kept, because the qcrit deck at ss_cold reported `XSPICE time is behind vtime` three times. d_cosim prints that when ngspice accepts a step that ends before the time to which Icarus has already run. Each report came 5 ns after a strobe rose, where the controller releases the strobe, and Icarus led by 0.05 to 0.49 ns. The figures of that run were equal, but scan and power pass the same edges, so the decks keep 0.5 ns.

| deck | corner | CPU at 0.5 ns (s) | CPU at 1 ns (s) | iterations at 0.5 ns | iterations at 1 ns | runs at 0.5 ns, 1 ns |
|---|---|---|---|---|---|---|
| scan | tt | 444.6 | 390.5 | 27318 | 23967 | scan_base2_tt, scan_s1b_tt |
| scan | ss_cold | 444.7 | 393.8 | | 24447 | scan_base_ss_cold, scan_s1_ss_cold |
| qcrit | tt | 468.5 | 413.8 | 27540 | 24535 | qcrit_base2_tt, qcrit_s1b_tt |
| qcrit | ss_cold | 501.7 | 447.5 | | 25075 | qcrit_base_ss_cold, qcrit_s1_ss_cold |
| power_scan | tt | 468.9 | 406.5 | | 24515 | power_base_tt, power_p1_tt |
| power_hosted | tt | 533.8 | 445.8 | | 26562 | power_base_tt, power_p1_tt |
| power_scan | ss_cold | 470.0 | 418.8 | 28987 | 25092 | power_base_ss_cold, power_p1_ss_cold |
| power_hosted | ss_cold | 530.5 | 423.1 | 32409 | 26453 | power_base_ss_cold, power_p1_ss_cold |

The scan and qcrit runs at 1 ns also ended at 1.86 us, 30 ns after DONE. The power bench runs its controller estimate at tt alone, so at ss_cold its two decks ran outside signoff on signoff's ss_cold header and netlist, and only their analog figures were compared. With the 1 ns limit the figures moved as follows:

- scan. Misreads 0, UPSETS = 1 at (9, 4) and the reference row read right at both corners. The rows' levels moved by at most 0.13 mV at tt and 0.32 mV at ss_cold. vref_first_strobe_v rose by 2.06 mV at tt and 1.39 mV at ss_cold, for the reason given under interp below.
- qcrit. Every figure equal at both corners (1.5886 fC, 6T 32.641 fC and ratio 20.547 at tt, 1.4151 fC, 24.672 fC and 17.434 at ss_cold).
- power. i_avg_ua went from 7.2028 to 7.2034 uA at tt, and every current and charge stayed within 0.28% at tt and 0.39% at ss_cold.

A pacing node that held the steps near 0.5 ns from the write to DONE through the truncation error, and left the wake on the 1 ns limit, did worse. A 6 ns sine on 10 fF nearly doubled the rejected steps, gave 17 and 24 reports of the same kind in scan and qcrit at tt, and moved qcrit by a ladder step to 1.7832 fC (scan_s2_tt, qcrit_s2_tt).

### Interp and long steps

With the `interp` option, ngspice 45 writes a broken rawfile once a step is longer than the print step. The first scan with a 1 ns limit and the 0.5 ns print step wrote 3783 points in place of 3901, the last of them 59 ns after the one before, and RSL0 reached 16 kV in the file. The same deck run for 200 ns without interp stayed inside the supply (diag1). A deck that takes steps longer than its print step must therefore drop interp, as the 1 ns trials above did.

The computed points also move vref_first_strobe_v, which is VREF 0.2 ns ahead of the first strobe. On the 0.5 ns grid that point falls in an interval that ends inside the comparators' kickback, so the interpolation reads VREF low. At tt the computed points hold VREF within 0.1 mV over the last 2 ns before the strobe, and resampled on the old grid they give the old figure within 3 uV at tt and ss_cold.

### Breakpoint pacing

A PULSE with a pulse width of 0, such as `PULSE(0 1 {t0} 0.5n 0.5n 0 1n)`, sets breakpoints at its first two corners only in ngspice 45. An earlier read trial with one and a 5 ns limit therefore ran its reads on the 5 ns limit alone, and it gave the read_time of the new read deck (10.354 ns at tt). A pulse that does set a breakpoint every 0.5 ns, such as `PULSE(0 1 {t0} 0.5n 0.5n 0.5n 1.5n)`, took five steps in every 0.5 ns of a quiet RC test, because ngspice cuts the order and the next step to a tenth after each breakpoint. That is more steps than a 0.5 ns limit gives, so no deck uses a pacing source.

### Estimate for the whole check

Each bench's five corners are taken at the mean of its tt and ss_cold runs. Only the read bench changes.

| bench | runs | CPU-min |
|---|---|---|
| scan | 5 | 37.1 |
| qcrit | 5 | 40.4 |
| read | 5 | 16.8, against 25.0 |
| power | 1 | 16.7 |
| whole-macro benches | | 111.0, against 119.2 |

The offset bench simulates the extracted slice as its comparator and read path, with its two fixture read paths kept on the schematic, because two more extracted slices took its 31 runs at tt from 10 to 48 CPU-minutes. Its step limit went from 0.2 to 1 ns, which took the 31 runs at tt from 23.3 to 13.6 CPU-minutes and moved the band from -26.32 to +37.53 mV to -26.40 to +37.45 mV (0.5 ns gave 16.3 CPU-minutes and -26.37 to +37.56 mV). The comparator fault left ketrad.toml, where it reran the whole offset bench, for the slice's own row in signoff/read_slice.toml. That configuration halves RBL - VREF in twelve short trials a sample, in place of a 2 mV staircase, and its row and fault took 0.3 CPU-minutes together (build/signoff/read_slice), against 14.5 for the staircase's 30 samples at tt alone. These runs were made on the same working tree but are not kept.

With the model at 15.4, the reference cell at 1.3 and the array's configuration at 0.2 CPU-minutes from the run of af63636, the check comes to about 142 CPU-minutes against the budget of 160. ff_hot, sf_cold and fs_hot were not run, and the CI run of the drawn slices gives the measured figure.

### The run of 2802ca8

The clean-clone `.ci/run` of commit 2802ca8, alone on the machine but for two short single-corner runs of the slice bench, ended in SIGNOFF PASS for array.toml, read_slice.toml and ketrad.toml in 22.3 minutes, with 126.4 CPU-minutes of ngspice analysis: qcrit 37.6, scan 33.3, power 15.6, model 14.3, read 14.3, offset 9.6, reference_cell 0.9, the slice's row and its fault 0.5, and the array's configuration 0.2. That is about 16 CPU-minutes under the estimate above. The whole-macro decks ran faster than at tt in the trials, which ran two at a time beside other work. A clean-clone `.ci/run` of commit 24f4a27, which changed only documents, held to two cores with taskset, ended in SIGNOFF PASS for all three configurations in 75.7 minutes with 134.5 CPU-minutes of analysis, against the plan's 100 minutes on two cores.
