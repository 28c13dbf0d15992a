# bamboo-switch 2.4 GHz two-mode LNA

bamboo-switch is the low-noise amplifier of a low-power 2.4 GHz radio receiver on SKY130, built from the
1.8 V devices of sky130_fd_pr. In high mode it gives about 12.5 dB of S21 with a noise figure near 4 dB
and an input third-order intercept near -8.4 dBm, for about 12.4 mW. In low mode it keeps the 50 ohm input
match and gives about 5.8 dB for about 5.8 mW. The radio drops the LNA to low mode when the link has margin
and duty-cycles it between bursts, so the match holds in both modes and the gain settles within 300 ns of
an enable or a mode change. Typical figures are at tt (1.8 V, 27 C).

lna_core, bias_ref and mode_mirror are drawn and extracted (capacitance only), and every transistor figure
on this page comes from their extracted netlists. out_follower is a schematic with estimated wire loads,
lna_ctrl runs as the kit's standard cells at transistor level, and the coils and Rd are lumped models.
Figures of the real-number model say so. Each figure names the run that made it.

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
Q = 5.4 at 2.4 GHz (Lg = 3.9 nH, Ls = 0.9 nH, Ld = 7.5 nH). Rd is 207 ohm (res_high_po, w = 8, l = 3.8).
lna_analog holds the analog blocks, the coils and Rd, and lna_top adds lna_ctrl.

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

![Timing of an enable into high mode, a change to low mode and a disable](plots/timing.png)

The diagram is a directed run of lna_ctrl's RTL inside the real-number model at its tt parameters
(`make timing-plot`, model). Every pin edge falls 2 ns after a clk edge, which gives the longest
synchroniser delay.

| event | timing |
|---|---|
| en_a, hi_a after a pin edge | 31.3 to 62.5 ns in the model's testbench, at most two clk periods and a clk-to-q |
| fast | high for two clk periods from the edge at which en_a rises or hi_a changes |
| rdy falls | within a gate delay of a pin that differs from its synchronised copy |
| rdy rises | ten clk periods (312.5 ns) after en_a or hi_a last moved |
| gain within 1 dB of final | at most 123.8 ns after the pin edge, transistors at every corner (Results) |

## Modes

After reset, or with en low, en_a, hi_a, fast and rdy are 0 and every bias node sits at a rail. en and
mode pass two-flop synchronisers, and en_a and hi_a come from the second flop. bias_ref starts from en_a,
so the reference and the fast window always start together. fast is high for two clk periods from the
edge at which en_a rises or hi_a changes. It bypasses Rb and adds four times each bias leg's current into
four copies of the leg's replica, so each node is driven hard but aims exactly at its final voltage.
Every burst starts with the mirror's pmos gate pgate at vdda, while the reference needs about 30 ns to
start. Until iref is half up, a resistor kick pulls pgate to near its value, and then the kick ends on its
own. A mode change leaves iref running and gets no kick. rdy falls within a gate delay of a pin change and
rises ten periods after the last change of en_a or hi_a. The control logic's page describes lna_ctrl.

## Blocks

| block | contents | current at tt (high, low, off) |
|---|---|---|
| lna_core | M1a 360 um and M1b 640 um with half-width cascodes, Cin 4 pF, Rb 4.7 kohm with its fast bypass, 2 pF bypasses on vca and vcb | 3.21, 1.28, 0 mA |
| out_follower | 200 um nfet follower, 350 um sink at l = 0.5 (70:1 to the vbf diode), Cout 8 pF | 3.47, 1.76, 0 mA |
| bias_ref | beta multiplier, start-up, power-down clamps | 31, 31, 0 uA |
| mode_mirror | pgate diode at four times iref, cascoded replica of M1a for vg, replica legs for vca, vcb and vbf, fast-charge legs, pgate kick until iref is up | 192, 136, 0 uA |
| lna_ctrl | 41 sky130_fd_sc_hd cells (12 flops) in simulation, 63 after the flow's buffers and clock tree | 5.3 uA clocked |

