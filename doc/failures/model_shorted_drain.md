# The model missed low mode by 6 dB with the drain shorted

The model's first cut took the core as a transconductance from its input pin to a drain held at AC ground,
and its drain node and the follower as loads on that current. At tt the model's high-mode S21 came within
0.04 dB of the whole circuit, but its low-mode S21 read 15.8 dB against 9.9 dB. The short-circuit
transconductance came out the same in both modes (30 mS), because the degeneration sets it. In low mode
stage B's cascode is off and its M1b sits in triode, so the drain's swing couples through M2b's
capacitances into the source node and feeds back on the input. With d held still, the bench never saw it.

Fix: the core with Ls, Ld and Rd is now a two-port, measured by its four Y-parameters between ideal ports
(model/decks/stage.sp), and the model solves the two-port with the follower's admittance as its load. Both
modes then agree within 0.01 dB at every corner.
