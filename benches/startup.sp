* bias_ref start-up from zero bias and from power-down, against a copy started at its operating point

* supply ramp from 0 V, en tied to the ramped rail
vramp vramp 0 pwl(0 0 100n 0 1.1u {vdd})
xramp vramp iref_ramp vramp 0 bias_ref
vsense_ramp iref_ramp load_ramp 0
xload_ramp load_ramp load_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* burst restart, en from a kit buffer after the operating point
vburst vburst 0 {vdd}
vlogic vlogic 0 {vdd}
vdrive drive 0 pulse(0 {vdd} 200n 100p 100p 10u 20u)
xbuffer drive 0 0 vlogic vlogic en_burst sky130_fd_sc_hd__buf_2
xburst en_burst iref_burst vburst 0 bias_ref
vsense_burst iref_burst load_burst 0
xload_burst load_burst load_burst 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference copy, running from its operating point
vstatic vstatic 0 {vdd}
xstatic vstatic iref_static vstatic 0 bias_ref
vsense_static iref_static load_static 0
xload_static load_static load_static 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Use Gear integration. The trapezoidal rule leaves a step-to-step ringing of about
* 0.5 uA in the sense-source currents long after the nodes have settled, and the
* settling measurement below reads it as a start-up hundreds of ns late.
.option method=gear

.control
save v(vburst) v(en_burst) i(vsense_ramp) i(vsense_burst) i(vsense_static) i(vstatic)
tran 0.1n 3u 0 0.2n

* final currents, long after both start-ups
meas tran iramp avg i(vsense_ramp) from=2.5u to=3u
meas tran iburst avg i(vsense_burst) from=2.5u to=3u
meas tran istatic avg i(vsense_static) from=2.5u to=3u
let ratio_ramp = iramp / istatic
let ratio_burst = iburst / istatic
echo "iref_ratio = $&ratio_ramp"
echo "iref_ratio = $&ratio_burst"
let iref_ua = istatic * 1e6
echo "iref_ua = $&iref_ua"

* supply current of the running copy, iref included
meas tran isupply avg i(vstatic) from=2.5u to=3u
let bias_ref_ua = -1e6 * isupply
echo "bias_ref_ua = $&bias_ref_ua"

* Start-up time runs from en's mid-rail crossing to the last sample outside 5% of the
* final current. Both are taken from the vectors rather than with meas, so a start-up
* that never settles reports the whole run length instead of a stale or missing value.
let half = 0.5 * v(vburst)
let en_low = v(en_burst) lt half
let t_edge = vecmin(time + 1 * en_low)
let burst_out = abs(i(vsense_burst) - iburst) gt (0.05 * iburst)
let t_settle = vecmax(time * burst_out)
let startup_ns = (t_settle - t_edge) * 1e9
echo "startup_ns = $&startup_ns"
.endc
.end
