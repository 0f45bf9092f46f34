# Critical-charge model

A cell holding '0' is upset when a strike puts enough charge on its floating storage node to lift it past the level at which the read returns '1'. The model states this as one charge balance and takes each term from a short simulation at the same corner of a drawn and extracted window of the array, the struck cell among its eight neighbours. Its critical charge is checked against strikes on the same window cell, which is the model_qcrit row, and set beside the qcrit row's figure on the whole extracted array.

## Equations

The critical charge after a hold t is

    Q_crit(t) = C_SN (V_trip - V_0(t))

V_trip is the pre-read trip: the SN level just before RSL falls at which a floating node reads '1'. Because it is defined on a floating node taken through the real read, the pull of RSL's fall on SN through MR's gate is inside it. V_0(t) is the '0' level at the same instant, for a strike at the end of a hold t. It is the written '0' after the lift at the end of the write and the leakage of the hold, read 20 ns after the strike, plus any step of the bitline before the read:

    V_0(t) = V_float(t + 20 ns) + k_RBL (VDD - V_RBL(t + 10 ns))

The controller keeps the bitlines precharged from the start of the write until row 0's RSL falls, so V_RBL stays at VDD and the second term is under 0.5 mV at every corner (doc/notes/bitline-precharge-hold.md). The bench still measures k_RBL, about 0.13, and V_RBL(t). C_SN is the charge-weighted capacitance over the swing, the integral of C(V) from V_0 to V_trip divided by the swing, rather than one small-signal value.

The strike's total charge is 1.5 Q with Q = 10 LET d_s (fC, MeV cm²/mg, um), so

    LET_crit = Q_crit / (15 d_s)

The time constant tau = (4/π²) d_s²/D_a uses D_a = 2 D_n D_p/(D_n + D_p) = 18 cm²/s, which gives 0.225 ns at 1 um. The model's charge does not depend on tau, because nothing drains SN during a strike below the trip.

A read is wrong when the error of the read path reaches the margin to the trip. We take that error as Gaussian with sigma = sqrt(sigma_offset² + sigma_noise²). The probability for one read is the tail beyond the smaller of the '0' margin (V_trip - V_0) and the '1' margin (V_1 - V_trip). Over one scan of the checkerboard (128 '0' and 128 '1' cells) it is 1 - (1 - p_0)^128 (1 - p_1)^128. The offset is fixed for each cell, so the scan figure is the chance that a made array has a cell that always misreads. Only the noise draws again at every read.

## Fixture

Every parameter comes from a deck that benches/model_run.py writes into the run folder from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the fixture benches/model_window.sp. The struck cell is the centre cell of the window (doc/layout.md), which signoff extracts from build/layout/window.gds like the array. Around it the fixture builds the rest of its row and column, so that the read sees the currents and loads of a checkerboard row.

- The window's middle row is an even row, s, and its middle column the struck column, a. Its outer columns join bitline n of the row's '1' columns and its outer rows the odd rows.
- The rest of column a is thirteen schematic cells. The rest of row s is six '1' cells on bitline n and seven '0' cells on bitline z. Bitline n also carries the idle even-row cells of the eight '1' columns (56 cells as one instance with m = 56), because they hold '1', feed current into a bitline that the read pulls low and so set RSL's low level (doc/notes/model-fixture-rsl.md).
- Every schematic cell carries the 1.66 fF that the extracted array adds to SN. Column a carries 0.77 fF of RBL and 0.57 fF of WBL wiring for each cell outside the window, and row s 0.71 fF of RSL and 1.13 fF of WWLB wiring, from array_loads at tt on the extracted and on the schematic array. Bitlines n and z carry 25.1 fF a column and a read path and a column driver a column (m = 8 and 7), and each group of idle rows a row driver a row.
- The write is the controller's: every cell '1', pattern A on the even rows, its inverse on the odd rows, two cycles a step, with the bitlines precharged from the start. The write ends at 110 ns.
- The fixture leaves out the reference row. In the macro column a and bitline n each carry one reference cell, whose read device adds its drain to RBL, and in the plain checkerboard of qcrit bitline n's reference cells hold '1' at full VDD while column a's holds '0'. The qcrit row at tt did not move with the row (1.4993 fC on both parities before and after, CI runs of f4d38eb and af63636), so the fixture was left as it was.

