# Hardened reference cell

The reference cell (circuits/reference_cell.spice) is two cross-coupled inverters with a delay from Q to the input D of the inverter that drives QB. The delay is 86 squares of rhigh (117 kohm at tt) and a 29 fF MIM from D to the VSS plane, so D carries no junction and a strike can only reach Q and QB. R·C is 3.4 ns at tt, 5.5 ns at ss_cold and 1.9 ns at ff_hot, where rhigh's -2300 ppm/K and its best-case sheet resistance leave 70 kohm. The access pair and the read device are as in the architecture, with the read device sized like MR of the 2T cell.

## Figures

The bench is benches/reference_cell.py, run on the schematic by `signoff sim signoff/ketrad.toml reference_cell --corner CORNER --out build/refcell/CORNER`. It writes every cell through its own pair of column drivers, bisects the four strike cases of Q and QB to 5%, strikes the minimum 6T on the qcrit bench's ladder and reads a '1' and a '0' cell twice without a rewrite. The search stops at 1 pC, so a figure of 1000 fC is a lower bound. The table comes from these runs. The `reference_cell` bench in the CI run of commit af63636 gave the same ratios at every corner (30.6, 40.5, 5.57, 39.5 and 13.9).

| corner | Q (fC) | QB (fC) | 6T (fC) | ratio | paper's D (fC) | reads_wrong | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | ≥ 1000 | ≥ 1000 | 32.6 | ≥ 30.6 | 0.172 | 0 | 6.7 |
| ss_cold | ≥ 1000 | ≥ 1000 | 24.7 | ≥ 40.5 | 0.039 | 0 | 6.8 |
| ff_hot | 267 | 209 | 37.5 | 5.57 | 0.337 | 0 | 15.6 |
| sf_cold | 973 | ≥ 1000 | 24.7 | 39.5 | 0.048 | 0 | 10.5 |
| fs_hot | 523 | 599 | 37.5 | 13.9 | 0.319 | 0 | 10.2 |

The paper's 7T (benches/ref/sram7t_nmos_delay.spice) gives the design review's D figures within the search's 5%. These figures are why the row does not use N5. The 6T figures equal those of the qcrit bench's runs in build/pc2/qcrit at every corner.

ff_hot sets the margin. There the strike holds QB below VSS for about 1 ns, and D, rising from VSS through the short R·C, passes the trip of inverter 1 (0.60 V, a little below VDD/2) about 1.5 ns after the strike. Design runs with the search's top raised to 10 pC (build/refcell/var_base_CORNER) put the weaker node at 1.24 pC at tt, 0.96 pC at sf_cold and above 8 pC at ss_cold. With the inverters' NMOS at 0.15 um, the upward strike on Q flipped the cell at 191 fC at ff_hot instead of 264 fC (build/refcell/var_mn015_ff_hot), so they stay at 0.3 um.

## Write margin

The write is held for 20 ns. Design runs of the bench's own write with a shorter WL pulse (build/refcell/wl_ss_cold and build/refcell/wl_sf_cold) found the least pulse that still writes both values:

| corner | least WL pulse (ns) | first pulse that fails |
|---|---|---|
| ss_cold | 4.75 | 4.5 ns, the '0' |
| sf_cold | 3.5 | 3.4 ns, the '0' |

The '0' is the slower write. D must fall from VDD to the trip of inverter 1, which sits a little below VDD/2 (0.52 V at ss_cold).

## The paper's cell left between levels

### What was seen

The first search at tt stopped with `ERROR reference cell: xpaper_d0.q is at 0.869 V at 2e-07 s, between levels`. The copy had been struck at D with a charge close to its critical charge, and Q was still at 0.869 V 60 ns later.

### Cause

N5 is off in the hold, so D floats and the loop of the paper's cell is open. Q is then only D through two inverters, and a strike that leaves D near the trip of inverter 1 holds Q between levels for as long as D stays there. Nothing regenerates it.

### Fix

A copy of the paper's cell now counts as flipped once Q is past VDD/2. The reference cell's copies must still end at a clear level, because their loop is closed and a level in between would mean the run ended too early.
