# CI time on the extracted array

## What was seen

The first CI run with the array drawn took 54.5 minutes of wall time and 372 CPU-minutes of ngspice analysis, against 45 minutes and 240 CPU-minutes. Every whole-macro transient (scan, qcrit, ratio, read at five corners, power at tt, and the planted fault's five qcrit reruns) took 12 to 15 minutes of one core. Three other simulations ran on the machine at the same time.

## Cause

The extracted array adds 4649 wiring capacitors, most of them couplings between nets, and the ring of 68 dummy cells. ngspice's default SPARSE solver spends most of each time point factoring that matrix.

## Fix

signoff/ketrad.toml passes `klu` in its [spice] options, so every bench of the sign-off uses ngspice's KLU solver. On the qcrit deck at tt the transient took 409 s against 744 s, and the figures were identical (qcrit_fc = 1.3357, both parities, disorder 0). The configurations under sweeps/ keep SPARSE, so that the commands recorded with their results still make the same runs.
