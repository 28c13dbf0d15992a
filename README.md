# bamboo-switch

bamboo-switch is the front end of a 2.4 GHz low-power radio receiver on SKY130, in two macros. The LNA is
a two-mode low-noise amplifier, a switched-stage, adjustable-bias design carried over from a 5.8 GHz SiGe
LNA to the 1.8 V devices of sky130_fd_pr. High mode gives about 15 dB of gain (at least 14.4 dB at every
corner) for 14.4 mW, and low mode keeps the 50 ohm match and gives about 7.7 dB for 5.3 mW. The VCO is the
radio's LC oscillator on the same bias reference and control logic, with the same two modes: it tunes
over 2.26 to 2.58 GHz at tt in high mode with an estimated -117 dBc/Hz at 1 MHz for 1.94 mA, and low
mode draws 0.85 mA. The radio switches modes and duty-cycles both macros between bursts, and each settles
within 300 ns of a pin change at every corner. Every analog block of the LNA is drawn in Magic and
extracted, the VCO's blocks are schematics with estimated wire loads so far, the control logic is
SystemVerilog synthesised onto sky130_fd_sc_hd, and the coils are lumped models with Q = 5.4.

```
 LNA
 rf_in --Lg--> [lna_core] d --+-- Ld, Rd -- vdda
               two cascode    |
               stages A, B    +--> [out_follower] --> rf_out (50 ohm)
 [bias_ref] --iref--> [mode_mirror] --> vg, vca, vcb, vbf
 clk, rst_n, en, mode --> [lna_ctrl] --> en_a, hi_a, fast, rdy

 VCO                                      vtune
                                            |
 [bias_ref] --iref--> [vco_bias] --vtail--> [vco_core] --vo_p, vo_n--> [vco_buffer] --> lo_p, lo_n (50 ohm)
                        ^    |              5.5 nH coil, Q = 5.4          ^
                        |    +------------------ vbb ---------------------+
 clk, rst_n, en, mode --> [lna_ctrl] --> en_a, hi_a, fast (to vco_bias), rdy
```

The LNA is described in `doc/datasheet.md` and the VCO in `doc/vco.md`, the LNA's real-number model in `doc/model.md`, the linearity
trade in `doc/linearity.md`, the layouts in `doc/layout.md`, the control logic and its testbench in
`doc/ctrl.md`, its place and route in `doc/flow.md`, the reference in `doc/bias_ref.md`, the measurements
in `doc/measurements.md`, the crossings of the ranges in `doc/crossings.md` and the design review in
`doc/design_review.rst`.

## Results

lna_core, bias_ref, mode_mirror and out_follower are drawn in Magic and extracted (capacitance only), and
every transistor figure below is simulated on their extracted netlists. lna_ctrl runs as kit cells at
transistor level, and the coils and Rd are lumped models. signoff labels the runs that carry kit cells
(the logic, or the kit buffers that drive the pins) "schematic", because those cells are simulated from
the kit's SPICE netlist with no layout. The IIP3 and agreement rows come from the real-number model, whose
parameters come from block benches on the same extracted netlists at the same corner. Each figure is the
worst over the corners tt, ss_cold, ss_hot and ff_cold, from `signoff run signoff/lna.toml` in the CI run
of commit 36c7037 (a clean clone with an empty HOME), which ended SIGNOFF PASS. That clone had no shared
lock beside it, so signoff printed N/A for the lock there.

