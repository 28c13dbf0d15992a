# The extracted core made every transient five times slower

With lna_core's layout key in place, a 900 ns transient of the analog blocks at tt took 416 s against
80 s on the schematic (`signoff sim` of a private bench that drives en_a, hi_a and fast from kit
buffers). The whole CI would then have run far over its budget, with power alone at about 21 runs of
several minutes.

Cause: Magic extracts every finger as a device of its own, so the core's 7 transistors became 302 and
the mirror's 70 became 293 fingers. ngspice evaluates each of them at every time point.

Fix: `make extract` folds the fingers of each device back into one line with `m` equal to their count
(`scripts/merge_fingers.py`), and signoff/lna.toml simulates that netlist, which signoff matches against
the schematic. The folded and the finger-by-finger netlists gave the same gain and settling figures to
the last printed digit, at 80 s against 416 s for the core and 109 s against 327 s for the bias blocks.
The first try wrote nf instead of m, which ran just as fast but read S21 0.26 dB low. The kit's nfet
bins on the total width, so a device written as nf = 64 with w = 320 takes the wide-device bin, and in
an operating point it carried about 30% more current at the same gate voltage than 64 single 5 um
fingers. With m, each line keeps the 5 um finger and its bin.
