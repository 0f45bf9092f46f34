ketrad read row: '0' trip against the row's pattern, charge of each '1' column, floating '1' at read

* SUPPLY, MASTER CURRENT AND REFERENCE
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Cboard vdd 0 100n
Ibias vdd ibias_src 1u
Rbias_src ibias_src 0 10meg
Rbias ibias_src ibias 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
XBIAS ibias en nbias pbias vdd 0 bias
* VREF through the buffer's closed-loop output impedance, with its decoupling
Vref_src vref_src 0 {vdd-0.3}
Rref vref_src vref 1k
Cref vref 0 3p

* ARRAY
* Row 15 of each column reaches RSL15 through its own ammeter, so that every cell's read current is seen.
* Wire loads are the first estimates. The extracted RBL carries about 12 fF more, some 10 fC of a column's charge
* per read, which is 1% of it.
.subckt column wbl rbl wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd vss
X0 wbl wwlb0 rbl rsl0 vdd vss cell
X1 wbl wwlb1 rbl rsl1 vdd vss cell
X2 wbl wwlb2 rbl rsl2 vdd vss cell
X3 wbl wwlb3 rbl rsl3 vdd vss cell
X4 wbl wwlb4 rbl rsl4 vdd vss cell
X5 wbl wwlb5 rbl rsl5 vdd vss cell
X6 wbl wwlb6 rbl rsl6 vdd vss cell
X7 wbl wwlb7 rbl rsl7 vdd vss cell
X8 wbl wwlb8 rbl rsl8 vdd vss cell
X9 wbl wwlb9 rbl rsl9 vdd vss cell
X10 wbl wwlb10 rbl rsl10 vdd vss cell
X11 wbl wwlb11 rbl rsl11 vdd vss cell
X12 wbl wwlb12 rbl rsl12 vdd vss cell
X13 wbl wwlb13 rbl rsl13 vdd vss cell
X14 wbl wwlb14 rbl rsl14 vdd vss cell
X15 wbl wwlb15 rbl selected vdd vss cell
Vselected selected rsl15 0
Cw_rbl rbl vss 7f
Cw_wbl wbl vss 7f
.ends column
Xc0 wbl0 rbl0 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc1 wbl1 rbl1 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc2 wbl2 rbl2 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc3 wbl3 rbl3 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc4 wbl4 rbl4 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc5 wbl5 rbl5 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc6 wbl6 rbl6 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc7 wbl7 rbl7 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc8 wbl8 rbl8 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc9 wbl9 rbl9 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc10 wbl10 rbl10 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc11 wbl11 rbl11 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc12 wbl12 rbl12 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc13 wbl13 rbl13 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc14 wbl14 rbl14 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Xc15 wbl15 rbl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd 0 column
Cw_wwlb0 wwlb0 0 8f
Cw_wwlb1 wwlb1 0 8f
Cw_wwlb2 wwlb2 0 8f
Cw_wwlb3 wwlb3 0 8f
Cw_wwlb4 wwlb4 0 8f
Cw_wwlb5 wwlb5 0 8f
Cw_wwlb6 wwlb6 0 8f
Cw_wwlb7 wwlb7 0 8f
Cw_wwlb8 wwlb8 0 8f
Cw_wwlb9 wwlb9 0 8f
Cw_wwlb10 wwlb10 0 8f
Cw_wwlb11 wwlb11 0 8f
Cw_wwlb12 wwlb12 0 8f
Cw_wwlb13 wwlb13 0 8f
Cw_wwlb14 wwlb14 0 8f
Cw_wwlb15 wwlb15 0 8f
Cw_rsl0 rsl0 0 8f
Cw_rsl1 rsl1 0 8f
Cw_rsl2 rsl2 0 8f
Cw_rsl3 rsl3 0 8f
Cw_rsl4 rsl4 0 8f
Cw_rsl5 rsl5 0 8f
Cw_rsl6 rsl6 0 8f
Cw_rsl7 rsl7 0 8f
Cw_rsl8 rsl8 0 8f
Cw_rsl9 rsl9 0 8f
Cw_rsl10 rsl10 0 8f
Cw_rsl11 rsl11 0 8f
Cw_rsl12 rsl12 0 8f
Cw_rsl13 rsl13 0 8f
Cw_rsl14 rsl14 0 8f
Cw_rsl15 rsl15 0 8f

