# The pmos tail runs in saturation, not in triode

The plan's core, after Hitko's CMOS VCO, has its pmos tail in triode. The drawn tail (2 x 150/0.5 um,
pfet_01v8) runs in saturation at every corner in both modes, with 0.5 to 0.7 V across it and about
0.3 V of overdrive (plain ngspice runs of the settle deck at the four corners, schematic).

Cause: the tail's drain-source voltage is what the supply leaves after the pair, about 0.65 V at tt, so
a triode tail needs more than 0.65 V of overdrive. Two variants were run at the four corners:

| variant | high mode | low mode | other |
|---|---|---|---|
| pfet_01v8_lvt 2 x 39/1 um, replica 1.3/1 | triode at tt, ss_cold, ss_hot, saturated at ff_cold | saturated at every corner | core current 18% above its programmed value at ss_cold, current sigma 5.7% at ff_cold |
| pfet_01v8 2 x 150/1 um, replica 5/1 | saturated | saturated | high-mode phase noise 1.2 to 2.5 dB worse than at l = 0.5 |

Low mode carries 40% of high mode's current, so a tail sized for triode in high mode is back in
saturation in low mode, and vco_core has no mode pin that could switch half of it off. In triode the
tail's current also follows its drain voltage, where the replica and the oscillating core differ.

Kept: the saturated tail at l = 0.5. The replica loop sets its current all the same, and the phase-noise
estimate counts its channel noise. The item stands in `signoff/pending`.
