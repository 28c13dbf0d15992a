# Settling measurement took the disable for a mode change

The settle bench's measurement stopped with "segment from 861.1 to 861.3 ns is shorter than 100 ns"
(`signoff sim signoff/vco.toml settle --corner tt`, schematic).

Cause: the deck lowers hi_a with en_a, as lna_ctrl does, and the two kit buffers let hi_a cross its
threshold 0.2 ns before en_a. The measurement counted that edge as a mode change while enabled.

Fix: a mode edge less than 5 ns before a fall of en_a belongs to the disable. Two tests cover it, one with
hi_a 2 ns ahead (no event) and one 10 ns ahead (an event, and a too-short segment that fails).
