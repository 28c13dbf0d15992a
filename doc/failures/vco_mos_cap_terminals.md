# MOS capacitors wired with gate and drain swapped

The first vco_bias had its MOS capacitors (the loop's compensation and the hold capacitor) written with
the gate on the supply and the drain on the node, so the node saw junction and overlap capacitance
instead of the gate's (schematic, first cut).

Cause: a capacitor written as `xc node vdda ...` by habit from two-terminal capacitors, where the kit's
transistor takes drain, gate, source, body in that order.

Fix: each MOS capacitor has its gate on the node and drain, source and body on the rail
(`xcf vdda vtail vdda vdda`). The loop bench's netlist rewrite leaves devices with drain and source on one
net in place, so a capacitor is never mistaken for the replica tail.