Every current comes from a bench of the CI run of commit f6956df, at tt. power prints the core's current
(the current in Ls) and vdda's whole current in each mode, startup prints bias_ref's supply current, and
mode_mirror_alone prints the mirror's own supply current from a 10 uA reference. The follower's current is
vdda's less the other three. lna_ctrl's figure reads a few percent high, because the power bench's 200 ps
step resolves the flops' edges coarsely (measurements page). The core runs at about 3.2 mA in high mode,
not the 2.5 mA of the first budget, because at 2.5 mA the noise figure at ss_hot came within 0.2 dB of its
limit. The follower runs at 3.5 mA in high mode, not 2 mA, for linearity (Linearity below). Stage A runs at
the same current density in both modes, so vg does not move with the mode, and a mode change moves only
vcb and vbf.

## Results

Every figure is the worst over the sign-off corners tt, ss_cold, ss_hot and ff_cold from `signoff run
signoff/lna.toml` in the CI run of commit f6956df (a clean clone, empty HOME), which ended SIGNOFF PASS.
lna_core, bias_ref and mode_mirror are extracted, out_follower is a schematic, lna_ctrl runs as standard
cells at transistor level, and the two IIP3 and agreement rows come from the model.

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

The settling figures near 124 ns come from the single RF period in which fast falls. At ss_cold enable
settles in 77.5 to 105 ns and a mode change in 74 to 87 ns, and at ss_hot in 60 to 86 ns. 1 ns before each
fast window ends, the bias nodes lie within 0.3 to 5.4 mV of their final values (fast_end_gap_mv).
The crossings of the ranges (crossings page) hold every corner row. Power, a row of the typical corner,
exceeds its low-mode limit at the crossing ff_hot_lv (7.71 mW), which is listed in signoff/pending.

## Curves

The S-parameter and noise curves come from `make datasheet-runs`, without mismatch, at the sign-off corners
tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_cold (1.9 V, -40 C), on the extracted
core, bias and mirror with the follower as a schematic. sp_high, sp_low and noise run at every corner into
build/datasheet/corners, and settle_en and settle_mode at tt into build/datasheet/settle. `make datasheet`
draws the figures with scripts/plots.py, which prints the numbers quoted below.

![S-parameters of both modes at the four corners](plots/sparameters_corners.png)

S21, S11 and S22 of both modes from 1 to 4 GHz, with the 2.4 to 2.5 GHz band shaded (extracted layout,
`make datasheet-runs`, sp_high and sp_low at the four corners). Peaks and dips are read from the sweep of
100 points a decade with a parabola through the three points around each.

| mode | corner | S21 at 2.4 GHz | S21 peak | S11 least | S11 below -6 dB | S11 below -10 dB |
|---|---|---|---|---|---|---|
| high | tt | 12.49 dB | 2.38 GHz | -13.0 dB at 2.48 GHz | 1.73 to 3.82 GHz | 2.09 to 3.02 GHz |
| high | ss_cold | 11.71 dB | 2.39 GHz | -12.7 dB at 2.43 GHz | 1.69 to 3.76 GHz | 2.06 to 2.94 GHz |
| high | ss_hot | 12.39 dB | 2.40 GHz | -13.1 dB at 2.46 GHz | 1.70 to 3.83 GHz | 2.06 to 3.01 GHz |
| high | ff_cold | 12.72 dB | 2.39 GHz | -12.0 dB at 2.55 GHz | 1.81 to 3.71 GHz | 2.21 to 2.96 GHz |
| low | tt | 5.84 dB | 2.36 GHz | -10.1 dB at 2.44 GHz | 1.82 to 3.74 GHz | 2.36 to 2.52 GHz |
| low | ss_cold | 4.30 dB | 2.34 GHz | -9.7 dB at 2.37 GHz | 1.79 to 3.98 GHz | none |
| low | ss_hot | 5.19 dB | 2.35 GHz | -9.9 dB at 2.43 GHz | 1.81 to 3.77 GHz | none |
| low | ff_cold | 6.56 dB | 2.38 GHz | -10.1 dB at 2.48 GHz | 1.86 to 3.57 GHz | 2.40 to 2.56 GHz |

