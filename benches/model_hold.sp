ketrad model: the floating '0' and '1' and their bitlines after the write, through a long hold

.param t_end=110n
.param t_hold=1.2u
.param t_max=0.2n
.csparam t_stop={t_end+t_hold}
.csparam t_limit={t_max}

* WRITE AND HOLD
* The write and precharge of model_strike.sp, with no read after them.
Vwsel_s wsel_s_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Vwsel_e wsel_e_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Vwsel_o wsel_o_src 0 PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
Vwdata_a wdata_a_src 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 80n 0 80.2n {vdd} 120n {vdd} 120.2n 0)
Vwdata_z wdata_z_src 0 PWL(0 {vdd} 40n {vdd} 40.2n 0 80n 0 80.2n {vdd} 120n {vdd} 120.2n 0)
Vwdata_n wdata_n_src 0 PWL(0 {vdd} 80n {vdd} 80.2n 0)
Rwdata_a wdata_a_src wdata_a 200
XCDA wdata_a wen wbl_a vdd 0 column_driver
Vpre pre_b_src 0 0
Vrsel rsel_s_src 0 0
Vren ren_src 0 0
Vclk clk_src 0 0

.options method=gear reltol=1e-4
.save v(xw.xr1c1.sn) v(xw.xr1c0.sn) v(rbl_a) v(rbl_n)
.control
set num_threads=1
tran 0.2n $&t_stop 0 $&t_limit
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(xw.xr1c1.sn) v(xw.xr1c0.sn) v(rbl_a) v(rbl_n)
rusage time
.endc
.end
