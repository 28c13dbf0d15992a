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
the whole sign-off, with lna_core, bias_ref and mode_mirror extracted. The plots below come from `make
tt` and `make plots` at tt, no mismatch, on the same netlists.

![S-parameters at tt](plots/sparameters_tt.png)

The input match is broad because the coil loss keeps the input Q near 1. Low mode resonates a little
lower than high mode, because stage B's triode gate capacitance stays on the input.

![Gain envelope of settle_en at tt](plots/settle_en_tt.png)

Each burst starts with every bias node at a rail. About 61 ns after the pin, en_a and fast rise, and the
gain comes within 1 dB of its static value some 17 ns later, well before fast falls. The bias nodes then sit
within 3 mV of their final values (fast_end_gap_mv), so the fall of fast leaves no dip beyond a single
RF period, in which the edge's coupling reads about 1 dB low. That period sets the longest settling
figures, near 124 ns, at several corners.

## Curves

These curves come from `make datasheet-runs`, without mismatch, at the sign-off corners tt (1.8 V, 27 C),
ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_cold (1.9 V, -40 C). lna_core, bias_ref and
mode_mirror are simulated from their extracted netlists and out_follower from its schematic, as in the
sign-off. sp_high, sp_low and noise run at every corner into build/datasheet/corners, and settle_en and
settle_mode run at tt into build/datasheet/settle. `make datasheet` then draws the figures with
scripts/plots.py, which prints the numbers quoted below.

![S-parameters of both modes at the four corners](plots/sparameters_corners.png)

S21, S11 and S22 of both modes from 1 to 4 GHz, with the 2.4 to 2.5 GHz band shaded (extracted layout,
`make datasheet-runs`, build/datasheet, sp_high and sp_low at tt, ss_cold, ss_hot and ff_cold). Peak and
dip frequencies are read from the sweep of 100 points a decade (about 0.06 GHz apart near 2.4 GHz) with a parabola
through the three points around each, and band edges by linear interpolation of the dB values.

| mode | corner | S21 at 2.4 GHz | S21 peak | S11 least | S11 below -6 dB | S11 below -10 dB |
|---|---|---|---|---|---|---|
| high | tt | 16.6 dB | 2.54 GHz | -12.3 dB at 2.52 GHz | 1.75 to 3.89 GHz | 2.13 to 3.15 GHz |
| high | ss_cold | 15.8 dB | 2.50 GHz | -12.2 dB at 2.48 GHz | 1.71 to 3.81 GHz | 2.09 to 3.04 GHz |
| high | ss_hot | 16.4 dB | 2.50 GHz | -12.7 dB at 2.53 GHz | 1.72 to 3.87 GHz | 2.09 to 3.13 GHz |
| high | ff_cold | 17.0 dB | 2.61 GHz | -11.2 dB at 2.57 GHz | 1.85 to 3.84 GHz | 2.28 to 3.02 GHz |
| low | tt | 9.9 dB | 2.46 GHz | -8.9 dB at 2.40 GHz | 1.84 to 3.89 GHz | none |
| low | ss_cold | 8.0 dB | 2.42 GHz | -8.8 dB at 2.33 GHz | 1.80 to 4.08 GHz | none |
| low | ss_hot | 8.8 dB | 2.42 GHz | -8.9 dB at 2.52 GHz | 1.83 to 3.85 GHz | none |
| low | ff_cold | 10.9 dB | 2.52 GHz | -8.7 dB at 2.44 GHz | 1.90 to 3.72 GHz | none |

The gain peaks at 2.50 to 2.61 GHz in high mode, at or just above the top of the band, and at 2.42 to
2.52 GHz in low mode, with ff_cold highest in frequency and in gain. The high-mode match dips to about
-12 dB near 2.5 GHz. Low mode has a flat minimum near -8.8 dB, so the frequency of its least S11 moves by
0.2 GHz between corners while the curves barely differ. Both modes stay below -6 dB from 1.9 to 3.7 GHz at every corner.
S22 is worst in high mode at ff_cold, at about -7 dB over the band.

![Noise figure over 2.3 to 2.6 GHz at the four corners](plots/nf_band.png)

High-mode noise figure from `.noise` with a noiseless load, seven points 50 MHz apart from 2.3 to
2.6 GHz (extracted layout, `make datasheet-runs`, build/datasheet, noise at tt, ss_cold, ss_hot and
ff_cold). 2.4 GHz is one of the points, so the figure the bench prints is read without interpolation.

