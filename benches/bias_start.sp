bias_start: bias mirror currents and pbias settling behind sixteen read loads

VDD vdd 0 {vdd}
IB vdd ibias 1u
RB vdd ibias 100meg
VEN ens 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
REN ens en 1k
XBIAS ibias en nbias pbias vdd 0 bias

* READ LOADS
* Sixteen copies of the read-path load, each into a bitline held 0.3 V under VDD.
VRBL rbl 0 {vdd-0.3}
XL0 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL1 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL2 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL3 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL4 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL5 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL6 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL7 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL8 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL9 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL10 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL11 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL12 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL13 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL14 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20
XL15 rbl pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20

* NBIAS LOAD
XT0 tail nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1
VTAIL tail 0 0.4

.options method=gear reltol=1e-4
.save v(pbias) v(nbias) v(en) v(vdd) i(VDD) i(VRBL) i(VTAIL)
.control
set num_threads=1
tran 1n 3u
let en_rel = v(en) / v(vdd)
let i_load = i(VRBL) / 16
meas tran t_en when en_rel=0.5 rise=1
meas tran i_load_end find i_load at=2.9u
meas tran i_load_off find i_load at=90n
let i_tail = -i(VTAIL)
meas tran i_unit find i_tail at=2.9u
let band = abs(i_load - i_load_end) / i_load_end
meas tran t_band when band=0.02 fall=last from=100n to=2.9u
let t_pbias_ns = (t_band - t_en) * 1e9
let i_load_ua = 1e6 * i_load_end
let i_load_off_na = 1e9 * i_load_off
let i_unit_ua = 1e6 * i_unit
if i_load_ua < 1 or i_load_ua > 20
  echo "ERROR read load current out of bracket: $&i_load_ua uA"
else
  echo "i_load_ua = $&i_load_ua"
  echo "i_load_off_na = $&i_load_off_na"
  echo "i_nbias_unit_ua = $&i_unit_ua"
  echo "t_pbias_settle_ns = $&t_pbias_ns"
end
.endc
.end
