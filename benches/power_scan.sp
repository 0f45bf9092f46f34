ketrad supply current: a plain scan of the inverse checkerboard with HOLD = 10, then the idle macro
.include $ROOT/benches/rig.spice

* The scan starts at 50 ns and DONE rises at 1.83 us. The idle macro is read over the last 300 ns.
.param mode=0 invert=1 hold=10 t_reset=20n t_start=50n

.save i(vmeter) v(done) v(busy) v(xtop.strobe_b)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(upsets0) v(upsets1) v(upsets2) v(upsets3) v(upsets4) v(upsets5) v(upsets6) v(upsets7) v(upsets8)
.save v(ref_upsets0) v(ref_upsets1) v(ref_upsets2) v(ref_upsets3) v(ref_upsets4)
.save i(vmeter_master) i(vmeter_array) i(v.xtop.vmeter_bias) i(v.xtop.vmeter_vref) i(v.xtop.vmeter_read)
.save i(v.xtop.vmeter_drivers) i(v.xtop.vmeter_comparators)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.5n 2.19u uic
write power_scan.raw
rusage time
.endc
.end