| term | deck | how it is measured |
|---|---|---|
| V_float(t), V_1(t), V_RBL(t) | model_hold.sp | the write, then 1.2 us of hold, SN of the struck '0' and of its '1' neighbour in the window, and both bitlines |
| V_trip (floating) | model_trip.sp | staircase of written levels on the struck column's WBL, each step written, precharged and read with the controller's timing; a 50 mV coarse run and a 4.5 mV fine run; the trip is the mean of the pre-read levels of the last '0' and the first '1' |
| V_trip (forced) | model_trip.sp | the same staircase with SN held through 100 ohm, at tt and fs_hot only (design review R3) |
| C(V), k_RBL | model_cv.sp | .ac at 1 MHz with SN held at levels from 0 V to VDD in 50 mV steps, every line at its hold level; a second source on the bitline gives k_RBL as the ratio of the two capacitances. 1 Tohm from every node (rshunt) settles the idle cells' floating nodes, which otherwise sent most operating points at ss_cold to a transient start |
| sigma_offset | model_offset.sp | eight columns on one row, each with its own schematic cell, bias, read path and comparator, from the corner's mismatch libraries at the header's fixed seed; a 25 mV coarse staircase finds the samples' trips and an 8 mV staircase spans them; the sample sigma less the 8 mV step's variance (Sheppard) |
| sigma_read | model_noise.sp | .noise of the read path at the read's operating point with SN at V_trip, referred to SN and integrated from 1 kHz to 50 MHz, the band of the 10 ns from RSL falling to the strobe |
| sigma_comparator, G_BL | model_noise.sp, model_trip.sp | .noise of a StrongARM at its balance point and one strobe of a second copy with a 1 mV input (below); G_BL = dV_RBL/dV_SN just before the strobe, from the two steps of the fine staircase either side of the trip |

The offset samples keep the schematic cell, because a window for each sample would cost eight extracted windows. Their cells lift less after the write than the window's, so their written trips lie lower, and the coarse staircase finds them before the fine one.

The sign-off header carries KLU (`method=gear reltol=1e-4 klu`), which gives wrong .noise results, so the noise deck sets `.options sparse`. Its log shows "Using SPARSE 1.3 as Direct Linear Solver".

ngspice has no periodic noise analysis, so the comparator's noise is an estimate from .noise. We hold a copy of the StrongARM with its clock high and both inputs on one node at VREF's level (VDD - 0.3 V). Without mismatch its operating point is the balance point of the latch (xn = xp, 0.60 V at tt, with dn and dp at 23 mV). This is the state a marginal decision passes through, because with a 1 mV input the latch nodes fall to it within 0.1 ns of the strobe and regenerate from there. The bench prints |v(xn) - v(xp)| at that point and refuses it above 1 mV, since a latched point gives meaningless noise. The small-signal gain from the input to xn - xp at this point is only 0.017 at tt, because the input pair is then deep in triode. Referred through it, the noise from 1 kHz to 1.5 GHz comes to 29.7 mV at the input, the meaningless figure of the earlier clock-high run, and 37 times the estimate below. The gain that matters is the one of the integration phase, before the pair collapses.

The estimate therefore has two parts:

- The differential noise on xn and xp at the balance point is integrated from 1 kHz to 100 GHz. The latch's own pole limits it, and at 100 GHz it is 20 dB below its plateau. Noise that enters a regenerating latch with time constant tau grows with the weight exp(-t/tau), so its variance, referred to the start of regeneration, equals that of the same circuit settling with the same tau.
- A second copy is strobed once with its inputs 1 mV apart. The growth of xp - xn from 5 to 100 mV is fitted as an exponential, which gives tau, and is taken back to the instant at which the latch's common level has fallen halfway from VDD to its balance level, where the PMOS pair is on and regeneration starts. The imbalance there over the 1 mV input is the integration gain G_int (1.46 at tt, 1.17 at fs_hot).

The comparator's input-referred noise is the latch noise over G_int. Taking the start of regeneration earlier gives a smaller G_int and more noise, and the halfway point errs on that side. The input noise is referred to SN through G_BL and added to the read path's noise in quadrature:

    sigma_noise = sqrt(sigma_read² + (sigma_comparator / G_BL)²)

