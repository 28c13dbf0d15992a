# bamboo-switch 2.4 GHz two-mode LNA

bamboo-switch is the low-noise amplifier of a low-power 2.4 GHz radio receiver on SKY130, built from the
1.8 V devices of sky130_fd_pr. In high mode it gives about 17 dB of S21 with a noise figure under 4 dB for
about 10 mW. In low mode it keeps the 50 ohm input match and gives about 9 dB for about 4.4 mW. The radio
drops the LNA to low mode when the link has margin and duty-cycles it between bursts, so the match holds in
both modes and the gain settles within 300 ns of an enable or a mode change.

lna_core, bias_ref and mode_mirror are drawn and extracted (capacitance only), and every figure on this
page that involves them comes from their extracted netlists. out_follower is still a schematic with
estimated wire loads, lna_ctrl runs as the kit's standard cells at transistor level, and the coils and Rd
are lumped models. The real-number model does not exist yet. The layouts are described on the layout
page (`doc/layout.md`).

## How the technique carries over

The circuit follows the switched-stage, adjustable-bias LNA of Hitko's thesis (Circuit Design and
Technological Limitations of Silicon RFICs for Wireless Applications, Sections 5.1.2 and 5.1.3). Two
parallel cascode stages share one input and one output and are switched by their own transistors, so no RF
switch sits in the signal path. A switched current-source bias sets each stage's current away from the RF
path. Three things changed on the way from 5.8 GHz SiGe to 1.8 V CMOS.

| what | thesis | here | why |
|---|---|---|---|
| input devices | HBTs | inductively degenerated nfet_01v8 (l = 0.15 um) | the only RF device of the 1.8 V kit |
| frequency | 5.8 GHz | 2.4 GHz | nfet_01v8 reaches an fT of only 10 to 15 GHz at these current densities |
| gain paths | stages sized for gain | stage A is 36% of the input width and conducts in both modes, B only in high mode, and B is switched off at its cascode gate | B keeps its gate capacitance in triode, so the input resonance barely moves and the match holds in both modes |
| reference | delta-VBE | constant-gm beta multiplier on one res_high_po | keeps every gm roughly constant over temperature |

Re(Zin) = R_Lg + s omega_T Ls, where s is the conducting share of the input capacitance. High mode sits
above 50 ohm and low mode below it, and the coil loss keeps the input Q near 1, so both modes stay inside
-6 dB over 2.4 to 2.5 GHz.

## Block diagram

```
 rf_in --Lg--> in [lna_core] d ----+---- Ld ----+-- vdda         Rd (res_high_po) across Ld
               Cin, Rb + bypass,   |            |
               M1a/M2a, M1b/M2b    +-- Rd ------+
               s --Ls-- vss        |
                                   +--> in [out_follower] out --> rf_out (50 ohm)
 [bias_ref] --iref--> [mode_mirror] --> vg, vca, vcb, vbf
     ^ en_a               ^ en_a, hi_a, fast                fast --> Rb bypass in lna_core
 clk, rst_n, en, mode --> [lna_ctrl] --> en_a, hi_a, fast, rdy
```

The coils are lumped models outside the core, each an inductor in series with its loss resistor, for
Q = 5.4 at 2.4 GHz (Lg = 3.9 nH, Ls = 0.9 nH, Ld = 7.5 nH). Lg and Ls were 4.5 and 0.6 nH until the
core was drawn. Its gate wiring added about 190 fF, and the new values bring the input match back. lna_analog holds the analog blocks, the coils
and Rd. lna_top adds lna_ctrl.

## Pins

| pin | direction | function |
|---|---|---|
| rf_in, rf_out | in, out | 50 ohm RF ports, DC-blocked inside |
| en | in | enable (1) or power-down (0), asynchronous to clk |
| mode | in | high mode (1) or low mode (0), asynchronous to clk |
| clk, rst_n | in | 32 MHz reference clock of the radio, active-low reset |
| rdy | out | gain settled in the mode requested |
| vdda, vddd, vss | supply | analog rail and logic rail (1.7 to 1.9 V each), one ground |

en and mode must each hold for at least three clk periods. clk must run while en is high and for three
periods after en falls, and may stop after that.

## Blocks