* ROW DRIVERS
* RSL15 reaches its driver through an ammeter for the row's current.
Rwsel0 wsel_even wsel0 200
Rrsel0 0 rsel0 200
Xrow0 wsel0 rsel0 wwlb0 rsl0 vdd 0 row_driver
Rwsel1 wsel_odd wsel1 200
Rrsel1 0 rsel1 200
Xrow1 wsel1 rsel1 wwlb1 rsl1 vdd 0 row_driver
Rwsel2 wsel_even wsel2 200
Rrsel2 0 rsel2 200
Xrow2 wsel2 rsel2 wwlb2 rsl2 vdd 0 row_driver
Rwsel3 wsel_odd wsel3 200
Rrsel3 0 rsel3 200
Xrow3 wsel3 rsel3 wwlb3 rsl3 vdd 0 row_driver
Rwsel4 wsel_even wsel4 200
Rrsel4 0 rsel4 200
Xrow4 wsel4 rsel4 wwlb4 rsl4 vdd 0 row_driver
Rwsel5 wsel_odd wsel5 200
Rrsel5 0 rsel5 200
Xrow5 wsel5 rsel5 wwlb5 rsl5 vdd 0 row_driver
Rwsel6 wsel_even wsel6 200
Rrsel6 0 rsel6 200
Xrow6 wsel6 rsel6 wwlb6 rsl6 vdd 0 row_driver
Rwsel7 wsel_odd wsel7 200
Rrsel7 0 rsel7 200
Xrow7 wsel7 rsel7 wwlb7 rsl7 vdd 0 row_driver
Rwsel8 wsel_even wsel8 200
Rrsel8 0 rsel8 200
Xrow8 wsel8 rsel8 wwlb8 rsl8 vdd 0 row_driver
Rwsel9 wsel_odd wsel9 200
Rrsel9 0 rsel9 200
Xrow9 wsel9 rsel9 wwlb9 rsl9 vdd 0 row_driver
Rwsel10 wsel_even wsel10 200
Rrsel10 0 rsel10 200
Xrow10 wsel10 rsel10 wwlb10 rsl10 vdd 0 row_driver
Rwsel11 wsel_odd wsel11 200
Rrsel11 0 rsel11 200
Xrow11 wsel11 rsel11 wwlb11 rsl11 vdd 0 row_driver
Rwsel12 wsel_even wsel12 200
Rrsel12 0 rsel12 200
Xrow12 wsel12 rsel12 wwlb12 rsl12 vdd 0 row_driver
Rwsel13 wsel_odd wsel13 200
Rrsel13 0 rsel13 200
Xrow13 wsel13 rsel13 wwlb13 rsl13 vdd 0 row_driver
Rwsel14 wsel_even wsel14 200
Rrsel14 0 rsel14 200
Xrow14 wsel14 rsel14 wwlb14 rsl14 vdd 0 row_driver
Rwsel15 wsel_far wsel15 200
Rrsel15 rsel_far rsel15 200
Xrow15 wsel15 rsel15 wwlb15 rsl15_driver vdd 0 row_driver
Vrow rsl15 rsl15_driver 0

* COLUMN DRIVERS
* Column 7 is the test column. Its WBL comes from the bench through 1 kohm, so that its row-15 cell
* can be written to any level.
Rwdata0 wdata_even wdata0 200
Xcol0 wdata0 wen wbl0 vdd 0 column_driver
Rwdata1 wdata_odd wdata1 200
Xcol1 wdata1 wen wbl1 vdd 0 column_driver
Rwdata2 wdata_even wdata2 200
Xcol2 wdata2 wen wbl2 vdd 0 column_driver
Rwdata3 wdata_odd wdata3 200
Xcol3 wdata3 wen wbl3 vdd 0 column_driver
Rwdata4 wdata_even wdata4 200
Xcol4 wdata4 wen wbl4 vdd 0 column_driver
Rwdata5 wdata_odd wdata5 200
Xcol5 wdata5 wen wbl5 vdd 0 column_driver
Rwdata6 wdata_even wdata6 200
Xcol6 wdata6 wen wbl6 vdd 0 column_driver
Rwdata8 wdata_even wdata8 200
Xcol8 wdata8 wen wbl8 vdd 0 column_driver
Rwdata9 wdata_odd wdata9 200
Xcol9 wdata9 wen wbl9 vdd 0 column_driver
Rwdata10 wdata_even wdata10 200
Xcol10 wdata10 wen wbl10 vdd 0 column_driver
Rwdata11 wdata_odd wdata11 200
Xcol11 wdata11 wen wbl11 vdd 0 column_driver
Rwdata12 wdata_even wdata12 200
Xcol12 wdata12 wen wbl12 vdd 0 column_driver
Rwdata13 wdata_odd wdata13 200
Xcol13 wdata13 wen wbl13 vdd 0 column_driver
Rwdata14 wdata_even wdata14 200
Xcol14 wdata14 wen wbl14 vdd 0 column_driver
Rwdata15 wdata_odd wdata15 200
Xcol15 wdata15 wen wbl15 vdd 0 column_driver
Rtest wbl_test wbl7 1k

