* lna_ctrl's outputs en_a, hi_a and fast, each from a kit buffer on the logic rail vddd
* Each source is a tanh step with the slope of the clk sine, as in pins.inc, so
* the transient sees no breakpoints.
.param tck=31.25n
.func rising(t0) {0.5 + 0.5 * tanh(2 * 3.14159265 * (time - t0) / tck)}
ren ens eni 50
xenbuf eni 0 0 vddd vddd en_a sky130_fd_sc_hd__buf_2
rhi his hii 50
xhibuf hii 0 0 vddd vddd hi_a sky130_fd_sc_hd__buf_2
rfast fss fsi 50
xfastbuf fsi 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
