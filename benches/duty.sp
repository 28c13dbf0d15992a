* duty: one duty-cycled burst of the whole LNA with its logic: reset, enable, mode changes, disable
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice

.param tck=31.25n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Clock, reset and pins
* Pin edges sit 0.5 ns after a rising clk edge, which gives the longest
* synchroniser delay.
vclk clks 0 pulse(0 {vddd} 0 100p 100p {tck/2-100p} {tck})
rclk clks clk 50
vrst rsts 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 63n 0 63.1n {vddd} 1469.25n {vddd} 1469.35n 0)
ren ens en 50
vmode modes 0 pwl(0 {vddd} 531.75n {vddd} 531.85n 0 1000.5n 0 1000.6n {vddd})
rmode modes mode 50

* 2.4 GHz tone at -40 dBm into 50 ohm
vsrc src 0 dc 0 sin(0 6.325m 2.4g)
rsrc src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out en mode clk rst_n rdy vdda vddd 0 lna_top
cload rdy 0 20f

* Static copy for the final gain
* The same analog circuit held in each mode by ideal levels gives the
* small-signal S21 that each segment must settle to.
vsen sen 0 {vdd}
vshi shi 0 {vdd}
vsfast sfast 0 0
vstat ssrc 0 dc 0 ac 1
rstat ssrc sin 50
rsout sout 0 50
xstat sin sout sen shi sfast vdda 0 lna_analog

.control
set wr_vecnames
set wr_singlescale
save src rf_out sout ssrc rdy
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(sout) / v(ssrc))
set s21_high = "$&s21_now"
alter vshi dc = 0
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(sout) / v(ssrc))
set s21_low = "$&s21_now"
alter vsen dc = 0
tran 8p 1600n 0 8p
wrdata settle.txt v(src) v(rf_out)
echo "high 63e-9 513e-9 $s21_high" > segments.txt
echo "low 531.75e-9 981.75e-9 $s21_low" >> segments.txt
echo "high 1000.5e-9 1450.5e-9 $s21_high" >> segments.txt
* rdy against the settled gain: low within 2 ns of each pin edge, high at each segment end
meas tran rdy_edge1 find v(rdy) at=533n
meas tran rdy_edge2 find v(rdy) at=1002.5n
meas tran rdy_edge3 find v(rdy) at=1471.25n
meas tran rdy_end1 find v(rdy) at=512n
meas tran rdy_end2 find v(rdy) at=980n
meas tran rdy_end3 find v(rdy) at=1449n
echo "rdy_at_edge_v = $&rdy_edge1"
echo "rdy_at_edge_v = $&rdy_edge2"
echo "rdy_at_edge_v = $&rdy_edge3"
echo "rdy_settled_v = $&rdy_end1"
echo "rdy_settled_v = $&rdy_end2"
echo "rdy_settled_v = $&rdy_end3"
.endc
.end
