* lna_ctrl timing probe: the RTL through d_cosim behind transistor-level output buffers, 500 ns at a 10 ps step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vddd = 1.8
.param period = 31.25n
.param edge = 100p
.temp 27

* supplies
Vddd vddd 0 {vddd}
Vss vss 0 0

* pins, as in ctrl_slice.sp
Vclk clk 0 PULSE(0 {vddd} 1n {edge} {edge} {period/2 - edge} {period})
Vrst rst_n 0 PWL(0 {vddd} 0.2n {vddd} {0.2n + edge} 0 2n 0 {2n + edge} {vddd})
Ven en 0 PWL(0 0 3n 0 {3n + edge} {vddd})
Vmode mode 0 PWL(0 0 96.75n 0 {96.75n + edge} {vddd} 471.75n {vddd} {471.75n + edge} 0)

* pins into the RTL
.model pin_in adc_bridge(in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)
Apins [clk rst_n en mode] [clk_d rst_n_d en_d mode_d] pin_in

* The RTL runs in Icarus. Its outputs come back as edges of 100 ps that drive only the gates of the kit's
* output buffers, so every load the bias blocks see is driven by transistors.
.model ctrl_rtl d_cosim(simulation = "ivlng" sim_args = ["build/ctrl/lna_ctrl_cosim.vvp"] delay = 300p)
Actrl [clk_d rst_n_d en_d mode_d] [en_a_d hi_a_d fast_d rdy_d] ctrl_rtl

.model core_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = {edge} t_fall = {edge})
Acore [en_a_d hi_a_d fast_d rdy_d] [en_a_core hi_a_core fast_core rdy_core] core_out

Xbuf_en_a en_a_core vss vss vddd vddd en_a sky130_fd_sc_hd__buf_2
Xbuf_hi_a hi_a_core vss vss vddd vddd hi_a sky130_fd_sc_hd__buf_2
Xbuf_fast fast_core vss vss vddd vddd fast sky130_fd_sc_hd__buf_2
Xbuf_rdy rdy_core vss vss vddd vddd rdy sky130_fd_sc_hd__buf_2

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
