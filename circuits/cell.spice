.subckt cell wbl wwlb rbl rsl vdd vss
* Junctions as drawn in layout/array.py. MW's drain is a contacted 0.3 um pad on a 0.07 um neck (0.10 um2),
* twice the 0.05 um2 that the kit's wrapper would assume for W 0.15 um, and it sets the strike's clamp and leakage.
XMW sn wwlb wbl vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.1005p ps=1.34u  ; least SN junction, passes a '0' of about 0.45 V
XMR rbl sn rsl vss sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u  ; 0.13 um2, 11 mV sigma; '1' sinks well over the 5 uA load after RSL falls

* The smallest MIM that DRC accepts, stacked over the cell, dilutes MR's gate coupling to RSL so the pre-read trip
* sits near 0.74 V (tt) and 0.80 V (ss_cold) instead of above VDD. SN is the Metal5 bottom plate and VSS the
* TopMetal1 plane over the array, which LVS lists top plate first. With its wiring C_SN extracts at 5.2 fF (tt).
XCS vss sn cap_cmim w=1.145u l=1.145u  ; 2.1 fF, MIM.f needs 1.30 um2
.ends cell
