# The drawn core cost the input match

The first extraction of lna_core left the whole LNA with low-mode S11 at -6.7 dB (limit -6) and the
noise figure at ss_hot at 5.05 dB (limit 5.5), against -9.4 dB and 4.39 dB on the schematic without wire
loads (`signoff sim` of sp_low and noise with and without the core's layout key, other blocks schematic).

Cause: the core's wiring adds about 190 fF on g, of which about 90 fF goes to the substrate. That lowers
the input resonance and the effective fT of the input, so Re(Zin) falls in low mode, where it already sat
below 50 ohm by design. Retuning Ld (6 to 7.5 nH) moved low-mode S11 by under 0.1 dB.

Fix: Lg from 4.5 to 3.9 nH and Ls from 0.6 to 0.9 nH, chosen from a sweep of both at ss_cold, ss_hot and
ff_cold on the extracted core. The worst low-mode S11 came to -8.56 dB, high-mode S11 to -10.84 dB, the
noise figure at ss_hot to 4.91 dB, and the high-mode S21 at ss_cold to 15.6 dB.
