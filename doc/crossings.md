# Crossings of the ranges

The corners of the sign-off tie supply and temperature to the process (slow at 1.7 V, fast at 1.9 V and
-40 C). The specification's ranges allow the other combinations too, so each block's shortest bench was run
once outside CI at those crossings. Every figure below is from the schematic.

## S-parameters and noise

Run with `signoff sim signoff/lna.toml sp_high sp_low noise --corner C --samples 0 --at ...`.

| corner | setting | S21 high (dB) | S11 high (dB) | NF (dB) | S21 low (dB) | S11 low (dB) | least K | greatest Delta |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.9 V | 16.50 | -11.13 | 3.28 | 8.61 | -9.20 | 21.6 | 0.903 |
| ss_hot | 1.9 V | 16.75 | -11.41 | 4.47 | 8.85 | -9.47 | 20.4 | 0.905 |
| ff_cold | 85 C | 17.32 | -10.91 | 3.78 | 10.36 | -9.96 | 15.2 | 0.946 |
| ff_cold | 1.7 V | 17.03 | -10.65 | 2.80 | 9.69 | -9.69 | 18.0 | 0.946 |
| ff_cold | 85 C, 1.7 V | 16.74 | -10.76 | 3.92 | 9.69 | -9.80 | 16.0 | 0.944 |

Every row of the specification holds at each of them.

## Reference start-up

The start-up bench of bias_ref was run at the same crossings and at tt from -40 to 85 C. The reference
started at every one, with iref_ratio at 1.000 and a start-up time of 20 to 25 ns. The table is on the
bias_ref page.

## Not run yet

The settling, power and power-down benches have not been run at the crossings, and neither has any bench
with the passives at the opposite extreme to the transistors (slow devices with low resistors and
capacitors, or the reverse), which the corner definitions of the sign-off cannot express.
