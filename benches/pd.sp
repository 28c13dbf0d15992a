* pd: power-down supply current of both rails, en low and clk stopped
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice

.param tck=31.25n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Clock
* The sine is gated by a kit and2, so clk runs for twelve periods and then
* stops low. The gate falls while the sine is low, so no runt pulse comes out.
vclk clks 0 sin({vddd/2} {vddd/2} {1/tck} 0 0 0)
rclk clks clkin 50
vcke ckes 0 pwl(0 {vddd} 398.4n {vddd} 398.5n 0)
rcke ckes cke 50
xclkgate clkin cke 0 0 vddd vddd clk sky130_fd_sc_hd__and2_1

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

* Logic with clk running, then both rails with clk stopped
meas tran id_clocked avg vddd#branch from=156.25n to=375n
meas tran ia avg vdda#branch from=600n to=1000n
meas tran id avg vddd#branch from=600n to=1000n
let idd = -1e6 * (ia + id)
let logic_clocked = -1e6 * id_clocked
echo "idd_ua = $&idd"
echo "logic_clocked_ua = $&logic_clocked"
.endc
.end
