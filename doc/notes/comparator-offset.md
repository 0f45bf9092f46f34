# StrongARM offset and kickback

## What was seen

The first comparator had a 5 um by 0.6 um input pair, sized by Pelgrom for 3 mV sigma. At tt it kicked 21 fC onto each input per strobe, which dips a 40 fF bitline by about 0.5 V during the decision. With its inputs behind unequal impedances (1 kohm alone on one side, 30 fF on the other) the kickback alone decided every strobe against a 10 mV input.

We cut the pair to 1.5 um by 0.3 um. Kickback fell to 3.6 fC, but 30 samples of benches/comparator.sp at tt then gave 18.4 mV sigma (mean -0.4 mV), against the 3 mV budget.

## Cause

- Kickback scales with the pair's gate area, and offset with its inverse square root, so 3 mV sigma and a few fC cannot both be met by the pair alone.
- The minimum-size latch devices (1 um by 0.13 um) add about as much as the pair, because the pair's gain before regeneration is only a few.

## Fix

The comparator offset reaches the storage node divided by the bitline gain, which is large because a millivolt of SN changes the bitline by tens of millivolts over the 10 ns read. The offset bench holds the whole read path, so it is the figure to judge. If the comparator must meet 3 mV on its own, the latch NMOS should grow to about 2 um by 0.5 um and the pair to about 3 um by 0.5 um, and VREF's decoupling must then absorb about 10 fC per comparator.