| row | limit | worst | where | typical (tt) |
|---|---|---|---|---|
| High-mode S21 at 2.4 GHz | at least 10 dB | 14.41 dB | ss_cold | 14.99 dB |
| High-mode NF at 2.4 GHz, estimated from `.noise` | at most 5.5 dB | 4.87 dB | ss_hot | 3.80 dB |
| S11 over 2.4 to 2.5 GHz, high mode | at most -6 dB | -9.12 dB | ff_cold | -10.70 dB |
| S11 over 2.4 to 2.5 GHz, low mode | at most -6 dB | -8.25 dB | ff_cold | -8.78 dB |
| Low-mode S21 at 2.4 GHz | at least 3 dB | 6.06 dB | ss_cold | 7.72 dB |
| Supply power, high mode, both rails | at most 17 mW | 14.41 mW | tt | 14.41 mW |
| Supply power, low mode, both rails | at most 7.6 mW | 5.31 mW | tt | 5.31 mW |
| Settling after enable, from the pin | at most 300 ns | 125.9 ns | ss_cold | 57.5 to 92.2 ns |
| Settling after a mode change, from the pin | at most 300 ns | 86.8 ns | ss_cold | 62.6 to 75.1 ns |
| Least Rollett K, 0.1 to 10 GHz, high / low mode | above 1 | 22.99 / 22.88 | tt / ss_hot | 22.99 / 23.47 |
| Greatest \|Delta\|, 0.1 to 10 GHz, high / low mode | below 1 | 0.965 / 0.940 | ff_cold | 0.953 / 0.914 |
| Reference start-up, current over a copy at its operating point | 0.95 to 1.05 | 1.000 | every corner | 1.000 |
| Gain through a whole burst with the logic acting (duty) | at least 10 dB | 15.01 dB | tt only | 15.01 dB |
| Gain after settling with the logic acting (settle_en) | at least 10 dB | 14.41 dB | ss_cold | 15.01 dB |
| S21 over 20 mismatch samples at every corner, high / low mode | at least 10 / 3 dB | 13.32 / 4.22 dB | ss_cold, sample 9 | 14.31 / 6.48 dB |
| Power over 20 mismatch samples, high / low mode | at most 17 / 7.6 mW | 16.89 / 6.06 mW | tt, sample 19 | |
| Model against transistors, high-mode S21 at 2.4 GHz (model) | at most 1 dB | 0.007 dB | ss_cold | 0.002 dB |
| lna_ctrl random testbench failures (RTL and gates, Icarus) | 0 | 0 | no corner | |
| lna_ctrl unknown outputs after reset (RTL and gates) | 0 | 0 | no corner | |
| lna_ctrl routed on sky130hd, violations | 0 | 0 | flow | |
| lna_ctrl setup / hold slack, slow corner, 5% derate | at least 0 ns | 0.168 / 0.843 ns | ss 1.6 V 100 C | |
| lna_ctrl setup / hold slack, fast corner, 5% derate | at least 0 ns | 0.750 / 0.212 ns | ff 1.95 V -40 C | |
| IIP3, high mode (stretch, model) | at least -10 dBm | -9.39 dBm | ss_cold | -5.65 dBm |
| Power-down current at 85 C, both rails (stretch) | at most 1 uA | 0.057 uA | ff_cold at 85 C | 0.011 uA |

Both stretch rows are met. The model's IIP3 clears -10 dBm by 0.61 dB at ss_cold, its worst corner, and by
3.2 dB or more at the others. A two-tone transient of the transistors (`make two-tone`) reads 0.22 to
0.45 dB below the model and meets -10 dBm too, by 0.36 dB at ss_cold (`doc/linearity.md`). The worst
settling figure is the gain's own approach after an enable into low mode at ss_cold, which enters the 1 dB
band about 2 ns after fast falls. No settling figure now comes from the single RF period in which fast
falls. The nearest row under mismatch is high-mode power, whose worst of the 20 samples at tt is 0.11 mW
under its limit. `make mc` found no worse sample in 200 (mean 14.43 mW, sigma 0.73 mW, so the limit is
3.5 sigma away).

Every planted fault is caught. Of the two circuit faults, cascode_b_on_vca is caught by power_low
(8.71 mW at tt), and drain_damping_l06, which puts Rd's length at 0.6 um and also moves the model's S21 and
IIP3, by s21_low (-3.24 dB at ss_cold). The layout fault bias_ref_m2h_unwired is caught by LVS in
signoff/bias_ref.toml, and the two logic faults by ctrl_bench (lna_ctrl_rdy_first_stage, 830 failures) and
ctrl_reset (lna_ctrl_sync_no_reset, 10 unknown outputs).

| drawn block | area | own configuration | verdict in that run |
|---|---|---|---|
| lna_core | 11,583 um2 | signoff/lna_core.toml, core-alone S11 at fixed bias | SIGNOFF PASS |
| bias_ref | 914 um2 | signoff/bias_ref.toml, start-up ratio, layout fault caught by LVS | SIGNOFF PASS |
| mode_mirror | 17,499 um2 | signoff/mode_mirror.toml, fast-leg aim at most 3 mV | SIGNOFF PASS |
| out_follower | 9,651 um2 | signoff/out_follower.toml, gain from in to 50 ohm at 2.4 GHz at least -5 dB | SIGNOFF PASS |
| lna_ctrl (stock OpenROAD flow) | 2,006 um2 die | bench ctrl_flow in signoff/lna.toml | rows met |

