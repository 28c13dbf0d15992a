# Replica matched at DC left the oscillating core 10 to 36% high

With the replica's pmos copy sized at the core's DC current density, the oscillating core drew 10 to 36%
more than 60 times the replica's current over the corners and modes (tuning decks, schematic, first cut).

Cause: the core's tail node vt sits 0.13 to 0.27 V below its DC balance while the core oscillates, since
the pmos pair conducts in pulses. The replica sees only the DC balance, so its tail had more voltage
across it than the core's.

Fix: the replica's pmos copy has three fingers where one would match the core's density at DC, which
lowers its gate-source drop and brings vtr near the oscillating vt. The core now draws 1.93 and 0.85 mA
in all at tt against the 1.8 and 0.75 mA programmed, the rest being the bias and the reference.
