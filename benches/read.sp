ketrad read: far row 15 of the checkerboard with the controller's timing, real VREF buffer and 16 comparators
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/vref_buffer.spice
.include $ROOT/circuits/periphery.spice

* SUPPLY, MASTER CURRENT AND REFERENCE
Vsupply vsupply 0 PWL(0 0 10n {vdd})
Rsupply vsupply vdd 1
Cboard vdd 0 100n
Ibias vdd ibias_src 1u
Rbias_src ibias_src 0 10meg
Rbias ibias_src ibias 1k
Vref_host vref_host 0 {vdd - 0.3}
Rref_host vref_host vref_in 10k

* WRITE
* The controller's order: the reference row, every cell '1', the even rows their pattern, then the odd rows
* theirs. The bitlines are precharged from the write's start until the first read's RSL falls.
* Row 15 ends with '1' in the even columns, so each of them has seven unselected '1' cells (rows 1 to 13).
* The reference row takes '1' in the same columns, which the controller's checkerboard never does. Its
* read gate sits at full VDD, so it is the strongest unselected '1' that a bitline can carry.
* EN rises 50 ns after power-up and the first strobe comes 128 cycles later, as in the controller's
* first scan, so VREF starts cold.
.param tr=100p t0=1130n  ; the measures below are written for t0 = 1130 ns
Vwsel_even wsel_even 0 PWL(0 0 {t0+20n} 0 {t0+20n+tr} {vdd} {t0+40n} {vdd} {t0+40n+tr} 0 {t0+60n} 0
+ {t0+60n+tr} {vdd} {t0+80n} {vdd} {t0+80n+tr} 0)
Vwsel_odd wsel_odd 0 PWL(0 0 {t0+20n} 0 {t0+20n+tr} {vdd} {t0+40n} {vdd} {t0+40n+tr} 0
+ {t0+100n} 0 {t0+100n+tr} {vdd} {t0+120n} {vdd} {t0+120n+tr} 0)
Vwdata_even wdata_even 0 PWL(0 0 {t0-30n} 0 {t0-30n+tr} {vdd} {t0+50n} {vdd} {t0+50n+tr} 0 {t0+90n} 0
+ {t0+90n+tr} {vdd} {t0+130n} {vdd} {t0+130n+tr} 0)
Vwdata_odd wdata_odd 0 PWL(0 0 {t0+10n} 0 {t0+10n+tr} {vdd} {t0+90n} {vdd} {t0+90n+tr} 0)
Vwen wen_src 0 PWL(0 0 {t0-30n} 0 {t0-30n+tr} {vdd} {t0+130n} {vdd} {t0+130n+tr} 0)
Vwsel_ref wsel_ref_src 0 PWL(0 0 {t0-20n} 0 {t0-20n+tr} {vdd} {t0} {vdd} {t0+tr} 0)

* READS
* Row 15 is read five times, 110 ns after the write end and then every 60 ns. Each read is a row of the
* controller's rhythm (precharge, RSL low, strobe) after a row that precharges and strobes with no RSL low,
* so that every latch starts from '0'. Every strobe lasts half a cycle. Read 0 releases RSL and the loads
* as the strobe ends, as the controller does. Reads 1 to 4 release them 1.1, 0.75, 0.5 and 0.25 ns before
* the strobe at the sources. RSL rises up to 0.06 ns later than the strobe inside the macro, so read 1 is
* set 0.1 ns further out to keep at least 1 ns there. The leads printed are those measured inside.
.param ts0={t0+230n} ts1={ts0+60n} ts2={ts1+60n} ts3={ts2+60n} ts4={ts3+60n}
.param lag0=5n lag1=-1.1n lag2=-0.75n lag3=-0.5n lag4=-0.25n
Vpre pre_src 0 PWL(0 {vdd} {t0-30n} {vdd} {t0-30n+tr} 0 {ts0-40n} 0 {ts0-40n+tr} {vdd}
+ {ts0-20n} {vdd} {ts0-20n+tr} 0 {ts0-10n} 0 {ts0-10n+tr} {vdd}
+ {ts1-50n} {vdd} {ts1-50n+tr} 0 {ts1-40n} 0 {ts1-40n+tr} {vdd}
+ {ts1-20n} {vdd} {ts1-20n+tr} 0 {ts1-10n} 0 {ts1-10n+tr} {vdd}
+ {ts2-50n} {vdd} {ts2-50n+tr} 0 {ts2-40n} 0 {ts2-40n+tr} {vdd}
+ {ts2-20n} {vdd} {ts2-20n+tr} 0 {ts2-10n} 0 {ts2-10n+tr} {vdd}
+ {ts3-50n} {vdd} {ts3-50n+tr} 0 {ts3-40n} 0 {ts3-40n+tr} {vdd}
+ {ts3-20n} {vdd} {ts3-20n+tr} 0 {ts3-10n} 0 {ts3-10n+tr} {vdd}
+ {ts4-50n} {vdd} {ts4-50n+tr} 0 {ts4-40n} 0 {ts4-40n+tr} {vdd}
+ {ts4-20n} {vdd} {ts4-20n+tr} 0 {ts4-10n} 0 {ts4-10n+tr} {vdd}
+ {ts4+10n} {vdd} {ts4+10n+tr} 0)
Vstrobe strobe_src 0 PWL(0 0
+ {ts0-30n} 0 {ts0-30n+tr} {vdd} {ts0-25n} {vdd} {ts0-25n+tr} 0
+ {ts0} 0 {ts0+tr} {vdd} {ts0+5n} {vdd} {ts0+5n+tr} 0
+ {ts1-30n} 0 {ts1-30n+tr} {vdd} {ts1-25n} {vdd} {ts1-25n+tr} 0
+ {ts1} 0 {ts1+tr} {vdd} {ts1+5n} {vdd} {ts1+5n+tr} 0
+ {ts2-30n} 0 {ts2-30n+tr} {vdd} {ts2-25n} {vdd} {ts2-25n+tr} 0
+ {ts2} 0 {ts2+tr} {vdd} {ts2+5n} {vdd} {ts2+5n+tr} 0
+ {ts3-30n} 0 {ts3-30n+tr} {vdd} {ts3-25n} {vdd} {ts3-25n+tr} 0
+ {ts3} 0 {ts3+tr} {vdd} {ts3+5n} {vdd} {ts3+5n+tr} 0
+ {ts4-30n} 0 {ts4-30n+tr} {vdd} {ts4-25n} {vdd} {ts4-25n+tr} 0
+ {ts4} 0 {ts4+tr} {vdd} {ts4+5n} {vdd} {ts4+5n+tr} 0)
Vrsel_far rsel_far 0 PWL(0 0
+ {ts0-10n} 0 {ts0-10n+tr} {vdd} {ts0+lag0} {vdd} {ts0+lag0+tr} 0
+ {ts1-10n} 0 {ts1-10n+tr} {vdd} {ts1+lag1} {vdd} {ts1+lag1+tr} 0
+ {ts2-10n} 0 {ts2-10n+tr} {vdd} {ts2+lag2} {vdd} {ts2+lag2+tr} 0
+ {ts3-10n} 0 {ts3-10n+tr} {vdd} {ts3+lag3} {vdd} {ts3+lag3+tr} 0
+ {ts4-10n} 0 {ts4-10n+tr} {vdd} {ts4+lag4} {vdd} {ts4+lag4+tr} 0)
Vren ren_src 0 PWL(0 0
+ {ts0-10n} 0 {ts0-10n+tr} {vdd} {ts0+lag0} {vdd} {ts0+lag0+tr} 0
+ {ts1-10n} 0 {ts1-10n+tr} {vdd} {ts1+lag1} {vdd} {ts1+lag1+tr} 0
+ {ts2-10n} 0 {ts2-10n+tr} {vdd} {ts2+lag2} {vdd} {ts2+lag2+tr} 0
+ {ts3-10n} 0 {ts3-10n+tr} {vdd} {ts3+lag3} {vdd} {ts3+lag3+tr} 0
+ {ts4-10n} 0 {ts4-10n+tr} {vdd} {ts4+lag4} {vdd} {ts4+lag4+tr} 0)
Ven en_src 0 PWL(0 0 50n 0 {50n+tr} {vdd})

* 200 ohm of driver and routing on every control
Rwsel0 wsel_even wsel0 200
Rwsel1 wsel_odd wsel1 200
Rwsel2 wsel_even wsel2 200
Rwsel3 wsel_odd wsel3 200
Rwsel4 wsel_even wsel4 200
Rwsel5 wsel_odd wsel5 200
Rwsel6 wsel_even wsel6 200
Rwsel7 wsel_odd wsel7 200
Rwsel8 wsel_even wsel8 200
Rwsel9 wsel_odd wsel9 200
Rwsel10 wsel_even wsel10 200
Rwsel11 wsel_odd wsel11 200
Rwsel12 wsel_even wsel12 200
Rwsel13 wsel_odd wsel13 200
Rwsel14 wsel_even wsel14 200
Rwsel15 wsel_odd wsel15 200
Rwdata0 wdata_even wdata0 200
Rwdata1 wdata_odd wdata1 200
Rwdata2 wdata_even wdata2 200
Rwdata3 wdata_odd wdata3 200
Rwdata4 wdata_even wdata4 200
Rwdata5 wdata_odd wdata5 200
Rwdata6 wdata_even wdata6 200
Rwdata7 wdata_odd wdata7 200
Rwdata8 wdata_even wdata8 200
Rwdata9 wdata_odd wdata9 200
Rwdata10 wdata_even wdata10 200
Rwdata11 wdata_odd wdata11 200
Rwdata12 wdata_even wdata12 200
Rwdata13 wdata_odd wdata13 200
Rwdata14 wdata_even wdata14 200
Rwdata15 wdata_odd wdata15 200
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
Rwsel_ref wsel_ref_src wsel_ref 200
Rrsel_ref 0 rsel_ref 200

* MACRO
* The array sits beside the periphery at the top level, so that its nets keep their names once it is extracted.
Xtop vdd 0 ibias vref_in wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 pre_b ren strobe en
+ wsel_ref rsel_ref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15
+ wl_ref rsl_ref wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ periphery
Xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ wl_ref rsl_ref vdd 0 array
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
.save v(vdd) v(vref_in) v(xtop.vref) v(xtop.strobe_b) v(rsl15) v(xarray.xr15c0.sn) v(xarray.xr16c0.q) v(xarray.xr16c1.q)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
+ v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
.control
set num_threads=1
* Most of the run is the VREF buffer's wake, which takes steps of up to 5 ns. Through the write and the reads
* the sources' breakpoints and the truncation error set the steps, and the figures matched those of a 0.5 ns
* limit within 1 ps and 0.11 mV at tt and ss_cold.
tran 0.1n 1620n 0 5n uic
meas tran supply find v(vdd) at=1100n
let half = supply/2

* READ RESULTS
* Column c of row 15 holds '1' when c is even. A read is right when every q has its column's level 4 ns
* after the strobe, and its '1' margin is the least VREF - RBL of the '1' columns at the strobe.
foreach k 0 1 2 3 4
  let from = 1359n + $k*60n
  meas tran t_strobe$k when v(xtop.strobe_b)=$&half rise=1 from=$&from
  let t_now = t_strobe$k
  let t_sample = t_now + 4n
  let wrong$k = 0
  let one_margin$k = 1
  let zero_margin$k = 1
  foreach c 0 2 4 6 8 10 12 14
    meas tran q_level find v(q$c) at=$&t_sample
    if q_level < half
      let wrong$k = wrong$k + 1
    end
    meas tran rbl_level find v(rbl$c) at=$&t_now
    meas tran vref_level find v(xtop.vref) at=$&t_now
    if vref_level - rbl_level < one_margin$k
      let one_margin$k = vref_level - rbl_level
    end
  end
  foreach c 1 3 5 7 9 11 13 15
    meas tran q_level find v(q$c) at=$&t_sample
    if q_level > half
      let wrong$k = wrong$k + 1
    end
    meas tran rbl_level find v(rbl$c) at=$&t_now
    meas tran vref_level find v(xtop.vref) at=$&t_now
    if rbl_level - vref_level < zero_margin$k
      let zero_margin$k = rbl_level - vref_level
    end
  end
  let rsl_from = t_now - 2n
  meas tran t_release$k when v(rsl15)=$&half rise=1 from=$&rsl_from
  let lag$k = (t_release$k - t_now) * 1e9
end

* RELEASE MARGIN
* The earliest release before the strobe that reads right with every '1' bitline under VREF at the strobe,
* with every later one of reads 1 to 4 doing the same
let lead_ok = 0
let broken = 0
foreach k 4 3 2 1
  if wrong$k > 0 | one_margin$k < 0
    let broken = 1
  end
  if broken eq 0 & lag$k < 0
    let lead_ok = -lag$k
  end
end

* READ TIME OF READ 0
* Selected RSL falling through half supply to the last '1' column's q rising through it
let t_from = t_strobe0 - 12n
meas tran t_rsl when v(rsl15)=$&half fall=1 from=$&t_from
let t_q_last = 0
let t_cross_last = 0
if wrong0 eq 0
  foreach c 0 2 4 6 8 10 12 14
    meas tran t_q$c when v(q$c)=$&half rise=1 from=$&t_from
    if t_q$c > t_q_last
      let t_q_last = t_q$c
    end
    meas tran t_cross$c when v(rbl$c)=v(xtop.vref) fall=1 from=$&t_rsl
    if t_cross$c > t_cross_last
      let t_cross_last = t_cross$c
    end
  end
end

* VREF
* VREF against VREF_IN just before each of the ten strobes, the first of them 128 cycles after EN
let vref_worst = 0
foreach k 0 1 2 3 4
  let t_now = t_strobe$k - 30.2n
  meas tran vref_level find v(xtop.vref) at=$&t_now
  meas tran vref_in_level find v(vref_in) at=$&t_now
  let vref_before_clear$k = vref_level - vref_in_level
  let t_now = t_strobe$k - 0.2n
  meas tran vref_level find v(xtop.vref) at=$&t_now
  meas tran vref_in_level find v(vref_in) at=$&t_now
  let vref_before_read$k = vref_level - vref_in_level
  if abs(vref_before_clear$k) > vref_worst
    let vref_worst = abs(vref_before_clear$k)
  end
  if abs(vref_before_read$k) > vref_worst
    let vref_worst = abs(vref_before_read$k)
  end
end
let t_now = t_strobe0 - 0.2n
meas tran vref_at_strobe find v(xtop.vref) at=$&t_now
let t_to = t_strobe0 + 10n
meas tran vref_low min v(xtop.vref) from=$&t_now to=$&t_to
let t_now = t_strobe0 + 20n
meas tran vref_level find v(xtop.vref) at=$&t_now
meas tran vref_in_level find v(vref_in) at=$&t_now
let vref_20 = vref_level - vref_in_level

* FLOATING '1' OF COLUMN 0
let t_now = t_strobe0 - 11n
meas tran one_sn_hold find v(xarray.xr15c0.sn) at=$&t_now
let t_now = t_strobe0 - 0.5n
meas tran one_sn_read find v(xarray.xr15c0.sn) at=$&t_now

* REFERENCE ROW
* Column 0 of the reference row must hold the '1' that loads the read, and column 1 its '0'.
meas tran reference_one find v(xarray.xr16c0.q) at=$&t_now
meas tran reference_zero find v(xarray.xr16c1.q) at=$&t_now

* FIGURES
let early_misreads = wrong1
let early_one_margin_mv = one_margin1 * 1000
let early_lead_ns = -lag1
let release_lag_ns = lag0
let release_margin_ns = lag0 + lead_ok
let one_margin_mv = one_margin0 * 1000
let zero_margin_mv = zero_margin0 * 1000
let vref_first_mv = vref_before_clear0 * 1000
let vref_read_mv = vref_before_read0 * 1000
let vref_dip_mv = (vref_at_strobe - vref_low) * 1000
let vref_20ns_mv = vref_20 * 1000
let vref_next_mv = vref_before_clear1 * 1000
let vref_worst_mv = vref_worst * 1000
echo "early_misreads = $&early_misreads"
echo "early_lead_ns = $&early_lead_ns"
echo "early_one_margin_mv = $&early_one_margin_mv"
foreach k 2 3 4
  let lead = -lag$k
  let misreads = wrong$k
  let margin_mv = one_margin$k * 1000
  echo "read{$k}_lead_ns = $&lead"
  echo "read{$k}_misreads = $&misreads"
  echo "read{$k}_one_margin_mv = $&margin_mv"
end
echo "release_lead_ok_ns = $&lead_ok"
echo "release_lag_ns = $&release_lag_ns"
echo "release_margin_ns = $&release_margin_ns"
echo "vref_first_mv = $&vref_first_mv"
echo "vref_read_mv = $&vref_read_mv"
echo "vref_dip_mv = $&vref_dip_mv"
echo "vref_20ns_mv = $&vref_20ns_mv"
echo "vref_next_mv = $&vref_next_mv"
echo "vref_worst_mv = $&vref_worst_mv"
echo "one_sn_hold_v = $&one_sn_hold"
echo "one_sn_read_v = $&one_sn_read"
echo "reference_one_v = $&reference_one"
echo "reference_zero_v = $&reference_zero"
* Without the reference '1' on its bitlines the read is not the worst, so the read time is not printed.
let reference_held = 1
if reference_one < 0.9*supply | reference_zero > 0.1*supply
  let reference_held = 0
end
if wrong0 > 0
  echo "ERROR read: row 15 read wrong in $&wrong0 columns with the controller's timing"
end
if wrong0 eq 0 & reference_held eq 0
  echo "ERROR read: the reference row does not hold the pattern written into it"
end
if wrong0 eq 0 & reference_held eq 1
  let t_read_ns = (t_q_last - t_rsl) * 1e9
  let t_select_ns = (t_cross_last - t_rsl) * 1e9
  let t_strobe_q_ns = (t_q_last - t_strobe0) * 1e9
  echo "t_read_ns = $&t_read_ns"
  echo "t_select_ns = $&t_select_ns"
  echo "t_strobe_q_ns = $&t_strobe_q_ns"
  echo "one_margin_mv = $&one_margin_mv"
  echo "zero_margin_mv = $&zero_margin_mv"
end
rusage time
.endc
.end
