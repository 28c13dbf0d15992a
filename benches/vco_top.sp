* top: the whole VCO with lna_ctrl as kit cells at transistor level, enable into high mode
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice
.include $ROOT/blocks/vco_top.spice
* Sparse rather than KLU, because with KLU the run stopped with "timestep too
* small" as the core's tail turned on, Newton throwing the varactors' internal
* nodes some 100 V off (cosh overflow), at a 10 ps step and with gear as well.
* reltol 3e-3 moved the frequency by 0.7 MHz and rdy's delay by 0.06 ns at tt,
* for about an eighth less CPU in the one bench with lna_ctrl as transistors.
.option sparse reltol=3e-3
.include $ROOT/benches/vco_loads.inc

.param tck=31.25n
.include $ROOT/benches/clock.inc
.include $ROOT/benches/pins.inc
* Supplies from zero, as in the other VCO decks
.func vstep(t0) {0.5 + 0.5 * tanh((time - t0) / 0.3n)}
bvdda vdda 0 v = {vdd} * vstep(2n)
bvddb vddb 0 v = {vdd} * vstep(2n)
bvddd vddd 0 v = {vddd} * vstep(2n)

* Pins
* en rises 2 ns after a rising clk edge, the longest synchroniser delay.
ben ens 0 v = {vddd} * rising(33.25n)
ren ens eni 50
xenbuf eni 0 0 vpin vpin en sky130_fd_sc_hd__buf_2
vmode modes 0 {vddd}
rmode modes modei 50
xmodebuf modei 0 0 vpin vpin mode sky130_fd_sc_hd__buf_2
vtune vtune 0 0.9

xdut vtune lo_p lo_n en mode clk rst_n rdy vdda vddb vddd 0 vco_top
cload rdy 0 20f

.control
set wr_vecnames
set wr_singlescale
save rdy xdut.xana.vo_p xdut.xana.vo_n
* uic: every operating-point method drove the varactor model out of range on
* the way at some corner.
tran 20p 460n 0 20p uic
wrdata top.txt rdy xdut.xana.vo_p xdut.xana.vo_n
.endc
.end
