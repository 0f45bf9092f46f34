# RSL coupling sets the storage-node trip near VDD

## What was seen

The first offset run at tt placed the pre-read trip of a floating node at 1.156 V, close to the 1.2 V supply. The waveforms show why. When the selected RSL falls from VDD to VSS, the floating SN follows it down by about 0.53 V on a '0' level (0.56 V written, 0.04 V during the read) and by up to 0.77 V on a level near VDD. We had budgeted 0.1 to 0.2 V for this step.

| pre-read SN (V) | SN during read (V) | drop (V) |
|---|---|---|
| 0.565 | 0.037 | 0.53 |
| 0.804 | 0.273 | 0.53 |
| 1.001 | 0.445 | 0.56 |
| 1.273 | 0.507 | 0.77 |

These come from benches/offset.sp at tt with MR at W 1.0 um and L 0.13 um, from staircases of 20 and 25 mV steps.

## Cause

MR's gate charge couples SN to RSL through more than its source overlap. As RSL falls, MR goes from accumulation through depletion towards weak inversion, and the gate-to-channel capacitance of a 0.13 um² gate is of the same order as the whole of C_SN. The coupling ratio is therefore about 0.45 instead of the 0.1 to 0.15 assumed from the overlap alone. A read needs SN at about 0.5 V during the read to sink the load current, so the pre-read trip lands at about 1.15 V.

## Consequence

- A '1' written as VDD is left with about 0.1 V of margin at tt, and at ss_cold the trip can sit above the highest level the column driver can write.
- The offset bench drives WBL up to 1.3 V so that the staircase still brackets the trip. The macro's column driver never does this.
- The strike charge to reach the trip is far larger than the plan assumed, because the distance from the '0' level to the trip is about 0.6 V instead of 0.1 to 0.25 V.

## Fix

This belongs to the cell and the read scheme, not to the read path. Options that we see:
- Release less of the gate coupling, for example by holding unselected RSL lower so the selected RSL swings less.
- Raise the trip current sensitivity instead, with a smaller load current or a later strobe, which lowers the read-time SN needed by about 85 mV per decade of current.
- Add a small MIM capacitor from SN to VSS to dilute the coupling, at the cost of critical charge.
