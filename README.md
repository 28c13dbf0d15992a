# bamboo-switch

bamboo-switch is a 2.4 GHz two-mode low-noise amplifier for the receiver of a low-power radio on SKY130.
It is a switched-stage, adjustable-bias LNA carried over from a 5.8 GHz SiGe design to the 1.8 V devices of
sky130_fd_pr. High mode gives at least 10 dB of gain at every corner, and low mode keeps the 50 ohm match
for less than half the power. The radio switches modes and duty-cycles the LNA between bursts, and the gain
settles within 300 ns of a pin change. The circuits are hand-written SPICE, the control logic is
SystemVerilog synthesised onto sky130_fd_sc_hd, and the coils are lumped models with Q = 5.4.

```
 rf_in --Lg--> [lna_core] d --+-- Ld, Rd -- vdda
               two cascode    |
               stages A, B    +--> [out_follower] --> rf_out (50 ohm)
 [bias_ref] --iref--> [mode_mirror] --> vg, vca, vcb, vbf
 clk, rst_n, en, mode --> [lna_ctrl] --> en_a, hi_a, fast, rdy
```

The design is described in `doc/datasheet.md`, the real-number model in `doc/model.md`, the linearity
trade in `doc/linearity.md`, the layouts in `doc/layout.md`, the control logic and its testbench in
`doc/ctrl.md`, its place and route in `doc/flow.md`, the reference in `doc/bias_ref.md`, the measurements
in `doc/measurements.md`, the crossings of the ranges in `doc/crossings.md` and the design review in
`doc/design_review.rst`.

## Results

lna_core, bias_ref and mode_mirror are drawn in Magic and extracted (capacitance only), and every
transistor figure below is simulated on their extracted netlists. out_follower is a schematic with
estimated wire loads, lna_ctrl runs as kit cells at transistor level, and the coils and Rd are lumped
models. signoff labels such runs "schematic" because one block is. The model rows come from the
real-number model, whose parameters come from block benches at the same corner. Each figure is the worst
over the corners tt, ss_cold, ss_hot and ff_cold, from `signoff run signoff/lna.toml` in the CI run of
commit f6956df (a clean clone with an empty HOME), which ended SIGNOFF PASS. That clone had no shared lock
beside it, so signoff printed N/A for the lock there, and `signoff lock` in the work tree compared the
locked files.

| row | limit | worst | where | typical (tt) |
|---|---|---|---|---|
| High-mode S21 at 2.4 GHz | at least 10 dB | 11.71 dB | ss_cold | 12.49 dB |
| High-mode NF at 2.4 GHz, estimated from `.noise` | at most 5.5 dB | 5.18 dB | ss_hot | 4.11 dB |
| S11 over 2.4 to 2.5 GHz, high mode | at most -6 dB | -11.56 dB | ff_cold | -12.83 dB |
| S11 over 2.4 to 2.5 GHz, low mode | at most -6 dB | -9.54 dB | ss_cold | -10.04 dB |
| Low-mode S21 at 2.4 GHz | at least 3 dB | 4.30 dB | ss_cold | 5.84 dB |
| Supply power, high mode, both rails | at most 17 mW | 12.43 mW | tt | 12.43 mW |
| Supply power, low mode, both rails | at most 7.6 mW | 5.78 mW | tt | 5.78 mW |
| Settling after enable, from the pin | at most 300 ns | 123.8 ns | tt | 99.6 to 123.8 ns |
| Settling after a mode change, from the pin | at most 300 ns | 123.8 ns | tt | 123.8 ns |
| Least Rollett K, 0.1 to 10 GHz, high / low mode | above 1 | 42.1 / 42.1 | tt / ss_hot | 42.1 / 42.6 |
| Greatest \|Delta\|, 0.1 to 10 GHz, high / low mode | below 1 | 0.962 / 0.946 | ff_cold | 0.947 / 0.923 |
| Reference start-up, current over a copy at its operating point | 0.95 to 1.05 | 1.000 | every corner | 1.000 |
| Gain through a whole burst with the logic acting (duty) | at least 10 dB | 12.47 dB | tt only | 12.47 dB |
| Gain after settling with the logic acting (settle_en) | at least 10 dB | 11.66 dB | ss_cold | 12.47 dB |
| S21 over 20 mismatch samples, high / low mode | at least 10 / 3 dB | 11.33 / 4.36 dB | tt | |
| Power over 20 mismatch samples, high / low mode | at most 17 / 7.6 mW | 13.49 / 6.30 mW | tt | |
| Model against transistors, high-mode S21 at 2.4 GHz (model) | at most 1 dB | 0.009 dB | ss_cold | 0.004 dB |
| lna_ctrl random testbench failures (RTL and gates, Icarus) | 0 | 0 | no corner | |
| lna_ctrl unknown outputs after reset (RTL and gates) | 0 | 0 | no corner | |
| lna_ctrl routed on sky130hd, violations | 0 | 0 | flow | |
| lna_ctrl setup / hold slack, slow corner, 5% derate | at least 0 ns | 0.207 / 0.688 ns | ss 1.6 V 100 C | |
| lna_ctrl setup / hold slack, fast corner, 5% derate | at least 0 ns | 0.780 / 0.149 ns | ff 1.95 V -40 C | |
| IIP3, high mode (stretch, model) | at least -10 dBm | -11.18 dBm, missed | ss_cold | -8.42 dBm |
| Power-down current at 85 C, both rails (stretch) | at most 1 uA | 0.056 uA | ff_cold at 85 C | 0.011 uA |