* READ PATHS AND COMPARATORS
Xread0 rbl0 pre_b ren pbias vdd 0 read_path
Xcmp0 vref rbl0 strobe q0 qb0 vdd 0 strongarm
Cq0 q0 0 5f
Xread1 rbl1 pre_b ren pbias vdd 0 read_path
Xcmp1 vref rbl1 strobe q1 qb1 vdd 0 strongarm
Cq1 q1 0 5f
Xread2 rbl2 pre_b ren pbias vdd 0 read_path
Xcmp2 vref rbl2 strobe q2 qb2 vdd 0 strongarm
Cq2 q2 0 5f
Xread3 rbl3 pre_b ren pbias vdd 0 read_path
Xcmp3 vref rbl3 strobe q3 qb3 vdd 0 strongarm
Cq3 q3 0 5f
Xread4 rbl4 pre_b ren pbias vdd 0 read_path
Xcmp4 vref rbl4 strobe q4 qb4 vdd 0 strongarm
Cq4 q4 0 5f
Xread5 rbl5 pre_b ren pbias vdd 0 read_path
Xcmp5 vref rbl5 strobe q5 qb5 vdd 0 strongarm
Cq5 q5 0 5f
Xread6 rbl6 pre_b ren pbias vdd 0 read_path
Xcmp6 vref rbl6 strobe q6 qb6 vdd 0 strongarm
Cq6 q6 0 5f
Xread7 rbl7 pre_b ren pbias vdd 0 read_path
Xcmp7 vref rbl7 strobe q7 qb7 vdd 0 strongarm
Cq7 q7 0 5f
Xread8 rbl8 pre_b ren pbias vdd 0 read_path
Xcmp8 vref rbl8 strobe q8 qb8 vdd 0 strongarm
Cq8 q8 0 5f
Xread9 rbl9 pre_b ren pbias vdd 0 read_path
Xcmp9 vref rbl9 strobe q9 qb9 vdd 0 strongarm
Cq9 q9 0 5f
Xread10 rbl10 pre_b ren pbias vdd 0 read_path
Xcmp10 vref rbl10 strobe q10 qb10 vdd 0 strongarm
Cq10 q10 0 5f
Xread11 rbl11 pre_b ren pbias vdd 0 read_path
Xcmp11 vref rbl11 strobe q11 qb11 vdd 0 strongarm
Cq11 q11 0 5f
Xread12 rbl12 pre_b ren pbias vdd 0 read_path
Xcmp12 vref rbl12 strobe q12 qb12 vdd 0 strongarm
Cq12 q12 0 5f
Xread13 rbl13 pre_b ren pbias vdd 0 read_path
Xcmp13 vref rbl13 strobe q13 qb13 vdd 0 strongarm
Cq13 q13 0 5f
Xread14 rbl14 pre_b ren pbias vdd 0 read_path
Xcmp14 vref rbl14 strobe q14 qb14 vdd 0 strongarm
Cq14 q14 0 5f
Xread15 rbl15 pre_b ren pbias vdd 0 read_path
Xcmp15 vref rbl15 strobe q15 qb15 vdd 0 strongarm
Cq15 q15 0 5f
* A further read path sources its load current into VREF's level.
Vload_level load_level 0 {vdd-0.3}
Xload load_level vdd vdd pbias vdd 0 read_path

