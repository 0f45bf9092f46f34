# Array layout

The drawn core is the 16 by 16 array and the reference row above it, in one ring of dummy cells, written as GDS by layout/array.py (`make layout`, to build/layout/array.gds). One cell is placed by hand and stepped at a pitch of 3.345 um in both directions, every cell in the same orientation, and the reference cell is stepped at the same column pitch in a row 13.9 um tall. Three tap columns, 1.0 um wide, hold the substrate and n-well ties: one at each side and one between columns 7 and 8. Below the array, each column's read path and comparator are drawn as one leaf, read_slice, at the same pitch by layout/read_slice.py (Read slice, below).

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

Every row's n-well stripe runs through the three tap columns, where an ntap on the VDD rail ties it, and a ptap on the VSS rail sits in the p-substrate of every row of every tap column. The farthest N+ area is 15.4 um from a tie, in the reference row (LU.b allows 20 um).

## Reference row

Row 16 holds sixteen reference cells (circuits/reference_cell.spice) between row 15 and the top dummy row, with a reference dummy cell at each end and reference tap cells in the three tap columns. The row is 13.9 um tall. Its seven transistors lie at the bottom of the cell, the rhigh resistor (w 0.5 um, l 8.5 um, three bends, four legs) above them, and the 1.9 by 10 um MIM over the resistor, with D on its Metal5 bottom plate and its top plate on the TopMetal1 VSS plane like the 2T cells'. The resistor and the MIM are drawn from the polygons of the kit's PCells.

- MR is the 2T cell's read device, drawn from the same function, with its gate on Q, its drain on RBL and its source on RSL_REF.
- The access pair MA and MAB lies beside MR on the row's own WL_REF, from WBL and WBLB.
- D touches poly, gates and the MIM only. Q and QB are the row's only storage junctions, so a strike reaches them alone.
- The rhigh PCell's salicide block is 2.94 um wide, so the blocks of neighbouring columns would be 0.405 um apart, under Sal.b's 0.42 um. Each cell's block is drawn to the cell's edges, so neighbouring blocks merge (doc/notes/reference-row-drc.md).

| line | layer | direction |
|---|---|---|
| RBL, WBL | Metal2 | the 2T columns' lines, continued through the row |
| WBLB | Metal2 | vertical, in the reference row only |
| WL_REF, RSL_REF | Metal3 | horizontal, labelled at their left end |
| VSS, VDD | Metal3 | horizontal, the whole width |

![Left end of the reference row](layout_reference_row.png)

The figure shows the left end of the reference row in build/layout/array.gds, with the left tap column, the dummy reference cell and columns 0 and 1, over row 15 and under the top dummy row, with the layers of the array's figure and PolyRes. It is drawn by `$PYTHON_EXE scripts/plot_layout.py build/layout/array.gds --window -0.3 53.2 9.0 71.0 --width 420 --out doc/layout_reference_row.png`.

## Results

Figures from the extracted array come from Magic's extraction in `signoff run signoff/array.toml` in the CI run of commit 2802ca8 (build/signoff/array) and from benches that simulate that netlist.

| figure | value | run |
|---|---|---|
| cell pitch | 3.345 by 3.345 um | layout/array.py |
| array with the reference row, ties included | 63.81 by 74.11 um, 4729 um² (3842 um² without the row) | `signoff run signoff/array.toml` |
| DRC, kit deck | no violation | same run |
| LVS | 1134 devices and 84 ports match | same run |
| C_RBL, column 5 | 28.1 fF at tt, 27.7 to 28.6 fF over the five corners (25.1 fF before the reference row, schematic estimate 12.9 fF) | `array_loads` in the same run, extracted |
| C_WBL, column 5 | 14.7 fF at tt (11.6 fF before the reference row, schematic estimate 2.5 fF) | same, extracted |
| C_SN, cell (9, 5) at 0.45 V in hold | 5.17 fF at tt, 4.97 to 5.37 fF over the corners (schematic 3.51 fF) | same, extracted |
| qcrit, worse row parity | 1.50 fC at tt, 1.78 fC at sf_cold in even rows and 1.68 fC in odd rows | `qcrit` in the CI run of commit 2802ca8, extracted array and read slices |
| LU.b, worst N+ area | 15.4 um | layout/rules.py |
| space beside a wide line | no violation | layout/rules.py in the same CI run |

