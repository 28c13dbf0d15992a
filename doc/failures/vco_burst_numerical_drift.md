# The held tail walked in long transients

In transients of several microseconds the held vtail walked by 0.1 to 4 mV/us, mostly downwards, although
its leakage gives a few uV/us once the clamp is at l = 0.5 (hold bench). The rate changed with the method,
the step and the tolerances, and from corner to corner. With the clamp at 4/0.5 um, Gear at 40 ps with
abstol 1e-15 walked it by -0.004 mV/us at tt, 85 C but by -0.44 mV/us on average over 50 us at ss_hot,
and at ss_cold it ran 0.7 V down within the 50 us, the core current tripling. Gear at 20 ps walked faster
than at 40 ps (plain ngspice and signoff sim runs of the burst decks, schematic). No warning was printed.

Cause: vtail floats once the window has shut, and it is coupled to the tail's drain, which swings at twice
the carrier. Each time step leaves a Newton residual on the node within the tolerances, and over 10^6 steps
the residuals add up. More steps add more, so a shorter step does not help, and abstol at its default of
1 pA alone allows some 0.6 mV/us on 1.75 pF.

Fix: the burst decks run the trapezoidal rule at 40 ps with reltol 3e-4, abstol 1e-15 and vntol 1e-9. Over
the first 6 us of an enable into high mode the held vtail then moved by -0.008 mV/us at ss_cold and
-0.0004 mV/us at ss_hot, for about three times the CPU of reltol 3e-3. Gear with reltol 1e-4 did as well
at ss_hot but took some ten times the CPU, and the trapezoidal rule with reltol 1e-4 stopped at ss_cold in
the varactor model ("out of range for cosh"). The hold bench takes the drift from the leakage at the
operating point, where no step is involved.
