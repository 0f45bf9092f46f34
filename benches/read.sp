ketrad read time: far row 15, every neighbour in its column holding the other value, real VREF buffer and 16 comparators
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/vref_buffer.spice
.include $ROOT/circuits/ketrad.spice

* SUPPLY, MASTER CURRENT AND REFERENCE
Vsupply vsupply 0 PWL(0 0 10n {vdd})
Rsupply vsupply vdd 1
Cboard vdd 0 100n
Ibias vdd ibias_src 1u
Rbias_src ibias_src 0 10meg
Rbias ibias_src ibias 1k
Vref_host vref_host 0 {vdd - 0.3}
Rref_host vref_host vref_in 10k

* CONTROLS
* Every '1' is written first, then rows 0 to 14 take the inverse of row 15, then row 15 its own pattern.
* The run starts from power-up with every node at 0 V, and the VREF buffer is enabled throughout; controls start
* at t0, once VREF has settled. Row 15 is read 100 ns after its write: precharge t0 + 220 ns, RSL low t0 + 230 ns,
* strobe with RSL released t0 + 240 ns.
.param tr=100p t0=1.4u  ; the measures below are written for t0 = 1.4 us
Vwsel_rest wsel_rest 0 PWL(0 0 {t0+20n} 0 {t0+20n+tr} {vdd} {t0+40n} {vdd} {t0+40n+tr} 0 {t0+60n} 0 {t0+60n+tr} {vdd} {t0+80n} {vdd} {t0+80n+tr} 0)
Vwsel_far wsel_far 0 PWL(0 0 {t0+20n} 0 {t0+20n+tr} {vdd} {t0+40n} {vdd} {t0+40n+tr} 0 {t0+60n} 0 {t0+60n+tr} {vdd} {t0+80n} {vdd} {t0+80n+tr} 0 {t0+100n} 0 {t0+100n+tr} {vdd} {t0+120n} {vdd} {t0+120n+tr} 0)
* wdata_one columns read '1' in row 15 and '0' elsewhere; wdata_zero columns the other way round
Vwdata_one wdata_one 0 PWL(0 0 {t0+10n} 0 {t0+10n+tr} {vdd} {t0+50n} {vdd} {t0+50n+tr} 0 {t0+90n} 0 {t0+90n+tr} {vdd} {t0+130n} {vdd} {t0+130n+tr} 0)
Vwdata_zero wdata_zero 0 PWL(0 0 {t0+10n} 0 {t0+10n+tr} {vdd} {t0+90n} {vdd} {t0+90n+tr} 0)
Vwen wen_src 0 PWL(0 0 {t0+10n} 0 {t0+10n+tr} {vdd} {t0+130n} {vdd} {t0+130n+tr} 0)
Vrsel_far rsel_far 0 PWL(0 0 {t0+230n} 0 {t0+230n+tr} {vdd} {t0+240n} {vdd} {t0+240n+tr} 0)
Vpre pre_src 0 PWL(0 {vdd} {t0+190n} {vdd} {t0+190n+tr} 0 {t0+198n} 0 {t0+198n+tr} {vdd} {t0+220n} {vdd} {t0+220n+tr} 0 {t0+230n} 0 {t0+230n+tr} {vdd})
Vren ren_src 0 PWL(0 0 {t0+230n} 0 {t0+230n+tr} {vdd} {t0+240n} {vdd} {t0+240n+tr} 0)
* A first strobe on bitlines precharged at 190 ns clears every latch, so the timed strobe sees q rise.
Vstrobe strobe_src 0 PWL(0 0 {t0+200n} 0 {t0+200n+tr} {vdd} {t0+210n} {vdd} {t0+210n+tr} 0 {t0+240n} 0 {t0+240n+tr} {vdd} {t0+250n} {vdd} {t0+250n+tr} 0)
Ven en_src 0 {vdd}
* 200 ohm of driver and routing on every control
Rwsel0 wsel_rest wsel0 200
Rwsel1 wsel_rest wsel1 200
Rwsel2 wsel_rest wsel2 200
Rwsel3 wsel_rest wsel3 200
Rwsel4 wsel_rest wsel4 200
Rwsel5 wsel_rest wsel5 200
Rwsel6 wsel_rest wsel6 200
Rwsel7 wsel_rest wsel7 200
Rwsel8 wsel_rest wsel8 200
Rwsel9 wsel_rest wsel9 200
Rwsel10 wsel_rest wsel10 200
Rwsel11 wsel_rest wsel11 200
Rwsel12 wsel_rest wsel12 200
Rwsel13 wsel_rest wsel13 200
Rwsel14 wsel_rest wsel14 200
Rwsel15 wsel_far wsel15 200
Rwdata0 wdata_one wdata0 200
Rwdata1 wdata_zero wdata1 200
Rwdata2 wdata_one wdata2 200
Rwdata3 wdata_zero wdata3 200
Rwdata4 wdata_one wdata4 200
Rwdata5 wdata_zero wdata5 200
Rwdata6 wdata_one wdata6 200
Rwdata7 wdata_zero wdata7 200
Rwdata8 wdata_one wdata8 200
Rwdata9 wdata_zero wdata9 200
Rwdata10 wdata_one wdata10 200
Rwdata11 wdata_zero wdata11 200
Rwdata12 wdata_one wdata12 200
Rwdata13 wdata_zero wdata13 200
Rwdata14 wdata_one wdata14 200
Rwdata15 wdata_zero wdata15 200
Rrsel0 0 rsel0 200
Rrsel1 0 rsel1 200
Rrsel2 0 rsel2 200
Rrsel3 0 rsel3 200
Rrsel4 0 rsel4 200
Rrsel5 0 rsel5 200
Rrsel6 0 rsel6 200
Rrsel7 0 rsel7 200
Rrsel8 0 rsel8 200
Rrsel9 0 rsel9 200
Rrsel10 0 rsel10 200
Rrsel11 0 rsel11 200
Rrsel12 0 rsel12 200
Rrsel13 0 rsel13 200
Rrsel14 0 rsel14 200
Rrsel15 rsel_far rsel15 200
Rwen wen_src wen 200
Rpre_b pre_src pre_b 200
Rren ren_src ren 200
Rstrobe strobe_src strobe 200
Ren en_src en 200
* MACRO
Xtop vdd 0 ibias vref_in wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 pre_b ren strobe en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ketrad
* Each comparator output drives the controller's input pin, about 5 fF.
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f
Cq12 q12 0 5f
Cq13 q13 0 5f
Cq14 q14 0 5f
Cq15 q15 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 1660n uic
meas tran t_rsl when v(xtop.rsl15)={vdd/2} fall=1 from=1625n
meas tran t_strobe when v(xtop.strobe_b)={vdd/2} rise=1 from=1635n
meas tran t_cross0 when v(xtop.rbl0)=v(xtop.vref) fall=1 from=1625n
meas tran t_q0 when v(q0)={vdd/2} rise=1 from=1635n
meas tran t_cross2 when v(xtop.rbl2)=v(xtop.vref) fall=1 from=1625n
meas tran t_q2 when v(q2)={vdd/2} rise=1 from=1635n
meas tran t_cross4 when v(xtop.rbl4)=v(xtop.vref) fall=1 from=1625n
meas tran t_q4 when v(q4)={vdd/2} rise=1 from=1635n
meas tran t_cross6 when v(xtop.rbl6)=v(xtop.vref) fall=1 from=1625n
meas tran t_q6 when v(q6)={vdd/2} rise=1 from=1635n
meas tran t_cross8 when v(xtop.rbl8)=v(xtop.vref) fall=1 from=1625n
meas tran t_q8 when v(q8)={vdd/2} rise=1 from=1635n
meas tran t_cross10 when v(xtop.rbl10)=v(xtop.vref) fall=1 from=1625n
meas tran t_q10 when v(q10)={vdd/2} rise=1 from=1635n
meas tran t_cross12 when v(xtop.rbl12)=v(xtop.vref) fall=1 from=1625n
meas tran t_q12 when v(q12)={vdd/2} rise=1 from=1635n
meas tran t_cross14 when v(xtop.rbl14)=v(xtop.vref) fall=1 from=1625n
meas tran t_q14 when v(q14)={vdd/2} rise=1 from=1635n
let cross_max = t_cross0
if t_cross2 > cross_max
  let cross_max = t_cross2
