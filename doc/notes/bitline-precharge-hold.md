# Bitline level before the read and the '0' cells' critical charge

## What was seen

With the model fixture mended (doc/notes/model-fixture-rsl.md), the model and the window's strikes agreed with the whole array within 9% at tt and ff_hot, but at ss_cold the window gave 1.29 fC against 0.94 fC (even rows) and 1.00 fC (odd rows) on the array. The '0' before the strike and the trip were close in both (0.58 V and 0.81 V on the array against 0.57 V and 0.79 V in the window), so the difference lay in how far the '0' moved between the strike and the read.

## Cause

The bitlines floated through the write and the hold and were precharged only in the cycle before each row's RSL fell. Every '0' then stepped up by k_RBL (VDD - V_RBL), about 0.125 of the bitline's step, at the precharge before its read. V_RBL was whatever the bitline held at that moment, and that depended on the history of the column: the power-up, the previous scan's last read and the coupling of the write. In the array's qcrit run, the first scan after power-up, RBL0 sat at 0.69 V before row 0's precharge at ss_cold (`rbl0` in build/wo/qcrit3), so the '0' was lifted by about 49 mV. The fixture precharged its bitline before the write, and the write left it a little above VDD, so its '0' was lowered by 21 mV. The 70 mV between them is 0.38 fC on 5.4 fF.

The same cell's critical charge therefore changed from scan to scan with what its column held before, by up to a quarter, which no model of the cell can predict.

A precharge from the write's end did not help (`signoff sim signoff/ketrad.toml model`, build/pc/model): the bitline still moved after each '0' was written, and the step only came earlier.

## Fix

The controller turns the precharge on at the start of the write and keeps it on until row 0's RSL falls. Every cell is written with its bitline at VDD and no bitline moves afterwards until the read, so the lift is zero in every scan. The precharge devices carry no current in the hold, because RSL and RBL are both at VDD, and PRE_B switches as often as before.

- The macro model of the logic bench counts a write step that starts with the precharge off and a row-0 read whose precharge began after the write end. The planted fault tests/faults/precharge_only_before_read.patch restores the old precharge and fails the logic bench.
- The model's decks precharge from the start as the controller does, so the term k_RBL (VDD - V_RBL) in the model is below 0.5 mV at every corner.
- benches/read.sp follows the controller's new write order and precharge.

The critical charge rises, because no '0' is lifted at its read any more, and it no longer depends on what the bitline held.

| corner | array, bitlines floating: even / odd (fC) | array, bitlines precharged: even / odd (fC) | window's strikes, precharged (fC) | model, precharged (fC) |
|---|---|---|---|---|
| tt | 1.26 / 1.26 | 1.50 / 1.50 | 1.48 | 1.45 |
| ss_cold | 0.94 / 1.00 | 1.26 / 1.26 | 1.19 | 1.17 |
| ff_hot | 1.59 / 1.68 | 1.78 / 1.78 | 1.72 | 1.72 |
| sf_cold | 1.42 / 1.50 | 1.78 / 1.78 | 1.73 | 1.70 |
| fs_hot | 1.19 / 1.19 | 1.42 / 1.34 | 1.31 | 1.27 |

Runs: `signoff sim signoff/ketrad.toml qcrit` with the write order of commit 04f5c6f (build/wo/qcrit2, build/wo/qcrit3) and with the precharge (build/pc2/qcrit), and `signoff sim signoff/ketrad.toml model` with the precharge (build/pc2/model), all with the extracted array or window. The qcrit row's 2 fC still holds at every corner, with 1.78 fC at ff_hot and sf_cold.
