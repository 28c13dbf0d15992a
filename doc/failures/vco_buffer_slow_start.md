# LO buffer came up some 500 ns after an enable

The first LO buffer took about 500 ns to reach its final output after an enable, and about 150 ns after
each mode change (plain ngspice run of the settle deck at tt, schematic, vco_buffer of commit 52073e7).

Cause: two slow nodes. The sinks' gates (2 x 608/0.5, about 3.6 pF with the 1.8 pF filter) sat on vbb,
which vco_bias charges with 25 uA, and the off-state clamp on the gate reference let go only once vbb was
up. The gate reference then had 10 uA to charge the two 1.8 pF coupling capacitors through their 20 kohm
feeds. A mode change moves the tank's common mode by 50 to 70 mV, and the same 10 uA had to recharge them.

Fix: vbb now drives only three small gates. The buffer copies it onto its own rail into a local diode at
100 uA, which drives the sinks through 2 kohm, and the gate reference runs at 75 uA. The coupling is
1.8 pF again with the larger followers. The LO is within 1 dB about 90 ns after en_a at tt (153 ns from the pin), and the
settling row holds at every corner.
