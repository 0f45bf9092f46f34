# Controller energy in the waits

The first cut of the microwatt hold kept the settle wait and the host-timed wake on the sequencer's own counter. The sequencer group (state, count, blocks, pre_b, en, armed) was clocked on every edge outside the hold, so each of the 128 cycles of a wake clocked 26 flip-flops. The gate-level estimate (`python3 benches/controller_power.py build/lead/ctl`) gave 512 pJ for the plain scan of HOLD = 10 and 587 pJ for the host-timed scan, against 459 pJ for the first release's controller, whose sequencer had fewer flip-flops.

Cause: the hold was prescaled, but the settle and the wake are waits of the same kind and were still counted one cycle at a time on the whole group.

Fix: every wait (the settle before a short hold's write, the hold, and the wake of a host-timed scan) runs on the 4-bit prescaler, and the sequencer group is clocked only when the prescaler reaches zero. The wake is a hold of 125 cycles. The same estimate then gave 338 pJ (3.02 uA) for the plain scan and 382 pJ (3.38 uA) for the host-timed one.

A long internal hold still costs about 0.72 pJ a cycle (993 pJ at HOLD = 1010 against 1716 pJ at HOLD = 2010). In OpenSTA's report by instance for the HOLD = 2010 run, almost all of it hold cycles, the port buffer that stands for the clock tree took about 0.2 pJ a cycle, the prescaler's four flip-flops about 0.23 pJ and the five clock gates about 0.12 pJ. Holds longer than a few hundred cycles are therefore better timed by the host with CLK stopped (MODE = 2).
