# Crossings of the ranges

The corners of the sign-off tie supply and temperature to the process (slow at 1.7 V, fast at 1.9 V and
-40 C, with the passives at the same extreme as the transistors). The specification's ranges allow the
other combinations too, so every bench that judges a row was run once outside CI at the crossings below,
with `make crossings` (configuration `sweeps/crossings.toml`, which adds these corners to
signoff/lna.toml). lna_core, bias_ref and mode_mirror are extracted, out_follower is a schematic and
lna_ctrl runs as kit cells. The figures come from two `signoff sim` runs of that configuration on the
circuits of commit 19517ba: the S-parameter, noise and start-up benches as of commit 603aaaf, and the
settling, power and power-down benches as of commit 19517ba.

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
| ss_cold_hv | 16.36 | -12.16 | 3.51 | 8.89 | -8.59 | 13.6 / 13.4 | 0.903 / 0.856 | 1 | 28.4 |
| ff_hot_lv | 16.23 | -11.47 | 3.99 | 10.30 | -8.73 | 12.3 / 13.7 | 0.945 / 0.918 | 1 | 26.8 |
| ss_rclow_cold | 16.80 | -13.51 | 3.11 | 10.35 | -9.70 | 15.2 / 15.3 | 0.942 / 0.915 | 1 | 27.2 |
| ff_rchigh_cold | 16.19 | -9.91 | 3.14 | 9.00 | -7.85 | 12.1 / 12.5 | 0.910 / 0.862 | 1 | 26.8 |
| tt_analog_high | 16.84 | -12.10 | 3.73 | 10.22 | -8.80 | 12.5 / 12.6 | 0.928 / 0.892 | 1 | 27.8 |
| tt_analog_low | 16.33 | -12.15 | 3.88 | 9.50 | -8.81 | 13.4 / 13.8 | 0.925 / 0.887 | 1 | 29.2 |

## Settling, power and power-down

settle_ns lists the range over the segments of each bench, and fast_end_gap_mv the largest gap of a bias
node from its final value 1 ns before each fast window of settle_en ends. pd runs at 85 C at every
crossing.

| crossing | settle_en settle_ns | settle_mode settle_ns | gain high / low after enable (dB) | fast_end_gap_mv | p_high_mw | p_low_mw | pd idd_ua at 85 C |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 57.083..83 | 73.833..86.333 | 16.264..16.265 / 8.7493 | 1.433..1.651 | 7.2389 | 3.2733 | 0.0044 |
| ff_hot_lv | 52.083..84.667 | 65.5..71.75 | 16.241..16.241 / 10.288 | 0.4289..0.9195 | 13.057 | 5.9598 | 0.040 |
| ss_rclow_cold | 62.917..91.333 | 70.917..76.75 | 16.75..16.751 / 10.278 | 0.7701..1.447 | 8.7445 | 4.0078 | 0.0037 |
| ff_rchigh_cold | 99.167..123.83 | 123.42..123.83 | 16.184..16.185 / 8.9582 | 0.9144..1.1486 | 7.3523 | 3.3076 | 0.056 |
| tt_analog_high | 58.75..87.167 | 68..75.5 | 16.853..16.853 / 10.213 | 1.4588..1.6254 | 10.669 | 4.8434 | 0.012 |
| tt_analog_low | 55..86.75 | 69.667..77.583 | 16.266..16.267 / 9.3953 | 1.2029..1.304 | 8.8795 | 4.0237 | 0.0098 |

Every row of the specification holds at each crossing. The slowest settling is at ff_rchigh_cold
(123.8 ns), where a single RF period read 1.04 dB low as fast fell, and the highest power is at
ff_hot_lv (13.06 mW, limit 17). The worst input match is low mode at ff_rchigh_cold (-7.85 dB), where
fast transistors meet high passives.
