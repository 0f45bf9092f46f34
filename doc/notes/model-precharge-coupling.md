# Bitline precharge lifts the struck '0' before the read

## What was seen

The first five-corner run of the model bench (`signoff sim signoff/wip_model.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3`, schematic blocks, run folder build/model_wip/corners) met the row at ss_cold and sf_cold (0.4 and 1.2%) but gave 6.2% at ff_hot. The model asked 1.056 fC and the transistors flipped at 0.994 fC.

## Cause

During the hold the bitline floats. The write of the column's '0' cells pulls it down through their MR drain overlaps, to about 1.09 V at tt, and at 125 C the idle '1' cells then leak it back up towards VDD over about a microsecond. The precharge cycle before the read lifts the bitline to VDD, and about 0.16 of that step reaches SN through MR's drain overlap. At ff_hot the bitline sat at 1.22 V at the precharge, so SN rose 17 mV after the strike and before RSL fell.

The model took the coupling from a precharge at the end of its 1.2 us hold run. At ff_hot the bitline had reached VDD by then, the step was under 10 mV, and the coupling was set to zero. At tt and the cold corners the bitline still floated low, so the ratio came out right there.

## Fix

The coupling is now a capacitance ratio from the C(V) deck (benches/model_cv.sp): an AC source on the bitline gives the charge that reaches the held SN, divided by C_SN at the same level. It is 0.159 at 0.45 V at tt, against 0.160 from the transient step. The model adds this share of VDD less the floating bitline at the precharge time to V_0, at every corner.
