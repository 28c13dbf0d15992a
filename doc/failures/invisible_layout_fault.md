# A first layout fault that LVS could not see

The first planted fault for bias_ref swapped the drains of the second M4 and M5 fingers of the pmos
mirror. Those fingers are identical devices on the same gate and source, so the extracted netlist came
out the same, LVS passed, and only the common centroid was broken. The faults check would have counted
it as uncaught.

Fix: the planted fault leaves M2h out of the units wired to the vr and vp buses, a slip of the same kind
(a device missed in a wiring list) that LVS does see, since a unit of M2 then floats.
