* pd: power-down supply current of both rails, en low and clk stopped
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice

.param tck=31.25n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Clock
* The sine passes a kit and2, whose other input stops clk low for the
* power-down run.
vclk clks 0 sin({vddd/2} {vddd/2} {1/tck} 0 0 0)
rclk clks clkin 50
vcke ckes 0 {vddd}
rcke ckes cke 50
xclkgate clkin cke 0 0 vddd vddd clk sky130_fd_sc_hd__and2_1

.include $ROOT/benches/pins.inc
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

* Logic with clk running and en low
tran 100p 400n 0 1n
meas tran id_clocked avg vddd#branch from=156.25n to=375n
let logic_clocked = -1e6 * id_clocked
echo "logic_clocked_ua = $&logic_clocked"

* Both rails with clk stopped, long after power-down
* The follower's output sits on the 8 pF of Cout and creeps up through
* subthreshold conduction after the sink turns off, so the current takes
* microseconds to fall to its floor.
alter vcke dc = 0
tran 1n 20u 0 20n
meas tran ia avg vdda#branch from=15u to=20u
meas tran id avg vddd#branch from=15u to=20u
let idd = -1e6 * (ia + id)
echo "idd_ua = $&idd"
.endc
.end
