* tune_low: tuning, pushing and device stress in low mode
.param mode_high=0
.include $ROOT/benches/vco_tune.inc

.control
set wr_vecnames
set wr_singlescale
save vtune vtune_pin vdda lo_p lo_n xdut.vo_p xdut.vo_n xdut.xcore.vt xdut.vtail bvdda#branch
tran 20p 308n 0 20p uic
wrdata tune.txt vtune vtune_pin vdda lo_p lo_n xdut.vo_p xdut.vo_n xdut.xcore.vt xdut.vtail

* Current of the core, vco_bias and bias_ref, on vdda, over the nominal 0.9 V segment
meas tran ivdda avg bvdda#branch from=290n to=296n
let current_ma = -1e3 * ivdda
echo "current_ma = $&current_ma"
.endc
.end