Of the 1.94 fF of wiring on SN in cell (9, 5), 0.71 fF goes to VSS (mostly the TopMetal1 plane), 0.19 fF to its own RBL, 0.15 fF to WBL, 0.13 fF to RSL and 0.13 to 0.15 fF to each of the four neighbouring storage nodes. The rest of C_SN is the MIM and the two junctions and gates.

The planted fault tests/faults/middle_tap_column_dropped.patch leaves the middle tap column out. The kit's deck then finds 108 LU.a violations, and the fault check of `signoff run signoff/array.toml` catches it (build/s2/array_run). layout/rules.py finds 108 N+ areas over 20 um from a substrate tie on the patched layout, the worst at 30.0 um.

![Lower left corner of the array](layout_array.png)

The figure shows the lower left corner of build/layout/array.gds: the left tap column, the dummy column and columns 0 and 1 over the bottom dummy row and row 0, with n-well, active, poly, Metal1 to Metal3 and MIM. TopMetal1 is left out. It is drawn by scripts/plot_layout.py (`$PYTHON_EXE scripts/plot_layout.py build/layout/array.gds`).

## Window

The critical-charge model takes C(V) of SN, its couplings and the trip from a drawn and extracted cell at each corner, and a strike ladder on the whole extracted array is too slow for that. So layout/array.py also writes build/layout/window.gds, a 3 by 3 block of the core cell (rows 0 to 2, columns 0 to 2) in a ring of dummy cells, 5 by 5 tiles in all, with a tap column at each side and none in the middle. Its top cell is window. The tiles, n-well stripes, supply lines, bitlines, wordlines and TopMetal1 plane are drawn by the same function as the array's, called with three rows and three columns. scripts/gen_array.py writes the matching schematic, circuits/window.spice, from the same generator, and signoff/array.toml lists window as a second cell, so it gets DRC, LVS and extraction like the array.

The struck cell is the centre cell, Xr1c1. Like every inner cell of the array it has core cells on all eight sides, and its storage node is xr1c1_sn in the extracted netlist. The window's lines are only three cells long, so a bench that uses the window must add the rest of each line's load from the extracted array's figures (array_loads).

| port | layer | labelled at |
|---|---|---|
| wbl0 to wbl2, rbl0 to rbl2 | Metal2 | lower end |
| wwlb0 to wwlb2, rsl0 to rsl2 | Metal3 | left end |
| vdd, vss | Metal3 | the row 0 lines |

The subcircuit's ports are in the order `wbl0 wbl1 wbl2 wwlb0 wwlb1 wwlb2 rbl0 rbl1 rbl2 rsl0 rsl1 rsl2 vdd vss`.

### Results

The window's figures come from `signoff run signoff/array.toml --only drc,lvs,pex --out build/window/array_run`, and its capacitances from Magic's extraction in that run (build/window/array_run/netlists/window.spice, the same netlist that `signoff extract signoff/array.toml window` writes). The array's figures beside them come from the array's netlist of the same run. The full `signoff run signoff/array.toml` (build/signoff/array) passes with the window listed, with the array's LVS then at 972 devices, before the reference row was drawn, and both planted faults caught.

| figure | value | run |
|---|---|---|
| window, ties included | 19.325 by 16.725 um, 323.2 um² | build/window/array_run |
| DRC, kit deck | no violation | same run |
| LVS | 75 devices and 14 ports match | same run |
| LU.b, worst N+ area | 8.48 um | `layout/rules.py build/layout/window.gds` |

