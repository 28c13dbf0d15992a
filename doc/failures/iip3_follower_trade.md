# High-mode IIP3 missed the stretch row by 3 dB

The first design gave a model IIP3 of -16.9 dBm at tt and -19.7 dBm at ss_cold. The follower set it: at
2 mA into 50 ohm its third-order term, referred to the LNA's input through the core's 22 dB of gain to d,
was some 250 times the core's own.

Fix, within the power rows: the follower's sink was raised to 3.5 mA in high mode (1.75 mA in low mode),
and Rd was cut from 580 to 207 ohm to spend about 4 dB of the gain's surplus. IIP3 is now -8.4 dBm at tt
and -11.2 dBm at ss_cold, 1.2 dB short there. A sink of 4 mA came within 0.14 dB, but put low-mode power
within 3.3 sigma of its limit under mismatch. The attempts are on the linearity page.
