# Crossings of the ranges

The corners of the sign-off tie supply and temperature to the process (slow at 1.7 V, fast at 1.9 V and
-40 C, with the passives at the same extreme as the transistors). The specification's ranges allow the
other combinations too, so every bench that judges a row was run once outside CI at the crossings below,
with `make crossings` (configuration `sweeps/crossings.toml`, which adds these corners to
signoff/lna.toml). lna_core, bias_ref and mode_mirror are extracted, out_follower is a schematic and
lna_ctrl runs as kit cells. The figures come from one `signoff sim` run of that configuration with every
bench, the model bench included (`-j 4`, build/crossings), on the design with the follower at 3.5 mA and
Rd at 207 ohm (commit a233966).

| crossing | process | vdda | vddd | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.9 V | 1.9 V | -40 C | high |
| ff_hot_lv | ff | 1.7 V | 1.7 V | 85 C | low |
| ss_rclow_cold | ss | 1.7 V | 1.7 V | -40 C | low |
| ff_rchigh_cold | ff | 1.9 V | 1.9 V | -40 C | high |
| tt_analog_high | tt | 1.9 V | 1.7 V | 27 C | typical |
| tt_analog_low | tt | 1.7 V | 1.9 V | 27 C | typical |

## S-parameters, noise and start-up

| crossing | S21 high | S11 high | NF | S21 low | S11 low | least K high / low | greatest Delta high / low | iref_ratio | start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 12.31 | -12.75 | 3.79 | 5.11 | -9.66 | 45.7 / 41.8 | 0.930 / 0.898 | 1 | 28.4 |
| ff_hot_lv | 12.07 | -12.20 | 4.34 | 6.01 | -10.02 | 37.9 / 44.2 | 0.959 / 0.942 | 1 | 26.8 |
| ss_rclow_cold | 12.08 | -13.63 | 3.42 | 5.74 | -11.01 | 52.8 / 47.0 | 0.957 / 0.940 | 1 | 27.2 |
| ff_rchigh_cold | 12.57 | -10.76 | 3.41 | 5.48 | -8.88 | 39.0 / 40.1 | 0.936 / 0.904 | 1 | 26.8 |
| tt_analog_high | 12.72 | -12.85 | 4.04 | 6.15 | -10.09 | 41.0 / 41.0 | 0.947 / 0.924 | 1 | 27.8 |
| tt_analog_low | 12.22 | -12.80 | 4.20 | 5.49 | -9.99 | 43.3 / 44.4 | 0.946 / 0.921 | 1 | 29.2 |

## Settling, power and power-down

settle_ns lists the range over the segments of each bench, and fast_end_gap_mv the largest gap of a bias
node from its final value 1 ns before each fast window of settle_en ends. pd runs at 85 C at every
crossing.

| crossing | settle_en settle_ns | settle_mode settle_ns | gain high / low after enable (dB) | fast_end_gap_mv | p_high_mw | p_low_mw | pd idd_ua at 85 C |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 57.5..83.42 | 72.58..85.92 | 12.27..12.27 / 5.05 | 1.54..1.73 | 9.25 | 4.29 | 0.005 |
| ff_hot_lv | 52.5..83.83 | 65.92..72.17 | 12.06..12.06 / 5.98 | 0.32..0.72 | 16.49 | 7.71 | 0.040 |
| ss_rclow_cold | 64.58..92.17 | 70.5..76.75 | 12.06..12.06 / 5.71 | 0.74..0.79 | 11.18 | 5.24 | 0.004 |
| ff_rchigh_cold | 99.17..123.8 | 123.4 | 12.56..12.56 / 5.45 | 0.99..1.20 | 9.29 | 4.29 | 0.056 |
| tt_analog_high | 52.5..86.33 | 67.58..75.5 | 12.73..12.73 / 6.15 | 1.47..1.57 | 13.59 | 6.32 | 0.012 |
| tt_analog_low | 55.42..85.92 | 69.25..78.42 | 12.17..12.17 / 5.41 | 0.87..1.19 | 11.29 | 5.25 | 0.010 |

Every row that the specification sets at every corner holds at each crossing. The slowest settling is at
ff_rchigh_cold (123.8 ns), where a single RF period reads just over 1 dB low as fast falls, and the worst
input match is low mode at ff_rchigh_cold (-8.88 dB), where fast transistors meet high passives.

Power is a row of the typical corner only, and the crossings break it at one place. At ff_hot_lv (fast
transistors and low passives at 1.7 V and 85 C) the constant-gm bias runs every current high, and low mode
draws 7.71 mW against the typical limit of 7.6 mW (high mode 16.49 mW against 17 mW). Before the follower's
current was raised for linearity, the same crossing drew 13.06 and 5.96 mW. The case is listed in
signoff/pending.

## Model at the crossings

| crossing | S21 high, model / transistors (dB) | IIP3 (dBm) |
|---|---|---|
| ss_cold_hv | 12.298 / 12.306 | -10.86 |
| ff_hot_lv | 12.071 / 12.071 | -5.94 |
| ss_rclow_cold | 12.082 / 12.085 | -8.72 |
| ff_rchigh_cold | 12.559 / 12.569 | -11.78 |
| tt_analog_high | 12.719 / 12.721 | -8.27 |
| tt_analog_low | 12.220 / 12.222 | -8.56 |

The model agrees with the transistors within 0.01 dB at every crossing. The stretch row's IIP3 misses at
ff_rchigh_cold and ss_cold_hv as at ss_cold, where the high passives set a low bias current in the
follower.

