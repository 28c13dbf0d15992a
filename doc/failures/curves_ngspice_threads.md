# ngspice takes two threads per bench under signoff sim

ngspice evaluates devices on two OpenMP threads when `num_threads` is not set, which the control logic
page notes as CPU time near twice the wall time. The decks that signoff writes do not set it either,
because signoff/lna.toml has no `[spice] init`, so `signoff sim -j 2` would have kept four cores busy.

Fix: the datasheet runs point HOME at build/datasheet/ngspice, which holds a `.spiceinit` with
`set num_threads=1`. ngspice reads that file at start, and each of the two ngspice processes of a run then
showed a single thread. signoff itself starts Python with -I, which ignores the user packages under HOME.
