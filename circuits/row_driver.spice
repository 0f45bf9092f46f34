.subckt row_driver wsel rsel wwlb rsl vdd vss
* WRITE WORDLINE
XMWP wwlb wsel vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; 16 MW gates and 8 fF of wire, edge under 0.3 ns
XMWN wwlb wsel vss vss sg13_lv_nmos w=0.5u l=0.13u

* READ SOURCE LINE
* The pull-down carries eight '1' cells at 60 to 130 uA each. Its drop lifts the trip of every '0' in the row
* by nearly as much, so it is kept to about 25 mV in a checkerboard row and 40 mV in a row of all '1'.
XMRP rsl rsel vdd vdd sg13_lv_pmos w=4.0u l=0.13u  ; release edge about 0.3 ns into 40 fF
XMRN rsl rsel vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; 0.7 mA at about 25 mV at tt
.ends row_driver
