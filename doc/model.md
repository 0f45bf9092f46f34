# Critical-charge model

A cell holding '0' is upset when a strike puts enough charge on its floating storage node to lift it past the level at which the read returns '1'. The model states this as one charge balance and takes each term from a short simulation of the blocks at the same corner. Its critical charge is checked against a strike on transistors in the same column, which is the model_qcrit row.

## Equations

The critical charge after a hold t is

    Q_crit(t) = C_SN (V_trip - V_0(t))

V_trip is the pre-read trip: the SN level just before RSL falls at which a floating node reads '1'. Because it is defined on a floating node taken through the real read, the pull of RSL's fall on SN through MR's gate is inside it. V_0(t) is the '0' level at the same instant, for a strike at the end of a hold t. It is the written '0' after the lift at the end of the write and the leakage of the hold, read 20 ns after the strike, plus the lift of the bitline precharge:

    V_0(t) = V_float(t + 20 ns) + k_RBL (VDD - V_RBL(t + 10 ns))

The bitline floats through the hold, below VDD after the write of the column's '0' cells pulled it down, and the precharge before the read steps it back to VDD. A share k_RBL of that step reaches SN through MR's drain overlap, about 0.16 at every corner. C_SN is the charge-weighted capacitance over the swing, the integral of C(V) from V_0 to V_trip divided by the swing, rather than one small-signal value.

The strike's total charge is 1.5 Q with Q = 10 LET d_s (fC, MeV cm²/mg, um), so

    LET_crit = Q_crit / (15 d_s)

The time constant tau = (4/π²) d_s²/D_a uses D_a = 2 D_n D_p/(D_n + D_p) = 18 cm²/s, which gives 0.225 ns at 1 um. The model's charge does not depend on tau, because nothing drains SN during a strike below the trip.

A read is wrong when the error of the read path reaches the margin to the trip. We take that error as Gaussian with sigma = sqrt(sigma_offset² + sigma_noise²). The probability for one read is the tail beyond the smaller of the '0' margin (V_trip - V_0) and the '1' margin (V_1 - V_trip). Over one scan of the checkerboard (128 '0' and 128 '1' cells) it is 1 - (1 - p_0)^128 (1 - p_1)^128. The offset is fixed for each cell, so the scan figure is the chance that a made array has a cell that always misreads. Only the noise draws again at every read.

## Parameters

Every parameter comes from a deck that benches/model_run.py writes into the run folder from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the fixture benches/model_column.sp. The fixture is the struck cell in its column (seven idle '0' and eight idle '1' cells, three row drivers, one column driver, its read path and StrongARM) and in its row (eight '1' and seven '0' neighbours on RSL, with their bitlines, drivers and read paths), so that RSL carries the current of a checkerboard row during the read.

| term | deck | how it is measured |
|---|---|---|
| V_float(t), V_1(t), V_RBL(t) | model_hold.sp | real write ('1' to all, then the pattern), 1.2 us of hold, SN of the struck '0' and a '1' neighbour and both bitlines |
| V_trip (floating) | model_trip.sp | staircase of written levels on the struck column's WBL, each step written, precharged and read with the controller's timing; a 50 mV coarse run and a 4.5 mV fine run; the trip is the mean of the pre-read levels of the last '0' and the first '1' |
| V_trip (forced) | model_trip.sp | the same staircase with SN held through 100 ohm, at tt and fs_hot only (design review R3) |
| C(V), k_RBL | model_cv.sp | .ac at 1 MHz with SN held at levels from 0 V to VDD in 50 mV steps, every line at its hold level; a second source on the bitline gives k_RBL as the ratio of the two capacitances |
| sigma_offset | model_offset.sp | eight columns on one row, each with its own cell, bias, read path and comparator, from the corner's mismatch libraries at the header's fixed seed; one 8 mV staircase; the sample sigma less the 8 mV step's variance (Sheppard) |
| sigma_read | model_noise.sp | .noise of the read path at the read's operating point with SN at V_trip, referred to SN and integrated from 1 kHz to 50 MHz, the band of the 10 ns from RSL falling to the strobe |
| sigma_comparator, G_BL | model_noise.sp, model_trip.sp | .noise of a StrongARM at its balance point and one strobe of a second copy with a 1 mV input (below); G_BL = dV_RBL/dV_SN just before the strobe, from the two steps of the fine staircase either side of the trip |

