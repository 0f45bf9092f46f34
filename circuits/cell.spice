.subckt cell wbl wwlb rbl rsl vdd vss
XMW sn wwlb wbl vdd sg13_lv_pmos w=0.15u l=0.13u  ; least SN junction, passes a '0' of about 0.45 V
XMR rbl sn rsl vss sg13_lv_nmos w=1.0u l=0.13u  ; 0.13 um2, 11 mV sigma; '1' sinks well over the 5 uA load after RSL falls

* The kit's smallest MIM, stacked over the cell, dilutes MR's gate coupling to RSL so the pre-read trip
* sits near 0.75 V (tt) and 0.82 V (ss_cold) instead of above VDD.
XCS sn vss cap_cmim w=1.14u l=1.14u  ; 2.1 fF
.ends cell