Each drawn block's configuration passes DRC (KLayout and Magic), LVS and its row at the four corners.
The longer records (200 mismatch samples at tt and at ss_cold, ten samples of the enable settling, the
crossings, the compression sweep and the two-tone bench) are make targets. Their results, from the work
tree of 24 Dec 2026 at commit 36c7037, are in the datasheet, `doc/linearity.md` and `doc/crossings.md`.
The sweep of the enable edge over nine phases (`doc/measurements.md`) was not run again on this design.

The CI run above (`bash .ci/run` on a clean clone of commit 36c7037, empty HOME, CI=true, 8 cores),
`make` and `make test` included, took 709 s of wall time and 72.9 CPU minutes (4289 s user and 84 s
system, from `/usr/bin/time`), against a CPU budget of 75 minutes for the whole of CI. `make test` printed
97 passed, 0 failed, and all five configurations ended SIGNOFF PASS. The last CI run, on a clean clone of
commit 2f80485 (documents and the model's default parameters changed since 36c7037), gave the same
figures in every row, SIGNOFF PASS for all five configurations, and took 624 s of wall time and 62.5 CPU
minutes (3678 s user and 71 s system). The difference in CPU time between the two runs was not traced. The settling benches take most of it
(datasheet, Bench run times), since every one carries lna_ctrl at transistor level.

The last CI run with the VCO's configuration (`bash .ci/run` on a clean clone of commit 372e61b, empty
HOME, CI=true, 8 cores) took 884 s of wall time and 77.6 CPU minutes (4568 s user and 87 s system, from
`/usr/bin/time`), against 90 minutes for the whole of CI. `make test` printed 184 passed, 0 failed, all
six configurations ended SIGNOFF PASS, every LNA figure in the table above came out the same, and the
VCO's table below matched the run of commit 923e65d row for row. The VCO's configuration alone took 14.3
CPU minutes in that run of 923e65d, so the LNA's part of this CI run was about 63 CPU minutes. The run
before it, on commit 2c7b578, took 941 s and 79.9 CPU minutes with the same figures. Another machine of
this kind can take some 40% more CPU for the same tree.

Rows not met, and cases outside CI that miss a typical-corner row, are listed in `signoff/pending` with the
reason for each. It holds one LNA case, which lies outside CI. At the crossing ff_hot_lv (ff, 1.7 V, 85 C,
low passives) high mode draws 19.09 mW against the 17 mW that the specification sets at the typical corner.
Low mode draws 7.15 mW there, now under its 7.6 mW (`doc/crossings.md`). It also holds one VCO item,
given below the VCO's table.

### The VCO

The VCO's blocks (vco_core, vco_bias, vco_buffer) are schematics with estimated wire loads, beside the
extracted bias_ref and lna_ctrl as kit cells, so every VCO figure is a schematic figure. Phase noise is an
estimate from impulse sensitivity functions of the oscillating VCO (`doc/vco.md`, Phase noise). The rows
are the project's own, in `signoff/vco.toml`. Each figure is the worst over the four corners, from
`signoff run signoff/vco.toml` on commit 923e65d, which ended SIGNOFF PASS.

