# Transients stopped at some pin edge times

settle_en with its first enable at 57.5 ns or 61.5 ns after start stopped at that edge with "Timestep too
small" (trouble with node vmode#branch), at tt on the schematic, while 58.5 ns and 64.5 ns ran through.

Cause: after each corner of a PWL source ngspice restarts with a tenth of the maximum step and then runs
at the maximum step, so the time points lie on a lattice tied to that corner. A later corner a round
number of ns away can land on the lattice to within rounding. At 57.5 ns the last time point fell
2.0e-21 s short of the corner, and the step left to reach it did not converge. The edge at 59.5 ns, on
the same lattice, failed too. A 15 ps step ran through, and the Gear method and a 1 ns edge failed as
before, so neither the edge nor the integration was at fault.

Fix: every pin is driven like clk. A tanh step with the slope of the clk sine feeds a kit buffer through
50 ohm (`benches/pins.inc`), so no source in the transient benches has a breakpoint. `make edge-sweep`
runs the enable edge over nine phases of one clk period at tt and ss_cold, and all 18 runs completed.
settle_en keeps its third enable 5 ns before a clk edge, a phase that used to stop the transient.
