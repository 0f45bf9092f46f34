# RSL pull-down and the row's pattern

## What was seen

benches/read_row.sp (`make read_row`) reads row 15 as a checkerboard and as a row of all '1', and bisects the pre-read storage-node level at which a test cell in column 7 reads '1'. With the first row driver, a 4 um NMOS pulling RSL to VSS, the selected RSL sat at 95 mV (checkerboard) and 146 mV (all '1') at tt, and at 185 and 273 mV at fs_hot. The '0' trip moved up by 71 mV at tt and 109 mV at fs_hot from the checkerboard to the all-'1' row. A higher trip raises the critical charge of every '0' in the row, and it was part of why odd-row cells needed about 1.9 fC on the extracted array.

## Cause

Each '1' cell of the row sinks 60 to 130 uA through MR while RSL is low, and the eight of a checkerboard row (sixteen in a row of all '1') share the one pull-down. Its drop lifts MR's source in every cell of the row, so a '0' needs a higher gate to sink the load current, and the trip follows the row's pattern (finding R1 of the design review).

## Fix

The pull-down is now 16 um (eight fingers of 2 um) in circuits/row_driver.spice. The rsel buffer is the kit's sg13g2_buf_4, which drives the 20 um of gate within the cycle.

| corner | RSL, checkerboard / all '1', 4 um (mV) | same, 16 um (mV) | trip shift, 4 um (mV) | trip shift, 16 um (mV) | '1' current, 16 um (uA) | ratio to load, 16 um |
|---|---|---|---|---|---|---|
| tt | 95 / 146 | 30 / 52 | 71 | not finished | 133 | 27 |
| ss_cold | 76 / 118 | 24 / 42 | 57 | 32 | 89 | 18.7 |
| sf_cold | 49 / 78 | 15 / 26 | not finished | 29 | 68 | 12.2 |
| fs_hot | 185 / 273 | 61 / 104 | 109 | 64.5 | 211 | 52 |

All figures are from `make read_row` runs of the schematic cells with estimated wire loads (4 um: build/readpath/read_row_*, 16 um: build/s2/read_row_*). At tt the bisection of the all-'1' trip did not finish, once within 60 minutes and once in 80 minutes before the run was stopped, because one trial close to the trip runs very slowly. That column holds only the RSL levels and the '1' current of the checkerboard read. fs_hot finished on its second run, with 150 minutes allowed.

The cost is charge. Each '1' column now draws 1.34 pC per read at tt (0.98 pC with 4 um) and 2.45 pC at fs_hot (1.66 pC), because the lower source gives MR more overdrive. At one scan every 100 us that is about 1.7 uA at tt for the 128 '1' reads of a scan.
