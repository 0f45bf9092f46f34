.subckt row_driver wsel rsel wwlb rsl vdd vss
* WRITE WORDLINE
XMWP wwlb wsel vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; 16 MW gates and 8 fF of wire, edge under 0.3 ns
XMWN wwlb wsel vss vss sg13_lv_nmos w=0.5u l=0.13u

* READ SOURCE LINE
* The pull-down carries eight '1' cells at up to 60 uA each and the discharge of their bitlines.
XMRP rsl rsel vdd vdd sg13_lv_pmos w=4.0u l=0.13u  ; release edge about 0.3 ns into 40 fF
XMRN rsl rsel vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2  ; 0.5 mA at 40 mV drop, RSL edge 3 ns budget at ss_cold
.ends row_driver
