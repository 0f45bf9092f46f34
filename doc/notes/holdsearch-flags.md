# Hold-search result flags

## What was seen

The first `make holdsearch` run at ff_hot on the extracted array ended its transient 20 ns after DONE rose (8.27 us), but its post script failed with "the table has no column fail_first0", so the run gave no figure.

## Cause

benches/holdsearch_post.py read FAIL_FIRST and CEILING as one-bit words through `readout.word`, which looks for bit columns named with an index (fail_first0). The rig saves the two single pins without one. The post script had only been run on its own before, and no test fed it a table.

## Fix

`readout.flag` reads one logic pin, refusing a level between the rails and a missing column, and `readout.word` is built on it. The post script uses it for FAIL_FIRST and CEILING. tests/test_posts.py now runs the post script on small tables with a known HOLD_FOUND, with each flag set in turn, without DONE and without a flag column. Rerunning the fixed script on the first run's rawfile gave HOLD_FOUND = 36 cycles and CEILING = 1, and the whole run was then repeated (sweeps/holdsearch_ff_hot.txt).
