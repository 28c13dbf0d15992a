* current: supply current of the core, vco_bias and bias_ref in each mode, and the frequency
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice
* Sparse rather than KLU: with KLU one mismatch sample in twenty had Newton
* throw a varactor's internal node out of the model's range at start-up.
* reltol 3e-3 moved the currents of three mismatch samples by under 0.2%, for
* 28% less CPU in a deck that runs 21 times.
.option sparse reltol=3e-3
.include $ROOT/benches/vco_drive.inc
.include $ROOT/benches/vco_loads.inc

* Supplies
* From zero with uic, as in the tuning decks. The buffer's rail is apart, so
* vdda carries exactly the core, vco_bias and bias_ref.
.func vstep(t0) {0.5 + 0.5 * tanh((time - t0) / 0.3n)}
bvdda vdda 0 v = {vdd} * vstep(2n)
bvddb vddb 0 v = {vdd} * vstep(2n)
bvddd vddd 0 v = {vddd} * vstep(2n)

* Pins
* Enable into high mode at 10 ns, low mode at 200 ns, each with fast for two
* clk periods. The settling window closes about 110 ns after fast falls, so
* each mode is read from its held tail bias.
ben ens 0 v = {vddd} * rising(10n)
bhi his 0 v = {vddd} * (rising(10n) - rising(200n))
bfast fss 0 v = {vddd} * (rising(10n) - rising(72.5n) + rising(200n) - rising(262.5n))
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
save bvdda#branch xdut.vo_p xdut.vo_n
* A 40 ps step, ten points a period, is enough for an average current and a
* frequency over 25 periods, and this deck runs once per mismatch sample.
tran 40p 390n 0 40p uic
meas tran ihigh avg bvdda#branch from=190n to=200n
meas tran ilow avg bvdda#branch from=380n to=390n
let current_high = -1e3 * ihigh
let current_low = -1e3 * ilow
echo "current_high_ma = $&current_high"
echo "current_low_ma = $&current_low"
wrdata current.txt xdut.vo_p xdut.vo_n
.endc
.end
