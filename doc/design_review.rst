Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan added cases C1 to C6. This table keeps each finding with its failing case, the fix we carry and the run that covers it. A run marked *not yet run* is planned but has not produced a figure. Each figure says whether it comes from the schematic (with estimated wire loads, or with the drawn array extracted by Magic) and names its run. Runs under build/s2/ are ``signoff sim`` runs of one bench at one corner on the circuits of this commit.

The review of the first circuit added R14 to R19, the review of the first release R20 to R25, and the review of the second-release plan R26 to R30.

Six changes came after the review and have not been reviewed yet: the MIM on every storage node (doc/notes/rsl-coupling.md), the controller's clock made in the event domain of the benches (doc/notes/cosim-clock.md), the bitlines precharged from the start of the write until row 0's read (doc/notes/bitline-precharge-hold.md), the reference row's write step placed first in the write (doc/controller.md), the scan bench moved to the inverse checkerboard with its strike at (9, 4), and `set xtrtol=7` for the benches with the controller in d_cosim (doc/notes/ci-time.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - R1
     - A shared diode stack on the read source lines rose by 0.13 to 0.19 V under eight '1' columns, so the '0' trip moved with the row's pattern and a '1' read '0' at ss_cold.
     - serious
     - No stack. The selected RSL is pulled to VSS by a 16 um NMOS in each row driver (4 um at first), and the trip is set by the mirror load and the strobe time (doc/notes/rsl-driver.md).
     - ``read`` bench at every corner in CI, extracted array: the '0' bitlines stay 290 to 300 mV above VREF. ``read_row`` (schematic cells, estimated loads): run. With 16 um the '0' trip of an all-'1' row lies 32 mV (ss_cold), 29 mV (sf_cold) and 64.5 mV (fs_hot) above that of a checkerboard row, against 57 to 109 mV with 4 um, and the selected RSL sits at 30 / 52 mV at tt and 61 / 104 mV at fs_hot (checkerboard / all '1'). At tt the bisection of the all-'1' trip did not finish in two runs.
   * - R2
     - Unselected '1' cells feed a low '1' bitline, about 0.1 mA a column over a 40 ns window, which alone exceeds the current budget.
     - serious
     - RSL is low for one 10 ns cycle and released at the strobe edge. VREF_IN is VDD - 0.3 V.
     - ``power`` bench at tt: run in CI. ``read_row`` prints each '1' column's charge per read (schematic cells): 1.34 pC at tt, 0.88 pC at ss_cold, 0.59 pC at sf_cold and 2.45 pC at fs_hot, so the 128 '1' reads of a scan every 100 us average 1.7 uA at tt and 3.1 uA at fs_hot. The stronger RSL pull-down raised these by about half (doc/notes/rsl-driver.md).
   * - R3
     - The couplings of the write end and of the RSL fall onto the floating node were left out of the trip point, and C_SN was overstated.
     - serious
     - Every critical charge comes from a real write, hold and read of a floating node. The RSL fall moves a '0' by about 0.5 V, not 0.1 to 0.2 V (doc/notes/rsl-coupling.md).
     - ``qcrit`` on the floating node at every corner, with the 6T ratio in the same deck: run. ``model`` prints the floating and the forced trip at tt and fs_hot (schematic cell, CI run of 4fa36bb): 727 against 488 mV at tt and 646 against 388 mV at fs_hot. A model on the forced trip would give 0.05 fC at tt against 0.90 fC on transistors, and at fs_hot it would call a '0' upset with no strike. The model on the floating trip, with both couplings inside V_trip and V_0, is within 0.7% of the transistors at every corner (doc/model.md).
   * - R4
     - A floating '1' falls to about 0.78 V at ss_cold as MR's channel forms, leaving little overdrive.
     - serious
     - No source-line stack. MR's gate couples SN to RSL by about half of RSL's swing, so each cell carries the kit's smallest MIM on SN (2.1 fF), which brings the pre-read trip to about 0.75 V at tt and 0.82 V at ss_cold.
     - ``read`` bench prints the '1' before and during the read: run, extracted array (1.14 V and 0.91 V at ss_cold, build/s2/read_ss). ``read_row`` prints the floating '1' current at the bitline's crossing of VREF against the load (schematic cells): 89 uA against 4.8 uA at ss_cold (18.7 times) and 68 uA against 5.5 uA at sf_cold (12.2 times), above the three times asked for.
   * - R5
     - Sixteen StrongARMs kick VREF down 0.1 to 0.2 V from about 0.2 pF.
     - serious
     - 3 pF of MIM inside the VREF buffer, with the buffer compensated for it.
     - ``read`` bench prints VREF's dip and its error 20 ns later and before the next strobe with all 16 comparators: run, schematic. The strobe now ends half a cycle after it rises, which halves the ripple. Before a strobe VREF sits up to 4.5 mV above VREF_IN (ff_hot), against 2 mV. doc/notes/vref-strobe-ripple.md shows with the offset deck that the trip moves by a quarter of that, about 1.1 mV, so the error is left as harmless. ``vref_loop`` with the decoupling and 16 comparators: run.
   * - R6
     - A free-running controller clock and an always-on buffer put the supply at 13.1 uA.
     - serious
     - CLK runs only from before START until BUSY falls, the buffer is enabled only while BUSY, and register groups are clock-gated.
     - ``power`` bench at tt with the controller's gate-level estimate: run. 8.07 uA in all, 4.06 uA analog (extracted array) and 4.02 uA for the gated controller (CI run of 4fa36bb, doc/power.md).
   * - R7
     - A hold search at ss_cold need never end, and a first hold that fails leaves nothing to bisect.
     - serious
     - HOLD is the ceiling, counters saturate, CEILING and FAIL_FIRST report the two ends.
     - ``logic`` bench cases never-fails, first-fails, START while BUSY, a stopped clock and a cell failing in one polarity, with a monitor of every strobe against HOLD + 3r: run, 0 failures over 2736 strobes (doc/controller.md).
   * - R8
     - The hold search at ff_hot takes 60 to 98 CPU-minutes.
     - serious
     - Ceiling 64 cycles. The bench still needs about an hour of one core, so it is a make target outside CI (``make holdsearch``) whose result is recorded in sweeps/holdsearch_ff_hot.txt.
     - ``holdsearch`` at ff_hot: run, 4189 s of one core (extracted array).
   * - R9
     - The read sweep lengthens the hold of later rows, so at ff_hot rows 6 to 15 would fail a linear '1' droop.
     - serious
     - Three cycles a row, WBL parked at VSS in hold, and each row's own hold used by the search and the datasheet.
     - ``scan`` prints each row's lowest '1' and highest '0' at its strobe, every corner: run.
   * - R10
     - A cell that reads '1' with no strike gives a critical charge of zero, which meets the row.
     - serious
     - Each ladder checks its bracket and prints ERROR with no figure when it fails.
     - tests/test_posts.py checks that the post script refuses a ladder whose unstruck cells read wrong: run in CI. The planted fault that exercised this through signoff is replaced (R19).
   * - R11
     - The CI budget came to 385 CPU-minutes.
     - serious
     - One transient with a ladder of 48 charges in place of a bisection, offset samples at tt only, the hold search out of CI.
     - CPU time of every bench printed by ``scripts/cpu_time.py`` in CI: run. With the array extracted, the sign-off uses ngspice's KLU solver. Clean-clone ``.ci/run`` runs took 34.0 and 37.2 minutes of wall time and 227.1 and 246.7 CPU-minutes of analysis on 8 cores (commits 1435542 and 3f9638a), against 45 minutes and 240 CPU-minutes. The offset bench now reads its trips with a coarse and a fine staircase, and the clean-clone run of commit 310b2cf took 32.7 minutes of wall time and 209.0 CPU-minutes (doc/notes/ci-time.md). The aim of 30 minutes is not met.
   * - R12
     - Bias nodes were not settled at the first write.
     - minor
     - The nodes that charged slowly are gone. The controller waits 128 cycles after raising EN before the first strobe.
     - ``scan`` prints VREF 0.2 ns before the first strobe: run. The 6 to 14 mV reported earlier was sampled after the kickback had begun. At tt VREF is now 2.2 mV under VREF_IN there (build/s2/scan_tt, extracted array). The ``read`` bench, which starts from power-up with the controller's 128 cycles and no write activity, puts it within 0.4 mV at every corner (doc/notes/vref-strobe-ripple.md, schematic). A quarter of the error reaches the trip, so we count both as harmless.
   * - R13
     - MR at 0.078 um² took 42 mV of the 50 mV offset budget.
     - minor
     - MR is 1.0 um by 0.13 um (0.13 um²).
     - ``offset`` row, 30 samples at tt: run. On the extracted read slice in the CI run of 2802ca8, sigma is 10.5 mV and the band -26.5 to +36.2 mV. On the schematic, with the strobe ahead of the release and a four-finger bias reference, sigma was 10.7 mV and the band -29.3 to +35.0 mV at tt, -28.7 to +35.8 mV at ss_cold and -28.9 to +36.5 mV at fs_hot (doc/notes/read-offset-load.md), each trip read to 2 mV.
   * - R14
     - The controller's current was budgeted six times too low. 121 flip-flops clocked for a whole scan cost about 0.74 nJ, 6.2 uA at one scan every 100 us, and the power row passed on a 1.0 uA placeholder.
     - serious
     - Clock gating of the register groups that hold still, and a gate-level estimate of the controller's share inside the power bench.
     - ``power`` bench at tt: run. The gated controller (four groups on sg13g2_lgcp_1) sees 5,026 flip-flop clock edges in a scan of HOLD = 100 against 20,825 ungated, and the gate-level estimate gives 4.02 uA against 8.18 uA ungated (doc/power.md). The total is 8.07 uA against 10 uA. The aim of 5 uA is not met.
   * - R15
     - The '1' read was a race. Once RSL rose, the seven unselected '1' cells of a column pulled the bitline back above VREF, and a release 1 ns ahead of the strobe read '0' at fs_hot.
     - serious
     - The strobe rises one edge before RSL and the loads are released, on the falling edge half a cycle later (doc/notes/read-release.md). The RSL pull-down is now 16 um, which holds the selected row lower and sinks more '1' current (doc/notes/rsl-driver.md).
     - ``read`` bench with seven unselected '1' cells in every '1' column and RSL released about 1 ns, 0.75, 0.5 and 0.25 ns before the strobe: run on the extracted array. At fs_hot a release 1.08 ns early still leaves the '1' bitlines 50 mV under VREF (build/s2/read_fs_hot), and at fs, 125 C, 1.08 V a release 1.06 ns early leaves 30.8 mV (build/crossings/read_hot_1v08). Every read at the eight crossings of doc/crossings.md was right. With the controller's timing the release comes 5.0 ns after the strobe.
   * - R16
     - The hold-search deck ended at 14 us, before a bisecting search could finish.
     - moderate
     - The deck stops 20 ns after DONE rises, with a 24 us bound.
     - ``logic`` bench case with a macro model whose cell (0, 0) fails above H = 55 under a ceiling of 64: run, DONE rises 19.43 us after START, inside the deck's 24 us. ``make holdsearch`` at ff_hot: run on the extracted array, DONE at 8.27 us with CEILING set, HOLD_FOUND = 36 cycles (360 ns, the stretch row asks for 300 ns), recorded in sweeps/holdsearch_ff_hot.txt. The first run's post script read FAIL_FIRST and CEILING wrongly (doc/notes/holdsearch-flags.md).
   * - R17
     - read_time left out the cycle between the bitline crossing and the strobe.
     - moderate
     - read_time is RSL at 50% to the last '1' column's q at 50%, with the controller's timing, on the checkerboard with seven unselected '1' cells in each '1' column.
     - ``read`` bench: run on the extracted array, 10.45 ns at ss_cold (build/s2/read_ss) and 10.23 ns at fs_hot (build/s2/read_fs_hot), and at every corner in CI.
   * - R18
     - A MIM per cell does not fit the cell that the wire loads assumed, and neighbouring plates couple SN to SN.
     - moderate
     - The array is drawn at a 3.345 um pitch, with Metal5 plates 1.0 um apart, and the estimated wire loads are gone (doc/layout.md). At M5.e's 0.24 um gap the plates lifted even-row '0' cells, and odd-row cells needed 2.18 fC (doc/notes/plate-coupling.md).
     - ``signoff run signoff/array.toml``: run, DRC clean, LVS matched, C_RBL 24.7 to 25.5 fF (build/s2/array_run). ``qcrit`` on the extracted array: 1.34 fC at tt and 1.50 fC at sf_cold for the worse row parity (build/s2/qcrit_tt, build/s2/qcrit_sf), and at every corner in CI. ``read`` on the extracted array: see R17.
   * - R19
     - The planted fault wrote the struck cell '1', so the qcrit bench refused its bracket and signoff counted no catch.
     - serious
     - The fault is now tests/faults/cell_capacitor_ten_times.patch, the storage MIM drawn and netlisted at ten times its area, with ``fails = "spec:qcrit"``. The refusal stays as a unit test (R10).
     - Run at tt on a patched copy, where ``qcrit`` printed 4.49 fC against 2 fC (odd rows, even rows 2.83 fC). At every corner by ``signoff run`` in CI.
   * - C1
     - A '0' written from a node already near 0 V stays low, because MW cannot raise it. Even-row '0' cells then need more charge than odd-row ones.
     - serious
     - Every write starts with a step that writes '1' into every cell, so each '0' is reached from VDD.
     - ``logic`` bench checks the write order, and ``scan`` shows even- and odd-row '0' levels at the strobe: run.
   * - C2
     - With HOLD = 10 the 128-cycle settle stretched row 0's hold to about 124 cycles.
     - serious
     - The write is delayed for a short hold, so that row 0 is strobed exactly HOLD cycles after the write. EN stays on between search trials.
     - ``logic`` bench case short hold (rows 0 and 15 held 10 and 55 cycles): run.
   * - C3
     - WBL changed on the edge that deselected the row, so skew could miswrite a cell.
     - serious
     - WWLB rises a full cycle before WDATA or WEN change, and WDATA settles a cycle before a row is selected.
     - ``logic`` bench checks the order on every write: run.
   * - C4
     - The search tested only one checkerboard, so a cell that fails in one polarity passed.
     - serious
     - Each trial runs both checkerboards and is clean only when both are.
     - ``logic`` bench case with a cell that fails only as '0': run.
   * - C5
     - The 25% margin was taken on HOLD alone, so row 15 kept as little as 4%.
     - serious
     - HOLD_FOUND = floor(0.75 (H + 45)) - 45, with failure reported when it is not positive.
     - ``logic`` bench checks the formula: run.
   * - C6
     - A host that runs CLK only while BUSY can never start a scan.
     - serious
     - CLK must run from before START until BUSY falls, and START is held until BUSY rises. Every analog control is parked by the edge that clears BUSY.
     - ``logic`` bench case with a stopped clock: run.
   * - R20
     - The critical-charge model is fitted on one schematic column (C_SN about 3.5 fF) while the qcrit row is taken on the extracted array (5.2 fF), so the model is 19 to 44% below the row's figures and has no term for the two row parities.
     - serious
     - The model takes its terms from a drawn and extracted window of the cell. The write puts pattern A on the even rows only and its inverse on the odd rows, so no '0' sees a neighbour rise, and the bitlines stay precharged from the write into the read, so no '0' sees a bitline step.
     - ``model`` on the extracted window at all five corners in CI (commit f4d38eb): 0.2 to 3.1% from the window's strikes, 3.4 to 10.2% below the whole array's ``qcrit`` of either parity, parities within one ladder step (doc/model.md). ``logic`` counts a cell rising beside a written '0' and a write with the precharge off, with a planted fault for each: run.
   * - R21
     - The controller spent about 1.96 pJ a hold cycle and EN kept the VREF buffer on through the hold, so the supply-current row failed from a hold of about 230 cycles.
     - serious
     - EN rises exactly 128 cycles before row 0's strobe and stays low through a longer hold. Every wait runs on a 4-bit prescaler, so the sequencer sees one edge in 16 (doc/controller.md). Host-timed holds use MODE = 2 with CLK stopped. An internal hold still costs about 0.72 pJ a cycle, so the longest internal hold under 10 uA is 590 cycles (doc/notes/controller-wait-energy.md).
     - ``power`` bench at tt: 7.08 uA for HOLD = 10 and 5.92 uA for a host-timed hold that fills the period (build/lead/power2), and in CI. ``logic`` bench cases for MODE = 2 with CLK stopped, HOLD_FOUND = 0 written back, MODE = 1 with HOLD = 0 and a second scan after an idle window: run, 0 failures.
   * - R22
     - CI could not finish on a 2-core machine: about 247 CPU-minutes of ngspice analysis.
     - serious
     - The ratio runs in the qcrit deck, the read bench steps at most 0.5 ns, the power bench runs its two decks side by side, and the capacitor fault fails a storage-node capacitance row of the drawn array in signoff/array.toml (doc/notes/capacitor-fault-bench.md).
     - Clean-clone ``.ci/run`` of commit bea084b: SIGNOFF PASS for both configurations in 25.7 minutes of wall time on 8 cores, with 142.9 CPU-minutes of ngspice analysis (doc/notes/ci-time.md). A clean clone held to two cores was not run.
   * - R23
     - The 6T reference ladder topped out at 40 fC, where the 6T cell flipped at ff_hot and fs_hot.
     - moderate
     - The ladder runs in 24 steps from 4 to 100 fC, 15% apart.
     - ``qcrit`` in CI at every corner. At tt, ff_hot and fs_hot (build/h1) the 6T cell flipped 8 to 9 steps below the top.
   * - R24
     - The qcrit figure was the lowest flipping charge of each parity, so a disordered ladder could hide a harder cell.
     - minor
     - qcrit_fc is the least charge above which every cell of the parity flipped.
     - Unit tests of readout.critical_charge with disordered ladders in both orders: run. At ff_hot the even rows now read 1.42 fC where the old figure was 1.19 fC (build/h1).
   * - R25
     - Extraction is capacitance only, so RSL's resistance is not simulated.
     - moderate
     - One run outside CI at ff_hot with each RSL line's resistance lumped at its driver (``make qcrit_checks``).
     - ``make qcrit_checks`` at ff_hot with 28 ohm on each RSL line: recorded in doc/crossings.md.
   * - R26
     - The delay-hardened 7T with an NMOS delay device has a floating delay node that flips at 0.04 to 0.33 fC.
     - serious
     - A delay element with no floating junction: 86 squares of rhigh into a 29 fF MIM on D, so D is poly, gate and MIM only (circuits/reference_cell.spice, doc/notes/reference-cell.md).
     - ``reference_cell`` at every corner in the CI run of af63636 (schematic): the weaker node needs 209 fC at ff_hot, 523 fC at fs_hot, 973 fC at sf_cold and more than the search's 1 pC at tt and ss_cold, 5.6 to over 40 times the minimum 6T, against the project row's 2. The paper's cell, struck at D in the same runs, flipped at 0.039 to 0.337 fC: run.
   * - R27
     - A read through the 7T cell's access pair destroys a stored '1'.
     - serious
     - Separate write wordline and a read device on its own source line.
     - ``reference_cell`` reads a '1' and a '0' cell twice without a rewrite at every corner: 0 wrong reads and 0 lost cells (reference_cell_reads). The whole-macro ``scan`` (inverse checkerboard) and ``qcrit`` (plain) read the row right at every corner with REF_UPSETS = 0, in the CI run of af63636 on the row's schematic and in that of 2802ca8 with the row drawn and extracted: run.
   * - R28
     - The second release's additions would take CI past its limit on 2 cores.
     - serious
     - A budget per bench, savings in simulated time and solver only.
     - CPU total printed by CI: 142.9 CPU-minutes for commit bea084b, 167.5 for cd7b5e8, 134.7 for af63636 and 126.4 for 2802ca8 with the drawn read slices, against 160. The run of 2802ca8 took 22.3 minutes on 8 cores against 30, with the comparator fault moved to the slice's own short row and the read deck's step limit raised to 5 ns (doc/notes/ci-time.md): run. A clean-clone run of 24f4a27 held to two cores: 75.7 minutes against 100, SIGNOFF PASS: run.
   * - R29
     - The model bench cannot take its terms from the whole extracted array within its budget.
     - serious
     - A small drawn window of the cell, extracted by signoff; the capacitor fault has its own row, sn_capacitance.
     - layout/array.py draws the 3 by 3 window in its dummy ring, DRC clean and LVS matched in ``signoff run signoff/array.toml`` (doc/layout.md). ``model`` costs 13.2 CPU-minutes of analysis over the five corners in CI (scripts/cpu_time.py, commit f4d38eb), and 16.5 in the run of cd7b5e8, over its 15 (ci_time in signoff/pending): run.
   * - R30
     - HOLD = 0 as the selector of host-timed holds collides with HOLD_FOUND = 0 written back.
     - moderate
     - Host-timed holds are MODE = 2, and HOLD = 0 stays the shortest internal hold (3 cycles).
     - ``logic`` bench cases HOLD_FOUND = 0 written back as HOLD and MODE = 1 with HOLD = 0, each with DONE rising: run.
   * - R31
     - The datasheet gave HOLDING 13 cycles after START, not 17, and left unstated avg_current's stopped clock and the 6T node that qcrit_ratio strikes.
     - moderate
     - Stated in the datasheet and README.
     - Documents only: none.

The review of the second-release plan also noted that the comparator fault patched only the schematic, so it would stop moving the offset once the read slice was drawn. The drawn slice now has its own offset row in signoff/read_slice.toml, and its planted fault, an input pair drawn long in the schematic and the layout, is rebuilt with the layout and caught there. The former fault, a pair of minimum fingers, widens the slice's offset sigma from 12.0 to 17.3 mV at tt but stays inside both offset rows, and is kept as a listed miss (doc/datasheet.md, Planted faults).