The wiring on SN of the centre cell matches that of cell (9, 5) of the array to within 0.2 aF on every term, so the window's centre cell stands for an inner cell of the array. The rest of C_SN is the MIM and the two junctions and gates, which are the same devices in both.

| SN wiring to | window, Xr1c1 (fF) | array, cell (9, 5) (fF) |
|---|---|---|
| VSS | 0.708 | 0.708 |
| own RBL | 0.187 | 0.187 |
| own WBL | 0.146 | 0.146 |
| own RSL | 0.131 | 0.131 |
| own WWLB | 0.095 | 0.095 |
| VDD | 0.076 | 0.076 |
| SN left and right, each | 0.147 | 0.147 |
| SN below and above, each | 0.134 | 0.134 |
| other lines | 0.034 | 0.034 |
| total | 1.94 | 1.94 |

![The whole window](layout_window.png)

The figure shows the whole of build/layout/window.gds with the same layers as the array's figure, TopMetal1 left out. It is drawn by `$PYTHON_EXE scripts/plot_layout.py build/layout/window.gds --window -0.5 -0.4 19.2 17.1 --out doc/layout_window.png`.

## Read slice

One column's read path and StrongARM comparator with its SR latch are drawn as one leaf, read_slice, by layout/read_slice.py (to build/layout/read_slice.gds). Its schematic, circuits/read_slice.spice, joins circuits/read_path.spice and circuits/strongarm.spice, so LVS compares like with like. The slice is exactly one column pitch wide, 3.345 um, and 34.33 um tall. Its RBL is a Metal2 track at the array cell's RBL position, so sixteen slices placed side by side under the array, in the same orientation, meet the sixteen RBLs, with a 1 um gap under the middle tap column. The read path keeps its own supply, vdd_read, and the comparator vdd_comparators, because the power bench meters them apart.

From the top down:

- The precharge PMOS (two fingers) and the load switch sit directly under RBL, and the twenty 0.3 um fingers of the mirror load follow in one column with their gates along x. The bias block's four-finger reference must be drawn with its gates the same way when it is drawn.
- The enable inverter, an n-well tie and a substrate tie sit beside the read column.
- The comparator's input pair, beside the mirror load, is split into four fingers a device (W 0.375 um, L 0.3 um), drawn in the order AABBBBAA with a dummy finger tied to TAIL at each end, so both devices have one centroid along the slice. Each pair of fingers shares its drain. DN leaves on a rail beside the VREF heads and DP on a rail of the same length beside the RBL heads, and VREF and RBL come down over their own heads on Metal3.
- The rest of the comparator lies below the load and the pair, across the whole pitch, as two halves mirrored about the middle of the pitch, the DN side on the left and the DP side on the right: the tail device with one strobe gate across both halves, the reset devices and latch PMOS, the latch NMOS, and the output inverters. XN and XP cross once each, on Metal3. The SR latch sits at the bottom, mirrored so that SET enters on the left and RESET on the right.

The first drawing stacked the whole comparator in one ladder, and its unequal wiring on the latch and pair drains moved the extracted offset by -84 mV at tt. In the mirrored drawing the extracted slice trips within 2 mV of the schematic at every corner (doc/notes/slice-offset-balance.md).

Every port is labelled in the top cell: rbl at the top edge, q and qb on Metal2 at the bottom edge, and the control, bias, reference and supply lines on Metal3 lines across the whole width, so neighbouring slices join them by abutment. Magic reads two Via1 or Via2 cuts 0.22 um apart as one contact, which shorted two Metal2 tracks in the first drawing, so tracks that carry vias at the same height keep their cuts 0.24 um apart (doc/notes/slice-via-merge.md).

![The read slice](layout_read_slice.png)

The figure shows the whole of build/layout/read_slice.gds, top up, with the array's layers. It is drawn by `$PYTHON_EXE scripts/plot_layout.py build/layout/read_slice.gds --window -0.3 -0.3 3.7 34.6 --width 200 --out doc/layout_read_slice.png`.