The sign-off header carries KLU (`method=gear reltol=1e-4 klu`), which gives wrong .noise results, so the noise deck sets `.options sparse`. Its log shows "Using SPARSE 1.3 as Direct Linear Solver".

ngspice has no periodic noise analysis, so the comparator's noise is an estimate from .noise. We hold a copy of the StrongARM with its clock high and both inputs on one node at VREF's level (VDD - 0.3 V). Without mismatch its operating point is the balance point of the latch (xn = xp, 0.60 V at tt, with dn and dp at 23 mV). This is the state a marginal decision passes through, because with a 1 mV input the latch nodes fall to it within 0.1 ns of the strobe and regenerate from there. The bench prints |v(xn) - v(xp)| at that point and refuses it above 1 mV, since a latched point gives meaningless noise. The small-signal gain from the input to xn - xp at this point is only 0.017 at tt, because the input pair is then deep in triode. Referred through it, the noise from 1 kHz to 1.5 GHz comes to 29.7 mV at the input, the meaningless figure of the earlier clock-high run, and 37 times the estimate below. The gain that matters is the one of the integration phase, before the pair collapses.

The estimate therefore has two parts:

- The differential noise on xn and xp at the balance point is integrated from 1 kHz to 100 GHz. The latch's own pole limits it, and at 100 GHz it is 20 dB below its plateau. Noise that enters a regenerating latch with time constant tau grows with the weight exp(-t/tau), so its variance, referred to the start of regeneration, equals that of the same circuit settling with the same tau.
- A second copy is strobed once with its inputs 1 mV apart. The growth of xp - xn from 5 to 100 mV is fitted as an exponential, which gives tau, and is taken back to the instant at which the latch's common level has fallen halfway from VDD to its balance level, where the PMOS pair is on and regeneration starts. The imbalance there over the 1 mV input is the integration gain G_int (1.46 at tt, 1.17 at fs_hot).

The comparator's input-referred noise is the latch noise over G_int. Taking the start of regeneration earlier gives a smaller G_int and more noise, and the halfway point errs on that side. The input noise is referred to SN through G_BL and added to the read path's noise in quadrature:

    sigma_noise = sqrt(sigma_read² + (sigma_comparator / G_BL)²)

The noise deck now takes 2.3 s (fs_hot) to 3.6 s (tt) of analysis, against 0.1 s for the read path alone.

The transistor critical charge comes from model_strike.sp: the real write, a 100 ns hold, the strike on SN at its end and the read 20 ns later. Each strike pulse is a PWL of Q/(tau - 0.5 tau)(exp(-t/tau) - exp(-2t/tau)) that holds exactly its charge (doc/notes/strike-pulse-steps.md). The bench bisects the total charge on the latched read, after checking that no strike reads '0' and a strike of 2.5 fC reads '1', down to a bracket of 0.5% of its top, and reports the bracket's midpoint. This search takes no guess from the model. The extra points at tt start from the 100 ns transistor figure, straddled by ±0.17%. The bench also checks that the strike current integrates to the asked charge within 2%. Any failed simulation, broken staircase or broken bracket prints a line starting with ERROR and exits with 1.

## Results

Schematic blocks (cell, row_driver, column_driver, read_path, strongarm, bias) with estimated wire loads. Run: the `model` bench in the CI run of commit 4fa36bb, which gave the same figures as the run that the bench was designed with.

