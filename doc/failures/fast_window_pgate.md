# Enable at ss_cold did not settle in 400 ns

With the first mode_mirror, settle_en at ss_cold printed its whole segment length (400 ns) for both
enables into high mode, with the gain still 1.17 dB under its static value at the end of the segment
(`signoff sim signoff/lna.toml settle_en --corner ss_cold`, schematic). settle_mode passed at the same
corner in 182 ns.

Cause: every leg of the mirror, the fast legs included, hangs on the pmos gate node pgate, which rests at
vdda while the LNA is off and carries about 1.2 pF of gate. A probe of the bias nodes showed pgate still at
1.68 V when fast rose and reaching its value only 70 ns later, pulled down by iref alone (7 uA at
ss_cold). The two-period fast window was over before the legs carried their current, and vg then climbed
on the normal legs (about 25 uA each at ss_cold) until about 400 ns.

Fix: while fast is high, a resistor sinks about seven times iref from pgate into a pmos diode seven times
MP0, so pgate lands near its final value within about 5 ns of fast, independent of the reference. With
it, vg was within 2% of its final value 45 ns after fast rose, and settle_en at ss_cold came to 184 ns.
