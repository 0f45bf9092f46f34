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
