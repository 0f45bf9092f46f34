# Offset of the read slice's comparator from unbalanced wiring

## What was seen

The first drawing of layout/read_slice.py failed the row slice_comparator_offset (benches/read_slice.sp, 3 sigma of 30 samples about the mean within ±75 mV). At tt the extracted slice tripped at -58.4 mV, where the schematic trips at +25.4 mV. Its 30 samples spread from -88.4 to -40.4 mV with a sigma of 13.7 mV, so the mean less 3 sigma came to -101 mV.

## Cause

That drawing stacked the whole StrongARM in one ladder, the xn side above the xp side, and ran its nets on Metal2 tracks whose neighbours differed from one side to the other. The extracted capacitances at tt were:

| capacitance (fF) | DN side | DP side |
|---|---|---|
| dn, dp in all | 3.74 | 4.65 |
| xn, xp in all | 4.37 | 3.86 |
| xn, xp to vdd_comparators | 1.85 | 0.33 |
| dn to xn, dp to xp | 0.08 | 1.11 |
| rbl to dn, vref to dp | 0.37 | 0.25 |
| vref, rbl to tail | 0.67 | 0.09 |
| set, reset in all | 1.29 | 1.79 |

We set pairs of these to their mean in copies of the extracted netlist and reran the bench at tt:

- every pair: +29.6 mV
- xn and xp to vdd_comparators only: -2.4 mV
- dn to xn and dp to xp only: -34.4 mV
- dn and dp to the supplies, strobe and tail only: -50.4 mV
- the inputs to dn and dp only: -58.4 mV
- the inputs' other couplings only: -54.4 mV
- set, reset and the SR latch only: -60.4 mV

Most of the shift came from xn's track beside the vdd_comparators track and xp's beside dp's. The bench is sensitive to the drains. A difference of 0.1 fF between the loads on dn and dp moves the trip by about 4 mV.

## Fix

The comparator is now drawn as two halves mirrored about the middle of the pitch. The left half holds the DN side and the right half the DP side:

- From the top, XMT with one strobe gate across both halves, then the reset devices and the latch PMOS (XMR3, XMR1 and XMLP1 on the left), the latch NMOS, and the NMOS and PMOS of the inverters.
- Gate heads sit at the outer edges. DN, and below the latch SET, runs on a track 0.43 um from the axis, and XN over the fingers' contacts. TAIL and the supplies come in at the axis.
- XN and XP cross once each, on Metal3 in the gap between the latch PMOS and NMOS, 0.41 um apart.
- The input pair keeps its order AABBBBAA with a dummy at each end. DN leaves on the left rail beside the VREF heads and DP on the right rail beside the RBL heads. Both rails have one length, and TAIL leaves on Metal2 over the middle of the fingers. VREF and RBL come down over their heads on Metal3, not on Metal2 beside the rails.
- Under the pair, DN, TAIL and DP move over to the comparator's axis one after another, each by 0.575 to 0.58 um. The jogs lie below the PBIAS line, so DN stays clear of the mirror load, whose node follows RBL during a read.
- N-well ties sit between the halves of the latch PMOS and a substrate tie between those of the inverter NMOS.
- The SR latch is the former NOR pair, mirrored so that SET enters on the left and RESET on the right.

The slice is 34.33 um tall, against 35.12 um before. It is DRC clean in the kit's deck, matches LVS and passes layout/rules.py. The extracted capacitances at tt are now:

| capacitance (fF) | DN side | DP side |
|---|---|---|
| dn, dp in all | 4.18 | 4.05 |
| xn, xp in all | 3.55 | 3.55 |
| xn, xp to vdd_comparators | 0.50 | 0.58 |
| dn to xn, dp to xp | 0.70 | 0.70 |
| vref to dn, rbl to dp | 0.31 | 0.39 |
| rbl to dn, vref to dp | 0.05 | 0.04 |
| vref, rbl to tail | 0.45 | 0.28 |
| set, reset in all | 1.64 | 1.54 |

| corner | schematic, nominal (mV) | extracted, nominal (mV) | extracted, 30 samples (mV) | sigma (mV) | mean ± 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | +25.4 | +25.6 | +5.6 to +51.6 | 12.0 | -8.3 to +63.5 |
| ss_cold | +21.3 | +19.4 | +3.4 to +47.5 | 11.0 | -11.0 to +54.9 |
| ff_hot | +29.8 | +30.1 | +8.1 to +56.1 | 12.8 | -5.7 to +70.9 |
| sf_cold | +21.3 | +21.5 | +3.5 to +45.5 | 10.8 | -9.9 to +55.2 |
| fs_hot | +29.6 | +29.8 | +7.8 to +59.8 | 13.6 | -7.9 to +74.0 |

These figures come from the bench's first deck, a 2 mV staircase on RBL. The present deck halves RBL - VREF in twelve trials a sample, with the bias line's load on PBIAS and a tighter charge tolerance, and gives the datasheet's figures, within about 2 mV of these.

The row passes at every corner, with 1 mV to spare at fs_hot. That margin belongs to the circuit, not to the layout. The schematic's own 30 samples at fs_hot give -25.0 to +87.1 mV (sigma 18.7 mV) with the same seeds.

## Remaining differences

- dn carries 0.12 fF more than dp, mostly 0.2 fF to the mirror load, whose rail runs 0.69 um from the DN rail along the pair.
- The VREF heads have the read column on their outer side, while the RBL heads face the slice's edge, which leaves RBL 0.08 fF more onto DP than VREF onto DN.

In an array the next slice's read column faces DP and RBL at about the same distances. With every pair of the extracted netlist set to its mean, the slice would trip at +29.6 mV at tt and +33.8 mV at fs_hot. So even balanced wiring moves this bench, mostly through each input's coupling onto its own drain. Without that coupling the extracted slice trips at +19.6 mV at tt and +23.7 mV at fs_hot. Equal kickback disturbs the two inputs differently, because in the bench VREF has 1 kohm and 200 fF and RBL 20 kohm and 40 fF.

## Planted fault

The fault comparator_pair_minimum still applies, and its slice is DRC clean and matches LVS, but the row no longer fails under it. The patched slice's 3 sigma band runs from -40.4 to +61.7 mV at tt (sigma 17.0 mV) and from -49.8 to +72.5 mV at fs_hot (sigma 20.4 mV). Its mean stays near +11 mV, so only the wider spread marks it, and a band of ±75 mV cannot see a sigma of 17 to 20 mV. The macro's offset row did not catch it either, because it sees the comparator through the bitline's gain (sigma 10.3 mV, band -25.0 to +36.8 mV at tt, against 10.8 mV without the fault).

The slice's row is planted with comparator_pair_long instead, an input pair lengthened to 1 um as if for matching. Its gates then carry about three times the kickback onto the floating bitline, and the extracted slice trips at +68.6 mV at tt, against +25.6 mV. The minimum pair stays in tests/faults/ as a listed miss.
