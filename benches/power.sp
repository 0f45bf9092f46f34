ketrad average supply current: a plain scan of the inverse checkerboard and a host-timed scan, each with its idle macro
.include $ROOT/benches/rig_power.spice

* HOST SEQUENCE
* The plain scan of HOLD = 10 starts at 50 ns and ends at 1.80 us, and the idle macro is read over the 300 ns
* before the host-timed scan starts. That scan is written from the edge at 2.17 us and parks with HOLDING high.
* The host stops CLK in its low phase for 500 ns of the hold, and the START at 2.86 us wakes the read, which
* ends at 4.61 us. The plain scan comes first, because the macro is still settling from power-up for about
* 500 ns after the first write.
.param hold=10 t_reset=20n t_scan=50n t_hosted=2.16u t_mode=2.22u t_clk_stop=2.3475u t_clk_run=2.8475u t_wake=2.86u

.save i(vmeter) v(done) v(busy) v(holding) v(xtop.strobe_b)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(upsets0) v(upsets1) v(upsets2) v(upsets3) v(upsets4) v(upsets5) v(upsets6) v(upsets7) v(upsets8)
.save i(vmeter_master) i(vmeter_array) i(v.xtop.vmeter_bias) i(v.xtop.vmeter_vref) i(v.xtop.vmeter_read)
.save i(v.xtop.vmeter_drivers) i(v.xtop.vmeter_comparators)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.5n 4.7u uic
write power.raw
rusage time
.endc
.end
