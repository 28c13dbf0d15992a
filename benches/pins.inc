* Pin drivers for the transient benches
* Each pin is a kit buffer on its own rail, fed through 50 ohm by a tanh step
* with the slope of the clk sine, so a pin lags its source time about as much
* as clk lags its sine. These sources have no breakpoints. With PWL pins a
* time point could land 2e-21 s short of a corner, and the step left to reach
* it did not converge ("timestep too small").
vpin vpin 0 {vddd}
.func rising(t0) {0.5 + 0.5 * tanh(2 * 3.14159265 * (time - t0) / tck)}

* Reset
brst rsts 0 v = {vddd} * rising(15n)
rrst rsts rsti 50
xrstbuf rsti 0 0 vpin vpin rst_n sky130_fd_sc_hd__buf_2
