ketrad model: noise of the read path and of the comparator, referred to SN and to the comparator input

.param vtrip=0.75
.param vstep=1m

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
Vsn xw.xr1c1.sn 0 dc {vtrip} ac 1

* COMPARATOR AT ITS BALANCE POINT
* Clock high and both inputs at VREF's level, so the latch sits where a marginal decision regenerates from.
Vcm_src cm_src 0 {vdd-0.3}
Rcm cm_src cm 1k
Vcmp cmp_p cm dc 0 ac 1
Vclk_b clk_b_src 0 {vdd}
Rclk_b clk_b_src clk_b 200
XCB cmp_p cm clk_b q_b qb_b vdd 0 strongarm
Cq_b q_b 0 5f
Cqb_b qb_b 0 5f
.nodeset v(xcb.xn)=0.6 v(xcb.xp)=0.6 v(xcb.dn)=0.05 v(xcb.dp)=0.05

* COMPARATOR STROBED
* The same inputs apart by vstep, strobed once, to measure the imbalance that the input leaves on the latch.
Vstep step_p cm dc {vstep}
Vclk_s clk_s_src 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)            ; the cold corners need over 1 ns to regenerate
Rclk_s clk_s_src clk_s 200
XCS step_p cm clk_s q_s qb_s vdd 0 strongarm
Cq_s q_s 0 5f
Cqb_s qb_s 0 5f

* KLU gives wrong .noise results, so this deck goes back to the sparse solver.
.options sparse
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xcb.xn) v(xcb.xp) v(xcb.dn) v(xcb.dp)
noise v(rbl_a) vsn dec 20 1k 10g
setplot noise1
wrdata noise_read.txt inoise_spectrum onoise_spectrum
noise v(xcb.xn,xcb.xp) vcmp dec 20 1k 100g
setplot noise3
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
tran 1p 2n
wrdata noise_strobe.txt v(xcs.xn) v(xcs.xp)
rusage time
.endc
.end
