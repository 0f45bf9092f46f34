# Model decks on the extracted window

Two decks of the model bench failed when the fixture moved to the drawn window (`signoff sim signoff/ketrad.toml model`, build/lead/model_x_tt and build/lead/model_x5).

## Offset staircase

At tt the offset deck stopped with "mismatch sample 1: no step of the staircase reads '1'". Its staircase started 90 mV under the written trip that the window gave. The eight samples keep the schematic cell, whose SN moves less between the write and the read than the drawn cell's, so their written trips lay higher than the window's and above the whole staircase (pre-read levels of 0.577 to 0.698 V against a trip near 0.73 V). A coarse staircase of 25 mV steps now finds every sample's trip, and the fine 8 mV staircase spans them (`fine_staircase` in benches/model_run.py). A spread wider than 30 fine steps fails the bench.

## Operating points at ss_cold

At ss_cold the C(V) deck took 66 s of analysis against 1.4 to 6 s at the other corners. Most of the operating points of its 22 levels failed gmin and source stepping and fell back to a transient start, because the storage nodes of the idle cells float at DC and their leakage at -40 C is too small to set them. `.options rshunt=1e12` in benches/model_cv.sp puts 1 Tohm from every node to ground. It settles the operating points, brings the deck to 6 s and moves C(V) by 1e-5, against 32 Mohm of reactance of 5 fF at the deck's 1 MHz.
