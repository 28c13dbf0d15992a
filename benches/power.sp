* power: idle supply power of both rails in high and low mode, whole LNA with its logic
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice

.param tck=31.25n
.include $ROOT/benches/clock.inc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vrst rsts 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 64.5n 0 64.6n {vddd})
ren ens en 50
vmode modes 0 pwl(0 {vddd} 1002n {vddd} 1002.1n 0)
rmode modes mode 50

* Ports terminated, no tone
rsrc rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out en mode clk rst_n rdy vdda vddd 0 lna_top
cload rdy 0 20f

.control
save vdda#branch vddd#branch
tran 100p 1600n 0 100p

* Averages over whole clk periods, long after each mode has settled
meas tran ia_high avg vdda#branch from=500n to=1000n
meas tran id_high avg vddd#branch from=500n to=1000n
meas tran ia_low avg vdda#branch from=1343.75n to=1593.75n
meas tran id_low avg vddd#branch from=1343.75n to=1593.75n
let va = @vdda[dc]
let vd = @vddd[dc]
let p_high = -1e3 * (va * ia_high + vd * id_high)
let p_low = -1e3 * (va * ia_low + vd * id_low)
let logic_ua = -1e6 * id_high
echo "p_high_mw = $&p_high"
echo "p_low_mw = $&p_low"
echo "logic_high_ua = $&logic_ua"
.endc
.end
