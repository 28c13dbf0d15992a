# ctrl_tb spent its time in the model's settling loop

The random testbench of lna_ctrl first took 248 s of CPU for 4,577 clk periods on the RTL, although the
logic is a few dozen cells.

Cause: the model stepped its gain every 10 ps from a free-running loop, and evaluated its RF path, with
two calls of the two-port solution, at every step in which the gain moved. After en_a falls the gain
decays towards 0, which a double never reaches before it underflows, some 745 time constants later
(1.7 us with the tt fit). The testbench disables the LNA about a hundred times, so most of its run went
into RF samples with no RF input.

Fix: the model computes each mode's gain once, steps the gain only while it moves (0.1 ns steps, ending
when it is within 1e-6 of its target), and runs its noise loop only when the noise is on. The testbench
then runs 1,000 sequences on the RTL and on the gates in a few seconds, five times the periods of the
first version.
