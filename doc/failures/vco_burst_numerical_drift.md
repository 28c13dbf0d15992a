# The held tail walked in long transients

In transients of several microseconds the held vtail walked down by 0.2 to 2.6 mV/us at tt and ss at 85 C,
although its leakage gave a rise of at most a few mV/us (original clamp) or a few uV/us (clamp at l = 0.5).
The rate changed with the time step and the tolerances: with the clamp at l = 0.5 and ff, 1.9 V, 85 C,
over 1 to 3 us, trapezoidal at 40 ps and reltol 1e-4 gave -0.16 mV/us, Gear at 40 ps -0.46 mV/us,
Gear at 20 ps -2.2 mV/us (at tt, 85 C), and Gear at 40 ps with abstol 1e-15 -0.08 mV/us (plain ngspice
runs of a 3 us enable, schematic).

Cause: vtail floats once the window has shut, and it is coupled to the tail's drain, which swings at twice
the carrier. Each time step leaves a Newton residual on the node within the tolerances, and over 10^5 steps
the residuals add up to a drift. abstol at its default of 1 pA alone allows some 0.6 mV/us on 1.75 pF.

Fix: the burst decks run Gear with abstol at 1 fA. The walk that is left, about 0.08 mV/us, is the
simulator's and is counted in the burst's rows, where it costs some 4 mV over 50 us. The hold bench takes
the drift from the leakage at the operating point instead, where no step is involved. Gear at 40 ps reads
the frequency some 5% low, so the burst's windows are compared with each other and the band stays the tune
decks' figure.
