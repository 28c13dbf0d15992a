# ngspice crashed measuring after `.sp`

A tuning deck that ran `sp` and then `meas sp ... when s11db=s11min` on the S-parameter vectors ended in a
segmentation fault, with no figure printed (ngspice 45, plain deck at tt). The same circuit ran `sp` with
`print` and without `meas` cleanly.

Cause: a simulator fault in `meas` on the vectors of an `.sp` analysis. It was not chased further.

Fix: the sp benches write the four S-parameters with `wrdata`, and the figures are computed by
`benches/lna_measure.py`, which has its own tests. No bench uses `meas` after `sp`.
