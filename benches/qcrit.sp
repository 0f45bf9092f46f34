ketrad critical charge of a '0' cell 100 ns after write against the minimum 6T cell, one ladder of strikes each
.include $ROOT/benches/rig.spice
.include $ROOT/benches/rig_probes.spice
.include $ROOT/benches/rig_ladder.spice
.include $ROOT/benches/rig_reference.spice

* Row 0 is strobed 130 ns after the write ends and every ladder strike lands 100 ns after it.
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
