# Read-path offset and the load reference

## What was seen

The offset row at tt (30 samples of benches/offset.sp through benches/offset_run.py) measured a sigma of 14.6 mV and a band of -49.0 to +38.5 mV with the first controller's timing, close to the 50 mV limit. By the kit's Pelgrom coefficient MR alone would give about 10.8 mV.

## Cause

Two things added to MR's share.
- The strobe, the RSL release and the load switch-off shared one edge, so the bitline was still moving while the comparator decided. With the release half a cycle after the strobe (doc/notes/read-release.md) the same 30 seeds gave a sigma of 11.7 mV and a band of -33.2 to +37.0 mV, with nothing else changed.
- The mirror loads copy one 0.3 um finger of the bias block (0.15 um²), whose mismatch moves every load current together. The load current of the same 30 samples spread by 0.62 uA sigma on 5 uA.

To see which block to change we ran the 30 seeds with mismatch on one group of devices only (mm_ok=0 on the others), at tt with the new timing:

| mismatch on | trip sigma (mV) |
|---|---|
| bias and read path | 8.5 |
| comparator | 4.5 |
| every device | 11.7 |

The staircase steps by 4 mV, so the comparator's figure is mostly single steps and is an upper bound. A larger input pair would act on the smaller share and would kick more charge into VREF, so we left the comparator alone.

## Fix

The bias block's PMOS reference is now four fingers of the load device (1.2 um by 0.5 um), fed 1 uA by two strings of two NMOS units in place of 0.25 uA from four units in series. The load keeps its twenty fingers and its 5 uA, and the reference branch draws 0.75 uA more, only while EN is high. pbias now settles within 2% in 142 ns at tt (bias_start).

| corner | sigma (mV) | band (mV) | nominal trip (mV) | load current sigma (uA) |
|---|---|---|---|---|
| tt | 10.7 | -29.3 to +35.0 | 734.7 | 0.35 |
| ss_cold | 10.7 | -28.7 to +35.8 | 802.9 | 0.39 |
| fs_hot | 10.9 | -28.9 to +36.5 | 649.5 | 0.29 |

These are 30 fixed-seed samples of the offset bench on the schematic at each corner (`signoff sim signoff/ketrad.toml offset --corner tt` and `--corner ss_cold,fs_hot --samples 30`). Only tt is a CI row. The load current figure is that of the bench's fixture read path, which shares the reference.

Each trip in this table is read to 2 mV: a coarse staircase of 20 mV steps over 0.45 to 1.31 V places a fine one of 2 mV steps around the trip, which takes a third of the CPU time of the single 4 mV staircase used for the figures above. With the 4 mV staircase the same seeds gave 10.6 mV and -30.2 to +33.3 mV at tt, 10.7 mV and -29.2 to +34.7 mV at ss_cold, and 11.1 mV and -28.5 to +38.0 mV at fs_hot.

MR is now the larger part of what is left. Its area would move the RSL coupling, so the cell is unchanged.
