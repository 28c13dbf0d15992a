# Operating point of the VCO failed at some corner

Every operating-point method (plain Newton, gmin stepping, source stepping) failed on vco_analog at some
corner, with "out of range for cosh" from cap_var_lvt, and signoff voids a run that prints an error
(schematic, first cut of the tuning decks).

Cause: the varactor's charge has log(cosh(v / 0.125 V)) terms, and an operating-point iterate far from
the solution overflows them.

Fix: the VCO decks start from zero with `uic`, with the supplies rising as tanh steps over a few ns
(B-sources), and vtune moves in smooth tanh steps (a PWL corner drove the varactor's internal node out of
range too). The loop bench, which needs true operating points for its ac runs, takes them from a
transient from zero (`optran`). vtune reaches the varactors through 100 ohm and 20 pF, the output of the
loop filter, in the tuning, settling and current decks.