| corner | model (fC) | transistors (fC) | error (%) | C_SN (fF) | V_0 at 100 ns (mV) | V_0 at read (mV) | V_trip floating (mV) | V_trip forced (mV) | LET_crit at 1 um (MeV cm²/mg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.897 | 0.895 | 0.26 | 3.53 | 455 | 473 | 727 | 488 | 0.060 |
| ss_cold | 0.806 | 0.802 | 0.51 | 3.75 | 570 | 581 | 796 | not run | 0.054 |
| ff_hot | 0.998 | 0.999 | 0.04 | 3.31 | 315 | 334 | 636 | not run | 0.067 |
| sf_cold | 1.153 | 1.145 | 0.67 | 3.54 | 444 | 459 | 785 | not run | 0.077 |
| fs_hot | 0.666 | 0.670 | 0.57 | 3.51 | 437 | 456 | 646 | 388 | 0.044 |

The model lands within 0.7% of the transistors at every corner, against the 15% row. A model built on the forced trip would miss by far more, as design review R3 found. At tt it would give 0.05 fC against 0.90 fC, and at fs_hot the forced trip lies below the '0' level, so such a model would call the cell upset with no strike at all. The transistor figure is resolved to a 0.5% bracket, so errors under about 0.3% are at the bench's resolution.

| corner | sigma_offset (mV) | sigma_read (mV) | sigma_comparator at its input (mV) | G_BL | tau (ps) | sigma_noise (mV) | V_1 at read (mV) | p, one read | p, one scan |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14.0 | 0.20 | 0.81 | 4.64 | 40 | 0.27 | 1232 | 7e-74 | 8e-72 |
| ss_cold | 13.2 | 0.26 | not run | | | 0.26 | 1107 | 2e-60 | 2e-58 |
| ff_hot | 11.3 | 0.81 | not run | | | 0.81 | 1280 | 2e-157 | 3e-155 |
| sf_cold | 12.7 | 0.19 | not run | | | 0.19 | 1110 | 4e-145 | 6e-143 |
| fs_hot | 11.3 | 0.68 | 1.38 | 3.87 | 30 | 0.77 | 1350 | 1e-63 | 1e-61 |

All five corners were later run with the comparator's estimate (`signoff sim signoff/ketrad.toml model`, doc/notes/model-noise-strobe-window.md), which gave a total noise at SN of 0.27 mV at ss_cold, 0.91 mV at ff_hot and 0.22 mV at sf_cold, and left tt and fs_hot as below. The rows of tt and fs_hot were first rerun with the comparator's estimate by `signoff sim signoff/ketrad.toml model --corner tt,fs_hot -j 2 --out build/noise_wip/run` (schematic, as above). Their other figures, qcrit_error_pct included, repeat the first run exactly. At ss_cold, ff_hot and sf_cold sigma_noise is still the read path alone. The comparator adds 0.17 mV at SN at tt and 0.36 mV at fs_hot, and the noise stays 15 to 50 times below the offset.

Eight samples give sigma to about ±25%, and the offset row's 30 samples remain the reference for the read path's offset. The '0' margin binds at every corner (190 to 325 mV, 16 to 27 sigma), so a false upset from offset and noise is not a concern at 100 ns. The leakage that ends the hold search acts on the '1' over hundreds of nanoseconds at ff_hot, which these figures do not cover.

## Curves

Each run writes model_curves.csv into its folder: the model's Q_crit against hold from 0 to 1 us in 25 ns steps, the model's LET_crit at d_s of 0.25 to 4 um, and the transistor points with their brackets. At tt the transistor points are the critical charge at holds of 30, 100 and 300 ns and LET_crit at d_s of 0.5, 1 and 2 um. The brackets are in the file of `signoff sim signoff/wip_model.toml model --corner tt --out build/model_wip/tt_final`, which repeated the tt figures above. In that run the model's charge falls by 0.04% from a hold of 0 to 1 us, and every transistor point lies within its ±0.17% bracket of 0.895 fC, so neither the hold nor tau moves the critical charge at tt. The hot corners are where the hold matters, and there only the model's curve was run.

## CPU time

| corner | CPU (s) |
|---|---|
| tt, with the six extra searches | 190 |
| ss_cold | 114 |
| ff_hot | 102 |
| sf_cold | 101 |
| fs_hot | 121 |
| total | 628 (10.5 minutes) |

These are the children's user and system time that the bench prints as cpu_s, from the same run. Each corner pays for the two floating staircases (22 to 27 s of analysis), the offset samples (19 to 24 s), the hold run (14 s), the C(V) loop (5 to 8 s) and the search, 11 or 12 strikes of about 2.5 s. The forced staircases add 26 s at tt and fs_hot.
