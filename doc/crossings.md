# Crossings of the ranges

The corners of the sign-off tie supply and temperature to the process (slow at 1.7 V, fast at 1.9 V and
-40 C, with the passives at the same extreme as the transistors). The specification's ranges allow the
other combinations too, so every bench that judges a row was run once outside CI at the crossings below,
with `make crossings` (configuration `sweeps/crossings.toml`, which adds these corners to
signoff/lna.toml). lna_core, bias_ref and mode_mirror are extracted, out_follower is a schematic and
lna_ctrl runs as kit cells. The figures come from one `signoff sim` run of that configuration with every
bench (`-j 3`, build/crossings) and one of the model bench (build/crossings_model), on the design with the
follower at 4 mA and Rd at 207 ohm (commit a2231cb).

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
| ss_cold_hv | 12.50 | -12.74 | 3.78 | 5.44 | -9.66 | 45.6 / 41.7 | 0.935 / 0.906 | 1 | 28.4 |
| ff_hot_lv | 12.19 | -12.20 | 4.33 | 6.26 | -10.01 | 37.8 / 44.0 | 0.961 / 0.946 | 1 | 26.8 |
| ss_rclow_cold | 12.22 | -13.62 | 3.42 | 6.00 | -11.01 | 52.8 / 47.0 | 0.959 / 0.944 | 1 | 27.2 |
| ff_rchigh_cold | 12.75 | -10.75 | 3.40 | 5.80 | -8.88 | 38.8 / 39.9 | 0.941 / 0.912 | 1 | 26.8 |
| tt_analog_high | 12.88 | -12.84 | 4.03 | 6.44 | -10.09 | 40.9 / 40.8 | 0.951 / 0.930 | 1 | 27.8 |
| tt_analog_low | 12.39 | -12.79 | 4.19 | 5.79 | -9.98 | 43.2 / 44.2 | 0.949 / 0.927 | 1 | 29.2 |

## Settling, power and power-down

settle_ns lists the range over the segments of each bench, and fast_end_gap_mv the largest gap of a bias
node from its final value 1 ns before each fast window of settle_en ends. pd runs at 85 C at every
crossing.

| crossing | settle_en settle_ns | settle_mode settle_ns | gain high / low after enable (dB) | fast_end_gap_mv | p_high_mw | p_low_mw | pd idd_ua at 85 C |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 57.5..83.42 | 72.17..85.92 | 12.47..12.47 / 5.39 | 1.55..1.73 | 9.92 | 4.63 | 0.005 |
| ff_hot_lv | 52.5..83.83 | 65.5..72.17 | 12.18..12.18 / 6.23 | 0.33..0.74 | 17.63 | 8.28 | 0.040 |
| ss_rclow_cold | 65..92.17 | 70.5..76.75 | 12.20..12.20 / 5.97 | 0.74..0.79 | 11.99 | 5.65 | 0.004 |
| ff_rchigh_cold | 99.17..123.4 | 123.4 | 12.75..12.75 / 5.77 | 0.99..1.20 | 9.93 | 4.61 | 0.056 |
| tt_analog_high | 52.5..86.33 | 67.17..75.5 | 12.89..12.89 / 6.44 | 1.47..1.57 | 14.57 | 6.82 | 0.012 |
| tt_analog_low | 55.42..85.5 | 68.83..78 | 12.34..12.34 / 5.72 | 0.88..1.19 | 12.09 | 5.65 | 0.010 |

Every row that the specification sets at every corner holds at each crossing. The slowest settling is at
ff_rchigh_cold (123.4 ns), where a single RF period reads just over 1 dB low as fast falls, and the worst
input match is low mode at ff_rchigh_cold (-8.88 dB), where fast transistors meet high passives.

Power is a row of the typical corner only, and the crossings break it at one place. At ff_hot_lv (fast
transistors and low passives at 1.7 V and 85 C) the constant-gm bias runs every current high, and high and
low mode draw 17.63 and 8.28 mW against the typical limits of 17 and 7.6 mW. Before the follower's current
was doubled for linearity, the same crossing drew 13.06 and 5.96 mW. The case is listed in signoff/pending.

## Model at the crossings

| crossing | S21 high, model / transistors (dB) | IIP3 (dBm) |
|---|---|---|
| ss_cold_hv | 12.491 / 12.497 | -9.71 |
| ff_hot_lv | 12.195 / 12.194 | -5.00 |
| ss_rclow_cold | 12.221 / 12.223 | -7.72 |
| ff_rchigh_cold | 12.744 / 12.751 | -10.75 |
| tt_analog_high | 12.877 / 12.878 | -7.11 |
| tt_analog_low | 12.390 / 12.391 | -7.52 |

The model agrees with the transistors within 0.01 dB at every crossing. The stretch row's IIP3 misses at
ff_rchigh_cold as at ss_cold, because the high passives set a low bias current in the follower.

