* settle_en: gain settling after enable, into high mode and into low mode, whole LNA with its logic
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
ven ens 0 pwl(0 0 63n 0 63.1n {vddd} 513n {vddd} 513.1n 0 719.25n 0 719.35n {vddd})
ren ens en 50
vmode modes 0 pwl(0 {vddd} 560n {vddd} 560.1n 0)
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
save src rf_out sout ssrc
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(sout) / v(ssrc))
set s21_high = "$&s21_now"
alter vshi dc = 0
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(sout) / v(ssrc))
set s21_low = "$&s21_now"
alter vsen dc = 0
tran 8p 1170n 0 8p
wrdata settle.txt v(src) v(rf_out)
echo "high 63e-9 513e-9 $s21_high" > segments.txt
echo "low 719.25e-9 1169.25e-9 $s21_low" >> segments.txt
.endc
.end
