# Mirror ratios off by the kit's model bins

Two mirrors of the first VCO cut gave currents far from their ratio: the buffer's 100:1 sink copy of a
4 um diode (w=4 nf=2) gave 1.9 mA where 1 mA was aimed, and some sizes of the bias legs (an nfet of
w=4 l=1 nf=2, a pfet of w=6 l=1 nf=2) were rejected by the kit's models (schematic, plain
ngspice runs of the first cut).

Cause: the kit's transistor models are binned by width and length, and ngspice picks the bin from the
device's size, so a diode and its copy of another finger width or total width can fall into bins whose
parameters differ.

Fix: every mirror in vco_bias and vco_buffer uses one finger width for the diode and its copies (2 um for
the nfets, 2 um or 5 um for the pfets), and every diode is 7 um or wider. The core's nmos pair has 2 um
fingers, those of the common-mode replica in vco_bias.
