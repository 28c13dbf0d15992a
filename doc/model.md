# Real-number model

The model stands in for the LNA wherever a transistor run would be too long: the control logic's
self-checking testbench, and records of linearity. It is written in SystemVerilog with real ports for RF,
so Icarus runs it with lna_ctrl's RTL. `model/lna_model.sv` has lna_top's pins and holds lna_ctrl and
`model/lna_analog_model.sv`, which has lna_analog's pins.

## Signal convention

The model works on the instantaneous voltage of the 2.4 GHz carrier. rf_in is the wave incident from a
50 ohm source (half the source's EMF) and rf_out is the voltage on the 50 ohm load, so rf_out over rf_in
is S21. The model is narrow-band. Its gain is the magnitude at 2.4 GHz, and phase is dropped. The supplies
are real inputs, and the model is silent below 1.5 V on vdda.

## Gain

We take the core with Ls, Ld and Rd as one two-port between its input pin and d, described by its
Y-parameters, and the follower as an input admittance Yf on d and a voltage gain Av into 50 ohm. The source
is 50 ohm with Lg in series (Zs). Then

    A2  = -Y21 / (Y22 + Yf)            voltage on d over voltage on the input pin
    Yin = Y11 + Y12 A2                 what the input pin presents
    S21 = 2 |A2| |Av| / |1 + Zs Yin|

This is exact for a linear circuit of that topology, so the model agrees with the whole circuit as long as
the blocks are wired in lna_analog as the model's benches wire them. A wrong coil value, a wrong node or a
block that loads its neighbour in a way the benches leave out shows up as a difference.

## Compression

Each stage has its own odd curve, y = x (1 + c3 x^2 + c5 x^4), fitted to its own power sweep, and scaled by
its small-signal gain. The core's x is the incident wave and its y the voltage on d. The follower's x is
the voltage on d. A tone of amplitude A through such a curve gives a fundamental of
a1 A + 3/4 a3 A^3 + 5/8 a5 A^5, which the fit matches step by step, up to the first step compressed by more
than 3 dB. Beyond the largest swept amplitude the curve's input is held, so the model clips there. IIP3
comes from a two-tone run of the model at 2.400 and 2.405 GHz, -40 dBm each, as the input power plus half
the ratio of fundamental to third-order product.

## Noise and settling

Noise is added at the input as white noise of (F - 1) times the source's own, with F the noise figure of
the core stage from `.noise` at 2.4 GHz. It is off by default (NoiseOn) and seeded. The gain relaxes to its
new value after en_a or hi_a moves, with a dead time and a first-order time constant. Both come from the
core's current in a transient of the bias chain and the core, with en_a, hi_a and fast driven as lna_ctrl
drives them. The current is a stand-in for the gain. The dead time and time constant place the error's last
passes through a half and a tenth of the step. The model does not use fast itself: its constants already
include the two-period pulse.

## Parameters and their benches

The command bench `model` (`python3 model/run_model.py`) runs four ngspice decks at the corner, through
signoff's header and netlist, so the drawn blocks are the extracted ones. It copies Lg, Ls, Ld and Rd from
lna_analog. It writes every parameter as a `defparam` for the model's testbench in its run folder, and
caches nothing.

| deck | circuit | parameters |
|---|---|---|
| model/decks/stage.sp | bias chain, core between ideal ports, follower driven alone at d's operating point; ac at 2.4 GHz in each mode | Y11, Y12, Y21, Y22, Yf, Av |
| model/decks/source.sp | the same from a 50 ohm source through Lg; `.noise` in each mode, then a transient in high mode in which the source steps from -50 dBm and the follower's input from 5 mV, both in 3 dB steps of 16 periods | NF, core and follower curves |
| model/decks/settle.sp | bias chain and core with the follower as load, pins from kit buffers: enable into high, high to low, low to high | dead times and time constants |
| model/decks/whole.sp | lna_analog with static pins, ac at 2.4 GHz in high mode | the S21 that the model is compared with |

The defaults in `model/lna_analog_model.sv` are the typical fit, which the control logic's testbench uses.

## Figures

`signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold` on the design as it stands (extracted
lna_core, bias_ref and mode_mirror, schematic out_follower, follower at 3.5 mA) printed the figures below,
and the CI run of the same design prints the same ones:

| corner | S21 high, model (dB) | S21 high, transistors (dB) | difference (dB) | S21 low, model (dB) | IIP3 (dBm) | NF of the core stage (dB) | enable dead time / time constant (ns) |
|---|---|---|---|---|---|---|---|
| tt | 12.484 | 12.487 | 0.004 | 5.84 | -8.42 | 3.90 | 10.8 / 7.7 |
| ss_cold | 11.701 | 11.710 | 0.009 | 4.30 | -11.18 | 3.76 | 22.2 / 10.5 |
| ss_hot | 12.383 | 12.387 | 0.004 | 5.19 | -8.71 | 4.96 | 20.7 / 2.1 |
| ff_cold | 12.713 | 12.717 | 0.004 | 6.56 | -9.15 | 2.83 | 6.8 / 6.6 |

The low-mode S21 of the model agrees with sp_low to within 0.01 dB at each corner of the same design.
Each corner's run takes about 30 s of CPU.

![Gain against input power](plots/compression_tt.png)

`make compression` runs a stepped-power transient of the whole LNA in high mode beside the model bench at
tt and draws both (extracted core, bias and mirror, schematic follower). The model follows the transistors
to within 0.2 dB up to -10 dBm. Above that the model's curves run past their fitted range and it falls
up to 1.1 dB faster. The transistors lose 1 dB at about -17 dBm.

## Tests

tests/test_model_fit.py checks the fitting code on waveforms with a known answer (a cubic of known IIP3 and
gain, the 3 dB shift when the cubic doubles, the sign of an expanding curve,
first-order steps of known dead time and time constant in both directions) and on inputs that must fail
(short, unordered, negative or non-finite sweeps, a flat or unsettled step, a missing, garbled or off-carrier
ac file, and an lna_analog with a coil missing).
