# Array layout

The drawn core is the 16 by 16 array with its ring of dummy cells, written as GDS by layout/array.py (`make layout`, to build/layout/array.gds). One cell is placed by hand and stepped at a pitch of 3.345 um in both directions, every cell in the same orientation. Three tap columns, 1.0 um wide, hold the substrate and n-well ties: one at each side and one between columns 7 and 8.

## Cell

The pitch comes from the storage capacitor. SN is the Metal5 bottom plate of a 1.145 um square MIM, so each cell has a plate of 2.345 um (MIM.c). M5.e would let neighbouring plates sit 0.24 um apart, but at that gap each neighbour took 0.5 fF of C_SN and odd-row '0' cells needed 2.18 fC to flip (doc/notes/plate-coupling.md), so the plates are drawn 1.0 um apart. The top plates join a TopMetal1 plane on VSS that covers the whole array. A 1.14 um MIM would be 1.2996 um², under MIM.f (doc/notes/mim-area.md).

- MR (W 1.0 um, L 0.13 um) lies in the lower half with its gate horizontal, its source strip on RSL and its drain strip on RBL.
- MW (W 0.15 um, L 0.13 um) lies in the n-well stripe of its row, drawn as the kit's PCell draws it: contacted 0.3 um pads on a 0.15 um neck. Its drain pad is the only SN junction, 0.1005 um² and 1.34 um of perimeter, against the 0.051 um² and 0.98 um that the kit's wrapper assumes for W 0.15 um. circuits/cell.spice carries the drawn values, which Magic extracts exactly.
- SN climbs from MR's gate and MW's drain to the Metal5 plate through one stacked via column.

| line | layer | direction |
|---|---|---|
| RBL, WBL | Metal2 | vertical, over core rows |
| RSL, WWLB | Metal3 | horizontal, over core columns and the middle tap column |
| VSS, VDD | Metal3 | horizontal, every row, the whole width |
| VSS, VDD rails | Metal1 | vertical, in the tap columns |
| VSS plane | TopMetal1 | over the whole array, tied to the Metal3 VSS lines in every tap column |

Every port of circuits/array.spice is labelled in the top cell: bitlines at their lower end and wordlines at their left end, and vdd and vss on the Metal3 lines of row 0. Bitlines and wordlines end at the edge of the core, so the level above must reach them over the dummy ring.

## Dummy ring

A dummy cell is the core cell with its own short Metal2 and Metal3 stubs in place of the core's lines. Via2s tie the WBL stub to the VDD line and the RBL, RSL and WWLB stubs to the VSS line, exactly as circuits/array.spice ties them. The core's lines end before the ring, so no dummy loads a port.

## Ties

Every row's n-well stripe runs through the three tap columns, where an ntap on the VDD rail ties it, and a ptap on the VSS rail sits in the p-substrate of every row of every tap column. The farthest N+ area is 15.2 um from a tie (LU.b allows 20 um).

## Results

Figures from the extracted array come from Magic's extraction in `signoff run signoff/array.toml` (build/s2/array_run) and from benches that simulate that netlist.

| figure | value | run |
|---|---|---|
| cell pitch | 3.345 by 3.345 um | layout/array.py |
| array, ties included | 63.81 by 60.21 um, 3842 um² | `signoff run signoff/array.toml` |
| DRC, kit deck | no violation | same run |
| LVS | 972 devices and 66 ports match | same run |
| C_RBL, column 5 | 25.1 fF at tt, 24.7 to 25.5 fF over the five corners (schematic estimate 12.9 fF) | `array_loads` in the same run, extracted |
| C_WBL, column 5 | 11.6 fF at tt (schematic estimate 2.5 fF) | same, extracted |
| C_SN, cell (9, 5) at 0.45 V in hold | 5.17 fF at tt, 4.97 to 5.37 fF over the corners (schematic 3.51 fF) | same, extracted |
| qcrit, worse row parity | 1.34 fC at tt (even rows 0.94), 1.50 fC at sf_cold (even rows 1.19) | `signoff sim` of `qcrit` with the extracted array (build/s2/qcrit_tt, build/s2/qcrit_sf) |
| LU.b, worst N+ area | 15.2 um | layout/rules.py |
| space beside a wide line | no wide line has a run above 1 um within 0.48 um of another shape | layout/rules.py |

Of the 1.94 fF of wiring on SN in cell (9, 5), 0.71 fF goes to VSS (mostly the TopMetal1 plane), 0.19 fF to its own RBL, 0.15 fF to WBL, 0.13 fF to RSL and 0.13 to 0.15 fF to each of the four neighbouring storage nodes. The rest of C_SN is the MIM and the two junctions and gates.

The planted fault tests/faults/middle_tap_column_dropped.patch leaves the middle tap column out. The kit's deck then finds 108 LU.a violations, and the fault check of `signoff run signoff/array.toml` catches it (build/s2/array_run). layout/rules.py finds 108 N+ areas over 20 um from a substrate tie on the patched layout, the worst at 30.0 um.

![Lower left corner of the array](layout_array.png)

The figure shows the lower left corner of build/layout/array.gds: the left tap column, the dummy column and columns 0 and 1 over the bottom dummy row and row 0, with n-well, active, poly, Metal1 to Metal3 and MIM. TopMetal1 is left out. It is drawn by scripts/plot_layout.py (`$PYTHON_EXE scripts/plot_layout.py build/layout/array.gds`).
