# Plate coupling and the odd-row critical charge

## What was seen

The first drawn array stepped the cell at 2.585 um, with the Metal5 bottom plates of neighbouring cells 0.24 um apart (M5.e). On the extracted array at tt, `qcrit` flipped cells of even rows at 1.26 fC but needed 2.18 fC for cells of odd rows, over the 2 fC limit. The post script then took the lowest critical charge over every cell of the ladder, so it printed 1.26 fC and the miss did not show. The scan bench showed the same split as levels: even-row '0' cells sat 0.13 to 0.17 V above odd-row ones at their strobe.

## Cause

Each storage node faced the plates of its four neighbours across 0.24 um, about 0.5 fF to each of the 6.3 fF of C_SN. The write ends with the odd-row step, which flips every odd-row cell. An even-row '0' has two odd-row neighbours in its column that rise from '0' to '1' in that step, so it is lifted by about 2 x 0.5 / 6.3 of the 0.85 V step, plus its WBL's own step, and floats closer to its trip. An odd-row '0' is written last and is not lifted, so it needs more charge. The critical charge of the macro is that of its hardest cell, which is the odd row.

## Fix

- The Metal5 plates are drawn 1.0 um apart, so the pitch is 3.345 um and the array 3842 um². Each neighbour now couples 0.13 to 0.15 fF and C_SN is 5.2 fF at tt (doc/layout.md).
- The RSL pull-down in each row driver was widened from 4 um to 16 um. Its IR drop lifted MR's source and with it the '0' trip, by about 95 mV at tt in a checkerboard row (doc/notes/rsl-driver.md).
- benches/qcrit_post.py reads the even-row and the odd-row ladder apart and prints the larger critical charge as `qcrit_fc`, with both parities beside it, so one parity can no longer hide the other.

| layout and row driver | tt even / odd (fC) | sf_cold even / odd (fC) | run |
|---|---|---|---|
| 0.24 um plate gap, 4 um RSL pull-down | 1.26 / 2.18 | not run | `qcrit`, extracted array |
| 1.0 um plate gap, 4 um RSL pull-down | 1.50 / 1.89 | 1.59 / 1.89 | `qcrit`, extracted array |
| 1.0 um plate gap, 16 um RSL pull-down | 0.94 / 1.34 | 1.19 / 1.50 | `qcrit`, extracted array (build/s2/qcrit_tt, build/s2/qcrit_sf) |

Ladder steps are 7% apart, and every run here had a ladder disorder of 0 or 1. The odd rows still need about 40% more charge than the even rows, so the split is smaller but not gone.

## Write order

The rest of the split came from the order of the write, not from the layout. The pattern step selected every row, and the odd rows were then rewritten with the inverse, so the two odd-row neighbours of every even-row '0' still rose from '0' to '1' after that '0' was written.

The controller now writes pattern A on the even rows only and then its inverse on the odd rows, after the step that writes '1' everywhere. A cell next to an even-row '0' in its column is already '1' from the first step and does not move. The only cells that change after that '0' is written are its diagonal neighbours, which fall to '0', and the extracted array shows no coupling between diagonal plates (doc/layout.md). Every '0' is still reached from VDD, and the write keeps its 12 cycles. The macro model in the logic bench counts any cell that rises beside a written '0' of an unselected row as a write-order error, and the planted fault tests/faults/write_order_lifts_even_rows.patch restores the old pattern step and fails it.

| write | tt even / odd (fC) | ff_hot even / odd (fC) | run |
|---|---|---|---|
| pattern on every row, inverse on odd rows | 0.94 / 1.34 | 1.42 / 1.68 | CI of commit 28f0010, extracted array |
| pattern A on even rows, inverse on odd rows | 1.26 / 1.26 | 1.59 / 1.68 | `signoff sim signoff/ketrad.toml qcrit --corner tt,ff_hot` on commit 04f5c6f (build/wo/qcrit), extracted array |

The parities now lie within one ladder step of each other. The odd rows at tt came down by one step, and the worse parity at ff_hot is unchanged.
