# Icarus pitfalls in the logic testbench

We hit three problems in Icarus Verilog 13 while bringing up rtl/tb_scan_ctrl.sv. None of them is a fault of the controller, but each one made the bench report nonsense.

- `$isunknown` of a concatenation returned 1 for fully known operands (for example `$isunknown({a, b})` with a 4-bit and a 1-bit value). The model then ignored every write and read back all zeros, which gave 128 upsets in a clean scan. We call `$isunknown` on each signal separately.
- A `return` from inside nested `for` loops that declare their own loop variables crashed vvp with a segmentation fault, and buffered output was lost. The reference search sets a flag and returns after the loops.
- The strobe, RSL and the mirror load change on the same clock edge, and the order in which the model sees them inside that time step is not defined. The model therefore checks the read protocol 1 ps after the strobe edge and accepts an RSL released by that same edge.

Every check was then shown to bite with deliberate changes to a copy of the controller: a hold one cycle long, no inverse checkerboard, data moving with a row selected, reversed column priority, no write delay for short holds, a restart on START while busy, a wrapped doubling, EN left on, a wrong margin, a bisection stopped early, FAIL_FIRST skipped and a register without reset. Each change either raised `failures` or stopped the run with an ERROR line, and the missing reset also raised `unknown_outputs`.
