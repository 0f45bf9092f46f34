ketrad average supply current: one whole-macro scan and the idle macro after it
.include $ROOT/benches/rig.spice

.param mode=0 invert=0 hold=10 t_reset=20n t_start=50n

.save i(vmeter) v(done) v(busy)
.save i(vmeter_master) i(vmeter_array) i(v.xtop.vmeter_bias) i(v.xtop.vmeter_vref) i(v.xtop.vmeter_read)
.save i(v.xtop.vmeter_drivers) i(v.xtop.vmeter_comparators)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.5n 2.4u uic
write power.raw
rusage time
.endc
.end
