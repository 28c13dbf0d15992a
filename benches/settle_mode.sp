* settle_mode: gain settling after mode changes, high to low and low to high, whole LNA with its logic
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.include $ROOT/blocks/lna_top.spice
.include $ROOT/benches/static_copy.inc

.param tck=31.25n
.include $ROOT/benches/clock.inc
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reset and pins
* Enabled into high mode first. Each mode edge comes 2 ns after a rising clk
* edge, the longest synchroniser delay.
vrst rsts 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 64.5n 0 64.6n {vddd})
ren ens en 50
vmode modes 0 pwl(0 {vddd} 439.5n {vddd} 439.6n 0 845.75n 0 845.85n {vddd})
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
save src rf_out sout ssrc
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(sout) / v(ssrc))
set s21_high = "$&s21_now"
alter vshi dc = 0
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(sout) / v(ssrc))
set s21_low = "$&s21_now"
alter vsdd dc = 0
tran 16p 1250n 0 16p
wrdata settle.txt v(src) v(rf_out)
echo "low 439.5e-9 839.5e-9 $s21_low" > segments.txt
echo "high 845.75e-9 1245.75e-9 $s21_high" >> segments.txt
.endc
.end
