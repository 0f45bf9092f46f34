ketrad hold search: the controller's own search on the whole macro, ceiling 64 cycles, run until DONE
.include $ROOT/benches/rig.spice

.param mode=1 invert=0 hold=64 t_reset=20n t_start=50n

.save v(done) v(busy) v(fail_first) v(ceiling)
.save v(hold_found0) v(hold_found1) v(hold_found2) v(hold_found3) v(hold_found4) v(hold_found5) v(hold_found6)
.save v(hold_found7) v(hold_found8) v(hold_found9) v(hold_found10) v(hold_found11) v(hold_found12)
.save v(hold_found13) v(hold_found14) v(hold_found15)
.options method=gear reltol=1e-4 interp
.control
set num_threads=1

* A bisecting search ends between 18 and 21 us, so the run stops 20 ns after DONE rises instead of at a fixed
* time. DONE is only watched once reset is over, and 24 us bounds a search that never ends.
stop when time > 1u
tran 0.5n 24u uic
delete all
stop when v(done) > 0.5
resume
delete all
let t_end = time[length(time) - 1] + 20n
stop when time > $&t_end
resume

write holdsearch.raw
rusage time
.endc
.end
