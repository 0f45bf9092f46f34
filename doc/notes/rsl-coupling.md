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

We dilute the coupling with a fixed capacitance on SN. Each cell gets the kit's smallest MIM (1.14 um by 1.14 um, 1.95 fF) from SN to VSS, stacked over the cell between Metal5 and TopMetal1, so the cell keeps its two transistors and its footprint. The pre-read trip then moved from 1156 mV to 755 mV at tt and from 1204 mV to 819 mV at ss_cold (offset bench with a 0.5 to 1.3 V staircase of 4 mV steps, one nominal run each). A 1.6 um MIM gave 655 mV and 738 mV, which left too little distance from the '0' level of about 0.45 V, so we kept the smallest one.

The larger C_SN raises the critical charge, which the 2 fC row and the 6T ratio leave room for. The other options were weaker: a smaller load current or a later strobe moves the trip by only tens of millivolts per decade, and a lower idle RSL lets unselected '1' cells conduct into the bitline.
