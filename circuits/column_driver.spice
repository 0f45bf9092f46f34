.subckt column_driver wdata wen wbl vdd vss
* WDATA AND WEN
XMP1 nd wdata vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMP2 nd wen vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN1 nd wdata mid vss sg13_lv_nmos w=0.5u l=0.13u
XMN2 mid wen vss vss sg13_lv_nmos w=0.5u l=0.13u

* WBL OUTPUT
XMOP wbl nd vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; 16 MW drains and 7 fF of wire in well under the 20 ns step
XMON wbl nd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; parks WBL at VSS in hold
.ends column_driver
