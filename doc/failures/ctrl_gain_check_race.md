# Gain check of ctrl_tb failed on correct logic

The first run of the random testbench of lna_ctrl reported rdy high while the model's gain was that of
the other mode, six times in 4,577 clk periods, on RTL that the directed test passes. Each failure fell
exactly on a mode edge.

Cause: the model samples its gain every 10 ps, and the bench checked rdy whenever gain_db changed. When a
pin edge landed on a sample, the check could run after mode had moved but before the continuous
assignment of rdy had followed it, so it read the old rdy against the new mode. A first fix waited 1 ps,
which only moved the race to pin edges 1 ps after a sample.

Fix: the bench runs at 100 fs precision. Pins, clk edges and the model's samples all fall on whole ps, and
every gain check waits half a ps, so it reads settled values and cannot coincide with any of them.
