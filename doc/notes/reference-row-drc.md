# Reference row, first DRC run

## What was seen

The first drawing of the reference row into layout/array.py matched its schematic in LVS (1134 devices and 84 ports), but the kit's deck found eleven kinds of violation in `signoff run signoff/array.toml --only drc,lvs` (build/refrow/drc_lvs1.log). None of them came from the 2T rows or the window, which were unchanged.

| rule | where | cause |
|---|---|---|
| Sal.b | between the resistors of neighbouring columns | the rhigh PCell's salicide block is 2.94 um wide, so blocks in the 3.345 um column are 0.405 um apart, under 0.42 um |
| pSD.i | both PMOS | pSD was drawn 0.255 um past the 0.15 um neck, under 0.30 um |
| M1.d | the supply and bitline pads | single-via Metal1 pads of 0.061 to 0.077 um² |
| Act.d | the ntap of the row's tap cell | 0.102 um² of Activ, under 0.122 um² |
| MIM, Metal5 and Vmim off grid | every MIM | the MIM was centred at x 0.7225 um, off the 5 nm grid |
| M2.c1, M3.c1, V2.c1, M3.d | the end cells' ties | the Metal2 and Metal3 tie stubs ended at the via edge |

## Fix

- The salicide block of each reference cell is widened to the cell's edges, so the blocks of neighbouring columns merge into one. At the middle tap column they stay 1.0 um apart.
- pSD encloses the PMOS necks by 0.30 um, the ntap is 0.44 um tall, the supply pads are 0.70 um wide and the bitline pads 0.29 to 0.345 um tall.
- The MIM starts at x 0.725 um.
- The tie stubs of the end cells overhang their vias by 0.055 um at both ends.

The same run then passed DRC and LVS (build/refrow/drc_lvs2.log), and the full `signoff run signoff/array.toml` ended in SIGNOFF PASS.