The noise deck now takes 2.3 s (fs_hot) to 3.6 s (tt) of analysis, against 0.1 s for the read path alone.

The transistor critical charge comes from model_strike.sp: the write, a 100 ns hold, the strike on the window's centre SN at its end and the read 20 ns later. Each strike pulse is a PWL of Q/(tau - 0.5 tau)(exp(-t/tau) - exp(-2t/tau)) that holds exactly its charge (doc/notes/strike-pulse-steps.md). The bench bisects the total charge on the latched read, after checking that no strike reads '0' and a strike of 2.5 fC reads '1', down to a bracket of 0.5% of its top, and reports the bracket's midpoint. This search takes no guess from the model. The extra points at tt start from the 100 ns transistor figure, straddled by ±0.17%. The bench also checks that the strike current integrates to the asked charge within 2%. Any failed simulation, broken staircase or broken bracket prints a line starting with ERROR and exits with 1.

## Results

Extracted window with schematic blocks around it. Run: the `model` bench in the CI run of commit f4d38eb, which gave the same figures as `signoff sim signoff/ketrad.toml model` at the five corners on commit e92a1d0 (build/pc2/model).

| corner | model (fC) | window's strikes (fC) | error (%) | C_SN (fF) | V_0 at 100 ns (mV) | V_0 at read (mV) | V_trip floating (mV) | V_trip forced (mV) | LET_crit at 1 um (MeV cm²/mg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.449 | 1.482 | 2.2 | 5.19 | 454 | 454 | 733 | 547 | 0.097 |
| ss_cold | 1.174 | 1.194 | 1.7 | 5.40 | 570 | 570 | 788 | not run | 0.078 |
| ff_hot | 1.718 | 1.721 | 0.2 | 4.97 | 315 | 315 | 661 | not run | 0.115 |
| sf_cold | 1.697 | 1.731 | 2.0 | 5.19 | 444 | 444 | 771 | not run | 0.113 |
| fs_hot | 1.271 | 1.311 | 3.1 | 5.18 | 432 | 432 | 677 | 484 | 0.085 |

The model lands within 3.1% of the window's strikes at every corner, against the 15% row, and always below them. A model built on the forced trip would miss by far more, as design review R3 found. The transistor figure is resolved to a 0.5% bracket.

### Against the whole array

The qcrit row strikes a ladder of charges into the '0' cells of the whole extracted array through the real controller, and takes for each row parity the least charge above which every struck cell flipped. That is the first ladder step above the highest charge that held, so it lies up to one step (6%) above the threshold. Runs: the model as above, and the `qcrit` bench in the same CI run, which gave the same figures as `signoff sim signoff/ketrad.toml qcrit` on the RTL of commit b4f50d6 (build/pc2/qcrit).

| corner | model (fC) | array, even rows (fC) | array, odd rows (fC) | model against even (%) | model against odd (%) |
|---|---|---|---|---|---|
| tt | 1.449 | 1.499 | 1.499 | -3.4 | -3.4 |
| ss_cold | 1.174 | 1.261 | 1.261 | -6.9 | -6.9 |
| ff_hot | 1.718 | 1.783 | 1.783 | -3.7 | -3.7 |
| sf_cold | 1.697 | 1.783 | 1.783 | -4.8 | -4.8 |
| fs_hot | 1.271 | 1.415 | 1.336 | -10.2 | -4.9 |

Every gap is under the 15% that the model must meet, so none is listed as a miss. The model stays below the array by about one ladder step, which is the ladder's own resolution plus the model's 0.2 to 3.1% below the window's strikes. Both parities now need the same charge within one ladder step, because the write no longer lifts the even rows (doc/notes/plate-coupling.md). The first window fixture missed the array by 13 to 36% before its RSL level and its bitline precharge were mended (doc/notes/model-fixture-rsl.md, doc/notes/bitline-precharge-hold.md).

### Read errors

