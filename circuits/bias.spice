.subckt bias ibias en nbias pbias vdd vss

* NMOS REFERENCE
* The gate is tied to the drain through a short poly resistor, so ibias and nbias stay two pins of one diode.
XMN0 ibias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1     ; 1 uA unit, 1 uA/um, gm/ID 15 at tt and 11 at ff_hot
XRN ibias nbias vss rppd w=0.5u l=1u                     ; about 1.4 kohm, 1.4 mV at 1 uA

* PMOS REFERENCE BRANCH
XMN1 sn1 nbias vss vss sg13_lv_nmos w=1u l=2u ng=1       ; four units in series sink a quarter unit, 0.25 uA
XMN2 sn2 nbias sn1 vss sg13_lv_nmos w=1u l=2u ng=1
XMN3 sn3 nbias sn2 vss sg13_lv_nmos w=1u l=2u ng=1
XMN4 sn4 nbias sn3 vss sg13_lv_nmos w=1u l=2u ng=1
XMN5 pbias en sn4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; branch switch, a few mV at 0.25 uA
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; one 0.3 um finger of the read load, 0.8 uA/um, gm/ID 15

* DISABLE
XMP1 pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; parks pbias at VDD so the read loads are off

.ends bias
