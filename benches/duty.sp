* duty: one duty-cycled burst of the whole LNA with its logic: reset, enable, mode changes, disable
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice
.include $ROOT/benches/static_copy.inc

.param tck=31.25n
.include $ROOT/benches/clock.inc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reset and pins
* One burst: enable into high, change to low and back, then disable. Each
* edge comes 2 ns after a rising clk edge.
vrst rsts 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 64.5n 0 64.6n {vddd} 1283.25n {vddd} 1283.35n 0)
ren ens en 50
vmode modes 0 pwl(0 {vddd} 470.75n {vddd} 470.85n 0 877n 0 877.1n {vddd})
rmode modes mode 50

* 2.4 GHz tone at -40 dBm into 50 ohm
vsrc src 0 dc 0 sin(0 6.325m 2.4g)
rsrc src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out en mode clk rst_n rdy vdda vddd 0 lna_top
cload rdy 0 20f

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
alter vsdd dc = 0
tran 16p 1450n 0 16p
wrdata settle.txt v(src) v(rf_out)
echo "high 64.5e-9 464.5e-9 $s21_high" > segments.txt
echo "low 470.75e-9 870.75e-9 $s21_low" >> segments.txt
echo "high 877e-9 1277e-9 $s21_high" >> segments.txt

* rdy against the gain: low 2 ns after each pin edge, high at each segment end
meas tran rdy_edge1 find v(rdy) at=472.75n
meas tran rdy_edge2 find v(rdy) at=879n
meas tran rdy_edge3 find v(rdy) at=1285.25n
meas tran rdy_end1 find v(rdy) at=463.5n
meas tran rdy_end2 find v(rdy) at=869.75n
meas tran rdy_end3 find v(rdy) at=1276n
echo "rdy_at_edge_v = $&rdy_edge1"
echo "rdy_at_edge_v = $&rdy_edge2"
echo "rdy_at_edge_v = $&rdy_edge3"
echo "rdy_settled_v = $&rdy_end1"
echo "rdy_settled_v = $&rdy_end2"
echo "rdy_settled_v = $&rdy_end3"
.endc
.end
