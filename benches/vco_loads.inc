* LO loads, 50 ohm to ground on each side
* A transient is noiseless, and a symmetric tank would start from rounding
* errors at a time that depends on the step. lo_p's load carries a dither of
* four incommensurate tones around the carrier, 5 uV each, about its own 4kTR
* noise in the tank's bandwidth, so the core starts as soon as it can. A seeded
* trrandom source did the same, but stopped every run at its last time point
* with "timestep too small" in the varactor model.
bdither lnp 0 v = 5u * (sin(2 * pi * 1.73g * time) + sin(2 * pi * 2.29g * time + 1)
+ + sin(2 * pi * 2.71g * time + 2) + sin(2 * pi * 3.37g * time + 3))
rlp lo_p lnp 50
rln lo_n 0 50