| row | limit | worst | where | typical (tt) |
|---|---|---|---|---|
| Lowest frequency over vtune 0.2 to 1.6 V, high / low mode | at most 2.38 GHz | 2.347 / 2.350 GHz | ss_cold | 2.264 / 2.317 GHz |
| Highest frequency over vtune 0.2 to 1.6 V, high / low mode | at least 2.50 GHz | 2.543 / 2.680 GHz | ss_hot | 2.575 / 2.756 GHz |
| Phase noise at 1 MHz, high / low mode (estimate) | at most -115 / -105 dBc/Hz | -115.3 / -109.6 dBc/Hz | ss_hot | -117.0 / -110.3 dBc/Hz |
| Current of core, vco_bias and bias_ref, high / low mode | at most 2.3 / 1.0 mA | | tt only | 1.939 / 0.852 mA |
| The same over 20 mismatch samples, high / low mode | at most 2.3 / 1.0 mA | 2.139 / 0.972 mA | tt | |
| LO into 50 ohm, each side, high / low mode | at least -15 dBm | -9.6 / -14.3 dBm | ss_cold | -6.5 / -10.7 dBm |
| LO within 1 dB of final after an enable or a mode change, from the pin | at most 300 ns | 202.5 ns | ss_cold | 69.8 to 159.5 ns |
| Replica loop phase margin | at least 45 deg | 59.3 deg | ss_hot | 59.7 deg |
| OTA output and replica tail from each rail | at least 0.15 V | 0.30 V | ss_cold | 0.54 V |
| Largest voltage across a core device, vtune at 0 and at vdda | at most 1.95 V | 1.915 V | ff_cold | 1.800 V |
| Power-down current at 85 C, every rail (stretch) | at most 1 uA | 0.19 uA | ff_cold | 0.008 uA |
| Oscillation at 2.3 to 2.6 GHz with lna_ctrl as transistors | oscillates | 2.398 GHz | tt only | |
| rdy after an enable, with lna_ctrl as transistors | rises once, after the LO settles | once, 281 ns after | tt only | |
| Tuning gain at vtune 0.9 V, high / low mode (printed) | | -195 / -268 MHz/V | ss_hot | -222 / -314 MHz/V |
| Frequency pushing by vdda, high / low mode (printed) | | -222 / -365 MHz/V | ff_cold / tt | -173 / -365 MHz/V |

The planted fault vco_ota_inputs_swapped (the OTA's inputs swapped in vco_bias) is caught by f_max_high,
which reads 0 GHz at every corner since the core stops. vco_core's tail runs in saturation rather than in
the triode region of the plan, which stands in `signoff/pending`. The VCO's configuration took 14.3 CPU
minutes (848 s user and 12 s system, 4.1 minutes of wall time on 8 cores) in the run named above, against
the 15 minutes aimed at.

## Use

Every command starts from a clean checkout and builds what it needs.

| command | what it does |
|---|---|
| `make` | builds lna_ctrl's transistor netlist, the drawn blocks' GDS and their extracted netlists |
| `make test` | runs the project's own tests: the measurement code, the model's fitting code, the finger merge and the control logic's directed test |
| `make tt` | simulates the IP at the typical corner, every bench once, and prints its table |
| `make plots` | the datasheet's plots from the `make tt` runs (needs Matplotlib) |
| `make crossings` | the benches at the crossings of the ranges, outside CI |
| `make mc` | 200 mismatch samples of S21 and power at tt, 200 of S21 at ss_cold and ten of the enable settling at tt, outside CI |
| `make edge-sweep` | the enable edge over nine phases of one clk period at tt and ss_cold, outside CI |
| `make datasheet` | the datasheet's corner runs and curves, outside CI (needs Matplotlib) |
| `make compression` | gain against input power, transistors beside the model, at tt (needs Matplotlib) |
| `make two-tone` | two-tone IIP3 of the transistors in high mode at the four sign-off corners, outside CI |
| `make flow` | lna_ctrl through the stock OpenROAD flow, as the bench ctrl_flow runs it |
| `make ctrl-bench` | lna_ctrl's random testbench and reset test around the model, as the bench ctrl_tb runs it |
| `make ctrl-fast-toggle` | rdy through a mode pin moved faster than its rule, lna_ctrl as kit cells at transistor level at tt |
| `make timing-plot` | the datasheet's timing diagram from a directed run of the model |
| `make vco-plots` | the VCO page's tuning and settling plots from a `signoff run signoff/vco.toml` (needs Matplotlib) |

CI (`.ci/run`) installs the Python packages in `requirements.txt` when they are missing, runs `make`,
`make test` and then `signoff run` whole on every configuration in `signoff/` (signoff/lna.toml,
signoff/vco.toml and the four drawn blocks' own).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off, required. Its last line alone decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every miss is on the pending list |
| ngspice 45 | every bench |
| Yosys (read_slang built in), Icarus Verilog 13 | lna_ctrl synthesis, its tests and the real-number model |
| OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD | lna_ctrl's place and route on sky130hd |
| Magic 8.3, Netgen, KLayout | drawing from the kit's generators, extraction, LVS and DRC (through `signoff`) and the layout pictures |
| Python 3 with NumPy and Matplotlib (`requirements.txt`) | measurement code, the model's fit, the plots and their tests |
| SKY130 (sky130A) under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |
