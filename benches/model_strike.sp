ketrad model: one strike on the '0' cell xs at the end of its hold, then the read

.param hold=100n
.param t_end=50n
.param t_strike={t_end+hold}
.param t_read={t_strike+20n}
.csparam t_stop={t_strike+36n}

* WRITE, HOLD AND READ
* Every cell is written '1' (10 to 20 ns), then the even rows take the pattern (40 to 50 ns). WDATA moves a
* cycle after WWLB rises and a cycle before the next select, and every WBL is parked at VSS for the hold.
* The read is the controller's: precharge, RSL and loads for one cycle, strobe, release half a cycle later.
Vwsel_s wsel_s_src 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
Vwsel_e wsel_e_src 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
Vwsel_o wsel_o_src 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0)
Vwdata_a wdata_a_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
Vwdata_z wdata_z_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
Vwdata_n wdata_n_src 0 PWL(0 {vdd} 60n {vdd} 60.2n 0)
Rwdata_a wdata_a_src wdata_a 200
XCDA wdata_a wen wbl_a vdd 0 column_driver
Vpre pre_b_src 0 PWL(0 0 5n 0 5.2n {vdd} {t_read-10n} {vdd} {t_read-9.8n} 0 {t_read} 0 {t_read+0.2n} {vdd})
Vrsel rsel_s_src 0 PWL(0 0 {t_read} 0 {t_read+0.2n} {vdd} {t_read+15n} {vdd} {t_read+15.2n} 0)
Vren ren_src 0 PWL(0 0 {t_read} 0 {t_read+0.2n} {vdd} {t_read+15n} {vdd} {t_read+15.2n} 0)
Vclk clk_src 0 PWL(0 0 {t_read+10n} 0 {t_read+10.2n} {vdd} {t_read+15n} {vdd} {t_read+15.2n} 0)

* STRIKE
* Substrate pulse of charge Q and drain pulse of 0.5 Q, both from VDD into SN, so 1.5 Q in all. model_run.py
* writes each pulse as a PWL of Q/(tau - 0.5 tau) (exp(-t/tau) - exp(-2t/tau)) holding exactly its charge,
* because a behavioural source between time steps gave up to 3% more charge than asked.
Vstrike vdd strike 0
Isubstrate strike xs.sn PWL(0 0 1 0)
Idrain strike xs.sn PWL(0 0 1 0)

.options method=gear reltol=1e-4
.save v(xs.sn) v(q) v(rbl_a) v(vref) v(rsl_s) v(wwlb_s) v(clk) i(vstrike)
.control
set num_threads=1
tran 0.2n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata strike.txt v(xs.sn) v(q) v(rbl_a) v(vref) v(clk) i(vstrike)
rusage time
.endc
.end
