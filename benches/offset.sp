read path offset: storage-node trip of one cell through bitline, mirror load and comparator

.param t0=10n
.param v0=0.5
.param dv=4m
.param nstep=200
.csparam nstep={nstep}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
XBIAS ibias vdd nbias pbias vdd 0 bias

* CONTROL
* Each step is three 10 ns cycles: write the level, precharge, read. As in the controller, RSL and the
* load are released half a cycle after the strobe. The write of the next level waits for that release,
* so it runs from 6 to 16 ns of its cycle, beside the precharge.
VWWLB wwlbs 0 PULSE({vdd} 0 {t0+5.9n} 200p 200p 9.8n 30n)
VPREB pre_b 0 PULSE({vdd} 0 {t0+9.9n} 200p 200p 9.8n 30n)
VRSL rsls 0 PULSE({vdd} 0 {t0+19.9n} 200p 200p 14.8n 30n)
VREN ren 0 PULSE(0 {vdd} {t0+19.9n} 200p 200p 14.8n 30n)
VCLK clk 0 PULSE(0 {vdd} {t0+29.9n} 200p 200p 4.8n 30n)
RWWLB wwlbs wwlb 500                               ; row driver estimates
RRSL rsls rsl 200

* WBL STAIRCASE
* The level climbs by dv in the first 2 ns of each write cycle, nstep times from v0. offset_run.py sets all three for
* its coarse and fine staircases; the values above climb 0.5 to 1.3 V in 4 mV steps for a run of the deck alone.
BWBL wbls 0 V = time < {t0} ? {v0-dv} :
+ {v0} + {dv}*(floor((time-{t0})/30n) - 1 + min(1, 15*((time-{t0})/30n - floor((time-{t0})/30n))))
RWBL wbls wbl 1k

* REFERENCE
* vref_shift moves VREF off VDD - 0.3 V, to see what a VREF error does to the trip.
.param vref_shift=0
VREF vrefs 0 {vdd-0.3+vref_shift}
RREF vrefs vref 1k
CREF vref 0 200f                                   ; one comparator's share of the VREF decoupling

* COLUMN
XC wbl wwlb rbl rsl vdd 0 cell
CRBL rbl 0 30f                                     ; estimated bitline wire, 15 unselected cells and routing
XRS rbl pre_b ren pbias vref clk q qb vdd vdd 0 read_slice
CQ q 0 5f                                          ; controller input and wire
CQB qb 0 5f

* PRECHARGE AND LOAD FIXTURES
* A second read path precharges a 40 fF bitline from 0 V, and a third sources its load current into VREF's level.
* They are schematic, because two more extracted slices took the deck from 10 to 48 CPU-minutes for 31 runs at tt.
VPREB2 pre_b2 0 PWL(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})
XRP2 rbl2 pre_b2 0 pbias vdd 0 read_path
CRBL2 rbl2 0 40f
.ic v(rbl2)=0
VRBL3 rbl3 0 {vdd-0.3}
XRP3 rbl3 vdd vdd pbias vdd 0 read_path

.options method=gear reltol=1e-4
.save v(vdd) v(q) v(rbl) v(xc.sn) v(wbl) v(rbl2) v(pre_b2) i(VRBL3)
.control
set num_threads=1
let t0 = 10n
let period = 30n
let tstop = t0 + nstep*period + 5n
tran 0.2n $&tstop 0 1n
meas tran supply find v(vdd) at=1n
let half = supply/2

* PRECHARGE TIME AND LOAD CURRENT
meas tran t_pre_start when v(pre_b2)=$&half fall=1
let vtop = supply - 10m
meas tran t_pre_end when v(rbl2)=$&vtop rise=1
let t_pre_ns = 1e9*(t_pre_end - t_pre_start)
meas tran i_load avg i(VRBL3) from=5n to=9n
let i_load_ua = 1e6*i_load

* BRACKET
let t_first_read = t0 + period + 2n
let t_last_read = t0 + nstep*period + 2n
meas tran q_first find v(q) at=$&t_first_read
meas tran q_last find v(q) at=$&t_last_read

* TRIP
meas tran t_flip when v(q)=$&half rise=1 td=$&t_first_read
let strobe = floor((t_flip - t0 - period)/period + 1e-3)
let t_pre_read = t0 + strobe*period + 20n - 0.15n
meas tran sn_trip find v(xc.sn) at=$&t_pre_read
meas tran wbl_trip find v(wbl) at=$&t_pre_read
let trip_mv = 1e3*sn_trip
let wbl_trip_mv = 1e3*wbl_trip
let t_strobe = t0 + period*(strobe + 1)
let t_q_ns = 1e9*(t_flip - t_strobe)

echo "t_pre_ns = $&t_pre_ns"
echo "i_load_ua = $&i_load_ua"
if q_first > half
  echo "ERROR the first read of the staircase already reads 1"
else
  if q_last < half
    echo "ERROR no read of the staircase reads 1"
  else
    echo "trip_mv = $&trip_mv"
    echo "trip_strobe = $&strobe"
    echo "wbl_trip_mv = $&wbl_trip_mv"
    echo "t_strobe_q_ns = $&t_q_ns"
  end
end
rusage time
.endc
.end
