.subckt bias ibias en nbias pbias vdd vss

* NMOS REFERENCE
* The gate is tied to the drain through a short poly resistor, so ibias and nbias stay two pins of one diode.
XMN0 ibias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1     ; 1 uA unit, 1 uA/um, gm/ID 15 at tt and 11 at ff_hot
XRN ibias nbias vss rppd w=0.5u l=1u                     ; about 1.4 kohm, 1.4 mV at 1 uA

* PMOS REFERENCE BRANCH
* The reference sets every read load, so its mismatch moves the trip of the whole read path. Two strings
* of two units sink one unit into four fingers, which halves the reference's share against one finger.
XMN1 sn1 nbias vss vss sg13_lv_nmos w=1u l=2u ng=1       ; two units in series sink half a unit
XMN2 sn2 nbias sn1 vss sg13_lv_nmos w=1u l=2u ng=1
XMN3 sn3 nbias vss vss sg13_lv_nmos w=1u l=2u ng=1       ; second string, 1 uA together
XMN4 sn2 nbias sn3 vss sg13_lv_nmos w=1u l=2u ng=1
XMN5 pbias en sn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; branch switch, a few mV at 1 uA
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=4 ; four 0.3 um fingers of the read load, 0.8 uA/um, 2.8 mV sigma

* DISABLE
XMP1 pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; parks pbias at VDD so the read loads are off

.ends bias
