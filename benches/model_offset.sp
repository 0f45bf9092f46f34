ketrad model: read-path offset from eight mismatch samples of the column side by side on one row

.param t0=130n
.param v0=0.7
.param dv=5m
.param nstep=30
.csparam t_stop={t0+nstep*30n+5n}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
Vref_src vref_src 0 {vdd-0.3}
Rref vref_src vref 1k
Cref vref 0 3p

* ONE SAMPLE
* Every block of the read that mismatch can move is drawn again in each sample, bias reference included,
* so the spread across the row is the spread between dies.
.subckt sample wbl wwlb rsl vref pre_b ren clk vdd vss
Ibias vdd ibias_src 1u
Rbias_src ibias_src vss 10meg
Rbias ibias_src ibias 1k
XBIAS ibias vdd nbias pbias vdd vss bias
XC wbl wwlb rbl rsl vdd vss cell
Crbl rbl vss 30f                                   ; wire and 15 idle cells
XRP rbl pre_b ren pbias vdd vss read_path
XCMP vref rbl clk q qb vdd vss strongarm
Cq q vss 5f
Cqb qb vss 5f
.ends sample

* ROW
Rwsel wsel_src wsel 200
Rrsel rsel_src rsel 200
XROW wsel rsel wwlb rsl vdd 0 row_driver
Cw_wwlb wwlb 0 8f
Cw_rsl rsl 0 8f
Rpre pre_b_src pre_b 200
Rren ren_src ren 200
Rclk clk_src clk 200
XS1 wbl1 wwlb rsl vref pre_b ren clk vdd 0 sample
XS2 wbl2 wwlb rsl vref pre_b ren clk vdd 0 sample
XS3 wbl3 wwlb rsl vref pre_b ren clk vdd 0 sample
XS4 wbl4 wwlb rsl vref pre_b ren clk vdd 0 sample
XS5 wbl5 wwlb rsl vref pre_b ren clk vdd 0 sample
XS6 wbl6 wwlb rsl vref pre_b ren clk vdd 0 sample
XS7 wbl7 wwlb rsl vref pre_b ren clk vdd 0 sample
XS8 wbl8 wwlb rsl vref pre_b ren clk vdd 0 sample

* STAIRCASE
* The timing of model_trip.sp. One source writes every sample's level through its own 1 kohm.
Vwsel wsel_src 0 PULSE(0 {vdd} {t0+5.9n} 200p 200p 9.8n 30n)
Vpre pre_b_src 0 PULSE({vdd} 0 {t0+9.9n} 200p 200p 9.8n 30n)
Vrsel rsel_src 0 PULSE(0 {vdd} {t0+19.9n} 200p 200p 14.8n 30n)
Vren ren_src 0 PULSE(0 {vdd} {t0+19.9n} 200p 200p 14.8n 30n)
Vclk clk_src 0 PULSE(0 {vdd} {t0+29.9n} 200p 200p 4.8n 30n)
Bwbl wbl_src 0 V = time < {t0-10n} ? 0 : time < {t0-5n} ? {v0-dv}*(time-{t0-10n})/5n :
+ {v0} + {dv}*(floor((time-{t0})/30n) - 1 + min(1, 15*((time-{t0})/30n - floor((time-{t0})/30n))))
Rwbl1 wbl_src wbl1 1k
Rwbl2 wbl_src wbl2 1k
Rwbl3 wbl_src wbl3 1k
Rwbl4 wbl_src wbl4 1k
Rwbl5 wbl_src wbl5 1k
Rwbl6 wbl_src wbl6 1k
Rwbl7 wbl_src wbl7 1k
Rwbl8 wbl_src wbl8 1k

.options method=gear reltol=1e-4
.save v(clk) v(xs1.xc.sn) v(xs1.q) v(xs2.xc.sn) v(xs2.q) v(xs3.xc.sn) v(xs3.q) v(xs4.xc.sn) v(xs4.q)
+ v(xs5.xc.sn) v(xs5.q) v(xs6.xc.sn) v(xs6.q) v(xs7.xc.sn) v(xs7.q) v(xs8.xc.sn) v(xs8.q)
.control
set num_threads=1
tran 0.2n $&t_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(xs1.xc.sn) v(xs1.q) v(xs2.xc.sn) v(xs2.q) v(xs3.xc.sn) v(xs3.q) v(xs4.xc.sn) v(xs4.q)
+ v(xs5.xc.sn) v(xs5.q) v(xs6.xc.sn) v(xs6.q) v(xs7.xc.sn) v(xs7.q) v(xs8.xc.sn) v(xs8.q)
rusage time
.endc
.end
