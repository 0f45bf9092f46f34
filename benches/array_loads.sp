array_loads: bitline, row line and storage-node capacitance of the array, every row in hold

* SUPPLY
VDD vdd 0 {vdd}

* HOLD: WWLB AND RSL HIGH, WBL PARKED AT VSS, RBL PRECHARGED
* MW and MR are both off, so each bitline sees its wire, its junctions and the overlaps of its 16 cells.
* The reference row holds too, with WL_REF and WBLB at VSS and RSL_REF high, and adds its own cell to each line.
Xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd wwlb9 vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd rsl9 vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+ vdd 0 array

VRBL0 rbl0 0 {vdd}
VRBL1 rbl1 0 {vdd}
VRBL2 rbl2 0 {vdd}
VRBL3 rbl3 0 {vdd}
VRBL4 rbl4 0 {vdd}
VRBL5 rbl5 0 dc {vdd} ac 1
VRBL6 rbl6 0 {vdd}
VRBL7 rbl7 0 {vdd}
VRBL8 rbl8 0 {vdd}
VRBL9 rbl9 0 {vdd}
VRBL10 rbl10 0 {vdd}
VRBL11 rbl11 0 {vdd}
VRBL12 rbl12 0 {vdd}
VRBL13 rbl13 0 {vdd}
VRBL14 rbl14 0 {vdd}
VRBL15 rbl15 0 {vdd}

VWBL0 wbl0 0 0
VWBL1 wbl1 0 0
VWBL2 wbl2 0 0
VWBL3 wbl3 0 0
VWBL4 wbl4 0 0
VWBL5 wbl5 0 dc 0 ac 0
VWBL6 wbl6 0 0
VWBL7 wbl7 0 0
VWBL8 wbl8 0 0
VWBL9 wbl9 0 0
VWBL10 wbl10 0 0
VWBL11 wbl11 0 0
VWBL12 wbl12 0 0
VWBL13 wbl13 0 0
VWBL14 wbl14 0 0
VWBL15 wbl15 0 0

* LINES OF ROW 9 AT THEIR HOLD LEVEL
VWWLB9 wwlb9 0 dc {vdd} ac 0
VRSL9 rsl9 0 dc {vdd} ac 0

* STORAGE NODE OF CELL (9, 5) HELD AT A '0'
VSN xarray.xr9c5.sn 0 dc 0.45 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1

* One AC point per node: C is the quadrature current at 1 V and 1 MHz.
ac lin 1 1meg 1meg
let c_rbl_ff = -1e15 * imag(i(vrbl5)) / (2 * pi * 1e6)
alter @vrbl5[acmag] = 0
alter @vwbl5[acmag] = 1
ac lin 1 1meg 1meg
let c_wbl_ff = -1e15 * imag(i(vwbl5)) / (2 * pi * 1e6)
alter @vwbl5[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 1meg 1meg
let c_sn_ff = -1e15 * imag(i(vsn)) / (2 * pi * 1e6)
alter @vsn[acmag] = 0
alter @vrsl9[acmag] = 1
ac lin 1 1meg 1meg
let c_rsl_ff = -1e15 * imag(i(vrsl9)) / (2 * pi * 1e6)
alter @vrsl9[acmag] = 0
alter @vwwlb9[acmag] = 1
ac lin 1 1meg 1meg
let c_wwlb_ff = -1e15 * imag(i(vwwlb9)) / (2 * pi * 1e6)

* A line of 16 cells and a node with its MIM can never be under 1 fF, so less means an open or a wrong sign.
let c_rbl_ff = ac1.c_rbl_ff
let c_wbl_ff = ac2.c_wbl_ff
let c_sn_ff = ac3.c_sn_ff
let c_rsl_ff = ac4.c_rsl_ff
if c_rbl_ff < 1 or c_wbl_ff < 1 or c_sn_ff < 1 or c_rsl_ff < 1 or c_wwlb_ff < 1
  echo "ERROR capacitance out of bracket: rbl $&c_rbl_ff fF, wbl $&c_wbl_ff fF, sn $&c_sn_ff fF, rsl $&c_rsl_ff fF, wwlb $&c_wwlb_ff fF"
else
  echo "c_rbl_ff = $&c_rbl_ff"
  echo "c_wbl_ff = $&c_wbl_ff"
  echo "c_sn_ff = $&c_sn_ff"
  echo "c_rsl_ff = $&c_rsl_ff"
  echo "c_wwlb_ff = $&c_wwlb_ff"
end
rusage time
.endc
.end
