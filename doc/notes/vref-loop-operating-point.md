# VREF loop bench: no operating point under KLU at ss_cold

## What was seen

The first clean-clone `.ci/run` with KLU (commit 1435542) stopped on `vref_pm` at ss_cold: `ERROR loop gain out of bracket: dc gain -141.6 dB`. ngspice's gmin stepping and source stepping both failed on the operating point, and its fallback, a transient from zero, finished "successfully" in a state with the output at a rail. The other four corners, and ss_cold under SPARSE (75.4 deg), were right.

## Cause

The bench breaks the loop with a 1 GH inductor, which is a short for the operating point. From an all-zero start, KLU's pivoting at ss_cold did not bring the high-gain loop into its linear range. The transient fallback sees that inductor as an open loop, so the state it returns is the buffer open-loop at a rail, and the AC analysis then measured a loop with no gain. The bench's bracket caught it (it requires at least 20 dB and under 10 degrees at low frequency) and printed an error, not a margin.

## Fix

`benches/vref_loop.sp` sets `.nodeset v(vout)={vdd-0.3} v(fb)={vdd-0.3}`, the level the loop settles at, so the Newton iteration starts inside the loop's range. A nodeset only seeds the first iteration; the solution is the circuit's own. With it, under KLU, `signoff sim signoff/ketrad.toml vref_loop` at all five corners gives 100.1 deg at tt, 75.4 at ss_cold, 90.6 at sf_cold, 81.5 at ff_hot and 90.9 at fs_hot (schematic). These match the clean-clone `.ci/run` of commit b8bed0d, which used SPARSE, and no run log shows a failed stepping.