With Rd at 207 ohm the drain node is damped to a Q near 1.5, so the gain is flat across the band and peaks
near 2.4 GHz in both modes. The high-mode match dips to about -13 dB near 2.45 GHz. Low mode's match is
shallower, near -10 dB, because stage B's triode gate capacitance stays on the input without its share of
the real part. Both modes stay below -6 dB from 1.9 to 3.5 GHz at every corner.

![Noise figure over 2.3 to 2.6 GHz at the four corners](plots/nf_band.png)

High-mode noise figure from `.noise` with a noiseless load, seven points 50 MHz apart from 2.3 to 2.6 GHz
(extracted layout, `make datasheet-runs`, noise at the four corners). 2.4 GHz is one of the points.

| corner | NF at 2.4 GHz | NF over 2.3 to 2.6 GHz |
|---|---|---|
| tt | 4.11 dB | 3.99 to 4.42 dB |
| ss_cold | 3.98 dB | 3.84 to 4.33 dB |
| ss_hot | 5.18 dB | 5.02 to 5.59 dB |
| ff_cold | 2.99 dB | 2.91 to 3.19 dB |

The noise figure rises with frequency at every corner, by 0.3 dB at ff_cold and 0.55 dB at ss_hot across
the 300 MHz. ss_hot is the worst corner. Its 5.18 dB at 2.4 GHz is 0.32 dB under the limit, and above
2.55 GHz it passes the 5.5 dB that the specification sets at 2.4 GHz.

![Gain settling after enable at tt](plots/settle_en_tt.png)

![Gain settling after a mode change at tt](plots/settle_mode_tt.png)

The gain of the 2.4 GHz tone, one value per RF period, after each pin edge of settle_en and settle_mode,
with the +-1 dB band about the mode's static S21 and the settling time as the bench counts it, the end of
the last period outside the band (extracted layout with lna_ctrl as standard cells, `make
datasheet-runs`, settle_en and settle_mode at tt).

| bench | event | pin edge | settling time |
|---|---|---|---|
| settle_en | enable into high mode, 2 ns after a clk edge | 33.25 ns | 123.8 ns |
| settle_en | enable into low mode, 2 ns after a clk edge | 502 ns | 123.8 ns |
| settle_en | enable into high mode, 5 ns before a clk edge | 963.75 ns | 99.6 ns |
| settle_mode | high to low mode | 345.75 ns | 123.8 ns |
| settle_mode | low to high mode | 720.75 ns | 123.8 ns |

The gain enters the band as soon as en_a or hi_a has passed the synchroniser and the fast legs have charged
the bias, 60 to 80 ns after the pin. With Rd at 207 ohm the gain follows the core's current closely, so it
overshoots by up to 0.7 dB while the fast legs drive the bias, and the single RF period in which fast falls
reads just over 1 dB low. That period sets the settling figures of 123.8 ns (99.6 ns for the enable that
comes 5 ns before a clk edge). The figure is well inside the 300 ns limit at every corner.

![Gain against input power](plots/compression_tt.png)

High-mode gain against available input power at tt, from a stepped-power transient of the whole LNA
(transistors, extracted core, bias and mirror, schematic follower) and from the real-number model run at
the same powers (`make compression`). The transistors lose 1 dB at about -17 dBm. The model follows them
within 0.2 dB up to -10 dBm, and above that it falls up to 1.1 dB faster, because its curves are held
beyond their fitted range.

## Real-number model

The model (`model/`, described on its own page) is a SystemVerilog description of the LNA at its carrier,
with RF ports as reals. Its gain is the two-port solution of the core with its drain node, loaded by the
follower, and each stage compresses along a curve fitted to its own power sweep. Every parameter comes from
block benches at the same corner (`model` bench), and the model is compared with the whole circuit's S21.

| corner | S21 high, model / transistors (dB) | S21 low, model (dB) | IIP3 (dBm) | NF of the core stage (dB) |
|---|---|---|---|---|
| tt | 12.484 / 12.487 | 5.841 | -8.42 | 3.90 |
| ss_cold | 11.701 / 11.710 | 4.304 | -11.18 | 3.76 |
| ss_hot | 12.383 / 12.387 | 5.192 | -8.71 | 4.96 |
| ff_cold | 12.713 / 12.717 | 6.558 | -9.15 | 2.83 |

