ketrad model: one strike on the '0' cell xs at the end of its hold, then the read

.param hold=100n
.param t_end=110n
.param t_strike={t_end+hold}
.param t_read={t_strike+20n}
.param t_max=0.2n
.csparam t_stop={t_strike+36n}
.csparam t_limit={t_max}

* WRITE, HOLD AND READ
* The controller's write: every cell '1' (10 to 30 ns), pattern A on the even rows (50 to 70 ns), then its
* inverse on the odd rows (90 to 110 ns). WDATA moves a cycle after WWLB rises and a cycle before the next
* select, and every WBL is parked at VSS for the hold. The bitlines stay precharged from the write's start
* until RSL falls. RSL and the loads are on for one cycle before the strobe and are released half a cycle
* after it.
Vwsel_s wsel_s_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Vwsel_e wsel_e_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Vwsel_o wsel_o_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
Vwdata_a wdata_a_src 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 80n 0 80.2n {vdd} 120n {vdd} 120.2n 0)
Vwdata_z wdata_z_src 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 80n 0 80.2n {vdd} 120n {vdd} 120.2n 0)
Vwdata_n wdata_n_src 0 PWL(0 {vdd} 80n {vdd} 80.2n 0)
Rwdata_a wdata_a_src wdata_a 200
XCDA wdata_a wen wbl_a vdd 0 column_driver
Vpre pre_b_src 0 PWL(0 0 {t_read} 0 {t_read+0.2n} {vdd})
Vrsel rsel_s_src 0 PWL(0 0 {t_read} 0 {t_read+0.2n} {vdd} {t_read+15n} {vdd} {t_read+15.2n} 0)
Vren ren_src 0 PWL(0 0 {t_read} 0 {t_read+0.2n} {vdd} {t_read+15n} {vdd} {t_read+15.2n} 0)
Vclk clk_src 0 PWL(0 0 {t_read+10n} 0 {t_read+10.2n} {vdd} {t_read+15n} {vdd} {t_read+15.2n} 0)

* STRIKE
* Substrate pulse of charge Q and drain pulse of 0.5 Q, both from VDD into SN, so 1.5 Q in all. model_run.py
* writes each pulse as a PWL of Q/(tau - 0.5 tau) (exp(-t/tau) - exp(-2t/tau)) holding exactly its charge,
* because a behavioural source between time steps gave up to 3% more charge than asked.
Vstrike vdd strike 0
Isubstrate strike xw.xr1c1.sn PWL(0 0 1 0)
Idrain strike xw.xr1c1.sn PWL(0 0 1 0)

.options method=gear reltol=1e-4
.save v(xw.xr1c1.sn) v(q) v(rbl_a) v(vref) v(rsl_s) v(wwlb_s) v(clk) i(vstrike)
.control
set num_threads=1
tran 0.2n $&t_stop 0 $&t_limit
set wr_singlescale
set wr_vecnames
wrdata strike.txt v(xw.xr1c1.sn) v(q) v(rbl_a) v(vref) v(clk) i(vstrike)
rusage time
.endc
.end
