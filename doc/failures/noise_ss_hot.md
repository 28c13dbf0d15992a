# Noise figure at ss_hot had 0.2 dB of margin

With the core at the first budget of 2.5 mA, the noise bench gave 5.32 dB at ss_hot against the limit of
5.5 dB (`signoff sim signoff/lna.toml noise --corner ss_hot`, schematic).

Cause: the breakdown of `.noise` at ss_hot showed the transistors above half of the source's own noise,
with M1b, M1a and both cascodes ahead of the coil loss. At 85 C and slow corner the input devices run at a
low fT, so their drain noise refers back to the input with a large gain.

Fix: the vg, vca and vcb legs run at 35 uA instead of 25 uA, which puts 3.3 mA in the core in high mode
and 1.27 mA in low mode (operating point at tt). NF at ss_hot fell to 4.6 dB. High-mode power rose by about 1.8 mW (9.8 mW
at tt, against 17 mW). A 4 pF cascode bypass instead of 2 pF was tried too and gained only 0.05 dB.
