# vg replica lost a third of stage A's current

The first mode_mirror set vg with a plain diode-connected replica of M1a at 1:36. At tt M1a carried
0.56 mA instead of 0.9 mA and the high-mode S21 came out near 8 dB (schematic, plain ngspice op at tt).

Cause: at l = 0.15 um, drain-induced barrier lowering is strong. The diode replica sits at Vds = vg
(about 0.68 V) while M1a sits under its cascode at about 0.3 V, so at the same vg the replica carries more
current per um and vg settles too low.

Fix: the replica got its own cascode (a 1:36 copy of M2a on vca), so its drain sits where M1a's does.
M1a then carried 0.87 mA at the same leg current.
