# RSL release after the strobe

## What was seen

The first controller raised the strobe, released the selected RSL and switched off the mirror loads on one clock edge. Once RSL rises, the selected '1' cell stops sinking, and the seven unselected '1' cells of a '1' column (their RSL at VDD) pull the bitline back up towards their storage level less a threshold, about 1.04 V at fs_hot against a VREF of 1.02 V. Any skew that lets RSL rise before the comparators decide turns a '1' into a '0'. The read bench had no unselected '1' cell in a '1' column, so it could not show this.

## Fix

The strobe now leads the release by half a cycle:

| signal | edge | flop |
|---|---|---|
| RSL low (rsel), loads on (ren) | rising, one cycle before the strobe | rising |
| strobe | rising | rising |
| RSL and loads released, strobe ends | next falling | falling (`released` follows the strobe's flop and gates rsel, ren and strobe) |

Every row still takes three cycles, and row r is strobed HOLD + 3r cycles after the write end. The strobe ends on the same falling edge because VREF's buffer holds VREF's average, and the comparators pull VREF down for as long as they evaluate (doc/notes/vref-strobe-ripple.md). The comparators' SR latches hold q until the next strobe, and the controller samples q at the next rising edge as before.

The behavioural model flags a row whose RSL or load is released less than half a cycle after its strobe, a strobe with RSL or the load already off, and a strobe shorter than the latch time. The logic bench checks that every release comes exactly 5 ns after its strobe. The first controller fails them at every row of every scan.

## Read bench

benches/read.sp now writes the checkerboard through the controller's write order and reads far row 15, whose eight '1' columns each have seven unselected '1' cells. It follows the controller's timing and starts from power-up with EN 50 ns in and the first strobe 128 cycles later. Row 15 is read five times in one run. Read 0 releases RSL and the loads as the controller does, and reads 1 to 4 release them 1, 0.75, 0.5 and 0.25 ns before the strobe. The lead is measured inside the macro, from RSL15 rising through half the supply to the buffered strobe doing the same.

| corner | read 0 '1' margin (mV) | read 0 '0' margin (mV) | '1' margin, release 1 ns early (mV) | 0.75 ns early | 0.5 ns early | 0.25 ns early |
|---|---|---|---|---|---|---|
| tt | 352 | 302 | +81.6 | +93.7 | +111.0 | +142.4 |
| ss_cold | 358 | 305 | +174.9 | +183.5 | +196.3 | +219.3 |
| sf_cold | 338 | 305 | +143.2 | +151.9 | +165.8 | +190.0 |
| ff_hot | 381 | 290 | +83.4 | +109.0 | +139.2 | +184.8 |
| fs_hot | 344 | 294 | +12.7 | +30.4 | +54.2 | +96.5 |
| fs_hot at 1.08 V | 255 | 298 | -3.9 | +12.0 | +35.0 | +73.1 |

Every read of these runs gave the right word in all 16 columns. The measured leads were within 0.03 ns of the ones set, and read 0 released RSL 5.01 to 5.03 ns after the strobe.

The '1' margin is VREF less the highest '1' bitline at the strobe, so a negative value is a bitline above VREF.

With the release 1 ns early at fs, 125 C and 1.08 V, the '1' bitlines had reached 3.9 mV above VREF at the strobe. The comparators still returned '1', but that leaves no margin to count on, so the bench counts this read as failing the release margin. At fs_hot (1.32 V) the same release left 12.7 mV. A weaker '1' on SN climbs back sooner, and these runs release from held '1' levels of 1.14 V (1.08 V) and 1.39 V (1.32 V). Finding R15 of the design review reports misreads at 1.0 ns early (fs_hot) and 0.85 ns early (fs, 1.08 V) on short column decks. We see the 1.08 V case at the edge and keep 12.7 mV at 1.32 V.

With the controller's timing the release comes 5 ns after the strobe, when the comparators have latched (strobe to q 0.2 to 0.5 ns). The release could come 0.75 ns before the strobe at every corner run, and 1 ns before at all but fs, 1.08 V. It can therefore move at least 5.75 ns earlier than the controller places it before a '1' bitline reaches VREF at the strobe. The bench prints this as release_margin_ns.
