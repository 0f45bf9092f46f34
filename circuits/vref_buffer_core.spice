.subckt vref_buffer_core vin fb vout en nbias vdd vss

* TAIL
XMT1 tail nbias st vss sg13_lv_nmos w=1u l=2u ng=1       ; 1 uA unit from nbias
XMT2 st en vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; enable, 2 mV at 1 uA

* INPUT PAIR
XM1 out1 vin tail vss sg13_lv_nmos w=8u l=0.5u ng=2      ; gm/ID 29, 0.06 uA/um, Pelgrom 3.9 mV um gives 1.9 mV sigma
XM2 mir fb tail vss sg13_lv_nmos w=8u l=0.5u ng=2

* MIRROR LOAD
XM3 mir mir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1          ; 0.125 uA/um, gm/ID 22, VSG equal to XM5 for zero systematic offset
XM4 out1 mir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* OUTPUT STAGE
XM5 vout out1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4       ; 2 uA at 0.125 uA/um, gm 44 uS at tt
XM6 vout nbias ss vss sg13_lv_nmos w=1u l=2u ng=1        ; two units, 2 uA sink
XM7 vout nbias ss vss sg13_lv_nmos w=1u l=2u ng=1
XM8 ss en vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; enable, 2 mV at 2 uA

* COMPENSATION
* The switch opens Cc while disabled, so Cc keeps its operating charge and the output does not wait for the tail to
* recharge it at the next enable.
XRZ out1 rz vss rhigh w=0.5u l=32u                       ; about 95 kohm, LHP zero under the output pole
XMS rz enb cz vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; 5 kohm in series with Rz while enabled
XCC cz vout cap_cmim w=28u l=28u                         ; 1.2 pF, PM 75 to 100 deg over the corners

* DISABLE
XMI1 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; local inverter
XMI2 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMD out1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; holds XM5 off while disabled

* DECOUPLING
XCD vout vss cap_cmim w=45u l=45u                        ; 3 pF, strobe kickback dips VREF 13 to 27 mV

.ends vref_buffer_core
