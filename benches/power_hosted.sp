ketrad supply current: a host-timed scan whose hold, with CLK stopped, fills the period
.include $ROOT/benches/rig_hosted.spice

* The scan is written from the edge at 60 ns and parks with HOLDING high at 230 ns. The host stops CLK in its
* low phase for 1 us of the hold, and the START at 1.26 us wakes the read, which ends at 3.04 us. The hold
* current is read over the last 300 ns of the stop, because the macro still settles from power-up for about
* 800 ns.
.param hold=10 t_reset=20n t_hosted=50n t_mode=100n t_clk_stop=247.5n t_clk_run=1.2475u t_wake=1.26u

.save i(vmeter) v(done) v(busy) v(holding) v(xtop.strobe_b)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(upsets0) v(upsets1) v(upsets2) v(upsets3) v(upsets4) v(upsets5) v(upsets6) v(upsets7) v(upsets8)
.save v(ref_upsets0) v(ref_upsets1) v(ref_upsets2) v(ref_upsets3) v(ref_upsets4)
.save i(vmeter_master) i(vmeter_array) i(v.xtop.vmeter_bias) i(v.xtop.vmeter_vref) i(v.xtop.vmeter_read)
.save i(v.xtop.vmeter_drivers) i(v.xtop.vmeter_comparators)
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.5n 3.11u uic
write power_hosted.raw
rusage time
.endc
.end
