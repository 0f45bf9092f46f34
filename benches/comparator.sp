strongarm comparator: strobe to q, kickback, rest current and offset

.param vref={vdd-0.3}
.param step=1m
.param span=60m
.param tstair=45n

* SUPPLY AND STROBE
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 9.9n 150p 150p 4.85n 10n 130)

* REFERENCE THROUGH ITS SOURCE RESISTANCE
VREF vrefs 0 {vref}
RREF vrefs inp 1k
CREF inp 0 200f                                     ; one comparator's share of the VREF decoupling
VKICK inp inpd 0

* BITLINE SIDE
* Inputs move 5 ns after each strobe, while the comparator is in reset. Four strobes at
* -50, +50, -50, +50 mV give the delays, then a staircase climbs from -span in 1 mV steps.
VDIFF inna 0 PWL(0 -50m 15n -50m 15.2n 50m 25n 50m 25.2n -50m 35n -50m 35.2n 50m 45n 50m 45.2n {-span-step})
BSTAIR inns inna V = time < {tstair} ? 0 :
+ {step}*(floor((time-{tstair})/10n) + min(1, 5*((time-{tstair})/10n - floor((time-{tstair})/10n))))
VBASE innb inns {vref}
RINN innb inn 1k
* Both inputs see the same source so that kickback cancels. The bitline case, with its own
* larger kick on 40 fF, is part of the offset bench.
CINN inn 0 200f

* DEVICE UNDER TEST
XDUT inpd inn clk q qb vdd 0 strongarm
CQ q 0 5f                                           ; controller input and wire
CQB qb 0 5f

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(q) v(qb) v(inp) v(inn) i(VKICK) i(VDD)
.control
set num_threads=1
tran 10p 1600n
meas tran supply find v(vdd) at=1n
let half = supply/2
let span = 60m
let step = 1m

* STROBE TO Q
meas tran tq_rise trig v(clk) val=$&half td=29n rise=1 targ v(q) val=$&half td=29n rise=1
meas tran tq_fall trig v(clk) val=$&half td=19n rise=1 targ v(q) val=$&half td=19n fall=1
let t_strobe_q = 1e9*max(tq_rise, tq_fall)
let t_rise_ns = 1e9*tq_rise
let t_fall_ns = 1e9*tq_fall

* KICKBACK
meas tran q_kick integ i(VKICK) from=29.8n to=31.5n
let kick_fc = 1e15*abs(q_kick)

* REST CURRENT
* The tail node charges for about 100 ns after the last strobe, so the current is taken later.
meas tran i_rest avg i(VDD) from=1550n to=1600n
let i_rest_na = -1e9*i_rest

* OFFSET
meas tran q_first find v(q) at=52n
meas tran t_first0 when v(q)=$&half fall=1 td=52n
let strobe = floor((t_first0 - 9.9n)/10n + 1e-3)
let offset_mv = 1e3*(-span + step*(strobe - 4))

if t_strobe_q > 0 & t_strobe_q < 5
  echo "t_strobe_q_ns = $&t_strobe_q"
  echo "t_q_rise_ns = $&t_rise_ns"
  echo "t_q_fall_ns = $&t_fall_ns"
else
  echo "ERROR strobe to q not found"
end
echo "kick_fc = $&kick_fc"
echo "i_rest_na = $&i_rest_na"
if q_first > half & strobe > 4 & strobe < 125
  echo "offset_mv = $&offset_mv"
else
  echo "ERROR offset staircase does not bracket the trip"
end
.endc
.end
