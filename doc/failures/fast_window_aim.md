# The fast window aimed the bias nodes low

With the first mode_mirror, settle_en at ss_cold settled in 184 ns, most of it after the fast window. A
probe of the bias nodes through the first enable (`signoff sim` of a copy of settle_en that saves vg, vca,
vcb, vbf and pgate, ss_cold, schematic) showed, at the moment fast fell, vg 28 mV and vbf 27 mV below
their final values and vca and vcb 10 mV below, with the gain at 11.8 dB against a final 15.7 dB. As fast
fell, pgate jumped 35 mV up, the legs lost a quarter of their current for some 30 ns, and the gain dipped
again before it climbed on the normal legs.

Causes, each found by a static operating point of the mirror with fast high against fast low:
- The vg fast replica had no cascode, so at l = 0.15 its higher drain voltage (drain-induced barrier
  lowering) let it carry more current than the main replica at the same vg.
- The vbf fast leg ran at the low-mode current density in both modes.
- The vca and vcb fast resistors (w = 1, l = 4.52) were 1/4.49 of the main ones, not 1/4, because of
  the resistor's end resistance.
- The resistor kick of pgate ran through the whole window and did not track iref. pgate sat 13 mV low
  at ff_cold and 6 mV high at ss_hot, which put vca 45 mV high at ff_cold.
- The switches in the fast legs had no counterpart in the main legs, so their drops shifted the aim by
  3 to 7 mV.
- The fast pmos are switched at their drains. As fast falls their drains rise to vdda, and the gate
  charge that this takes lifts pgate.

Fixes: each fast leg is now four copies of its main leg, cascode and resistor included, every switch in a
fast leg has a scaled copy in its main leg, and the vbf fast leg has a second half enabled by hi_a. The
kick now ends once iref carries half its final value, as sensed by a copy of iref against one pmos unit on
pgate, so the rest of the window runs from iref alone, and a mode change gets no kick at all. pgate's
diode carries four times iref, which puts its pole near 5 ns, and 15 fF from pgate to fast cancels most
of the turn-off charge. The aim (benches/mode_mirror_alone.sp) is now within 0.93 mV at every corner, and
the probe at ss_cold shows the gain 0.4 dB under its final value when fast falls and no dip after.
settle_en at ss_cold then settled in 73 to 102 ns and settle_mode in 72 to 86 ns (schematic, before the
bench changes of the same step).
