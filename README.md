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
`doc/bias_ref.md`, the measurements in `doc/measurements.md` and the review of the plan in
`doc/design_review.rst`.

## Results

Schematic only: no block is drawn yet, so nothing below comes from an extracted layout, and the model does
not exist yet. Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_cold, from
`signoff run signoff/lna.toml` on this commit unless the row names another run.

RESULTS_TABLE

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
