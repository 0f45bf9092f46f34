Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and a second reading of the plan added cases C1 to C6. This table keeps each finding with its failing case, the fix we carry and the run that covers it. A run marked *not yet run* is planned but has not produced a figure. Figures quoted here come from the schematic with estimated wire loads.

Two changes came after the review and have not been reviewed yet: the MIM on every storage node (doc/notes/rsl-coupling.md) and the controller's clock made in the event domain of the benches (doc/notes/cosim-clock.md).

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
     - No stack. The selected RSL is pulled to VSS by a 4 um NMOS in each row driver, and the trip is set by the mirror load and the strobe time.
     - ``read`` bench, far row against 15 neighbours of the other value, run at tt, ss_cold and ff_hot (the '0' bitlines stay 294 to 297 mV above VREF), and at every corner in CI. The all-'1' row against a checkerboard row is not yet run.
   * - R2
     - Unselected '1' cells feed a low '1' bitline, about 0.1 mA a column over a 40 ns window, which alone exceeds the current budget.
     - serious
     - RSL is low for one 10 ns cycle and released at the strobe edge. VREF_IN is VDD - 0.3 V.
     - ``power`` bench at tt: run, 2.37 uA for the analog macro. The charge of each '1' column per read is not yet printed.
   * - R3
     - The couplings of the write end and of the RSL fall onto the floating node were left out of the trip point, and C_SN was overstated.
     - serious
     - Every critical charge comes from a real write, hold and read of a floating node. The RSL fall moves a '0' by about 0.5 V, not 0.1 to 0.2 V (doc/notes/rsl-coupling.md).
     - ``qcrit`` on the floating node at every corner and ``ratio`` at tt and sf_cold: run. The model's forced against floating trip is not yet run, because the model is not built.
   * - R4
     - A floating '1' falls to about 0.78 V at ss_cold as MR's channel forms, leaving little overdrive.
     - serious
     - No source-line stack. MR's gate couples SN to RSL by about half of RSL's swing, so each cell carries the kit's smallest MIM on SN (2.1 fF), which brings the pre-read trip to about 0.75 V at tt and 0.82 V at ss_cold.
     - ``read`` bench prints the '1' before and during the read (1.29 V and 0.83 V at tt, 1.18 V and 0.80 V at ss_cold): run. Its current at ss_cold and sf_cold against three times the load is not yet printed.
   * - R5
     - Sixteen StrongARMs kick VREF down 0.1 to 0.2 V from about 0.2 pF.
     - serious
     - 3 pF of MIM inside the VREF buffer, with the buffer compensated for it.
     - ``read`` bench prints VREF's dip and its error 20 ns later with all 16 comparators: run. The dip is 19 mV at tt and 13 mV at ss_cold, but VREF is still 4.0 mV and 2.8 mV off 20 ns later, against 2 mV. Still open: more decoupling or more second-stage current. ``vref_loop`` with the decoupling and 16 comparators: run.
   * - R6
     - A free-running controller clock and an always-on buffer put the supply at 13.1 uA.
     - serious
     - CLK runs only from before START until BUSY falls, the buffer is enabled only while BUSY, and register groups are clock-gated.
     - ``power`` bench at tt: run for the analog part. The controller's share is a budget figure until the gate-level estimate exists (listed in signoff/pending).
   * - R7
     - A hold search at ss_cold need never end, and a first hold that fails leaves nothing to bisect.
     - serious
     - HOLD is the ceiling, counters saturate, CEILING and FAIL_FIRST report the two ends.
     - ``logic`` bench cases never-fails and first-fails: run.
   * - R8
     - The hold search at ff_hot takes 60 to 98 CPU-minutes.
     - serious
     - Ceiling 64 cycles. The bench still needs about an hour of one core, so it is a recorded make target (``make holdsearch``) and the row is listed.
     - ``holdsearch``: not yet run.
   * - R9
     - The read sweep lengthens the hold of later rows, so at ff_hot rows 6 to 15 would fail a linear '1' droop.
     - serious
     - Three cycles a row, WBL parked at VSS in hold, and each row's own hold used by the search and the datasheet.
     - ``scan`` prints each row's lowest '1' and highest '0' at its strobe, every corner: run.
   * - R10
     - A cell that reads '1' with no strike gives a critical charge of zero, which meets the row.
     - serious
     - Each ladder checks its bracket and prints ERROR with no figure when it fails.
     - Fault ``struck_cell_written_one`` (the column driver writes the inverse) with ``fails = "spec:qcrit"``: run at tt on a patched copy, where the bench refused its bracket (208 cells with no strike read wrong), and at every corner by ``signoff run``, where the bench refused its bracket at all five corners. signoff counts a refusal as an error rather than a catch, so the item stands in signoff/pending as a tool row, with tests/test_posts.py as the check of the refusal.
   * - R11
     - The CI budget came to 385 CPU-minutes.
     - serious
     - One transient with a ladder of 48 charges in place of a bisection, offset samples at tt only, the hold search out of CI.
     - CPU time of every bench printed by ``scripts/cpu_time.py`` in CI: run.
   * - R12
     - Bias nodes were not settled at the first write.
     - minor
     - The nodes that charged slowly are gone. The controller waits 128 cycles after raising EN before the first strobe.
     - ``scan`` prints VREF at the first strobe: run. After power-up it is 6 to 14 mV under VREF_IN, because a cold start of the buffer takes longer than 128 cycles (doc/notes/vref_power_up.md). Every cell still read right. Still open.
   * - R13
     - MR at 0.078 um² took 42 mV of the 50 mV offset budget.
     - minor
     - MR is 1.0 um by 0.13 um (0.13 um²).
     - ``offset`` row, 30 samples at tt: run, sigma 14.6 mV, so mean - 3 sigma is -49.0 mV against 50 mV. MR and the comparator pair are the next place to take area.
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
