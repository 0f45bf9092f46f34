# Model bench: the strobed comparator's window at ss_cold

## What was seen

The clean-clone `.ci/run` of commit 6c1c3c1 failed the model_qcrit row at ss_cold: the model bench stopped with "the latch imbalance never reached 100 mV". Its other four corners passed. The comparator's noise estimate had been run at tt and fs_hot only.

## Cause

The noise deck strobes one comparator with its inputs 1 mV apart and fits the growth of the latch's imbalance from 5 to 100 mV. Its transient stopped 0.6 ns after the strobe. At ss_cold the latch regenerates with a time constant of about 150 ps, against 40 ps at tt, so the imbalance had not reached 100 mV by then.

## Fix

The transient now runs to 2 ns, while the strobe is still high. The fit reads the same points as before at every corner that passed. `signoff sim signoff/ketrad.toml model` at all five corners then passed, with the model within 0.04 to 0.67% of the transistors and tt and fs_hot unchanged.