* CONTROLS
* Each trial starts from the operating point and writes the array in steps of 20 ns: every cell '1', every
* row the even-row pattern, the odd rows their own, then row 15 alone with the test cell at `level`.
* Row 15 keeps '1' in its even columns. Its odd columns hold '0' (ones = 0) or '1' (ones = 1), so its RSL
* driver carries 8 or 16 cell currents. The read follows the controller's timing: RSL low on an edge, the
* strobe a cycle later, and RSL and the loads released as the strobe ends half a cycle after.
.param tr=100p level=0.5 ones=0
Vwen wen_src 0 PWL(0 0 10n 0 {10n+tr} {vdd} 90n {vdd} {90n+tr} 0)
Rwen wen_src wen 200
Vwdata_even wdata_even 0 PWL(0 0 10n 0 {10n+tr} {vdd} 30n {vdd} {30n+tr} 0 50n 0 {50n+tr} {vdd} 90n {vdd} {90n+tr} 0)
Vwdata_odd wdata_odd 0 PWL(0 0 10n 0 {10n+tr} {vdd} 50n {vdd} {50n+tr} 0 70n 0 {70n+tr} {ones*vdd} 90n {ones*vdd}
+ {90n+tr} 0)
Vwbl_test wbl_test 0 PWL(0 0 10n 0 {10n+tr} {vdd} 50n {vdd} {50n+tr} 0 70n 0 {70n+tr} {min(level, vdd)}
+ 90n {min(level, vdd)} {90n+tr} 0)
Vwsel_even wsel_even 0 PWL(0 0 15n 0 {15n+tr} {vdd} 25n {vdd} {25n+tr} 0 35n 0 {35n+tr} {vdd} 45n {vdd} {45n+tr} 0)
Vwsel_odd wsel_odd 0 PWL(0 0 15n 0 {15n+tr} {vdd} 25n {vdd} {25n+tr} 0 35n 0 {35n+tr} {vdd} 45n {vdd} {45n+tr} 0
+ 55n 0 {55n+tr} {vdd} 65n {vdd} {65n+tr} 0)
Vwsel_far wsel_far 0 PWL(0 0 15n 0 {15n+tr} {vdd} 25n {vdd} {25n+tr} 0 35n 0 {35n+tr} {vdd} 45n {vdd} {45n+tr} 0
+ 55n 0 {55n+tr} {vdd} 65n {vdd} {65n+tr} 0 75n 0 {75n+tr} {vdd} 85n {vdd} {85n+tr} 0)
* A strobe on precharged bitlines at 100 ns clears every latch before the read.
Vpre pre_src 0 PWL(0 {vdd} 90n {vdd} {90n+tr} 0 100n 0 {100n+tr} {vdd} 110n {vdd} {110n+tr} 0 120n 0 {120n+tr} {vdd})
Rpre pre_src pre_b 200
Vstrobe strobe_src 0 PWL(0 0 100n 0 {100n+tr} {vdd} 105n {vdd} {105n+tr} 0 130n 0 {130n+tr} {vdd} 135n {vdd}
+ {135n+tr} 0)
Rstrobe strobe_src strobe 200
Vselect rsel_far 0 PWL(0 0 120n 0 {120n+tr} {vdd} 135n {vdd} {135n+tr} 0)
Vload ren_src 0 PWL(0 0 120n 0 {120n+tr} {vdd} 135n {vdd} {135n+tr} 0)
Rren ren_src ren 200

* Every storage node floats, and at -40 C the operating point finds no solution without a DC path. 1 Tohm
* to ground moves a node by under 0.1 mV over a trial.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(vref) v(rsl15) v(xc7.x15.sn) v(xc0.x15.sn) v(rbl0) i(vrow) i(vload_level)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v.xc0.vselected#branch v.xc2.vselected#branch v.xc4.vselected#branch v.xc6.vselected#branch
+ v.xc8.vselected#branch v.xc10.vselected#branch v.xc12.vselected#branch v.xc14.vselected#branch
.control
set num_threads=1

* Vectors made before the first run stay visible after each later one.
let failed = 0
let trial = 0
let low = 0
let high = 0
let level = 0
let supply = 0
let half = 0
let sn_one = 0
let sn_zero = 0
let wrong = 0
let rsl0 = 0
let rsl1 = 0
let row_charge0 = 0
let row_charge1 = 0
let trip0 = 0
let trip1 = 0
let step0 = 0
let step1 = 0
foreach c 0 2 4 6 8 10 12 14
  let charge$c = 0
end
let one_current = 0
let load_current = 0
let one_sn_hold = 0
let one_sn_read = 0

