* bias_ref operating point, headroom, start-up leakage and power-down current

* running copy into the next block's diode
vrun vrun 0 {vdd}
xrun vrun iref_run vrun 0 bias_ref
vsense_run iref_run load_run 0
xload_run load_run load_run 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* running copy with its output held at 0.8 V, the top of the load's range
vhigh vhigh 0 {vdd}
xhigh vhigh iref_high vhigh 0 bias_ref
vout_high iref_high 0 0.8

* powered-down copy
voff voff 0 {vdd}
vdis dis 0 0
xoff dis iref_off voff 0 bias_ref
vsense_off iref_off load_off 0
xload_off load_off load_off 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let iref_ua = i(vsense_run) * 1e6
let idd_ua = -i(vrun) * 1e6
let iref_high_ua = i(vout_high) * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "iref_at_0v8_ua = $&iref_high_ua"
print v(xrun.vp) v(xrun.vn) v(xrun.vr) v(xrun.st) v(iref_run)

* saturation margin (vds - vdsat) of the mirror devices, and of M5 into 0.8 V
let m2_margin = @m.xrun.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xrun.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let m3_margin = @m.xrun.xm3.msky130_fd_pr__pfet_01v8[vds] - @m.xrun.xm3.msky130_fd_pr__pfet_01v8[vdsat]
let m4_margin = @m.xrun.xm4.msky130_fd_pr__pfet_01v8[vds] - @m.xrun.xm4.msky130_fd_pr__pfet_01v8[vdsat]
let m5_margin = @m.xrun.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xrun.xm5.msky130_fd_pr__pfet_01v8[vdsat]
let m5_margin_0v8 = @m.xhigh.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.xhigh.xm5.msky130_fd_pr__pfet_01v8[vdsat]
print m2_margin m3_margin m4_margin m5_margin m5_margin_0v8
print @m.xrun.xm3.msky130_fd_pr__pfet_01v8[vgs] @m.xrun.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xrun.xm1.msky130_fd_pr__nfet_01v8[vgs]

* start-up branch when running
let kick_pct = 100 * @m.xrun.xs1.msky130_fd_pr__nfet_01v8[id] / i(vsense_run)
let pullup_ua = @m.xrun.xs2.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "kick_pct = $&kick_pct"
echo "pullup_ua = $&pullup_ua"

* power-down current, from a transient because a failed operating point would hide here
tran 1n 2u 0 10n
meas tran ioff avg i(voff) from=1u to=2u
meas tran iout_off avg i(vsense_off) from=1u to=2u
let pd_ua = -ioff * 1e6
let iref_off_ua = iout_off * 1e6
echo "pd_ua = $&pd_ua"
echo "iref_off_ua = $&iref_off_ua"
.endc
.end