These are the model bench's figures in the CI run of commit f6956df. The low-mode S21 matches sp_low within
0.01 dB at every corner, although the row compares high mode only. The testbench of lna_ctrl runs inside the
model at its tt parameters (control logic page).

## Linearity

The follower sets the high-mode intercept, because its third-order term reaches the input through the
core's gain to d. The first design (follower at 2 mA, Rd 580 ohm) gave -16.9 dBm at tt and -19.7 dBm at
ss_cold. The follower now runs 3.5 mA in high mode and Rd was cut to 207 ohm, which spends about 4 dB of
the gain's surplus. IIP3 is then -8.4 dBm at tt and -11.2 dBm at ss_cold, 1.2 dB short of the stretch row
there (model). The attempts, and why we stopped short, are on the linearity page: more follower current
took low-mode power within 3.3 sigma of its limit under mismatch, and less Rd took high-mode S21 within
1 dB of its limit.

## Mismatch

CI runs 20 fixed seeds at tt on S21 and power in both modes. `make mc` runs the longer records below, at
tt with the kit's mismatch models and fixed seeds, on the extracted blocks (out_follower schematic), at
commit f6956df's circuits (`sp_high sp_low power --samples 200`, and `sweeps/mismatch.toml settle_en
--samples 10` as its own run).

| figure | samples | least | mean | sigma | greatest | limit |
|---|---|---|---|---|---|---|
| High-mode S21 | 200 | 11.33 dB | 12.46 dB | 0.41 dB | 13.52 dB | at least 10 dB |
| Low-mode S21 | 200 | 4.09 dB | 5.82 dB | 0.60 dB | 7.34 dB | at least 3 dB |
| High-mode power | 200 | 10.66 mW | 12.52 mW | 0.76 mW | 14.82 mW | at most 17 mW |
| Low-mode power | 200 | 4.85 mW | 5.82 mW | 0.37 mW | 7.04 mW | at most 7.6 mW |
| Settling after enable, three enables a sample | 10 | 53.3 ns | 81.7 ns | 21.0 ns | 123.8 ns | at most 300 ns |

Every sample met every limit. The nearest are low-mode power, 4.8 sigma from its limit, and low-mode S21,
4.7 sigma. The power spread comes mostly from bias_ref's pmos mirror, which sets iref and so every leg's
current, and the follower's share of it is why low-mode power, not high, sets how far the follower's
current could go. Under mismatch the fast legs' aim is no longer exact, because each fast replica
mismatches its main replica. The largest bias-node gap at the end of a fast window came to 16.9 mV over
the ten settling samples (sigma 3.8 mV), against 2.2 mV without mismatch, and the settling stayed within
123.8 ns.

## Layouts

The layout page describes each drawn block. The pictures are drawn from the GDS of `make layout`, and the
control logic's from the stock OpenROAD flow (`bash flow/lna_ctrl.sh`, flow page).

| lna_core | bias_ref | mode_mirror |
|---|---|---|
| ![lna_core](plots/lna_core_layout.png) | ![bias_ref](plots/bias_ref_layout.png) | ![mode_mirror](plots/mode_mirror_layout.png) |

![lna_ctrl, routed on sky130hd](plots/lna_ctrl_routed.png)

## Bench run times

The whole of CI (`.ci/run` on a clean clone of commit 8c6b916, 8 cores) took 555 s of wall time and
55.0 CPU minutes, the README gives the details. CPU time of single runs at tt with the extracted blocks, one
at a time on this machine kind (measurements page, section on the time step): settle_en 299 s, settle_mode
236 s, duty 255 s and power 34 s. The model bench takes about 30 s a corner, the flow script 75 s, ctrl_tb
11 s, pd about 11 s, and startup, sp_high, sp_low and noise a few seconds each. Every bench keeps the logic
at transistor level, so no run goes through d_cosim.
