# Strikes on the extracted array land on no node

## What was seen

qcrit at tt with the array's layout key added to a copy of signoff/ketrad.toml ran its 10 minutes and ended with "ERROR critical charge: the largest strike, 2.5e-15, does not flip its cell". No cell of the ladder moved.

## Cause

The benches reach a storage node as `xtop.xarray.xr9c5.sn`. Once the array is extracted its cells are flat, and the node is `xtop.xarray.xr9c5_sn`. signoff renames `x1.n` to `x1_n` only where the extracted cell's instance starts the path (`xarray.xr9c5.sn`), and our array sits inside `xtop`. ngspice then makes new top-level nodes of the old names, so every strike source drives a node of its own. The same paths are in the scan strike, the read bench's probes and the `.save` lines.

## Fix

The array instance must be at the top of the deck, beside `xtop`, so that the benches name the node `xarray.xr9c5.sn` and one deck serves the schematic and the extracted array. That is a change to scripts/gen_top.py and scripts/gen_rig.py (the macro takes the array's lines as ports) and to every probe path. Until it lands, the array's layout key stays out of signoff/ketrad.toml.

With the strikes and probes renamed to the extracted names by hand (a local copy of the qcrit deck), qcrit at tt on the extracted array gave 1.26 fC with a ladder disorder of 3, the same ladder step as the schematic.