* TRIP OF THE TEST CELL
* Trial 0 writes 0.5 V and must read '0', trial 1 writes VDD and must read '1', and eight halvings follow.
* The trip is the mean of the pre-read SN levels of the closest '0' and '1' trials.
foreach case 0 1
  let trial = 0
  let low = 0.5
  let high = 2
  while trial < 10 & failed eq 0
    if trial eq 0
      let level = low
    else
      if trial eq 1
        let level = high
      else
        let level = (low + high) / 2
      end
    end
    alterparam ones = $case
    alterparam level = $&level
    reset
    tran 0.1n 141n
    meas tran vdd_level find v(vdd) at=1n
    let supply = vdd_level
    let half = supply / 2
    meas tran q_test find v(q7) at=134n
    meas tran sn_test find v(xc7.x15.sn) at=119.9n
    if trial eq 1
      let level = supply
    end
    if q_test > half
      let high = level
      let sn_one = sn_test
      if trial eq 0
        echo "ERROR read_row: the test cell reads 1 at 0.5 V with ones = $case"
        let failed = 1
      end
    else
      let low = level
      let sn_zero = sn_test
      if trial eq 1
        echo "ERROR read_row: the test cell reads 0 at VDD with ones = $case"
        let failed = 1
      end
    end

    * Row 15 outside the test column must read its pattern in the first trial.
    if trial eq 0
      let wrong = 0
      foreach c 0 1 2 3 4 5 6 8 9 10 11 12 13 14 15
        meas tran q_level find v(q$c) at=134n
        if $c % 2 eq 0 | $case eq 1
          if q_level < half
            let wrong = wrong + 1
          end
        else
          if q_level > half
            let wrong = wrong + 1
          end
        end
      end
      if wrong > 0
        echo "ERROR read_row: row 15 reads wrong in $&wrong columns with ones = $case"
        let failed = 1
      end
      meas tran rsl_level find v(rsl15) at=129.9n
      meas tran row_charge integ i(vrow) from=119n to=141n
      let rsl$case = rsl_level
      let row_charge$case = row_charge
    end

    * CHARGE AND CURRENT OF THE '1' COLUMNS
    * Every charge that enters a '1' column's bitline leaves through its selected cell, so the cell's
    * charge over the read is the column's. Column 0's current is taken as its bitline crosses VREF.
    if trial eq 0 & $case eq 0 & failed eq 0
      foreach c 0 2 4 6 8 10 12 14
        meas tran cell_charge integ v.xc{$c}.vselected#branch from=119n to=141n
        let charge$c = cell_charge
      end
      meas tran t_cross when v(rbl0)=v(vref) fall=1 from=120n
      meas tran cell_current find v.xc0.vselected#branch at=$&t_cross
      let one_current = cell_current
      meas tran fixture_current find i(vload_level) at=$&t_cross
      let load_current = fixture_current
      meas tran sn_level find v(xc0.x15.sn) at=119.9n
      let one_sn_hold = sn_level
      meas tran sn_level find v(xc0.x15.sn) at=129.5n
      let one_sn_read = sn_level
    end
    let trial = trial + 1
  end
  let trip$case = (sn_zero + sn_one) / 2
  let step$case = sn_one - sn_zero
end

* FIGURES
if failed eq 0
  let trip_checker_mv = trip0 * 1000
  let trip_all_one_mv = trip1 * 1000
  let trip_shift_mv = (trip1 - trip0) * 1000
  let trip_step_mv = max(step0, step1) * 1000
  let rsl_checker_mv = rsl0 * 1000
  let rsl_all_one_mv = rsl1 * 1000
  let row_charge_checker_pc = row_charge0 * 1e12
  let row_charge_all_one_pc = row_charge1 * 1e12
  echo "trip_checker_mv = $&trip_checker_mv"
  echo "trip_all_one_mv = $&trip_all_one_mv"
  echo "trip_shift_mv = $&trip_shift_mv"
  echo "trip_step_mv = $&trip_step_mv"
  echo "rsl_checker_mv = $&rsl_checker_mv"
  echo "rsl_all_one_mv = $&rsl_all_one_mv"
  echo "row_charge_checker_pc = $&row_charge_checker_pc"
  echo "row_charge_all_one_pc = $&row_charge_all_one_pc"
  let charge_max = 0
  foreach c 0 2 4 6 8 10 12 14
    let charge_pc = charge$c * 1e12
    echo "one_charge_c{$c}_pc = $&charge_pc"
    if charge_pc > charge_max
      let charge_max = charge_pc
    end
  end
  echo "one_charge_max_pc = $&charge_max"
  let one_current_ua = one_current * 1e6
  let load_current_ua = load_current * 1e6
  let one_current_ratio = one_current / load_current
  echo "one_sn_hold_v = $&one_sn_hold"
  echo "one_sn_read_v = $&one_sn_read"
  echo "one_current_ua = $&one_current_ua"
  echo "load_current_ua = $&load_current_ua"
  echo "one_current_ratio = $&one_current_ratio"
end
rusage time
.endc
.end
