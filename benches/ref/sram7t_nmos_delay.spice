* Delay-hardened 7T of Figure 1(b) in "The Effects of Total Ionizing Dose on the SEU Cross-section of SOI SRAMs".
* The delay transistor N5, gated by the wordline, passes Q to the input D of the inverter that drives QB.
.subckt sram7t_nmos_delay bl blb wl vdd vss
XPU1 qb d vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; kit minimum W and L throughout, as in sram6t
XPD1 qb d vss vss sg13_lv_nmos w=0.15u l=0.13u
XPU2 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XPD2 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
XPG1 bl wl q vss sg13_lv_nmos w=0.15u l=0.13u
XPG2 blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u
XN5 q wl d vss sg13_lv_nmos w=0.15u l=0.13u
.ends sram7t_nmos_delay
