# VREF between strobes

## Design

VREF is driven by a two-stage Miller buffer (1 uA and 2 uA, 1.2 pF Cc) with 3 pF of MIM on its output. When the sixteen comparators are strobed, their input pairs draw charge from VREF for as long as the strobe is high and return most of it when the strobe falls. The plan asks for VREF within 2 mV of VREF_IN before every strobe, the first one after power-up included.

## What was seen

- The whole-macro scan reported VREF 6 to 14 mV under VREF_IN at the first strobe after power-up.
- The read bench reported VREF 2.8 to 4.9 mV away from its pre-strobe level 20 ns after a strobe.

## Cause

The first-strobe figure is not a settling error. The read bench now starts from power-up with EN 50 ns in and its first strobe 128 cycles later, as the controller does, and measures VREF 0.2 ns before each strobe. There VREF was within 0.3 mV of VREF_IN at every corner (table below). The scan's post script samples VREF at the strobe's half-supply crossing, interpolated between transient points 0.5 ns apart, and the kickback dip of 13 to 28 mV has already begun there. Sampling 0.2 ns earlier would report the settled level.

The error between strobes is a ripple. The buffer's loop holds the time average of VREF at VREF_IN. While the strobe is high VREF sits lower by about the dip, so for the rest of the row it sits higher by about the dip times the strobe's share of the row. With a 10 ns strobe in a 30 ns row that is a third of the dip. We checked this in a scratch deck of the bias, the buffer and sixteen comparators strobed every 30 ns, where VREF settled about 5 mV (tt) and 8 mV (fs_hot) above VREF_IN before each strobe after a few rows. In the same deck a buffer with four times the currents (4 uA and 8 uA) left 3.3 mV at fs_hot and 2.4 mV at ff_hot. With the shorter strobe below as well, it held fs_hot within 0.3 mV but left ss_cold 2.5 to 5 mV low, because the faster loop answers the dip and overshoots. More current moves the error rather than removing it. More decoupling lowers the dip in proportion, at the cost of area beyond the 45 um by 45 um that the 3 pF already takes.

## Fix

The controller now ends the strobe on the falling edge half a cycle after it rises, together with the RSL release (doc/notes/read-release.md). The comparators latch within 0.5 ns and their SR latches hold q, so nothing needs the longer strobe. The ripple halves.

| corner | first strobe (mV) | before read 0 (mV) | dip (mV) | 20 ns after (mV) | before the next strobe (mV) | worst before any of ten strobes (mV) |
|---|---|---|---|---|---|---|
| tt | +0.09 | +1.86 | 19.3 | +3.97 | +2.90 | 2.90 |
| ss_cold | -0.04 | +1.29 | 13.1 | +2.70 | +1.58 | 1.58 |
| sf_cold | +0.18 | +1.54 | 14.6 | +3.30 | +2.01 | 2.01 |
| ff_hot | +0.19 | +2.07 | 28.1 | +4.62 | +3.83 | 4.46 |
| fs_hot | +0.30 | +1.90 | 24.6 | +3.99 | +3.31 | 3.78 |
| fs_hot at 1.08 V | +0.23 | +1.23 | 17.8 | +2.78 | +2.34 | 2.77 |

These come from benches/read.sp on the schematic. Every figure but the dip is VREF less VREF_IN. The first strobe is the 128th cycle after EN, read 0 is the second strobe, and the worst column covers ten strobes 30 ns apart.

## Why the rest is harmless

Before a strobe VREF still sits up to 4.5 mV above VREF_IN (ff_hot), against the 2 mV of the plan. We moved VREF in the offset deck (vref_shift, 0.5 mV steps, no mismatch) to see what that does to the storage-node trip:

| corner | VREF - 10 mV | VREF | VREF + 10 mV |
|---|---|---|---|
| tt | 735.8 mV | 733.1 mV | 730.6 mV |
| fs_hot | 651.5 mV | 649.5 mV | 647.0 mV |

The trip moves by about a quarter of the VREF error, so 4.5 mV of ripple moves it by about 1.1 mV, the same way in every column and every row. That is a thirtieth of the offset band (about 30 to 38 mV a side) and far inside the distance from the trip to the stored levels (the '0' bitline stays 290 mV and the '1' bitline 255 mV from VREF at the strobe in the read bench). The first strobe after power-up needs no warm-up scan.