| corner | NF at 2.4 GHz | NF over 2.3 to 2.6 GHz |
|---|---|---|
| tt | 3.80 dB | 3.69 to 4.09 dB |
| ss_cold | 3.67 dB | 3.54 to 4.01 dB |
| ss_hot | 4.87 dB | 4.71 to 5.26 dB |
| ff_cold | 2.71 dB | 2.65 to 2.90 dB |

The noise figure rises with frequency at every corner, by 0.25 dB at ff_cold and 0.55 dB at ss_hot across
the 300 MHz. ss_hot stays the worst corner, and at 2.6 GHz it is still 0.24 dB under the 5.5 dB that the
specification sets at 2.4 GHz.

![Gain settling after enable at tt](plots/settle_en_tt.png)

![Gain settling after a mode change at tt](plots/settle_mode_tt.png)

The gain of the 2.4 GHz tone, one value per RF period, after each pin edge of settle_en and settle_mode,
with the +-1 dB band about the mode's static S21 and the settling time as the bench counts it, the end of
the last period outside the band (extracted layout with lna_ctrl as standard cells, `make
datasheet-runs`, build/datasheet, settle_en and settle_mode at tt).

| bench | event | pin edge | settling time |
|---|---|---|---|
| settle_en | enable into high mode, 2 ns after a clk edge | 33.25 ns | 78.0 ns |
| settle_en | enable into low mode, 2 ns after a clk edge | 502 ns | 123.8 ns |
| settle_en | enable into high mode, 5 ns before a clk edge | 963.75 ns | 57.9 ns |
| settle_mode | high to low mode | 345.75 ns | 123.8 ns |
| settle_mode | low to high mode | 720.75 ns | 76.7 ns |

Into high mode the gain enters the band as soon as en_a or hi_a has passed the synchroniser and the fast
legs have charged the bias, so the figure follows the pin's phase against clk. Into low mode the gain is
inside the band just as early, 63 to 78 ns after the pin. Through the fast window it sits about 0.6 dB
below the static S21, and the single RF period at the fall of fast reads 1.01 to 1.02 dB low, so that
period sets both low-mode figures of 123.8 ns. In high mode the same period reads 0.99 dB low and stays
just inside the band.

## Mismatch

CI runs 20 fixed seeds at tt on S21 and power in both modes. `make mc` runs the longer records below,
at tt with the kit's mismatch models and fixed seeds, on the extracted blocks (out_follower schematic).
They were run with `signoff sim` at commit b342d88's circuits (`sp_high sp_low --samples 200`, `power
--samples 200` and `sweeps/mismatch.toml settle_en --samples 10`, each as its own run).

| figure | samples | least | mean | sigma | greatest | limit |
|---|---|---|---|---|---|---|
| High-mode S21 | 200 | 15.44 dB | 16.58 dB | 0.41 dB | 17.62 dB | at least 10 dB |
| Low-mode S21 | 200 | 7.97 dB | 9.86 dB | 0.65 dB | 11.49 dB | at least 3 dB |
| High-mode power | 200 | 8.37 mW | 9.84 mW | 0.62 mW | 11.75 mW | at most 17 mW |
| Low-mode power | 200 | 3.76 mW | 4.46 mW | 0.29 mW | 5.46 mW | at most 7.6 mW |
| Settling after enable, three enables a sample | 10 | 53.3 ns | 82.3 ns | 21.8 ns | 124.3 ns | at most 300 ns |

Every sample met every limit. The power spread comes mostly from bias_ref's pmos mirror, which sets iref
and so every leg's current. Under mismatch the fast legs' aim is no longer exact, because each fast
replica mismatches its main replica. The largest bias-node gap at the end of a fast window came to
17.2 mV over the ten settling samples (sigma 3.8 mV), against 2.9 mV without mismatch, and the settling stayed
within 124.3 ns.

## Bench run times

CPU time of each transient bench at tt with the extracted blocks, one run at a time on this machine
kind (measurements page, section on the time step): settle_en 299 s, settle_mode 236 s, duty 255 s and
power 34 s. pd takes about 11 s, and startup, sp_high, sp_low and noise a few seconds each. The whole of
CI is timed in the README. Every bench keeps the logic at transistor level, so no run goes through
d_cosim.
