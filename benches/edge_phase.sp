* edge_phase: enable into high mode with the en edge at a given phase of clk, whole LNA with its logic
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice
.include $ROOT/benches/static_copy.inc
.option klu

* phase: en edge after the rising clk edge at one period
.param tck=31.25n
.param phase=2n
.csparam tck_s = {tck}
.csparam phase_s = {phase}
.include $ROOT/benches/clock.inc
.include $ROOT/benches/pins.inc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Pins
ben ens 0 v = {vddd} * rising(tck + {phase})
ren ens eni 50
xenbuf eni 0 0 vpin vpin en sky130_fd_sc_hd__buf_2
vmode modes 0 {vddd}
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
save src rf_out
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(rf_out) / v(src))
set s21_high = "$&s21_now"
alter rhold_hi 1e12
alter rhold_en 1e12
tran 20p 363n 0 20p
wrdata settle.txt v(src) v(rf_out)
let edge = tck_s + phase_s
let edge_end = edge + 300e-9
echo "high $&edge $&edge_end $s21_high" > segments.txt
let edge_ns = edge * 1e9
echo "edge_ns = $&edge_ns"
.endc
.end
