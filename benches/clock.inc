* clk for the transient benches
* A sine squared up by a kit buffer gives real edges with no source
* breakpoints. ngspice stopped with "timestep too small" at the breakpoints
* of a pulse clock in some mismatch samples.
vclk clks 0 sin({vddd/2} {vddd/2} {1/tck} 0 0 0)
rclk clks clkin 50
xclkbuf clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
