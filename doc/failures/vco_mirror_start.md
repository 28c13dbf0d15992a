# Mode legs slow to start at l = 2

At l = 2 um the iref diode and mode legs halved the mode currents' mismatch, but their gates took some
60 ns to charge from iref after an enable, a large part of the 300 ns that the settling row allows
(settle deck, schematic, first cut).

Fix: l = 1 um for the iref diode and the mode legs. Their share of the current spread is left to the
reference's redesign, which also sets the VCO's iref.
