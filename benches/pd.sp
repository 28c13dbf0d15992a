* pd: power-down supply current of both rails, en low and clk stopped
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice

.param tck=31.25n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clk runs through reset and four periods more, then stops low
vclk clks 0 pulse(0 {vddd} 0 100p 100p {tck/2-100p} {tck} 8)
rclk clks clk 50
vrst rsts 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rsts rst_n 50
ven ens 0 0
ren ens en 50
vmode modes 0 {vddd}
rmode modes mode 50

rsrc rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out en mode clk rst_n rdy vdda vddd 0 lna_top
cload rdy 0 20f

.control
save vdda#branch vddd#branch
tran 100p 1000n 0 1n
meas tran ia avg vdda#branch from=600n to=1000n
meas tran id avg vddd#branch from=600n to=1000n
let idd = -1e6 * (ia + id)
let idd_logic = -1e6 * id
echo "idd_ua = $&idd"
echo "idd_logic_ua = $&idd_logic"
.endc
.end
