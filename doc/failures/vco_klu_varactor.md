# Varactor model out of range under KLU in some runs

One mismatch sample in twenty of the current bench, and the top-level bench at tt, stopped with
"out of range for cosh" on a varactor's internal node and then "timestep too small".

Cause: cap_var_lvt's charge has log(cosh(v / 0.125 V)) terms, which overflow once a Newton iterate puts
some 100 V across the varactor. With the KLU solver a few iterates did so as the tail turned on. Gear
integration avoided it too, at 1.5 times the CPU time and with 2% of numerical frequency shift.

Fix: the current and top decks use ngspice's sparse solver (`.option sparse`), at the same CPU time as
KLU. The phase-noise decks, which need true operating points, use Sparse with gmin at 1e-11 S, since
their operating point at ff_cold in low mode overflowed the model with the default 1e-12 S in gmin
stepping, and more gmin steps left a singular matrix at ss_cold. The tuning and settling decks keep KLU
and ran clean at the four corners. vtune reaches the varactors through 100 ohm and 20 pF in the tuning,
settling and current decks, since an ideal source on vtune gave the same error at ss_cold.
