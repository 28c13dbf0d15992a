# Power-down current through the OTA's input pair

With en_a low the VCO drew 167 uA from vdda at tt (pd bench, schematic, first cut).

Cause: the power-down clamps put vloop at vdda and left x and vcm at vss. The OTA's lvt pmos pair then
conducted from its output, through the pair, into the inputs' paths to vss.

Fix: x and vcm are clamped to vdda with vloop, and vcm's diode is opened at its source by a series nfet
on en_a, so no path is left through the pair. The power-down current at 85 C is now 0.19 uA at ff_cold
and 0.03 uA at tt (pd bench, the stretch row).
