# CI time on the extracted array

## What was seen

The first CI run with the array drawn took 54.5 minutes of wall time and 372 CPU-minutes of ngspice analysis, against 45 minutes and 240 CPU-minutes. Every whole-macro transient (scan, qcrit, ratio, read at five corners, power at tt, and the planted fault's five qcrit reruns) took 12 to 15 minutes of one core. Three other simulations ran on the machine at the same time.

## Cause

The extracted array adds 4649 wiring capacitors, most of them couplings between nets, and the ring of 68 dummy cells. ngspice's default SPARSE solver spends most of each time point factoring that matrix.

## Fix

signoff/ketrad.toml passes `klu` in its [spice] options, so every bench of the sign-off uses ngspice's KLU solver. On the qcrit deck at tt the transient took 409 s against 744 s, and the figures were identical (qcrit_fc = 1.3357, both parities, disorder 0). The configurations under sweeps/ keep SPARSE, so that the commands recorded with their results still make the same runs.

## After the fix

A clean clone of commit 1435542, run by `.ci/run` with an empty HOME and nothing else on the machine, took 34.0 minutes of wall time. The ngspice analysis of its benches came to 227.1 CPU-minutes (`scripts/cpu_time.py`: offset 40.9, ratio 39.2, read 39.0, qcrit 34.5, the fault's qcrit 34.2, scan 31.7, power 6.6, vref_loop 1.0), and the whole job's user time to 229.5 minutes. Every figure matched the SPARSE run. That run failed on the VREF loop's operating point at ss_cold (doc/notes/vref-loop-operating-point.md), which cost 17 s there in place of about 10 s, so its time stands for the mended job to within a minute. The budget has 13 CPU-minutes and 11 minutes of wall time to spare. Wall time is above the aim of 30 minutes, since the five-corner whole-macro benches are each about 7 minutes of one core.

