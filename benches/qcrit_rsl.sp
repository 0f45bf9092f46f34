ketrad critical charge with each RSL line's resistance lumped at its driver
* make qcrit_checks writes build/sweeps/rig*.spice with the resistors before this deck runs.
.include $ROOT/build/sweeps/rig.spice
.include $ROOT/benches/rig_probes.spice
.include $ROOT/benches/rig_ladder.spice
.include $ROOT/benches/rig_reference.spice

* The qcrit deck's write, hold, ladder and read.
.param mode=0 invert=0 hold=13 t_reset=20n t_start=50n
.param tau_strike=0.225n t_strike=1.310u

.options method=gear reltol=1e-4 interp
.control
set num_threads=1
tran 0.5n 1.95u uic
write qcrit.raw
rusage time
.endc
.end
