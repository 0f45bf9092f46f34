ketrad model: noise of the read path referred to SN during the read

.param vtrip=0.75

* READ
* RSL low and the load on, as during the read cycle, with SN held at the floating trip.
Vwsel_s wsel_s_src 0 0
Vwsel_e wsel_e_src 0 0
Vwsel_o wsel_o_src 0 0
Vwdata_a wdata_a_src 0 0
Vwdata_z wdata_z_src 0 0
Vwdata_n wdata_n_src 0 0
Rwdata_a wdata_a_src wdata_a 200
XCDA wdata_a wen wbl_a vdd 0 column_driver
Vpre pre_b_src 0 {vdd}
Vrsel rsel_s_src 0 {vdd}
Vren ren_src 0 {vdd}
Vclk clk_src 0 0
Vsn xs.sn 0 dc {vtrip} ac 1

* KLU gives wrong .noise results, so this deck goes back to the sparse solver.
.options sparse
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rbl_a) vsn dec 20 1k 10g
setplot noise1
wrdata noise_read.txt inoise_spectrum onoise_spectrum
rusage time
.endc
.end