| block | contents | current at tt (high, low, off) |
|---|---|---|
| lna_core | M1a 360 um and M1b 640 um with half-width cascodes, Cin 4 pF, Rb 4.7 kohm with its fast bypass, 2 pF bypasses on vca and vcb | 3.21, 1.28, 0 mA |
| out_follower | 200 um nfet follower, 200 um sink at l = 0.5, Cout 8 pF | 1.99, 1.01, 0 mA |
| bias_ref | beta multiplier, start-up, power-down clamps | 31, 31, 0 uA |
| mode_mirror | pgate diode at four times iref, cascoded replica of M1a for vg, replica legs for vca, vcb and vbf, fast-charge legs, pgate kick until iref is up | 192, 136, 0 uA |
| lna_ctrl | 41 sky130_fd_sc_hd cells (12 flops), see the control logic page | 5.3 uA clocked |

Every current comes from a bench of the CI run named at the top of the README, at tt. power prints the
core's current (the current in Ls) and vdda's whole current in each mode, startup prints bias_ref's
supply current, and mode_mirror_alone prints the mirror's own supply current from a 10 uA reference. The
follower's current is vdda's less the other three. lna_ctrl's figure reads a few percent high, because
the power bench's 200 ps step resolves the flops' edges coarsely (measurements page). The core runs at
about 3.2 mA in high mode, not the 2.5 mA of the first budget. At 2.5 mA the noise figure at ss_hot came
within 0.2 dB of its limit. Stage A runs at the same current density in both modes, so vg does not move
with the mode, and a mode change moves only vcb and vbf.

## Modes

After reset, or with en low, en_a, hi_a, fast and rdy are 0 and every bias node sits at a rail. en and
mode pass two-flop synchronisers, and en_a and hi_a come from the second flop. bias_ref starts from en_a,
so the reference and the fast window always start together. fast is high for two clk periods from the
edge at which en_a rises or hi_a changes. It bypasses Rb and adds four times each bias leg's current into
four copies of the leg's replica, so each node is driven hard but aims exactly at its final voltage.
Every burst starts with the mirror's pmos gate pgate at vdda, while the reference needs about 30 ns to
start. Until iref is half up, a resistor kick pulls pgate to near its value, and then the kick ends on its
own, so the fast legs run from iref alone for the rest of the window. A mode change leaves iref running
and gets no kick. rdy falls within a gate delay of a pin change and rises ten periods after the last
change of en_a or hi_a.

## Performance

The table of results, with the worst corner of every row, is at the top of the README. It comes from
the whole sign-off run on the schematic. The plots below come from `make tt` and `make plots` (schematic,
tt, no mismatch).

![S-parameters at tt](plots/sparameters_tt.png)

The input match is broad because the coil loss keeps the input Q near 1. Low mode resonates a little
lower than high mode, because stage B's triode gate capacitance stays on the input.

![Gain envelope of settle_en at tt](plots/settle_en_tt.png)

Each burst starts with every bias node at a rail. About 61 ns after the pin, en_a and fast rise, and the
gain comes within 1 dB of its static value some 100 ns later. At ss_cold the same takes about 120 ns,
which leaves the slowest settling at 184 ns against the limit of 300 ns.

## Bench run times

Wall time of each bench at tt, from the CI run of the whole sign-off on 8 cores, in which up to eight
simulations share the machine (commit 78e402b). The whole CI run took 9.2 minutes (58 CPU minutes),
`make test` included. Run times vary with the load, and an earlier run of the same benches took 11.6 minutes.

| bench | runs in the whole sign-off | wall time at tt |
|---|---|---|
| settle_en (1.65 us of 2.4 GHz tone with the logic as 522 transistors) | 4 corners | 319 s |
| settle_mode (1.25 us) | 4 corners | 243 s |
| duty (1.45 us, tt only) | 1 | 263 s |
| power (1.6 us, no tone) | tt and 20 mismatch samples | 46 s |
| pd (0.4 us clocked, then 20 us stopped) | 4 corners at 85 C | 5 s |
| startup, sp_high, sp_low, noise | 4 corners, sp also 20 samples | 3 s or less each |

Every bench keeps the logic at transistor level, so no run goes through d_cosim.
