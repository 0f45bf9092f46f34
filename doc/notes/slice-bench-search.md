# Read slice bench: a search that halved the wrong way, and a time step too small

## What was seen

- The first run of the halving deck (benches/read_slice.sp) at tt ended in the post script's error "the trip is only known between -150.4 and -1.2 mV". After the first halving every trial moved the upper bound, and ngspice left a file named `half` in the run folder.
- With the search fixed, one of 30 samples at fs_hot stopped on "Timestep too small ... trouble with node pbias" at 12.35 ns of its last trial, just after the judged strobe, where RBL sits within a millivolt of the trip. The same sample under the long-pair fault stopped the same way at tt, so signoff counted no catch.

## Cause

- In an ngspice control block, `let low_q = q_first > half` is a `let` whose output goes to the file `half`, so low_q took the value of q_first. Inside `if`, as the other decks use it, `>` is parsed as a comparison.
- A trial near the trip leaves the latch close to its balance point for a while, and the comparator's nodes hold a few femtocoulombs, under ngspice's default charge tolerance of 10 fC. The time step then collapsed.

## Fix

- The deck compares with `gt` in every `let`. The post script takes the offset from the trials' own waveforms and fails on a bracket wider than 2 mV or on decisions that overlap, so a search that goes wrong cannot give a figure.
- The deck sets `chgtol=1e-16`, and PBIAS carries 360 fF, the gates of the other fifteen mirror loads. The same sample then ran through, and 150 samples over the five corners gave no error (build/lead/rs_corners2).
