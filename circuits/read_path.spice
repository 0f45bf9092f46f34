.subckt read_path rbl pre_b ren pbias vdd vss

* PRECHARGE
XMPRE rbl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u               ; 40 fF from 0 V to within 10 mV of VDD in 0.7 ns at ss_cold

* MIRROR LOAD
* The load is twenty fingers of the bias block's four-finger reference, so it sources 5 x 1 uA.
XMLOAD load pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=20         ; 5 uA, gm/ID 15 like its reference
XMSW rbl ren_b load vdd sg13_lv_pmos w=0.5u l=0.13u              ; load switch, 20 mV drop at 5 uA

* ENABLE INVERTER
XMENP ren_b ren vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMENN ren_b ren vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends read_path
