# Via1 cuts at minimum space short the slice's tracks in Magic

## What was seen

The first drawing of read_slice was clean in the kit's KLayout deck, but its LVS (`signoff run signoff/read_slice.toml --only lvs`, build/signoff/read_slice) reported that the ports strobe and vdd_comparators are shorted. In Magic's netlist the clock gates of the reset PMOS, the latch node xp and the comparator supply were one net. The same layout extracted by KLayout with plain layer connectivity had no short. There is no corner involved, since the fault is in the extraction.

## Cause

Magic's input rules for IHP (libs.tech/magic/ihp-sg13g2-cifin.tech) grow every Via1 and Via2 cut by 0.11 um and shrink it back, so that via arrays become one contact. Two cuts 0.22 um apart, which V1.b allows, touch after the growth and are read as a single contact, and that contact joins the Metal2 above both of them. The ladder's Metal2 tracks were on a 0.41 um pitch, so a via on the clock track T1 and a via on the supply track T2 at the same height were exactly 0.22 um apart. Removing either of the two Via2 cuts onto the strobe and vdd_comparators lines, one at a time, located the bridge.

## Fix

The tracks of layout/read_slice.py moved to T0 = 0.355, T1 = 0.765 and T2 = 1.195 um, so the cuts of neighbouring tracks that carry vias at the same height are now 0.24 um apart. Where two tracks stay 0.22 um apart (T3 and T4, T5 and T6), no two of their vias sit within 0.22 um of each other in y. After the change, `signoff run signoff/read_slice.toml` ends in SIGNOFF PASS, with 28 devices (parallel fingers merged) and 11 ports matched.
