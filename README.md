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

The design is described in `doc/datasheet.md`, the layouts in `doc/layout.md`, the control logic in
`doc/ctrl.md`, the reference in `doc/bias_ref.md`, the measurements in `doc/measurements.md`, the
crossings of the ranges in `doc/crossings.md` and the design review in `doc/design_review.rst`.

## Results

lna_core, bias_ref and mode_mirror are drawn in Magic and extracted (capacitance only), and every figure
below is simulated on their extracted netlists. out_follower is still a schematic with estimated wire
loads, lna_ctrl runs as kit cells at transistor level, and the coils and Rd are lumped models. signoff
labels such runs "schematic" because one block is. The model does not exist yet. Each figure is the
worst over the corners tt, ss_cold, ss_hot and ff_cold, from `signoff run signoff/lna.toml` in the CI run
of commit 3327842 (a clean clone with an empty HOME). That clone had no shared lock beside it, so signoff
printed N/A for the lock there, and `signoff lock` in the work tree compared the locked files (LOCK PASS).

| row | limit | worst | where | typical (tt) |
|---|---|---|---|---|
| High-mode S21 at 2.4 GHz | at least 10 dB | 15.76 dB | ss_cold | 16.60 dB |
| High-mode NF at 2.4 GHz, estimated from `.noise` | at most 5.5 dB | 4.87 dB | ss_hot | 3.80 dB |
| S11 over 2.4 to 2.5 GHz, high mode | at most -6 dB | -10.84 dB | ff_cold | -12.13 dB |
| S11 over 2.4 to 2.5 GHz, low mode | at most -6 dB | -8.58 dB | ss_cold | -8.81 dB |
| Low-mode S21 at 2.4 GHz | at least 3 dB | 8.02 dB | ss_cold | 9.88 dB |
| Supply power, high mode, both rails | at most 17 mW | 9.76 mW | tt | 9.76 mW |
| Supply power, low mode, both rails | at most 7.6 mW | 4.43 mW | tt | 4.43 mW |
| Settling after enable, from the pin | at most 300 ns | 123.8 ns | tt, ff_cold | 57.9 to 123.8 ns |
| Settling after a mode change, from the pin | at most 300 ns | 123.8 ns | tt, ff_cold | 76.8 to 123.8 ns |
| Least Rollett K, 0.1 to 10 GHz, high / low mode | above 1 | 12.6 / 13.2 | ff_cold / tt | 12.9 / 13.2 |
| Greatest \|Delta\|, 0.1 to 10 GHz, high / low mode | below 1 | 0.949 / 0.923 | ff_cold | 0.926 / 0.890 |
| Reference start-up, current over a copy at its operating point | 0.95 to 1.05 | 1.000 | every corner | 1.000 |
| Gain through a whole burst with the logic acting (duty) | at least 10 dB | 16.58 dB | tt only | 16.58 dB |
| Gain after settling with the logic acting (settle_en) | at least 10 dB | 15.62 dB | ss_cold | 16.58 dB |
| S21 over 20 mismatch samples, high / low mode | at least 10 / 3 dB | 15.53 / 8.40 dB | tt | |
| Power over 20 mismatch samples, high / low mode | at most 17 / 7.6 mW | 10.53 / 4.80 mW | tt | |
| Power-down current at 85 C, both rails (stretch) | at most 1 uA | 0.056 uA | ff_cold at 85 C | 0.011 uA |
| IIP3, high mode (stretch) | at least -10 dBm | not measured | | the model is not built yet |

The settling figures near 124 ns come from a single RF period in which the edge of fast falling reads
about 1 dB low. At ss_cold, where the first circuit took 184 ns, enable settles in 77 to 106 ns and a mode
change in 75 to 88 ns, and 1 ns before each fast window ends the bias nodes lie within 1.0 to 2.5 mV of
their final values (fast_end_gap_mv, printed by both settling benches; 0.2 to 5.4 mV over the four
corners).

| drawn block | area | own configuration | verdict in that run |
|---|---|---|---|
| lna_core | 11,583 um2 | signoff/lna_core.toml, core-alone S11 at fixed bias | SIGNOFF PASS |
| bias_ref | 914 um2 | signoff/bias_ref.toml, start-up ratio, layout fault caught by LVS | SIGNOFF PASS |
| mode_mirror | 13,344 um2 | signoff/mode_mirror.toml, fast-leg aim at most 3 mV | SIGNOFF PASS |

Each drawn block's configuration passes DRC (KLayout and Magic), LVS and its row at the four corners.
signoff/lna.toml ends SIGNOFF OPEN, with only the rows of the model and the logic's bench and flow on the
pending list, which are not built yet. The longer records (200 mismatch samples, ten samples of the
enable settling, the crossings and nine phases of the enable edge) are make targets, and their results
are in the datasheet, `doc/crossings.md` and `doc/measurements.md`.

The whole CI run (`bash .ci/run` on a clean clone of commit 3327842, empty HOME, CI=true, 8 cores),
`make` and `make test` included, took 546 s of wall time and 50.7 CPU minutes (3007 s user and 35 s
system, from `/usr/bin/time`). The CPU budget for the whole of CI is 75 minutes. An earlier run of the
same circuits (commit b342d88) took 580 s and 59.6 CPU minutes and ended SIGNOFF FAIL, because the
circuit fault's patch no longer applied to the retuned lna_analog.

Rows not met or not built yet are listed in `signoff/pending`, with the reason for each.

## Use

Every command starts from a clean checkout and builds what it needs.

| command | what it does |
|---|---|
| `make` | builds lna_ctrl's transistor netlist, the drawn blocks' GDS and their extracted netlists |
| `make test` | runs the project's own tests: the measurement code, the finger merge and the control logic's directed test |
| `make tt` | simulates the IP at the typical corner, every bench once, and prints its table |
| `make plots` | the datasheet's plots from the `make tt` runs (needs Matplotlib) |
| `make crossings` | the benches at the crossings of the ranges, outside CI |
| `make mc` | 200 mismatch samples of S21 and power and ten of the enable settling, outside CI |
| `make edge-sweep` | the enable edge over nine phases of one clk period at tt and ss_cold, outside CI |

CI (`.ci/run`) runs `make`, `make test` and then `signoff run` whole on every configuration in
`signoff/` (signoff/lna.toml and the three drawn blocks' own).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off, required. Its last line alone decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every miss is on the pending list |
| ngspice 45 | every bench |
| Yosys (read_slang built in), Icarus Verilog 13 | lna_ctrl synthesis and its directed test |
| Magic 8.3, Netgen, KLayout | drawing from the kit's generators, extraction, LVS and DRC (through `signoff`) and the layout pictures |
| Python 3 with NumPy | measurement code and its tests; Matplotlib for `make plots` only |
| SKY130 (sky130A) under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |
