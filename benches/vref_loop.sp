vref_loop: VREF buffer loop gain with decoupling and sixteen comparator loads

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ibias 1u
RB vdd ibias 100meg
VEN ens 0 {vdd}
REN ens en 1k
XBIAS ibias en nbias pbias vdd 0 bias
CPB pbias 0 0.3p

* REFERENCE INPUT
VIN vins 0 {vdd-0.3}
RIN vins vin 10k

* BUFFER WITH THE LOOP BROKEN AT FB
* The inductor closes the loop for the operating point and opens it for AC, and the capacitor injects the test signal.
XDUT vin fb vout en nbias vdd 0 vref_buffer_core
LBRK vout fb 1g
CINJ fb inj 1
VINJ inj 0 dc 0 ac 1

* COMPARATOR LOADS
* Every comparator is held in reset (clk low) with its bitline input 0.1 V under VREF.
VRBL rbl 0 {vdd-0.4}
VCLK clk 0 0
XC0 vout rbl clk q0 qb0 vdd 0 strongarm
XC1 vout rbl clk q1 qb1 vdd 0 strongarm
XC2 vout rbl clk q2 qb2 vdd 0 strongarm
XC3 vout rbl clk q3 qb3 vdd 0 strongarm
XC4 vout rbl clk q4 qb4 vdd 0 strongarm
XC5 vout rbl clk q5 qb5 vdd 0 strongarm
XC6 vout rbl clk q6 qb6 vdd 0 strongarm
XC7 vout rbl clk q7 qb7 vdd 0 strongarm
XC8 vout rbl clk q8 qb8 vdd 0 strongarm
XC9 vout rbl clk q9 qb9 vdd 0 strongarm
XC10 vout rbl clk q10 qb10 vdd 0 strongarm
XC11 vout rbl clk q11 qb11 vdd 0 strongarm
XC12 vout rbl clk q12 qb12 vdd 0 strongarm
XC13 vout rbl clk q13 qb13 vdd 0 strongarm
XC14 vout rbl clk q14 qb14 vdd 0 strongarm
XC15 vout rbl clk q15 qb15 vdd 0 strongarm

.options method=gear reltol=1e-4
* KLU finds no operating point at ss_cold from zero (gmin and source stepping fail, and the transient start it falls
* back to sees the 1 GH inductor as an open loop), so the loop's two ends start at the reference.
.nodeset v(vout)={vdd-0.3} v(fb)={vdd-0.3}
.save v(vout) v(fb) v(vin)

.control
set num_threads=1
op
let offset = v(vout) - v(vin)
let offset_mv = 1000 * offset
set offset_text = "$&offset_mv"

ac dec 40 1 1g
let loop = -v(vout) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata vref_loop.txt loop_db loop_deg
let dc_gain = loop_db[0]
let low_deg = loop_deg[0]
let ugf_hz = -1
let phase_at_ugf_deg = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf_deg find loop_deg when loop_db=0 fall=1
let pm = 180 + phase_at_ugf_deg
let ugf_mhz = ugf_hz / 1e6

* BRACKET
* The loop must start with gain and no phase turn, or the margin read is not the loop's.
if dc_gain < 20 or abs(low_deg) > 10 or ugf_hz < 0 or phase_at_ugf_deg < -540
  echo "ERROR loop gain out of bracket: dc gain $&dc_gain dB, low-frequency phase $&low_deg deg"
else
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "dc_gain_db = $&dc_gain"
  echo "offset_mv = $offset_text"
end
rusage time
.endc
.end
