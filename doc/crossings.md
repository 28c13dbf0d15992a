# Crossings of the ranges

The corners of the sign-off tie supply and temperature to the process (slow at 1.7 V, fast at 1.9 V and
-40 C, with the passives at the same extreme as the transistors). The specification's ranges allow the
other combinations too, so every bench that judges a row was run once outside CI at the crossings below,
with `make crossings` (configuration `sweeps/crossings.toml`, which adds these corners to
signoff/lna.toml). Every analog block is extracted and lna_ctrl runs as kit cells. The figures come from
one `signoff sim` run of that configuration with every bench, the model bench included (build/crossings),
on the work tree of 24 Dec 2026 at commit 36c7037. It took 31 minutes of wall time and 100 minutes of user
CPU beside other runs.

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
| ss_cold_hv | 14.95 | -11.04 | 3.50 | 6.90 | -9.10 | 24.7 / 23.2 | 0.940 / 0.886 | 1 | 28.4 |
| ff_hot_lv | 14.39 | -9.94 | 4.01 | 7.95 | -8.34 | 21.1 / 24.7 | 0.963 / 0.936 | 1 | 26.8 |
| ss_rclow_cold | 14.52 | -10.58 | 3.17 | 7.62 | -9.39 | 28.8 / 27.6 | 0.961 / 0.932 | 1 | 27.2 |
| ff_rchigh_cold | 15.13 | -9.35 | 3.10 | 7.39 | -7.96 | 21.1 / 21.7 | 0.946 / 0.895 | 1 | 26.8 |
| tt_analog_high | 15.20 | -10.63 | 3.74 | 8.04 | -8.78 | 22.4 / 22.6 | 0.954 / 0.916 | 1 | 27.8 |
| tt_analog_low | 14.75 | -10.77 | 3.88 | 7.35 | -8.79 | 23.6 / 24.4 | 0.953 / 0.912 | 1 | 29.2 |

## Settling, power and power-down

settle_ns lists the range over the segments of each bench, and fast_end_gap_mv the range of the largest
gap of a bias node from its final value 1 ns before each fast window of settle_en ends. pd runs at 85 C at
every crossing.

| crossing | settle_en settle_ns | settle_mode settle_ns | gain high / low after enable (dB) | fast_end_gap_mv | p_high_mw | p_low_mw | pd idd_ua at 85 C |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 69.17..108.0 | 63.42..83.42 | 14.96 / 6.83 | 3.08..3.31 | 10.65 | 3.90 | 0.005 |
| ff_hot_lv | 55.0..84.25 | 62.58..70.5 | 14.41 / 7.95 | 1.16..2.03 | 19.09 | 7.15 | 0.041 |
| ss_rclow_cold | 75.42..105.5 | 64.25..76.75 | 14.53 / 7.59 | 0.50..1.51 | 12.90 | 4.77 | 0.004 |
| ff_rchigh_cold | 60.0..103.83 | 64.67..82.17 | 15.18 / 7.39 | 2.31..2.39 | 10.81 | 3.99 | 0.057 |
| tt_analog_high | 58.75..93.83 | 63.0..74.67 | 15.24 / 8.06 | 1.92..2.01 | 15.73 | 5.81 | 0.013 |
| tt_analog_low | 58.33..93.0 | 63.0..75.5 | 14.75 / 7.30 | 2.35..2.56 | 13.10 | 4.83 | 0.011 |

Every row that the specification sets at every corner holds at each crossing. The slowest settling is the
enable into low mode at ss_cold_hv (108.0 ns), and the worst input match is low mode at ff_rchigh_cold
(-7.96 dB), where fast transistors meet high passives. The lowest high-mode S21 is 14.39 dB at ff_hot_lv.

Power is a row of the typical corner only, and the crossings in the table break it at one place. At
ff_hot_lv (fast transistors and low passives at 1.7 V and 85 C) the constant-gm bias runs every current
high: iref is 13.9 uA against 10.1 uA at tt, and the core takes 4.57 mA against 3.16 mA. High mode then
draws 19.09 mW against the typical limit of 17 mW. Low mode draws 7.15 mW, so it is now under the 7.6 mW
limit, because the follower's low-mode current fell from 1.75 to 1.4 mA. High mode rose with the
follower's 4.55 mA. On the 3.5 mA design (commit a233966) the same crossing drew 16.49 and 7.71 mW. Fast
transistors at 85 C and 1.9 V, not in the table, draw more still, and both modes exceed their limits
there. The high-mode case is listed in signoff/pending.

## Model at the crossings

| crossing | S21 high, model / transistors (dB) | IIP3 (dBm) |
|---|---|---|
| ss_cold_hv | 14.942 / 14.948 | -8.87 |
| ff_hot_lv | 14.390 / 14.391 | -3.07 |
| ss_rclow_cold | 14.522 / 14.524 | -5.74 |
| ff_rchigh_cold | 15.127 / 15.134 | -8.87 |
| tt_analog_high | 15.196 / 15.198 | -5.41 |
| tt_analog_low | 14.752 / 14.754 | -5.92 |

The model agrees with the transistors within 0.007 dB at every crossing, and its IIP3 meets the stretch row
at each of them. The lowest figures, -8.87 dBm, are at ss_cold_hv and ff_rchigh_cold, where the high
passives set a low bias current in the follower.
