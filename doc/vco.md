# The VCO

The VCO is the radio's 2.4 GHz local oscillator, the IP's second macro. It runs on the same bias_ref and
the same lna_ctrl as the LNA, and has the LNA's two modes: high mode for the lowest phase noise and low
mode for the least current. The core is a complementary cross-coupled LC oscillator with a pmos tail, and
a replica loop makes the tail carry a programmed current in each mode. This follows the CMOS VCO of
Hitko's thesis (Circuit Design and Technological Limitations of Silicon RFICs for Wireless Applications,
Sections 6.2 and 6.2.1), carried from 5.8 GHz to 2.4 GHz and to the 1.8 V devices of SKY130.

Every block is a schematic with estimated wire loads. The core and its bias are drawn in a later step.
Every figure on this page comes from `signoff run signoff/vco.toml` on commit 923e65d, which ended
SIGNOFF PASS, and is a schematic figure (the kit buffers and lna_ctrl's kit cells are simulated from the
kit's SPICE netlists).

```
                                          vtune
                                            |
 [bias_ref] --iref--> [vco_bias] --vtail--> [vco_core] --vo_p, vo_n--> [vco_buffer] --> lo_p, lo_n (50 ohm)
                        ^    |              5.5 nH coil, Q = 5.4          ^
                        |    +------------------ vbb ---------------------+
 clk, rst_n, en, mode --> [lna_ctrl] --> en_a, hi_a, fast (to vco_bias), rdy
```

## Blocks

| block | file | what it holds |
|---|---|---|
| vco_core | `blocks/vco_core.spice` | lvt nmos and pmos cross-coupled pairs, the pmos tail in two halves, 56 cap_var_lvt units a node from vo_p and vo_n to vtune, two MIMs across the tank |
| vco_bias | `blocks/vco_bias.spice` | mode legs from iref, the forced replica of one tail finger and a pmos half, the OTA that holds the replica's drain at the core's common mode, the sample and hold on vtail, the fast boost, the buffer's reference and the power-down clamps |
| vco_buffer | `blocks/vco_buffer.spice` | two AC-coupled lvt source followers in class A, 2.3 mA a side at tt, each DC-blocked into 50 ohm, with their own bias on the buffer's rail |
| vco_analog | `blocks/vco_analog.spice` | bias_ref, vco_bias, vco_core, the tank coil (the LNA's coil model, 5.5 nH, Q = 5.4) and vco_buffer |
| vco_top | `blocks/vco_top.spice` | vco_analog with its own instance of lna_ctrl |

bias_ref and lna_ctrl are the LNA's, unchanged.

## Pins

| pin | direction | what it is |
|---|---|---|
| vtune | in | tuning voltage, 0.2 to 1.6 V over the band, from the PLL's loop filter |
| en, mode | in | enable and mode (high = 1), logic pins, synchronised by lna_ctrl |
| clk, rst_n | in | lna_ctrl's 32 MHz clock and reset |
| rdy | out | high ten clk periods after en_a or hi_a last moved, from lna_ctrl |
| lo_p, lo_n | out | the LO, each side into 50 ohm |
| vdda | supply | core, vco_bias and bias_ref, 1.8 V |
| vddb | supply | the LO buffer, 1.8 V |
| vddd | supply | lna_ctrl, 1.8 V |
| vss | ground | |

## How it works

The core's two lvt pairs (nmos 60/0.15 um, pmos 120/0.35 um a device) set the tank's common mode near
0.6 V and leave the tail about 0.65 V at tt. The tail (2 x 150/0.5 um) runs in saturation, not in triode
as in the thesis: a triode tail needs some 25 uA/um, so a tail sized for triode in high mode is back in
saturation at low mode's 40% of the current, and the core has no mode pin to switch half of it off
(`doc/failures/vco_tail_triode.md`). The item stands in `signoff/pending`.

vco_bias copies one of the tail's 60 fingers into a replica, forced to carry the mode legs' current
(12.5 uA in low mode, 30 uA in high mode, 0.75 and 1.8 mA in the core). A three-finger copy of the pmos
pair sits on the replica's tail, and the OTA holds its drain x at vcm, a diode of three nmos fingers fed
the same mode current, which sits near the oscillating tank's common mode. The OTA's output is the tail's
gate. While fast is high the OTA's tail gets a boost of a few hundred uA, and for about 110 ns after fast
falls a complementary switch joins vtail to the loop. Outside that window vtail holds on its capacitor,
so neither the OTA's nor a resistor's noise reaches the tail, where the varactors would turn it into
frequency noise.

The buffer's followers take the tank through 1.8 pF and drive 50 ohm through 7.3 pF. vco_bias sends a
12.5 uA reference on vbb, and the buffer copies it onto its own rail: a local diode at 100 uA drives the
sinks 23:1, and 75 uA down a replica of the followers sets their gates. With en_a low every node of
vco_bias goes to a rail, and the buffer's clamp grounds its gates.

## Modes and timing

| en_a | hi_a | state | core current at tt |
|---|---|---|---|
| 0 | x | off, every bias node at a rail | 0 |
| 1 | 1 | high mode | 1.8 mA (1.94 mA with the bias and the reference) |
| 1 | 0 | low mode | 0.75 mA (0.85 mA with the bias and the reference) |

lna_ctrl moves en_a and hi_a at most 65 ns after a pin and raises fast for two clk periods. The LO is
within 1 dB of its final amplitude 160 ns after an enable into high mode at tt, 136 ns after one into low
mode, and 129 and 70 ns after the two mode changes (all from the pin). The slowest figure is 203 ns, an
enable into high mode at ss_cold. rdy rises 281 ns after the LO has settled at tt, with lna_ctrl as
transistors.

![Enable and mode changes at tt](plots/vco_settle_tt.png)

## Results

Each row holds at the four corners (tt, ss_cold, ss_hot, ff_cold) unless it names one.

| row | limit | worst | where | tt |
|---|---|---|---|---|
| Lowest frequency over vtune 0.2 to 1.6 V, high / low mode | at most 2.38 GHz | 2.347 / 2.350 GHz | ss_cold | 2.264 / 2.317 GHz |
| Highest frequency over vtune 0.2 to 1.6 V, high / low mode | at least 2.50 GHz | 2.543 / 2.680 GHz | ss_hot | 2.575 / 2.756 GHz |
| Phase noise at 1 MHz, high mode (estimate) | at most -115 dBc/Hz | -115.3 dBc/Hz | ss_hot | -117.0 dBc/Hz |
| Phase noise at 1 MHz, low mode (estimate) | at most -105 dBc/Hz | -109.6 dBc/Hz | ss_hot | -110.3 dBc/Hz |
| Current of core, vco_bias and bias_ref, high / low mode | at most 2.3 / 1.0 mA | | tt only | 1.939 / 0.852 mA |
| The same over 20 mismatch samples, high / low mode | at most 2.3 / 1.0 mA | 2.139 / 0.972 mA | tt, samples 10 and 6 | |
| LO into 50 ohm, each side, every vtune segment, high / low mode | at least -15 dBm | -9.6 / -14.3 dBm | ss_cold | -6.5 / -10.7 dBm |
| LO within 1 dB of final after an enable or mode change, from the pin | at most 300 ns | 202.5 ns | ss_cold | 69.8 to 159.5 ns |
| Replica loop phase margin, both modes, window open and closed | at least 45 deg | 59.3 deg | ss_hot | 59.7 deg |
| OTA output and replica tail from each rail | at least 0.15 V | 0.30 V | ss_cold | 0.54 V |
| Largest voltage across a core device, vtune at 0 and at vdda | at most 1.95 V | 1.915 V | ff_cold (1.9 V) | 1.800 V |
| Power-down current at 85 C, every rail (stretch) | at most 1 uA | 0.19 uA | ff_cold | 0.008 uA |
| Oscillation at 2.3 to 2.6 GHz through lna_ctrl as transistors | oscillates | 2.398 GHz | tt only | |
| rdy rises once, after the LO has settled | once, after | once, 281 ns after | tt only | |

Printed beside them (stretch rows, no limit in the specification):

| figure at vtune 0.9 V | high mode | low mode |
|---|---|---|
| tuning gain, tt | -222 MHz/V | -314 MHz/V |
| tuning gain, over the corners | -244 to -195 MHz/V | -352 to -268 MHz/V |
| pushing by vdda, tt | -173 MHz/V | -365 MHz/V |
| pushing by vdda, over the corners | -222 to -127 MHz/V | -365 to -260 MHz/V |

The thinnest margins are high-mode phase noise at ss_hot (0.3 dB), low-mode LO at ss_cold (0.7 dB) and
the low-mode current of the worst mismatch sample (28 uA). The coil's value trades the first two, since
low mode's swing is set by its current and high mode's by the supply (`doc/failures/vco_lo_low_mode.md`).
The current's spread is a sigma of 55 uA in low mode (6.4%). The LNA's mismatch runs put iref's own
sigma near 4.3%, which the reference's redesign is to cut. The split of the rest was not run.

## Tuning

vtune drives the varactors' gates and the tank their wells, so the C-V step falls near vtune = 0.9 V and
the frequency falls as vtune rises. The band's spread over the corners is about 90 MHz at its ends, so
56 units a node leave 30 to 43 MHz of margin at the band's ends at the worst corners. More varactor would
widen the range but cost swing at high vtune, where their Q is 9 to 15.

![Tuning curves at the four corners](plots/vco_tuning.png)

## Phase noise

The figure is an estimate. ngspice has no periodic noise analysis, so the bench (`benches/vco_pnoise.py`)
uses the linear time-variant model of Hitko's Chapter 3. In one settled transient of the oscillating VCO,
small charges (1% of the node's charge swing) are injected into vo_p and vo_n one after another, seven
periods apart at 32 phases, and compared with one reference run without them. The phase shift each leaves
gives the impulse sensitivity function of that node. Steps of 5 mV on the core's vtail input give the
frequency's sensitivity to the tail's gate. The estimate then adds four terms at 1 MHz offset:

- the coil's loss resistor, 4kT/Rp across the tank,
- the cross-coupled devices, 4kT gamma gm(t) over the cycle, with each device's gm from the reference run,
- the tail's channel noise, 4kT(gm + gds), referred to its gate and taken through the vtail sensitivity,
- the OTA's and the bias's noise at the core's vtail input with vtail held, from a `.noise` run.

For white noise each term is Gamma_rms^2 (i^2/df) / (2 q_max^2 dw^2). The estimator's code is tested
on inputs with a known answer (`tests/test_vco_pnoise.py`). The plain Leeson figure, from the same Q, Rp
and swing, is printed beside it.

| corner | high mode, estimate | high mode, Leeson | low mode, estimate | low mode, Leeson |
|---|---|---|---|---|
| tt | -117.0 dBc/Hz | -123.6 dBc/Hz | -110.3 dBc/Hz | -114.9 dBc/Hz |
| ss_cold | -117.7 dBc/Hz | -123.6 dBc/Hz | -110.0 dBc/Hz | -115.4 dBc/Hz |
| ss_hot | -115.3 dBc/Hz | -122.6 dBc/Hz | -109.6 dBc/Hz | -114.5 dBc/Hz |
| ff_cold | -118.2 dBc/Hz | -125.1 dBc/Hz | -111.6 dBc/Hz | -116.5 dBc/Hz |

The terms at tt in high mode are -123.3 (coil), -120.6 (pairs), -122.1 (tail) and -132.6 dBc/Hz (bias),
and in low mode -114.9, -113.3, -118.3 and -132.9 dBc/Hz. The estimate lies 5 to 7 dB above Leeson's
figure, which counts the tank's loss alone. With the sample and hold open, the OTA's noise alone would put
vtail's term near -90 dBc/Hz. Flicker noise is not in the estimate.

## Mismatch

The current bench runs 20 fixed mismatch seeds at tt. High mode draws 1.779 to 2.139 mA (sigma
0.097 mA) and low mode 0.759 to 0.972 mA (sigma 0.055 mA). The frequency that the same bench prints at
vtune 0.9 V spans 2.335 to 2.358 GHz in high mode and 2.393 to 2.416 GHz in low mode (sigma 4.8 MHz in
each). Its 40 ps step reads about 2% below the tuning bench (2.347 against 2.396 GHz without mismatch in
high mode), so the spread is the figure to read there.

## Benches

| bench | what it runs | corners |
|---|---|---|
| tune_high, tune_low | one run per mode: vtune stepped over 0, 0.2 to 1.6 V and vdda, then vdda lowered by 50 mV | four |
| settle | an enable into high mode, two mode changes, a disable and an enable into low mode, lna_ctrl's outputs from kit buffers | four |
| loop | the replica loop broken at the replica tail's gate, Middlebrook's injections, both modes with fast high and low | four |
| current | both modes in one run, vdda's current read from the held tail bias | tt and 20 mismatch samples |
| pnoise | the phase-noise estimate above | four |
| pd | power-down current, every rail, the VCO with lna_ctrl as transistors, at 85 C | four |
| top | vco_top from its pins, lna_ctrl as transistors | tt |

Every deck starts from zero with `uic` and supplies that rise over a few ns, since every operating-point
method overflowed the varactor model at some corner (`doc/failures/vco_varactor_op.md`).

The planted fault `tests/faults/vco_ota_inputs_swapped.patch` swaps the OTA's inputs. The loop then has
positive feedback, vtail runs to vdda and the core stops, and the row f_max_high catches it (0 GHz at every
corner).

The configuration took 14.3 CPU minutes (848 s user and 12 s system, 4.1 minutes of wall time on 8
cores) in the run named above, against the 15 minutes aimed at. The one bench with lna_ctrl as
transistors and the 21 runs of the current bench take the most. The tuning, settling, current and top
decks run at reltol 3e-3, which moved their figures by under 1 MHz, 2.4 ns and 0.2%.
