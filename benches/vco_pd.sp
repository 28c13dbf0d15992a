* pd: power-down current of the whole VCO with its logic, en low and clk stopped, every rail
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice
.include $ROOT/blocks/vco_top.spice
.include $ROOT/benches/vco_loads.inc

.param tck=31.25n
.include $ROOT/benches/pins.inc
* Supplies from zero, as in the other VCO decks
.func vstep(t0) {0.5 + 0.5 * tanh((time - t0) / 0.3n)}
bvdda vdda 0 v = {vdd} * vstep(2n)
bvddb vddb 0 v = {vdd} * vstep(2n)
bvddd vddd 0 v = {vddd} * vstep(2n)

* Pins
* clk is held low (stopped), en and mode are low, and reset is released at 15 ns.
vclk clk 0 0
ven en 0 0
vmode mode 0 0
vtune vtune 0 0.9

xdut vtune lo_p lo_n en mode clk rst_n rdy vdda vddb vddd 0 vco_top
cload rdy 0 20f

.control
save bvdda#branch bvddb#branch bvddd#branch
* uic: every operating-point method drove the varactor model out of range on
* the way at some corner.
tran 1n 3u 0 10n uic
meas tran ia avg bvdda#branch from=2u to=3u
meas tran ib avg bvddb#branch from=2u to=3u
meas tran id avg bvddd#branch from=2u to=3u
let idd = -1e6 * (ia + ib + id)
echo "idd_ua = $&idd"
.endc
.end
