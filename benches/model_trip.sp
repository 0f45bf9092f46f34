ketrad model: pre-read level at which the floating cell xw.xr1c1 reads '1', from a staircase of written levels

.param t0=130n
.param v0=0.5
.param dv=20m
.param nstep=30
.param v_one={vdd}
.csparam t_stop={t0+nstep*30n+5n}

* INITIAL WRITE
* The write of model_strike.sp. Group n goes back to '1' before the staircase, because each step rewrites
* row s and its '1' cells must draw their current from RSL in every read.
Vwsel_init wsel_s_src wsel_stair PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Vwsel_e wsel_e_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Vwsel_o wsel_o_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
Vwdata_z wdata_z_src 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 80n 0 80.2n {vdd} 120n {vdd} 120.2n 0)
Vwdata_n wdata_n_src 0 PWL(0 {vdd} 80n {vdd} 80.2n 0 120n 0 120.2n {vdd})

* STAIRCASE
* Each step is three 10 ns cycles from t0: write the level (6 to 16 ns, beside the precharge), precharge,
* read. RSL and the loads are released half a cycle after the strobe, as in the controller.
Vwsel_stair wsel_stair 0 PULSE(0 {vdd} {t0+5.9n} 200p 200p 9.8n 30n)
Vpre_init pre_b_src pre_stair PWL(0 0 5n 0 5.2n {vdd})
Vpre_stair pre_stair 0 PULSE(0 {-vdd} {t0+9.9n} 200p 200p 9.8n 30n)
Vrsel rsel_s_src 0 PULSE(0 {vdd} {t0+19.9n} 200p 200p 14.8n 30n)
Vren ren_src 0 PULSE(0 {vdd} {t0+19.9n} 200p 200p 14.8n 30n)
Vclk clk_src 0 PULSE(0 {vdd} {t0+29.9n} 200p 200p 4.8n 30n)

* WBL OF THE STRUCK COLUMN
* The pattern of the initial write, a ramp to the first level, then a climb of dv in the first 2 ns of each step.
Vwbl_init wbl_src wbl_stair PWL(0 {v_one} 40n {v_one} 40.2n 0 80n 0 80.2n {v_one} 120n {v_one} 120.2n 0)
Bwbl_stair wbl_stair 0 V = time < {t0-10n} ? 0 : time < {t0-5n} ? {v0-dv}*(time-{t0-10n})/5n :
+ {v0} + {dv}*(floor((time-{t0})/30n) - 1 + min(1, 15*((time-{t0})/30n - floor((time-{t0})/30n))))
Rwbl wbl_src wbl_a 1k

* Steps up to 1 ns: the levels are read back from SN, so the write needs no finer step, and a 0.2 ns limit
* gave the same levels and reads.
.options method=gear reltol=1e-4
.save v(xw.xr1c1.sn) v(q) v(rbl_a) v(vref) v(clk)
.control
set num_threads=1
tran 0.2n $&t_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(xw.xr1c1.sn) v(q) v(rbl_a) v(vref) v(clk)
rusage time
.endc
.end
