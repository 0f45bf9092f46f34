ketrad model: small-signal capacitance of SN against its level, and its coupling to the bitline, in hold

* HOLD
* WWLB and RSL high, WBL parked at VSS. The bitline is held at VDD by its precharge, which stands for the
* floating bitline because that is ten times C_SN.
Vwsel_s wsel_s_src 0 0
Vwsel_e wsel_e_src 0 0
Vwsel_o wsel_o_src 0 0
Vwdata_a wdata_a_src 0 0
Vwdata_z wdata_z_src 0 0
Vwdata_n wdata_n_src 0 0
Rwdata_a wdata_a_src wdata_a 200
XCDA wdata_a wen wbl_a vdd 0 column_driver
Vpre pre_b_src 0 0
Vrsel rsel_s_src 0 0
Vren ren_src 0 0
Vclk clk_src 0 0

.csparam vdd_level={vdd}

* SN LEVEL AND BITLINE
* The bitline source gives the share of a bitline step that reaches SN, which the precharge before each read
* applies to a bitline that floated below VDD through the hold.
Vsn xw.xr1c1.sn 0 dc 0 ac 1
Vrbl rbl_a 0 dc {vdd} ac 0

* The idle cells' storage nodes float at DC, and at ss_cold most operating points fell back to a transient
* start after gmin and source stepping failed. 1 Tohm from each node settles them and moves C(V) by 1e-5.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
let level = 0
let top = vdd_level + 1e-6
while level le top
  alter vsn dc = level
  alter @vsn[acmag] = 1
  alter @vrbl[acmag] = 0
  ac lin 1 1meg 1meg
  let c = -imag(i(vsn))/(2*pi*1e6)
  destroy ac1
  alter @vsn[acmag] = 0
  alter @vrbl[acmag] = 1
  ac lin 1 1meg 1meg
  let crbl = imag(i(vsn))/(2*pi*1e6)
  echo "cv $&level $&c $&crbl"
  destroy ac1
  let level = level + 0.05
end
rusage time
.endc
.end
