* settle_en: gain settling after enable, into high mode and into low mode, whole LNA with its logic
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
* The first two enables come 2 ns after a rising clk edge, the longest
* synchroniser delay, and en stays low for more than three periods between
* bursts. The third enable comes 5 ns before a clk edge, an early phase. With
* PWL pins that phase stopped the transient ("timestep too small"), so it is
* kept here as a regression.
ben ens 0 v = {vddd} * (rising(33.25n) - rising(393.25n) + rising(502n) - rising(862n) + rising(963.75n))
ren ens eni 50
xenbuf eni 0 0 vpin vpin en sky130_fd_sc_hd__buf_2
bmode modes 0 v = {vddd} * (1 - rising(425n) + rising(894n))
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
save src rf_out xdut.fast xdut.xana.vg xdut.xana.vca xdut.xana.vcb xdut.xana.vbf

* Bias nodes of the held operating point in each mode
op
let node = v(xdut.xana.vg)
set vg_high = "$&node"
let node = v(xdut.xana.vca)
set vca_high = "$&node"
let node = v(xdut.xana.vcb)
set vcb_high = "$&node"
let node = v(xdut.xana.vbf)
set vbf_high = "$&node"
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(rf_out) / v(src))
set s21_high = "$&s21_now"
alter rhold_hi 1e12
op
let node = v(xdut.xana.vg)
set vg_low = "$&node"
let node = v(xdut.xana.vca)
set vca_low = "$&node"
let node = v(xdut.xana.vcb)
set vcb_low = "$&node"
let node = v(xdut.xana.vbf)
set vbf_low = "$&node"
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(rf_out) / v(src))
set s21_low = "$&s21_now"
alter rhold_en 1e12
tran 20p 1324n 0 20p
wrdata settle.txt v(src) v(rf_out)
echo "high 33.25e-9 393.25e-9 $s21_high" > segments.txt
echo "low 502e-9 862e-9 $s21_low" >> segments.txt
echo "high 963.75e-9 1323.75e-9 $s21_high" >> segments.txt
* Bias nodes as each fast window ends, against the held operating point of
* its mode: the largest gap of vg, vca, vcb and vbf, once per window. They are
* read 1 ns before fast falls, ahead of the coupling of its edge.
let gap = vector(4)
foreach window 1 2 3
  meas tran fast_fall when v(xdut.fast)=0.85 fall=$window
  let fast_end = fast_fall - 1e-9
  meas tran vg_end find v(xdut.xana.vg) at=$&fast_end
  meas tran vca_end find v(xdut.xana.vca) at=$&fast_end
  meas tran vcb_end find v(xdut.xana.vcb) at=$&fast_end
  meas tran vbf_end find v(xdut.xana.vbf) at=$&fast_end
  if $window = 2
    let gap[0] = vg_end - $vg_low
    let gap[1] = vca_end - $vca_low
    let gap[2] = vcb_end - $vcb_low
    let gap[3] = vbf_end - $vbf_low
  else
    let gap[0] = vg_end - $vg_high
    let gap[1] = vca_end - $vca_high
    let gap[2] = vcb_end - $vcb_high
    let gap[3] = vbf_end - $vbf_high
  end
  let fast_end_gap = 1e3 * vecmax(abs(gap))
  echo "fast_end_gap_mv = $&fast_end_gap"
end
.endc
.end
