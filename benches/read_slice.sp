read slice: input-referred offset of the comparator of one drawn column, by halving RBL - VREF

.param vref={vdd-0.3}
.param before=-300m after=300m                      ; RBL - VREF at the first and at the judged strobe
.param rsource=20k

* SUPPLY AND BIAS
* The reference is the bias block's four-finger diode at 1 uA, as in the read path's own bias.
VDD vdd 0 {vdd}
Vmeter_read vdd vdd_read 0
Vmeter_comparators vdd vdd_comparators 0
IREF pbias 0 1u
XMREF pbias pbias vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=4
CPBIAS pbias 0 360f                                 ; gates of the other fifteen mirror loads

* READ PATH PARKED
VPREB pre_b 0 {vdd}
VREN ren 0 0

* REFERENCE THROUGH ITS SOURCE RESISTANCE
VREF vrefs 0 {vref}
RREF vrefs vref 1k
CREF vref 0 200f                                    ; one comparator's share of the VREF decoupling

* STROBE
* Two strobes a trial, 10 ns apart as in the scan. The first leaves q at a known decision and the second is judged.
VSTROBE strobe 0 PULSE(0 {vdd} 2n 150p 150p 4.85n 10n)

* BITLINE SOURCE
* RBL moves 5 ns after the first strobe, while the comparator is in reset.
VRBL rbls 0 PWL(0 {vref+before} 7n {vref+before} 7.2n {vref+after})
RRBL rbls rbl {rsource}                             ; settles a step within the reset, slow beside the decision
CRBL rbl 0 40f                                      ; bitline wire and unselected cells

* DEVICE UNDER TEST
XDUT rbl pre_b ren pbias vref strobe q qb vdd_read vdd_comparators 0 read_slice
CQ q 0 5f                                           ; controller input and wire
CQB qb 0 5f

* The comparator's nodes hold a few femtocoulombs, under the default charge tolerance of 10 fC, and a trial near
* the trip stopped on a time step too small at fs_hot with it.
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1

* SEARCH
* Trials 0 and 1 drive 300 mV through the trip both ways, for both edges of q and the sign of the decision.
* Ten halvings of the 600 mV between them follow, each after a first strobe with RBL low. Every trial is
* written out, and the post script takes the offset from the trials themselves.
let drive = 0.3
let low = -drive
let high = drive
let failed = 0
let low_q = 0
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11
  if failed eq 0
    if $trial eq 0
      let first = -drive
      let second = drive
    else
      if $trial eq 1
        let first = drive
        let second = -drive
      else
        let first = -drive
        let second = (low + high) / 2
      end
    end
    alterparam before = $&first
    alterparam after = $&second
    reset
    tran 0.1n 16.5n
    write read_slice_{$trial}.raw v(vdd) v(strobe) v(rbl) v(vref) v(q) v(qb)
    meas tran supply find v(vdd) at=1n
    let half = supply / 2
    meas tran q_first find v(q) at=6n
    meas tran q_second find v(q) at=16n
    if $trial eq 0
      let low_q = q_first gt half
      if (q_second gt half) eq low_q
        echo "ERROR read slice: q holds its level from 300 mV below VREF to 300 mV above"
        let failed = 1
      end
    end
    if $trial gt 1
      if (q_second gt half) eq low_q
        let low = second
      else
        let high = second
      end
    end
  end
end
rusage time
.endc
.end
