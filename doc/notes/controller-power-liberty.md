# Controller power counted twice at the flip-flops

## What was seen

The first gate-level estimate of the ungated controller (`python3 benches/controller_power.py build/power_wip/ctl_ungated --rtl build/power_wip/scan_ctrl_ungated.sv`, with rtl/scan_ctrl.sv of commit 2f3d211 copied there, and OpenSTA reading the kit's Liberty as it is) gave 924 uW over the scan window and 14.0 uA at one scan every 100 us. OpenSTA put 5.5 uW on each of the 122 flip-flops at 100 MHz, which is 55 fJ a cycle. The kit's typical Liberty gives the clock pin of sg13g2_dfrbpq_1 between 21 and 46 fJ a cycle (rise plus fall), depending on D and Q.

## Cause

The clock pin of every flip-flop has six internal_power groups with a `when` condition and one without. In Liberty the group without a condition serves the states that no condition covers. OpenSTA 3.1.0 (power/Power.cc, findInputInternalPower) weights every group by the probability of its condition and gives the unconditional one a weight of 1, so it adds the default group to the conditional ones. Its `sta::set_debug power 2` output shows the seven terms of one clock pin summed, the last at a duty of 1.00. The conditions of sg13g2_dfrbpq_1 leave out only RESET_B low with Q high, which the reset makes impossible, so the default group should weigh nothing.

## Fix

benches/controller_power.py writes a copy of the typical Liberty into the run folder in which every input pin that has conditional internal_power groups loses its unconditional one. Output pins and pins with only a default group keep theirs. On the kit's typical Liberty 57 groups are dropped, and the estimate refuses to run if none are, so a changed Liberty is noticed. The same ungated run then gave 533 uW and 8.18 uA, and 23 fJ a cycle for each flip-flop, within the Liberty's range for its clock pin. The copy serves OpenSTA only. Synthesis and the gate-level simulation read the kit's own files.
