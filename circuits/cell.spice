.subckt cell wbl wwlb rbl rsl vdd vss
XMW sn wwlb wbl vdd sg13_lv_pmos w=0.15u l=0.13u  ; least SN junction, passes a '0' of 0.45 V at tt
XMR rbl sn rsl vss sg13_lv_nmos w=1.0u l=0.13u  ; 0.13 um2, 11 mV sigma; '1' sinks 17 uA at sf_cold after RSL coupling
.ends cell
