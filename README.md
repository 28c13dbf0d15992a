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

The design is described in `doc/datasheet.md`, the control logic in `doc/ctrl.md`, the reference in
`doc/bias_ref.md`, the measurements in `doc/measurements.md` and the design review in
`doc/design_review.rst`.

## Results

Schematic only: no block is drawn yet, so nothing below comes from an extracted layout, and the model does
not exist yet. Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_cold, from
`signoff run signoff/lna.toml` in the CI run of commit 78e402b.

| row | limit | worst | where | typical (tt) |
|---|---|---|---|---|
| High-mode S21 at 2.4 GHz | at least 10 dB | 15.85 dB | ss_cold | 16.87 dB |
| High-mode NF at 2.4 GHz, estimated from `.noise` | at most 5.5 dB | 4.60 dB | ss_hot | 3.66 dB |
| S11 over 2.4 to 2.5 GHz, high mode | at most -6 dB | -10.87 dB | ff_cold | -11.17 dB |
| S11 over 2.4 to 2.5 GHz, low mode | at most -6 dB | -9.11 dB | ss_cold | -9.53 dB |
| Low-mode S21 at 2.4 GHz | at least 3 dB | 7.82 dB | ss_cold | 9.33 dB |
| Supply power, high mode, both rails | at most 17 mW | 9.81 mW | tt | 9.81 mW |
| Supply power, low mode, both rails | at most 7.6 mW | 4.37 mW | tt | 4.37 mW |
| Settling after enable, from the pin | at most 300 ns | 184 ns | ss_cold | 165 ns |
| Settling after a mode change, from the pin | at most 300 ns | 182 ns | ss_cold | 165 ns |
| Least Rollett K, 0.1 to 10 GHz, high / low mode | above 1 | 16.9 / 78.0 | ff_cold | 18.4 / 92.5 |
| Greatest \|Delta\|, 0.1 to 10 GHz, high / low mode | below 1 | 0.948 / 0.924 | ff_cold | 0.926 / 0.890 |
| Reference start-up, current over a copy at its operating point | 0.95 to 1.05 | 1.000 | every corner | 1.000 |
| Gain through a whole burst with the logic acting (duty) | at least 10 dB | 16.86 dB | tt only | 16.86 dB |
| Gain after settling with the logic acting (settle_en) | at least 10 dB | 15.78 dB | ss_cold | 16.86 dB |
| S21 over 20 mismatch samples, high / low mode | at least 10 / 3 dB | 14.80 / 6.62 dB | tt | |
| Power over 20 mismatch samples, high / low mode | at most 17 / 7.6 mW | 11.33 / 5.07 mW | tt | |
| Power-down current at 85 C, both rails (stretch) | at most 1 uA | 0.0096 uA | ff_cold at 85 C | 0.0040 uA |
| IIP3, high mode (stretch) | at least -10 dBm | not measured | | the model is not built yet |

The whole CI run, `make test` included, took 9.2 minutes on 8 cores (58 CPU minutes). An earlier CI run
of the same circuits (commit f6ef001) gave the same figures to the last digit in 11.6 minutes.

Rows not met or not built yet are listed in `signoff/pending`, with the reason for each.

## Use

Both commands start from a clean checkout and build what they need (`make` alone builds lna_ctrl's
transistor netlist).

| command | what it does |
|---|---|
| `make tt` | simulates the IP at the typical corner, every bench once, and prints its table |
| `make test` | runs the project's own tests: the measurement code and the control logic's directed test |

CI (`.ci/run`) runs `make test` and then `signoff run signoff/lna.toml`, whole.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off, required. Its last line alone decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every miss is on the pending list |
| ngspice 45 | every bench |
| Yosys (read_slang built in), Icarus Verilog 13 | lna_ctrl synthesis and its directed test |
| Python 3 with NumPy | measurement code and its tests; Matplotlib for `make plots` only |
| SKY130 (sky130A) under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |
