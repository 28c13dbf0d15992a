# LO output in low mode under -15 dBm at the slow corners

With the 5 nH tank, 64 varactor units a node and 1.9 mA a side in the buffer, low mode gave -17.1 dBm at
ss_cold and -16.6 dBm at ss_hot at the low end of the band (tune_low, vtune 1.25 and 1.6 V, schematic).

Cause: at high vtune the varactors are in accumulation, where their Q falls to 9 to 15, and with about
half of the tank's capacitance in them the tank's swing in low mode fell to 0.29 V peak differential.
The buffer, biased from the constant-gm iref, runs 30% below its tt current at ss_cold, close to the
class-A limit for the load current it must deliver.

Fix, in steps, each run at the four corners (tune_low and tune_high, schematic):

| step | worst low-mode LO | worst high-mode phase noise |
|---|---|---|
| 5 nH, 64 units, followers 110 um, sinks 1.9 mA | -17.1 dBm, ss_cold | -115.7 dBc/Hz, ss_hot |
| 6 nH, 64 units | -15.7 dBm, ss_cold | not run |
| 6 nH, 56 units, followers 200 um, 1.8 pF coupling, sinks 2.3 mA | -13.6 dBm, ss_cold | -114.6 dBc/Hz, ss_hot |
| 5.5 nH, 56 units, same buffer | -14.5 dBm, ss_cold | -115.5 dBc/Hz, ss_hot |
| the same with the bias legs trimmed (`signoff run` of commit 923e65d) | -14.3 dBm, ss_cold | -115.3 dBc/Hz, ss_hot |

The larger coil gives more swing in low mode, where the swing is set by the current, but in high mode,
where the supply sets the swing, it lowers the tank's charge and with it the phase noise margin. 5.5 nH
meets both rows, by about half a dB each.
