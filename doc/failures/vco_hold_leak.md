# The held tail bias leaked away at 85 C

Outside the settling window vtail holds on about 1.75 pF (the core tail's gates and the pmos capacitor in
vco_bias). At ff, 1.9 V, 85 C it rose from its sampled 0.68 V by 17.7 mV/us in high mode, and the core
current, the swing and the LO fell within tens of microseconds of an enable, while the frequency walked
up out of the band (hold bench at 85 C and the burst bench, schematic). At tt and 85 C it rose by
2.4 mV/us. No bench saw it, because every VCO deck ended within 1.2 us of an enable, and the sign-off
corners put fast transistors only at -40 C, where the leakage is some 3,500 times less.

Cause: the power-down clamp from vdda to vtail (pfet_01v8, 4/0.15 um, gate on en_a) is off while the VCO
is enabled, but at l = 0.15 it leaks 31 nA in subthreshold into the held node at ff, 1.9 V, 85 C. Its
leakage was also the largest part of the bias term of the phase-noise estimate, -132.6 dBc/Hz at tt.

Fix: the clamp is drawn 4/0.5 um. The held node then takes at most 2.3 uV/us at 85 C, most of it ngspice's
gmin of 1 pS across each junction on the node, and the bias term falls to about -144 dBc/Hz at tt. A
1/0.5 um clamp leaked as little, but it pulled vtail up so slowly as the supplies rose that the tuning
deck at ss_hot stopped in the varactor model ("out of range for cosh") 50 to 80 ns into the run.
