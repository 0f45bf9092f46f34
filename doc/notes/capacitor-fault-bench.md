# Capacitor fault on a short bench

The planted fault cell_capacitor_ten_times draws the storage-node MIM at ten times its area, in the cell netlist and in the drawn array. In the first release it was caught by the qcrit row, which reruns the whole-macro qcrit deck at five corners, about 32 CPU-minutes of CI. We tried to move it to a short bench of its own: one '0' cell struck 100 ns after its write in the schematic column that the model bench used then (benches/model_strike.sp and its column fixture), bisected on the latched read, with a project row of at most 2 fC.

## What was seen

The short bench gave 0.898 fC at tt, 0.806 at ss_cold, 1.152 at sf_cold, 1.006 at ff_hot and 0.674 at fs_hot on the clean tree, in about 2.5 CPU-minutes for the five corners. On a patched copy (`signoff sim` of that bench, in a scratch folder that was not kept) the tenfold MIM lowered the figure to 0.625 fC at tt, 0.408 at ss_cold and 0.928 at ff_hot. It rose only at sf_cold (2.52 fC), and at fs_hot the unstruck '0' read '1', which voids the run. The fault would therefore not be caught.

On the extracted array the same patch raised the qcrit deck's figure at tt to 4.49 fC (odd rows, 3.43 fC for even rows).

## Cause

On the schematic column the larger MIM takes most of the RSL coupling away from the floating node. The pre-read trip falls from 0.727 V to about 0.533 V at tt (a trip staircase on the patched column), only about 30 mV above the '0', so less charge flips the cell. On the drawn array the patch also widens the pitch and the plates, and the critical charge rises instead. We have not traced the difference further.

## Outcome

The short bench on the schematic column was not kept, because it would guard nothing that the model bench's own strike does not. The fault now fails the row sn_capacitance of signoff/array.toml, the storage-node capacitance of cell (9, 5) of the drawn and extracted array, at most 6 fF. The critical charge is C_SN times the '0' margin, and the widest margin of the drawn array (0.34 V at ff_hot, 1.68 fC over 4.97 fF) keeps the qcrit row's 2 fC only while C_SN stays under about 5.9 fF. The clean array gives 4.97 to 5.37 fF over the corners. Under the patch, `signoff run signoff/array.toml --out build/lead/array_run` gave 24.6 fF at its first corner and caught the fault, and the whole configuration took 14 s of wall time.
