* power: idle supply power of both rails in high and low mode, whole LNA with its logic
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice
.option klu

.param tck=31.25n
.include $ROOT/benches/clock.inc
.include $ROOT/benches/pins.inc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Pins
* Enable into high mode, and low mode once rdy is up, each 2 ns after a
* rising clk edge
ben ens 0 v = {vddd} * rising(33.25n)
ren ens eni 50
xenbuf eni 0 0 vpin vpin en sky130_fd_sc_hd__buf_2
bmode modes 0 v = {vddd} * (1 - rising(564.5n))
rmode modes modei 50
xmodebuf modei 0 0 vpin vpin mode sky130_fd_sc_hd__buf_2

* Ports terminated, no tone
rsrc rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out en mode clk rst_n rdy vdda vddd 0 lna_top
cload rdy 0 20f

.control
save vdda#branch vddd#branch l.xdut.xana.xls.lcoil#branch
tran 200p 1094n 0 200p

* Averages over whole clk periods, after rdy has risen in each mode
* The logic draws more while its settling counter runs, so each window
* starts a period after rdy. At this step logic_high_ua reads a few percent
* high (5.06 uA at 50 ps and below), because the flops' edges are resolved
* differently with each phase of the time grid against clk. The supply power
* is within 0.03% of a 100 ps run.
meas tran ia_high avg vdda#branch from=437.5n to=562.5n
meas tran id_high avg vddd#branch from=437.5n to=562.5n
meas tran ia_low avg vdda#branch from=968.75n to=1093.75n
meas tran id_low avg vddd#branch from=968.75n to=1093.75n
let va = @vdda[dc]
let vd = @vddd[dc]
let p_high = -1e3 * (va * ia_high + vd * id_high)
let p_low = -1e3 * (va * ia_low + vd * id_low)
let logic_ua = -1e6 * id_high
echo "p_high_mw = $&p_high"
echo "p_low_mw = $&p_low"
echo "logic_high_ua = $&logic_ua"

* Block currents
* The core's whole current returns through Ls, and the rest of vdda's feeds the
* follower and the bias blocks.
meas tran icore_high avg l.xdut.xana.xls.lcoil#branch from=437.5n to=562.5n
meas tran icore_low avg l.xdut.xana.xls.lcoil#branch from=968.75n to=1093.75n
let core_high = 1e3 * icore_high
let core_low = 1e3 * icore_low
let analog_high = -1e3 * ia_high
let analog_low = -1e3 * ia_low
echo "core_high_ma = $&core_high"
echo "core_low_ma = $&core_low"
echo "vdda_high_ma = $&analog_high"
echo "vdda_low_ma = $&analog_low"
.endc
.end
