* lna_ctrl timing probe: the synthesised logic as kit-cell transistors, 500 ns at a 10 ps step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/ctrl/lna_ctrl.spice

.param vddd = 1.8
.param period = 31.25n
.param edge = 100p
.temp 27

* supplies
Vddd vddd 0 {vddd}
Vss vss 0 0

* clk rises at 1 ns, then every 31.25 ns
Vclk clk 0 PULSE(0 {vddd} 1n {edge} {edge} {period/2 - edge} {period})

* Each pin moves 2 ns after a clk edge, which gives the longest synchroniser delay. Reset is pulsed over
* the first clk edge, en rises into low mode, mode goes high one period after en_a, so that the two fast
* pulses stay apart, and mode falls again at the end to show rdy dropping through gates.
Vrst rst_n 0 PWL(0 {vddd} 0.2n {vddd} {0.2n + edge} 0 2n 0 {2n + edge} {vddd})
Ven en 0 PWL(0 0 3n 0 {3n + edge} {vddd})
Vmode mode 0 PWL(0 0 96.75n 0 {96.75n + edge} {vddd} 471.75n {vddd} {471.75n + edge} 0)

Xctrl clk rst_n en mode en_a hi_a fast rdy vddd vss lna_ctrl

* bias-switch gate loads
Cen_a en_a 0 100f
Chi_a hi_a 0 100f
Cfast fast 0 100f
Crdy rdy 0 100f

* The step limit is 9.99 ps, not 10 ps. With exactly 10 ps, ngspice 45 stops with "timestep too small"
* (a step of 1.25e-23 s) at a falling clk edge.
.tran 10p 500n 0 9.99p

.control
run
rusage time totiter accept rejected

* latency from the pin's 50% crossing
meas tran t_en_pin when v(en) = 0.9 rise = 1
meas tran t_en_a when v(en_a) = 0.9 rise = 1
meas tran t_mode_rise when v(mode) = 0.9 rise = 1
meas tran t_hi_a when v(hi_a) = 0.9 rise = 1
meas tran t_fast_rise1 when v(fast) = 0.9 rise = 1
meas tran t_fast_fall1 when v(fast) = 0.9 fall = 1
meas tran t_fast_rise2 when v(fast) = 0.9 rise = 2
meas tran t_fast_fall2 when v(fast) = 0.9 fall = 2
meas tran t_rdy_rise when v(rdy) = 0.9 rise = 1
meas tran t_mode_fall when v(mode) = 0.9 fall = 1
meas tran t_rdy_fall when v(rdy) = 0.9 fall = 1
meas tran rdy_before max v(rdy) from = 5n to = 465n

let en_a_latency_ns = (t_en_a - t_en_pin) * 1e9
let hi_a_latency_ns = (t_hi_a - t_mode_rise) * 1e9
let fast_width_en_ns = (t_fast_fall1 - t_fast_rise1) * 1e9
let fast_width_mode_ns = (t_fast_fall2 - t_fast_rise2) * 1e9
let rdy_after_hi_a_ns = (t_rdy_rise - t_hi_a) * 1e9
let rdy_drop_ns = (t_rdy_fall - t_mode_fall) * 1e9
echo "en_a_latency_ns = $&en_a_latency_ns"
echo "hi_a_latency_ns = $&hi_a_latency_ns"
echo "fast_width_en_ns = $&fast_width_en_ns"
echo "fast_width_mode_ns = $&fast_width_mode_ns"
echo "rdy_after_hi_a_ns = $&rdy_after_hi_a_ns"
echo "rdy_drop_ns = $&rdy_drop_ns"
echo "rdy_peak_before_v = $&rdy_before"
.endc

.end
