* settle: LO amplitude after an enable and after each mode change, lna_ctrl's outputs from kit buffers
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice
* reltol 3e-3 moved the settling times by at most 2.4 ns at tt and ss_cold,
* for about a third less CPU.
.option klu reltol=3e-3
.include $ROOT/benches/vco_drive.inc
.include $ROOT/benches/vco_loads.inc

* Supplies
* The run starts from zero with uic and the supplies rising over a few ns,
* because every operating-point method drove the varactor model out of range
* on the way at some corner.
.func vstep(t0) {0.5 + 0.5 * tanh((time - t0) / 0.3n)}
bvdda vdda 0 v = {vdd} * vstep(2n)
bvddb vddb 0 v = {vdd} * vstep(2n)
bvddd vddd 0 v = {vddd} * vstep(2n)

* lna_ctrl's outputs
* en_a and hi_a enable into high mode at 20 ns, go to low mode at 300 ns, back
* to high at 580 ns, disable at 860 ns and enable into low mode at 900 ns, and
* fast is high for two clk periods from each of these edges. The pins that
* cause them lie 65 ns earlier (two clk periods and a clock-to-output delay,
* the longest synchroniser delay), so the first pin edge falls at -45 ns, and
* the measurement adds the 65 ns back.
ben ens 0 v = {vddd} * (rising(20n) - rising(860n) + rising(900n))
bhi his 0 v = {vddd} * (rising(20n) - rising(300n) + rising(580n) - rising(860n))
bfast fss 0 v = {vddd} * (rising(20n) - rising(82.5n) + rising(300n) - rising(362.5n)
+ + rising(580n) - rising(642.5n) + rising(900n) - rising(962.5n))
* vtune through the loop filter's output, as in the tuning decks. Driven
* ideally, the varactors' internal node ran out of the model's range in some
* mismatch samples.
vtune vtune_src 0 0.9
rvt vtune_src vtune 100
cvt vtune 0 20p

xdut vtune en_a hi_a fast lo_p lo_n vdda vddb 0 vco_analog

.control
set wr_vecnames
set wr_singlescale
* 40 ps, eight points a period: the settling times agree with a 20 ps run
* within 0.3 ns at tt, for 30% less CPU.
save lo_p lo_n en_a hi_a xdut.vo_p xdut.vo_n
tran 40p 1180n 0 40p uic
wrdata settle.txt lo_p lo_n en_a hi_a xdut.vo_p xdut.vo_n
.endc
.end