The stretch row IIP3 misses at ss_cold by 1.2 dB and is met at the other corners. Attempts that came
closer took low-mode power or high-mode S21 too close to their limits under mismatch (`doc/linearity.md`).
The settling figures near 124 ns come from the single RF period in which fast falls.
All four planted faults are caught: two circuit faults (cascode_b_on_vca by power_low,
follower_sink_w35 by s21_low, which also moves the model's S21 and IIP3), the layout fault of bias_ref by
LVS, and two logic faults (lna_ctrl_rdy_first_stage by ctrl_bench, lna_ctrl_sync_no_reset by ctrl_reset).

| drawn block | area | own configuration | verdict in that run |
|---|---|---|---|
| lna_core | 11,583 um2 | signoff/lna_core.toml, core-alone S11 at fixed bias | SIGNOFF PASS |
| bias_ref | 914 um2 | signoff/bias_ref.toml, start-up ratio, layout fault caught by LVS | SIGNOFF PASS |
| mode_mirror | 13,344 um2 | signoff/mode_mirror.toml, fast-leg aim at most 3 mV | SIGNOFF PASS |
| lna_ctrl (stock OpenROAD flow) | 1,757 um2 die | bench ctrl_flow in signoff/lna.toml | rows met |

Each drawn block's configuration passes DRC (KLayout and Magic), LVS and its row at the four corners.
The longer records (200 mismatch samples, ten samples of the enable settling, the crossings, nine phases
of the enable edge and the compression sweep) are make targets, and their results are in the datasheet,
`doc/crossings.md` and `doc/measurements.md`.

The last whole CI run (`bash .ci/run` on a clean clone of commit 8c6b916, empty HOME, CI=true, 8 cores),
`make` and `make test` included, took 555 s of wall time and 55.0 CPU minutes (3251 s user and 49 s
system, from `/usr/bin/time`). The CPU budget for the whole of CI is 75 minutes. `make test` printed 73
passed, 0 failed, and all four configurations ended SIGNOFF PASS with the same figures as the run of
f6956df above. 8c6b916 changes only the model's fitting code and its tests. The run of f6956df took 713 s
and 67.5 CPU minutes on the same circuits, and the difference between the two was not traced.

Rows not met, and cases outside CI that miss a typical-corner row, are listed in `signoff/pending` with the
reason for each. It holds the stretch row IIP3 at ss_cold and the power at the crossing ff_hot_lv.

## Use

Every command starts from a clean checkout and builds what it needs.

| command | what it does |
|---|---|
| `make` | builds lna_ctrl's transistor netlist, the drawn blocks' GDS and their extracted netlists |
| `make test` | runs the project's own tests: the measurement code, the model's fitting code, the finger merge and the control logic's directed test |
| `make tt` | simulates the IP at the typical corner, every bench once, and prints its table |
| `make plots` | the datasheet's plots from the `make tt` runs (needs Matplotlib) |
| `make crossings` | the benches at the crossings of the ranges, outside CI |
| `make mc` | 200 mismatch samples of S21 and power and ten of the enable settling, outside CI |
| `make edge-sweep` | the enable edge over nine phases of one clk period at tt and ss_cold, outside CI |
| `make datasheet` | the datasheet's corner runs and curves, outside CI (needs Matplotlib) |
| `make compression` | gain against input power, transistors beside the model, at tt (needs Matplotlib) |
| `make flow` | lna_ctrl through the stock OpenROAD flow, as the bench ctrl_flow runs it |
| `make ctrl-bench` | lna_ctrl's random testbench and reset test around the model, as the bench ctrl_tb runs it |
| `make timing-plot` | the datasheet's timing diagram from a directed run of the model |

CI (`.ci/run`) runs `make`, `make test` and then `signoff run` whole on every configuration in
`signoff/` (signoff/lna.toml and the three drawn blocks' own).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off, required. Its last line alone decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every miss is on the pending list |
| ngspice 45 | every bench |
| Yosys (read_slang built in), Icarus Verilog 13 | lna_ctrl synthesis, its tests and the real-number model |
| OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD | lna_ctrl's place and route on sky130hd |
| Magic 8.3, Netgen, KLayout | drawing from the kit's generators, extraction, LVS and DRC (through `signoff`) and the layout pictures |
| Python 3 with NumPy | measurement code, the model's fit and their tests; Matplotlib for the plots only |
| SKY130 (sky130A) under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |
