# Reset test missed a first stage without reset

A mutant of lna_ctrl whose first synchroniser stage had no reset passed the first version of the reset
test on the RTL.

Cause: the case with a short reset between two clk edges made the pins known 12 ns before the reset, and
a clk edge fell in between. The unreset stage had already taken known pins when the reset came, so
nothing unknown was left for it to pass on.

Fix: the pins of that case stay unknown until the reset is asserted. The stage then still holds an
unknown value at release, and en_a and hi_a show it at the first edge. The same mistake is kept as a
planted fault for the reset test.
