# A pin-to-rdy bound read 25 ns negative

A first SDC gave the registered outputs a clk budget as an output delay (set_output_delay -max 28.75 on
every output) and bounded the path from en and mode to rdy with set_max_delay 5. OpenSTA timed that path
at -24.9 ns on the gate netlist, although it took 1.2 ns.

Cause: OpenSTA subtracts a port's output delay from a set_max_delay to that port, so the 28.75 ns ate
the 5 ns bound.

Fix: every port is tied to clk at zero delay, only so that check_setup sees it, and the budgets are
set_max_delay bounds, from the clk clock to the outputs and from en and mode to rdy.
