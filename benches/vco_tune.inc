* Tuning, pushing and device stress of vco_analog, one mode a run
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice
* reltol 3e-3 moved the band's ends by under 1 MHz at tt and ss_cold, for
* about 40% less CPU. The pushing, a difference of two segments, moved by up
* to 6%.
.option klu reltol=3e-3
.include $ROOT/benches/vco_drive.inc
.include $ROOT/benches/vco_loads.inc

* Supplies
* The run starts from zero with uic and the supplies rising over a few ns,
* because every operating-point method drove the varactor model out of range
* on the way at some corner, which ngspice reports as an error. vdda drops by
* 50 mV for the last segment, which gives the pushing.
.param tstep=12n t0=200n
* The decks' .control blocks take these times as numbers: keep them in step.
.func vstep(t0) {0.5 + 0.5 * tanh((time - t0) / 0.3n)}
bvdda vdda 0 v = {vdd} * vstep(2n) - 0.05 * vstep(t0 + 8 * tstep)
bvddb vddb 0 v = {vdd} * vstep(2n)
bvddd vddd 0 v = {vddd} * vstep(2n)

* Pins
* An enable at 10 ns with fast high for two clk periods, as lna_ctrl drives
* them. The settling window closes about 110 ns after fast falls, so the
* steps start from the held tail bias.
ben ens 0 v = {vddd} * rising(10n)
bhi his 0 v = {vddd * mode_high} * rising(10n)
bfast fss 0 v = {vddd} * (rising(10n) - rising(72.5n))

* vtune steps
* 0 and vdd give the device stress, 0.2 to 1.6 V the tuning range, and the last
* two segments at 0.9 V the pushing. Smooth steps, since a PWL corner drove
* the varactor model's internal node out of range. 100 ohm and 20 pF stand for
* the loop filter's output, which holds vtune_pin against the varactors'
* charge at twice the carrier.
bvt vtune 0 v = 0.9 - 0.9 * vstep(t0) + 0.2 * vstep(t0 + tstep)
+ + 0.35 * vstep(t0 + 2 * tstep) + 0.35 * vstep(t0 + 3 * tstep)
+ + 0.35 * vstep(t0 + 4 * tstep) + 0.35 * vstep(t0 + 5 * tstep)
+ + ({vdd} - 1.6) * vstep(t0 + 6 * tstep) + (0.9 - {vdd}) * vstep(t0 + 7 * tstep)
rvt vtune vtune_pin 100
cvt vtune_pin 0 20p

xdut vtune_pin en_a hi_a fast lo_p lo_n vdda vddb 0 vco_analog
