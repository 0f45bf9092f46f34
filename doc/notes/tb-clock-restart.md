# Clock restart in the logic bench

The first logic bench with host-timed scans reported 48 failures, all from the strobe monitor: every row of two host-timed scans was strobed half a cycle off its expected time (row 0 held 1845 ns where 184 or 185 cycles were due).

Cause: the bench's clock toggles on a 5 ns grid while clock_on is set. The host-timed case stopped the clock on a falling edge and set clock_on again a whole number of periods later, in the same time step as the clock process. Which of the two ran first decided whether the clock restarted high or low, so the restart could shift the clock by half a period. The controller itself was right. The older stopped-clock case restarts on the grid as well and passed.

Fix: the bench restarts the clock 1 ns off the grid, so the next edge keeps the clock's phase. The host-timed cases then passed, and so did every other case.
