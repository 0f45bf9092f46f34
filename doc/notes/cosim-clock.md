# Controller clock in d_cosim

The first whole-macro scan at tt strobed row 0 at 1166 ns, 111 cycles after the wake edge where the controller counts 128, and its strobes came 20 and 30 ns apart. The same RTL in Icarus alone strobed at 1335 ns. In a deck with the controller alone the error changed with the transient step: 0.1 ns and 0.25 ns gave the right times, 0.2 ns and 0.5 ns did not.

Cause: the clock came from an analog PULSE source through an adc_bridge. When ngspice rejects a time step it backs up, and the XSPICE bridges back up with it, but Icarus behind d_cosim cannot. A clock edge inside a rejected step was then seen twice.

Fix: the controller's clock is made in the event domain by a d_osc at 100 MHz, so no analog step decides where its edges fall. With it the deck with the controller alone gave the same strobe times at steps of 0.1, 0.2, 0.5 and 1 ns. Comparator outputs still cross into the controller through adc_bridges, and they are sampled a full cycle after they settle.

## Time reversal at sf_cold

With the clock in the event domain, the first scan at sf_cold stopped on `Error: time reversal (6e-08->5.99746483e-08) in Icarus Shim VPI!`. The shim compares Icarus's time with the analog time and reports any lead larger than one Icarus tick. The controller's `timescale 1ns/1ps` made that tick 1 ps, so a rejected analog step 2.5 ps behind a clock edge was reported. Both controller files now use `timescale 1ns/1ns`. Every event of the controller falls on whole nanoseconds, and the comparator outputs are sampled a full cycle after they settle, so nothing is lost, and the scan then passed at all five corners.

## Clock stop

The power bench stops the controller's clock in a host-timed hold. The first rig did that with an XSPICE d_and between the d_osc and d_cosim, and the power bench's gate-level DONE then missed the deck's by 1.14 ns against its 1 ns tolerance. In a deck with the controller alone, DONE rose 0.85 ns after its clock edge with the gate and 0.15 ns without it, whatever the gate's delay. The host's clock-run pin now enters d_cosim as one more input bit, and the wrapper rtl/scan_ctrl_cosim.sv ANDs it with the oscillator, so the edge reaches Icarus in the same event and DONE comes 0.15 ns after the edge again.
