ketrad model: the floating '0' and '1' and their bitlines after the write, through a long hold

.param t_end=50n
.param t_hold=1.2u
.csparam t_stop={t_end+t_hold}

* WRITE AND HOLD
* The write of model_strike.sp, with no read after it, so that the bitlines float as they do before any read.
Vwsel_s wsel_s_src 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
Vwsel_e wsel_e_src 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
Vwsel_o wsel_o_src 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0)
Vwdata_a wdata_a_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
Vwdata_z wdata_z_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
Vwdata_n wdata_n_src 0 PWL(0 {vdd} 60n {vdd} 60.2n 0)
Rwdata_a wdata_a_src wdata_a 200
XCDA wdata_a wen wbl_a vdd 0 column_driver
Vpre pre_b_src 0 PWL(0 0 5n 0 5.2n {vdd})
Vrsel rsel_s_src 0 0
Vren ren_src 0 0
Vclk clk_src 0 0

.options method=gear reltol=1e-4
.save v(xs.sn) v(xn1.sn) v(rbl_a) v(rbl_n)
.control
set num_threads=1
tran 0.2n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(xs.sn) v(xn1.sn) v(rbl_a) v(rbl_n)
rusage time
.endc
.end
