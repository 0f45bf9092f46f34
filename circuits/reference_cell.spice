.subckt reference_cell wbl wblb wl rbl rsl vdd vss
* INVERTER 1, D TO QB
XMP1 qb d vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; kit minimum, so MAB pulls QB to '0' while D still holds the old value
XMN1 qb d vss vss sg13_lv_nmos w=0.3u l=0.13u   ; restores a '0' on QB against a strike from VDD

* INVERTER 2, QB TO Q
XMP2 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; kit minimum, so MA pulls Q to '0' against the old QB
XMN2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; 0.15u took Q's upward figure at ff_hot from 264 to 191 fC

* ACCESS PAIR
XMA q wl wbl vss sg13_lv_nmos w=0.3u l=0.13u    ; twice the PMOS, so a '0' on WBL or WBLB wins in the write
XMAB qb wl wblb vss sg13_lv_nmos w=0.3u l=0.13u

* READ DEVICE
XMR rbl q rsl vss sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u  ; as MR of the 2T cell

* DELAY, Q TO D
* D is poly, gate and MIM only, so a strike reaches Q and QB alone. R*C is 3.4 ns at tt, 1.9 ns at ff_hot and
* 5.5 ns at ss_cold. Areas as the kit's PCells draw them: rhigh 2.94 x 10.18 um, cmim 3.10 x 11.20 um with its
* Metal5 enclosure. Both fit the 3.345 um column, and the MIM is stacked over the resistor, so the cell grows
* about 10 um taller than its devices need.
XRD q d vss rhigh w=0.5u l=8.5u b=3              ; four legs, 86 squares, 117 kohm at tt and 70 kohm at ff_hot
XCD vss d cap_cmim w=1.9u l=10u                   ; 29 fF at tt, D on the Metal5 bottom plate as SN in cell.spice
.ends reference_cell
