ketrad hold search: the controller's own search on the whole macro, ceiling 64 cycles
.include $ROOT/benches/rig.spice

.param mode=1 invert=0 hold=64 t_reset=20n t_start=50n

.save v(done) v(busy) v(fail_first) v(ceiling)
.save v(hold_found0) v(hold_found1) v(hold_found2) v(hold_found3) v(hold_found4) v(hold_found5) v(hold_found6)
.save v(hold_found7) v(hold_found8) v(hold_found9) v(hold_found10) v(hold_found11) v(hold_found12)
.save v(hold_found13) v(hold_found14) v(hold_found15)
.options method=gear reltol=1e-4 interp
.control
set num_threads=1
tran 0.5n 14u uic
write holdsearch.raw
rusage time
.endc
.end
