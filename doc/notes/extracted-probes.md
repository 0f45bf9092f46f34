# Strikes on the extracted array land on no node

## What was seen

qcrit at tt with the array's layout key added to a copy of signoff/ketrad.toml ran its 10 minutes and ended with "ERROR critical charge: the largest strike, 2.5e-15, does not flip its cell". No cell of the ladder moved.

## Cause

The benches reach a storage node as `xtop.xarray.xr9c5.sn`. Once the array is extracted its cells are flat, and the node is `xtop.xarray.xr9c5_sn`. signoff renames `x1.n` to `x1_n` only where the extracted cell's instance starts the path (`xarray.xr9c5.sn`), and our array sits inside `xtop`. ngspice then makes new top-level nodes of the old names, so every strike source drives a node of its own. The same paths are in the scan strike, the read bench's probes and the `.save` lines.

## Fix

The array instance now sits at the top of each deck, beside the rest of the macro. scripts/gen_top.py writes circuits/periphery.spice, every block but the array with the array's 64 lines as ports, and scripts/gen_rig.py and benches/read.sp place `Xarray` beside `Xtop`. The benches name a storage node `xarray.xr9c5.sn`, which signoff rewrites to `xarray.xr9c5_sn` for the extracted array, so one deck serves both netlists. The post scripts read either name (`readout.storage_node`).

With the strikes and probes first renamed by hand in a local copy of the qcrit deck, qcrit at tt on the extracted array gave 1.26 fC with a ladder disorder of 3. The same figure came from the moved top level (qcrit at tt through a working copy of signoff/ketrad.toml with the array's layout key), and the scan at tt read every cell right there.