end
if t_cross4 > cross_max
  let cross_max = t_cross4
end
if t_cross6 > cross_max
  let cross_max = t_cross6
end
if t_cross8 > cross_max
  let cross_max = t_cross8
end
if t_cross10 > cross_max
  let cross_max = t_cross10
end
if t_cross12 > cross_max
  let cross_max = t_cross12
end
if t_cross14 > cross_max
  let cross_max = t_cross14
end
let q_max = t_q0
if t_q2 > q_max
  let q_max = t_q2
end
if t_q4 > q_max
  let q_max = t_q4
end
if t_q6 > q_max
  let q_max = t_q6
end
if t_q8 > q_max
  let q_max = t_q8
end
if t_q10 > q_max
  let q_max = t_q10
end
if t_q12 > q_max
  let q_max = t_q12
end
if t_q14 > q_max
  let q_max = t_q14
end
meas tran zero_rbl_min min v(xtop.rbl1) from=1631n to=1640n
meas tran zero_rbl3 min v(xtop.rbl3) from=1631n to=1640n
if zero_rbl3 < zero_rbl_min
  let zero_rbl_min = zero_rbl3
end
meas tran zero_rbl5 min v(xtop.rbl5) from=1631n to=1640n
if zero_rbl5 < zero_rbl_min
  let zero_rbl_min = zero_rbl5
