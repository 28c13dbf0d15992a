* duty: one duty-cycled burst of the whole LNA with its logic: reset, enable, mode changes, disable
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice
.include $ROOT/benches/static_copy.inc
.option klu

.param tck=31.25n
.include $ROOT/benches/clock.inc
.include $ROOT/benches/pins.inc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Pins
* One burst: enable into high, change to low and back, then disable. Each
* edge comes 2 ns after a rising clk edge, twelve periods apart.
ben ens 0 v = {vddd} * (rising(33.25n) - rising(1158.25n))
ren ens eni 50
xenbuf eni 0 0 vpin vpin en sky130_fd_sc_hd__buf_2
bmode modes 0 v = {vddd} * (1 - rising(408.25n) + rising(783.25n))
rmode modes modei 50
xmodebuf modei 0 0 vpin vpin mode sky130_fd_sc_hd__buf_2

* 2.4 GHz tone at -40 dBm into 50 ohm
vsrc src 0 dc 0 ac 1 sin(0 6.325m 2.4g)
rsrc src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out en mode clk rst_n rdy vdda vddd 0 lna_top
cload rdy 0 20f

.control
set wr_vecnames
set wr_singlescale
save src rf_out rdy
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(rf_out) / v(src))
set s21_high = "$&s21_now"
alter rhold_hi 1e12
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(rf_out) / v(src))
set s21_low = "$&s21_now"
alter rhold_en 1e12
tran 20p 1162n 0 20p
wrdata settle.txt v(src) v(rf_out)
echo "high 33.25e-9 408.25e-9 $s21_high" > segments.txt
echo "low 408.25e-9 783.25e-9 $s21_low" >> segments.txt
echo "high 783.25e-9 1158.25e-9 $s21_high" >> segments.txt

* rdy against the gain: low 2 ns after each pin edge, high at each segment end
* rdy rises at the twelfth clk edge after a pin edge, 2 ns before the next
* one, so it is read 0.5 ns before that edge.
meas tran rdy_edge1 find v(rdy) at=410.25n
meas tran rdy_edge2 find v(rdy) at=785.25n
meas tran rdy_edge3 find v(rdy) at=1160.25n
meas tran rdy_end1 find v(rdy) at=407.75n
meas tran rdy_end2 find v(rdy) at=782.75n
meas tran rdy_end3 find v(rdy) at=1157.75n
echo "rdy_at_edge_v = $&rdy_edge1"
echo "rdy_at_edge_v = $&rdy_edge2"
echo "rdy_at_edge_v = $&rdy_edge3"
echo "rdy_settled_v = $&rdy_end1"
echo "rdy_settled_v = $&rdy_end2"
echo "rdy_settled_v = $&rdy_end3"
.endc
.end
