.subckt sram6t bl blb wl vdd vss
XPU1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; kit minimum W and L throughout
XPD1 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
XPU2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XPD2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
XPG1 bl wl q vss sg13_lv_nmos w=0.15u l=0.13u
XPG2 blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u
.ends sram6t