end
meas tran zero_rbl7 min v(xtop.rbl7) from=1631n to=1640n
if zero_rbl7 < zero_rbl_min
  let zero_rbl_min = zero_rbl7
end
meas tran zero_rbl9 min v(xtop.rbl9) from=1631n to=1640n
if zero_rbl9 < zero_rbl_min
  let zero_rbl_min = zero_rbl9
end
meas tran zero_rbl11 min v(xtop.rbl11) from=1631n to=1640n
if zero_rbl11 < zero_rbl_min
  let zero_rbl_min = zero_rbl11
end
meas tran zero_rbl13 min v(xtop.rbl13) from=1631n to=1640n
if zero_rbl13 < zero_rbl_min
  let zero_rbl_min = zero_rbl13
end
meas tran zero_rbl15 min v(xtop.rbl15) from=1631n to=1640n
if zero_rbl15 < zero_rbl_min
  let zero_rbl_min = zero_rbl15
end
meas tran vref_at_strobe find v(xtop.vref) at=1639.9n
meas tran vref_dip min v(xtop.vref) from=1640n to=1650n
meas tran vref_back find v(xtop.vref) at=1659.9n
meas tran one_sn_read find v(xtop.xarray.xr15c0.sn) at=1639n
meas tran one_sn_hold find v(xtop.xarray.xr15c0.sn) at=1629n
meas tran q_one_min min v(q0) from=1648n to=1659n
meas tran q_zero_max max v(q1) from=1648n to=1659n
meas tran q_2 min v(q2) from=1648n to=1659n
if q_2 < q_one_min
  let q_one_min = q_2
end
meas tran q_3 max v(q3) from=1648n to=1659n
if q_3 > q_zero_max
  let q_zero_max = q_3
end
meas tran q_4 min v(q4) from=1648n to=1659n
if q_4 < q_one_min
  let q_one_min = q_4
end
meas tran q_5 max v(q5) from=1648n to=1659n
if q_5 > q_zero_max
  let q_zero_max = q_5
end
meas tran q_6 min v(q6) from=1648n to=1659n
if q_6 < q_one_min
  let q_one_min = q_6
end
meas tran q_7 max v(q7) from=1648n to=1659n
if q_7 > q_zero_max
  let q_zero_max = q_7
end
meas tran q_8 min v(q8) from=1648n to=1659n
if q_8 < q_one_min
  let q_one_min = q_8
end
meas tran q_9 max v(q9) from=1648n to=1659n
if q_9 > q_zero_max
  let q_zero_max = q_9
end
meas tran q_10 min v(q10) from=1648n to=1659n
if q_10 < q_one_min
  let q_one_min = q_10
end
meas tran q_11 max v(q11) from=1648n to=1659n
if q_11 > q_zero_max
  let q_zero_max = q_11
end
meas tran q_12 min v(q12) from=1648n to=1659n
if q_12 < q_one_min
  let q_one_min = q_12
end
meas tran q_13 max v(q13) from=1648n to=1659n
if q_13 > q_zero_max
  let q_zero_max = q_13
end
meas tran q_14 min v(q14) from=1648n to=1659n
if q_14 < q_one_min
  let q_one_min = q_14
end
meas tran q_15 max v(q15) from=1648n to=1659n
if q_15 > q_zero_max
  let q_zero_max = q_15
end
meas tran supply find v(vdd) at=1401n
let half = supply/2
if q_one_min < half | q_zero_max > half
  echo "ERROR read: row 15 read wrong"
else
  let t_select_ns = (cross_max - t_rsl) * 1e9
  let t_strobe_q_ns = (q_max - t_strobe) * 1e9
  let t_read_ns = t_select_ns + t_strobe_q_ns
  let zero_margin_mv = (zero_rbl_min - vref_at_strobe) * 1000
  let vref_dip_mv = (vref_at_strobe - vref_dip) * 1000
  let vref_error_mv = abs(vref_back - vref_at_strobe) * 1000
  echo "t_read_ns = $&t_read_ns"
  echo "t_select_ns = $&t_select_ns"
  echo "t_strobe_q_ns = $&t_strobe_q_ns"
  echo "zero_margin_mv = $&zero_margin_mv"
  echo "vref_dip_mv = $&vref_dip_mv"
  echo "vref_error_mv = $&vref_error_mv"
  echo "one_sn_hold_v = $&one_sn_hold"
  echo "one_sn_read_v = $&one_sn_read"
end
rusage time
.endc
.end
