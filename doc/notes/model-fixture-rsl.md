# Model fixture: RSL's low level and the write's timing

## What was seen

The first model bench on the drawn window gave 0.98 fC at tt, within 0.5% of its own strikes, but 22% under the qcrit row's figure on the whole extracted array (1.26 fC, both row parities, write order of commit 04f5c6f). At ff_hot the window gave 1.20 fC against 1.59 and 1.68 fC on the array. The model and the window's strikes agreed, so the error was in the fixture around the window, not in the model.

We compared the pre-read level of the struck cells in the array's qcrit run with the window's trip. The array's cells flipped between 0.74 and 0.76 V at tt and between 0.66 and 0.68 V at ff_hot, while the window's floating trip was 0.68 and 0.58 V.

## Cause

Two differences, the second much the larger.

- The fixture selected each row for one 10 ns cycle. The controller selects for two, and MW pulls a '0' lower the longer it is on. The window's '0' was 22 mV higher than the array's (0.476 against 0.454 V at tt).
- During a read the eight '1' cells of the row discharge their bitlines, and the idle '1' cells of those columns (RSL at VDD) turn on and feed current back in. That current flows through the selected '1' cells into RSL and holds its low level at 72 mV at ff_hot in the array (`rsl0` in build/wo/qcrit2, ff_hot). The fixture's '1' columns held no idle '1' cells and one read path for all eight columns, so their shared bitline fell to 2 mV and RSL to 1 mV. With its source that much lower, the struck cell's MR conducts at a lower gate level, which put the trip 54 mV (tt) to 82 mV (ff_hot) low.

## Fix

- The fixture's write follows the controller: two-cycle selects, pattern A on the even rows, then its inverse on the odd rows, write end at 110 ns.
- The '1' columns carry their idle even-row cells (seven a column, as one instance with m = 56), one read path and one column driver a column (m = 8 and 7), and one row driver a row for the idle rows (m = 7 and 8).
- Every schematic cell outside the window carries the 1.66 fF that the extracted array adds to SN, so its level follows the bitline as a drawn cell's does.

RSL now falls to 65 mV and the '1' bitline to 0.52 V at ff_hot (array 72 mV and 0.57 V).

| fixture | tt: model / window strikes (fC) | ff_hot: model / window strikes (fC) | floating trip tt / ff_hot (mV) | run |
|---|---|---|---|---|
| one-cycle selects, no idle '1' cells | 0.979 / 0.984 | not run | 679 / not run | build/lead/model_x_tt |
| two-cycle selects, no idle '1' cells | 1.090 / 1.091 | 1.198 / 1.194 | 679 / 579 | build/lead/model_x2_tt, build/lead/model_x3 |
| two-cycle selects, idle '1' cells and per-column loads | 1.369 / 1.399 | 1.606 / 1.614 | 733 / 661 | build/lead/model_x4 |

The whole array gave 1.26 fC (both parities) at tt and 1.59 and 1.68 fC (even and odd rows) at ff_hot in the same write order. Each run is `signoff sim signoff/ketrad.toml model` with the extracted window.
