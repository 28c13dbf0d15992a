# ngspice stopped at clk edges in mismatch samples

Two of the twenty mismatch samples of the power bench stopped with "Timestep too small" at a falling edge
of the pulse clock (for example at 1171.875 ns, 37.5 periods), blaming the node of a pin source. The same
samples rerun by hand failed the same way, and the other eighteen passed.

Cause: a simulator weakness, not a circuit fault. ngspice 45 puts a breakpoint at each corner of a pulse
source, and with the kit's flip-flop cells switching on those edges the step control collapsed in some
draws. A 10 ps step limit failed the same way on a single flip-flop cell.

Fix: every transient bench drives clk from a sine at 32 MHz squared up by a sky130_fd_sc_hd__buf_2. The
clock keeps real edges from a kit cell, and the source has no breakpoints. Both failing samples then ran
through.
