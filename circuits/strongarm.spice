.subckt strongarm inp inn clk q qb vdd vss

* TAIL AND INPUT PAIR
XMT tail clk vss vss sg13_lv_nmos w=2u l=0.13u          ; strobe to q 0.3 ns at tt
XMIP dn inp tail vss sg13_lv_nmos w=1.5u l=0.3u         ; 3.6 fC of kickback at tt, offset 18 mV sigma measured with the latch
XMIN dp inn tail vss sg13_lv_nmos w=1.5u l=0.3u

* CROSS-COUPLED LATCH
XMLN1 xn xp dn vss sg13_lv_nmos w=1u l=0.13u             ; regeneration, strobe to q 0.77 ns at ss_cold
XMLN2 xp xn dp vss sg13_lv_nmos w=1u l=0.13u
XMLP1 xn xp vdd vdd sg13_lv_pmos w=1u l=0.13u            ; pull-up of the winning side
XMLP2 xp xn vdd vdd sg13_lv_pmos w=1u l=0.13u

* RESET
XMR1 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; reset xn and xp within 1 ns of clk falling
XMR2 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMR3 dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; reset the pair drains so no memory is left between strobes
XMR4 dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT INVERTERS
* Equal inverter loads on xn and xp. A NAND latch loaded them by its own state and set an offset of its own.
XMVP1 set xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; set rises 60 ps after xn falls
XMVN1 set xn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMVP2 reset xp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMVN2 reset xp vss vss sg13_lv_nmos w=0.3u l=0.13u

* SR LATCH
XMSP1 sq reset vdd vdd sg13_lv_pmos w=1u l=0.13u         ; NOR pair, drives the controller input in 100 ps
XMSP2 q qb sq vdd sg13_lv_pmos w=1u l=0.13u
XMSN1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMSN2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMRP1 rq set vdd vdd sg13_lv_pmos w=1u l=0.13u
XMRP2 qb q rq vdd sg13_lv_pmos w=1u l=0.13u
XMRN1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
XMRN2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends strongarm
