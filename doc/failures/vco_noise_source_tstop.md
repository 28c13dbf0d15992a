# Random noise source stopped the transient at its end

A trrandom noise source, added to kick the oscillator off its balanced start, made ngspice stop with
"timestep too small" right at tstop in some runs (schematic, first cut of the tuning decks).

Cause: the source's random breakpoints fall anywhere, including a hair before tstop, and the last step
became too small to take.

Fix: a sum of four sines of 5 uV in series with lo_p's 50 ohm load (benches/vco_loads.inc) breaks the
symmetry instead, with no breakpoints.