| corner | sigma_offset (mV) | sigma_read (mV) | sigma_comparator at its input (mV) | G_BL | tau (ps) | sigma_noise (mV) | V_1 at read (mV) | p, one read | p, one scan |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.8 | 0.17 | 0.81 | 4.89 | 40 | 0.24 | 1165 | 4e-106 | 5e-104 |
| ss_cold | 13.2 | 0.22 | 0.24 | 7.19 | 154 | 0.22 | 1061 | 1e-61 | 2e-59 |
| ff_hot | 13.1 | 0.65 | 1.58 | 4.25 | 25 | 0.75 | 1244 | 5e-154 | 7e-152 |
| sf_cold | 14.5 | 0.16 | 0.43 | 5.06 | 73 | 0.18 | 1050 | 2e-83 | 3e-81 |
| fs_hot | 12.8 | 0.55 | 1.38 | 3.96 | 30 | 0.65 | 1276 | 2e-82 | 2e-80 |

Eight samples give sigma to about ±25%, and the offset row's 30 samples remain the reference for the read path's offset. The '0' margin binds at every corner (218 to 346 mV, 16 to 26 sigma), so a false upset from offset and noise is not a concern at 100 ns. Long holds are below.

## Curves

Each run writes model_curves.csv into its folder: the model's Q_crit against hold from 0 to 1 us in 25 ns steps, the model's LET_crit at d_s of 0.25 to 4 um, and the transistor points with their brackets. At tt the transistor points are the critical charge at holds of 30, 100 and 300 ns and LET_crit at d_s of 0.5, 1 and 2 um. All three holds gave 1.482 fC (bracket 1.479 to 1.484 fC), and the model's charge moves by 0.01% from a hold of 0 to 1 us at tt. At ff_hot it rises by 1.2% and at fs_hot it falls by 0.7% over the same microsecond.

## CPU time

| corner | CPU (s) |
|---|---|
| tt, with the four extra searches | 259 |
| ss_cold | 161 |
| ff_hot | 131 |
| sf_cold | 128 |
| fs_hot | 151 |
| total | 829 (13.8 minutes) |

These are the children's user and system time that the bench prints as cpu_s, in the CI run. scripts/cpu_time.py counts 13.2 minutes of ngspice analysis for it there, against the plan's 15, and 12.2 minutes in build/pc2/model, which ran with fewer simulations beside it. The same bench took 14.6 and 16.5 minutes in the clean-clone runs of 85a0c2d and cd7b5e8, the last over the 15 (signoff/pending, doc/notes/ci-time.md). Each corner pays for the two floating staircases, the two offset staircases, the hold run, the C(V) loop and 11 strikes of about 4 s each.

## Long holds

In the host-timed mode a hold can last the whole 100 us scan period. At 125 C the floating '0' rises through MW's n-well junction over that time and the '1' cells droop, so the critical charge and both read margins depend on the hold. benches/model_long.py carries the model out to 100 us with the same fixture and checks it on the window's strikes at holds of 10 and 40 us (`make longhold`, outside CI).

- The hold deck runs for 100.05 us after the write, so that V_0(t) and V_1(t) are defined for a strike at the end of a 100 us hold. The strike deck runs with holds of 10 and 40 us.
- Both runs take steps of up to 10 ns. ngspice has one maximum step for a whole run, so a dummy PWL source with a corner every 0.1 ns is added over the write and from the strike to the end of the read, where the circuit moves. Without it the written '0' came out about 9 mV low at ff_hot. The model bench's decks keep their 0.2 ns step.
- The drooping '1' cells of the row draw less current through RSL at the read, so RSL falls lower and the struck cell's MR conducts at a lower gate level. A second trip staircase with every '1' of the fixture written 150 mV under VDD gives the trip's slope against that droop, and the model takes V_trip(t) = V_trip - slope (V_1(0) - V_1(t)). Without this term the model lay 8% (10 us) and 14% (40 us) above the window's strikes at ff_hot.
- Where V_0(t) has reached V_trip(t) the cell reads '1' with no strike, and the model gives 0. A transistor point first strikes with no charge, and if that read is '1' it is printed as an upset with no strike and not searched.

The longest safe hold is the shortest hold at which either read margin, V_trip(t) - V_0(t) for the '0' or V_1(t) - V_trip(t) for the '1', falls below 6 sigma, with sigma = sqrt(sigma_offset² + sigma_noise²) as above. At 6 sigma a single read is wrong with a probability of 1e-9. model.safe_hold takes the levels on a 0.1 us grid from 0 to 100 us and interpolates the crossing. When neither margin falls that far within the 100 us, the figure is a lower bound.

