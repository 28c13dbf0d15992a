# Loop gain broken at the wrong node

The first loop bench broke the replica loop at the OTA's input. Its figure was not the loop's gain
(schematic, first cut).

Cause: x, the replica's drain, also reaches the OTA's other input through the 10 kohm to vcm, so a break
at the input left that inner path closed.

Fix: the loop is broken at the replica tail's gate, where the only path is the OTA's output, with
Middlebrook's voltage and current injections. The bench's rewrite of vco_bias has its own tests.
