ketrad critical charge with a 0.25 ns maximum time step, against the 0.5 ns of the qcrit deck
.include $ROOT/benches/rig.spice
.include $ROOT/benches/rig_probes.spice
.include $ROOT/benches/rig_ladder.spice
.include $ROOT/benches/rig_reference.spice

* The qcrit deck's write, hold, ladder and read.
.param mode=0 invert=0 hold=13 t_reset=20n t_start=50n
.param tau_strike=0.225n t_strike=1.310u

.options method=gear reltol=1e-4 interp
.control
set num_threads=1
tran 0.5n 1.95u 0 0.25n uic
write qcrit.raw
rusage time
.endc
.end