### Results

Extracted window with schematic blocks around it, as above. Run: `make longhold` on commit f4d38eb (build/longhold, spec/model_long/CORNER/command.log and long_curves.csv). Its ff_hot, sf_cold and fs_hot corners started after the bench's reading of signoff's environment moved into model_run.py (commit 85a0c2d), which computes the same.

| corner | Q_crit at 1 us (fC) | at 10 us (fC) | at 50 us (fC) | at 100 us (fC) | V_0 at 100 us (mV) | V_trip at 100 us (mV) | 6 sigma (mV) | safe hold (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.447 | 1.444 | 1.434 | 1.420 | 457 | 731 | 77 | 100 or more |
| ss_cold | 1.173 | 1.183 | 1.226 | 1.278 | 546 | 783 | 79 | 100 or more |
| ff_hot | 1.683 | 1.480 | 0.778 | 0.102 | 608 | 629 | 79 | 77.1 |
| sf_cold | 1.695 | 1.695 | 1.693 | 1.690 | 445 | 770 | 87 | 100 or more |
| fs_hot | 1.258 | 1.143 | 0.672 | 0.168 | 632 | 664 | 77 | 76.2 |

| corner | model at 10 us (fC) | window's strikes at 10 us (fC) | error (%) | model at 40 us (fC) | window's strikes at 40 us (fC) | error (%) |
|---|---|---|---|---|---|---|
| tt | 1.444 | 1.470 (1.467 to 1.473) | 1.7 | 1.437 | 1.456 (1.452 to 1.459) | 1.3 |
| ss_cold | 1.183 | 1.199 (1.196 to 1.201) | 1.3 | 1.215 | 1.231 (1.228 to 1.234) | 1.3 |
| ff_hot | 1.480 | 1.475 (1.471 to 1.478) | 0.4 | 0.936 | 0.949 (0.947 to 0.951) | 1.3 |
| sf_cold | 1.695 | 1.725 (1.721 to 1.729) | 1.7 | 1.693 | 1.723 (1.719 to 1.727) | 1.7 |
| fs_hot | 1.143 | 1.139 (1.136 to 1.141) | 0.4 | 0.783 | 0.783 (0.782 to 0.784) | 0.0 |

At tt, ss_cold and sf_cold neither margin closes within 100 us. At ss_cold the '0' even falls by 25 mV and the critical charge rises by 9%. At ff_hot and fs_hot the '0' margin binds: the '0' climbs to within 21 and 32 mV of the trip at 100 us, and its margin falls below 6 sigma at 77.1 us (ff_hot) and 76.2 us (fs_hot). The '1' keeps at least 239 mV of margin (ss_cold) at every corner.

Row 15, the row held longest, floats the host's wait plus the 128-cycle wake plus 45 cycles, so a host-timed wait stays safe up to the safe hold less 1.73 us: 75 us at ff_hot and 74 us at fs_hot, and at least 98 us at the other corners.

The model lies within 1.7% of the window's strikes at every point, which is about the bench's resolution (a guess straddled by ±0.17% and a 0.5% bracket). Without the trip's droop term the same bench on the same fixture gave 7.96% at 10 us and 14.1% at 40 us at ff_hot, above the strikes, and a safe hold of 89.3 us (build/longhold_nodroop, before the term was added). The droop slope is 0.18 at tt and the hot corners and 0.12 at the cold ones.

At ff_hot the bench repeats the hold and the bracket strikes of each point with a 2.5 ns maximum step and refuses a change over 1 mV. V_0 moved by 0.3 uV, V_1 by 0.5 uV and the storage node before the bracket strikes' reads by 0.04 uV, and no read changed.

| corner | CPU (s) |
|---|---|
| tt | 400 |
| ss_cold | 443 |
| ff_hot, with the step check | 590 |
| sf_cold | 391 |
| fs_hot | 295 |
| total | 2119 (35.3 minutes) |

These are the children's user and system time that the bench prints as cpu_s. At tt a strike takes 16 s of analysis at a 10 us hold and 30 s at 40 us, and the hold run 29 s.
