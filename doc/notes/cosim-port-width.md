# Port width of the Icarus d_cosim shim

## What was seen

We first wrapped scan_ctrl with one 37-bit input vector and one 90-bit output vector. In a short ngspice 45 transient (no corner bears on it) with adc_bridge and dac_bridge at 50 ps edges, the clock and reset reached the controller, but BUSY appeared on output node 25 instead of its own node. Several upset bits went to the undefined level at the first strobe.

## Cause

The Icarus shim (ivlng) keeps one 32-bit aval/bval word for each port, so bits above 31 are shifted out of range. Within a port it numbers the bits from the left index of the declaration, and the ports follow one another in declaration order.

## Fix

- scan_ctrl_cosim cuts each vector into pieces of at most 32 bits, declared with ascending ranges. With the 39-bit input and the 98-bit output of the controller that reads the reference row, they are din_0 [0:31], din_1 [32:38], dout_0 [0:31], dout_1 [32:63], dout_2 [64:95] and dout_3 [96:97]. A-device input node k is then din[k], and output node k is dout[k].
- d_cosim adds about 1 ns to every output by default. We set `delay=100p` on the model, which brought the outputs to within 0.2 ns of the clock edge through the bridges.

The mapping was checked with every output bridged. A hold of 256 gave the first strobe 268 cycles after the wake edge, and a constant Q of 0xD555 with INVERT high gave UPSET_ADDR 0x0F and 128 upsets.
