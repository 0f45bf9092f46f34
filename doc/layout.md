# Array layout

The drawn core is the 16 by 16 array with its ring of dummy cells, written as GDS by layout/array.py (`make layout`, to build/layout/array.gds). One cell is placed by hand and stepped at a pitch of 2.585 um in both directions, every cell in the same orientation. Three tap columns, 1.0 um wide, hold the substrate and n-well ties: one at each side and one between columns 7 and 8.

## Cell

The pitch comes from the storage capacitor. SN is the Metal5 bottom plate of a 1.145 um square MIM, so each cell has a plate of 2.345 um (MIM.c), and plates of neighbouring cells must be 0.24 um apart (M5.e). The top plates join a TopMetal1 plane on VSS that covers the whole array. A 1.14 um MIM would be 1.2996 um², under MIM.f (doc/notes/mim-area.md).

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

Every row's n-well stripe runs through the three tap columns, where an ntap on the VDD rail ties it, and a ptap on the VSS rail sits in the p-substrate of every row of every tap column. The farthest N+ area is 12.0 um from a tie (LU.b allows 20 um).

## Results

| figure | value | run |
|---|---|---|
| cell pitch | 2.585 by 2.585 um | layout/array.py |
| array, ties included | 49.53 by 46.53 um, 2332.5 um² | `signoff run signoff/array.toml` |
| DRC, kit deck | no violation | same run |
| LVS | 972 devices and 66 ports match | same run |
| C_RBL, column 5 | 24.2 fF at tt, 23.8 to 24.6 fF over the five corners (schematic 12.9 fF) | `array_loads`, extracted |
| C_WBL, column 5 | 10.7 fF at tt (schematic 2.5 fF) | `array_loads`, extracted |
| C_SN, cell (9, 5) at 0.45 V in hold | 6.34 fF at tt (schematic 3.51 fF) | `array_loads`, extracted |
| qcrit | 1.26 fC at tt, ladder disorder 3 | `qcrit` with the array extracted and the probes renamed (doc/notes/extracted-probes.md) |
| LU.b, worst N+ area | 12.0 um | layout/rules.py |
| space beside a wide line | 0.240 um between Metal5 plates, no other wide line | layout/rules.py |

Note that the extracted C_SN is nearly twice the schematic's. Of its 3.3 fF of wiring, 2.0 fF couples to the plates of the four neighbouring cells and 0.56 fF to the VSS plane, so a neighbour moves its own node. The critical charge at tt stayed on the schematic's ladder step, because the larger C_SN also lowers the trip point. The other corners have not been run on the extracted array.

The planted fault tests/faults/middle_tap_column_dropped.patch leaves the middle tap column out. The kit's deck then finds 36 LU.b and 54 LU.a violations, and layout/rules.py finds the same N+ areas over 20 um from a tie (worst 23.2 um).

![Lower left corner of the array](layout_array.png)

The figure shows the lower left corner of build/layout/array.gds: the left tap column, the dummy column and columns 0 and 1 over the bottom dummy row and row 0, with n-well, active, poly, Metal1 to Metal3 and MIM. TopMetal1 is left out. It is drawn by scripts/plot_layout.py (`$PYTHON_EXE scripts/plot_layout.py build/layout/array.gds`).
