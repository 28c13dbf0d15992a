# Input and drain resonances fell near 2.1 GHz

With the first coil values (Lg = 6 nH, Ld = 8 nH) the whole LNA at tt matched best at 2.0 GHz and its gain
peaked at 2.15 GHz, leaving S11 at -8.7 dB and S21 at 11 dB at 2.4 GHz (schematic, `.sp` at tt in a
plain ngspice deck).

Cause: the hand estimate took only the device capacitance. The MIM DC block, the bypass switch, the wire
loads and the cascode drains added enough capacitance to pull both resonances down by about 15%.

Fix: Lg = 4.5 nH and Ld = 7.5 nH. Rd was raised to about 620 ohm at the same time to recover gain in low
mode, which had been 2.5 dB.
