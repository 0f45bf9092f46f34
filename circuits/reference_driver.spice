.subckt reference_driver wsel rsel wl rsl vdd vss
* WRITE WORDLINE
* WL is active high for the row's NMOS access pairs, so the select passes two inverters.
XMWP1 wlb wsel vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMWN1 wlb wsel vss vss sg13_lv_nmos w=0.3u l=0.13u
XMWP2 wl wlb vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; 32 access gates and 20 fF of wire, edge under 0.5 ns
XMWN2 wl wlb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds WL at VSS outside the row's write step

* READ SOURCE LINE
* The row driver's RSL stage, so that row 16 reads with the same drop and edges as the array's rows.
XMRP rsl rsel vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMRN rsl rsel vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends reference_driver
