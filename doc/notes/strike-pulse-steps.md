# Strike pulse and the time-step limit

## What was seen

A trial of benches/model_strike.sp at tt with a 0.75 fC strike and a 1 ns step limit left SN 27 mV higher after the strike than the same run with a 0.05 ns limit (0.692 V against 0.665 V). The strike was then written as two behavioural current sources. The same trials moved the written '0' by up to 7 mV between step limits of 0.05 ns and 2 ns.

## Cause

A behavioural source is evaluated only at the time points, and nothing in the truncation-error control follows its current. With long steps across the 0.22 ns pulse the integrated charge came out about 3% high. The written '0' is the end of a subthreshold discharge through MW, which the integrator also tracks loosely with long steps.

## Fix

model_run.py writes each pulse as a PWL of the double exponential, with 64 points out to 12 tau and scaled so that its own trapezoid holds exactly its charge. The breakpoints force the steps across the pulse, and the bench checks the integral of the strike current against the asked charge to 2%. The strike and hold decks keep a 0.2 ns step limit, which holds the written '0' within 0.7 mV of the 0.05 ns run. The staircase decks run with a 1 ns limit, because they read their levels back from SN, and 0.2, 0.5 and 1 ns gave the same levels and reads.
