# Measurements

The S-parameter, noise and settling benches are plain ngspice decks. Each deck writes its raw vectors
into its run folder with `wrdata`, and `benches/lna_measure.py` turns them into figures as the bench's
post script. The script only measures. signoff judges the figures against the specification table.

| subcommand | post script | figures |
|---|---|---|
| `sp FILE` | `python3 benches/lna_measure.py sp sp.txt` | `s21_db`, `s11_max_db`, `s22_max_db`, `k_min`, `delta_max` |
| `noise FILE` | `python3 benches/lna_measure.py noise noise.txt` | `nf_db` |
| `settle FILE SEGMENTS` | `python3 benches/lna_measure.py settle settle.txt segments.txt` | `settle_ns`, `gain_high_db`, `gain_low_db`, `final_gap_db` |

A relative file name is taken from the run folder (`SIGNOFF_DIR`) when that is set, and from the working
directory otherwise. Every figure is printed as `name = number` on stdout. When an input is missing,
empty, garbled or non-finite, or does not cover the frequencies or times a figure needs, the script
prints the reason on stderr, prints no figure and exits with status 1.

## Writing the input files

Every deck sets two wrdata options before its first `wrdata`:

```
set wr_vecnames
set wr_singlescale
```

With `wr_vecnames` the first line of the file names the columns, and the script finds its vectors by
those names. A file without this header is refused. With `wr_singlescale` the sweep (frequency or time)
is written once as the first column. Without it ngspice repeats the sweep before every vector, which the
script also accepts. A complex vector takes two columns under one name (real, then imaginary), and a real
vector takes one. Node voltages can be written as `v(out)` or `out`, since both match the name `out`.

### S-parameters

```
sp dec 100 0.1e9 10e9
set wr_vecnames
set wr_singlescale
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
```

ngspice names the results `S_1_1` and so on after `sp`. The ports are voltage sources with `portnum`
and `z0 50`.

### Noise

```
noise v(out) vsrc lin 1 2.4e9 2.4e9
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
```

`vsrc` is the source EMF, placed in series with the 50 ohm source resistor, so `inoise_spectrum` is
referred to the EMF and contains the source resistor's own noise. After `noise` the current plot is the
integrated noise (`noise2`), which is why `setplot noise1` comes before `wrdata`. The amplifier's 50 ohm
load carries `noisy=0`, so its noise is not counted.

### Settling

The tone is a plain voltage source on node `src` (its EMF) behind a 50 ohm resistor, and the output
node `out` carries the 50 ohm load. A port source would not do here, because its node lies behind its
internal z0. The deck first finds the static S21 of each mode at the corner with a one-point `ac` run,
in which S21 = 2 v(out) / v(src) between 50 ohm terminations. It keeps each value in a shell variable
and writes one segment line per mode change after the transient. How the circuit is held in each mode
for its `ac` run is up to the deck (the test deck steps a gain-control source with `alter`). An
example for a deck that enables into high at 200 ns and changes to low at 1000 ns:

```
set wr_vecnames
set wr_singlescale
* circuit held in high mode
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(out) / v(src))
set s21_high = "$&s21_now"
* circuit held in low mode
ac lin 1 2.4e9 2.4e9
let s21_now = db(2 * v(out) / v(src))
set s21_low = "$&s21_now"
* circuit back in its start state
tran 16p 1800n 0 16p
wrdata settle.txt v(src) v(out)
echo "high 200e-9 1000e-9 $s21_high" > segments.txt
echo "low 1000e-9 1800e-9 $s21_low" >> segments.txt
```

A `let` vector belongs to the plot of its analysis and is out of reach once the next analysis has run,
so the static gain is carried across in a `set` variable. `echo` writes it with six significant digits.
We resample each period linearly, so the transient's maximum step sets a small amplitude error that
grows with the square of the step. At a fiftieth of the RF period (8 ps at 2.4 GHz) an amplitude reads
about 0.01 dB low. The LNA's benches use 16 ps to halve their run time. On settle_en at tt (schematic,
`signoff sim` with 8 ps and with 16 ps) the two steps gave settle_ns of 135.75 and 165.92 ns against
134.92 and 165.08 ns, and final gaps within 0.04 dB of each other, far inside the 1 dB band and the
0.3 dB rule.

Each line of the segments file holds four fields:

| field | meaning |
|---|---|
| MODE | `high` or `low`, the mode the segment settles into |
| EDGE_S | time of the pin edge that starts the segment, in s |
| END_S | end of the segment, in s |
| STATIC_S21_DB | small-signal S21 of the same circuit in that mode at that corner, in dB |

A segment must be longer than 50 ns and lie inside the transient.

## S-parameters

| figure | definition |
|---|---|
| `s21_db` | 20 log10 \|S21\| at 2.4 GHz |
| `s11_max_db` | largest 20 log10 \|S11\| from 2.4 to 2.5 GHz, both edges included |
| `s22_max_db` | largest 20 log10 \|S22\| from 2.4 to 2.5 GHz, both edges included |
| `k_min` | least Rollett K = (1 - \|S11\|^2 - \|S22\|^2 + \|Delta\|^2) / (2 \|S12 S21\|) over the sweep |
| `delta_max` | greatest \|Delta\| = \|S11 S22 - S12 S21\| over the sweep |

Where 2.4 or 2.5 GHz falls between grid points, the magnitude in dB is interpolated linearly in frequency,
and the band maximum takes the interpolated edges as well as every grid point inside the band. K and
Delta use the grid points only. The sweep must be strictly increasing and must cover 2.4 to 2.5 GHz.

A magnitude of exactly zero is printed as -300 dB. Where S12 S21 is exactly zero the two-port is
unilateral and K is unbounded, so it is printed as 1e9, with the sign of K's numerator, so that a port with
\|S\| above 1 still reads as unstable.

## Noise figure

The noise factor refers the source to T0 = 290 K and removes the source resistor's own noise at the bench
temperature T:

F = 1 + (inoise^2 - 4 k T Rs) / (4 k T0 Rs)

and `nf_db` = 10 log10 F at 2.4 GHz. T is taken from `--temp-c` or else from `SIGNOFF_TEMP`, and the
script fails when neither is given. Rs is 50 ohm unless `--rs` gives another value. Between grid points
inoise^2 is interpolated linearly in frequency. A factor of zero or below (input noise under the source's
own) is an error. A factor between 0 and 1 is printed as a negative `nf_db`.

As an example, a matched resistive pad of power loss L between the source and a noiseless load gives
F = 1 + (L - 1) T / T0, which is L at 290 K (16.85 C).

## Settling

The gain in the time domain is 20 log10 of the output amplitude over half the source EMF amplitude. Both
amplitudes are the fundamental at the tone frequency (2.4 GHz, `--freq`) over one whole RF period. We
resample each period at 64 points and fit an offset, a linear ramp and the tone, so a bias node drifting
during settling does not leak into the fundamental. Periods are counted from the first time point, and
each gain value is stamped at the end of its period. The envelope of a segment is every value stamped
after EDGE_S and up to END_S.

| figure | printed | definition |
|---|---|---|
| `settle_ns` | once per segment | last time the envelope lies more than 1 dB from STATIC_S21_DB, less EDGE_S, in ns (0 if never) |
| `gain_high_db` | once per high segment | mean gain over the periods that lie wholly in the segment's last 50 ns |
| `gain_low_db` | once per low segment | as `gain_high_db`, for a low segment |
| `final_gap_db` | once per segment | that mean gain less STATIC_S21_DB |

The figures are printed in segment order, and signoff judges `settle_ns` at its worst. A dead or
unsettled mode must not pass because its envelope happens to be flat, so `settle_ns` is the whole segment
length (END_S - EDGE_S) when either of the following holds:

- \|`final_gap_db`\| is above 0.3 dB (the segment has not reached its static gain by its end).
- The mean gain over the last 50 ns is below its mode's limit, 10 dB for high (`--high-min-db`) and 3 dB
  for low (`--low-min-db`).

For example, a low mode that is dead at a flat 1 dB reads its whole segment, although its envelope never
leaves its own 1 dB band (design review of the plan, finding R7). A 400 ns high segment that is still 3 dB
short 127 ns after its edge and recovers with a 200 ns time constant ends 0.87 dB short, so it also reads
its whole 400 ns. Judged against the mean of its own last 50 ns it would have read about 222 ns.

The script fails when the source tone is missing in any period of a segment.

## Tests

`python3 -m unittest discover -s tests -p 'test_*.py'` runs the known-answer tests in
`tests/test_lna_measure.py`, using small input files from `tests/cases`. They take about 7 s on one
thread, and those that run ngspice fail when ngspice is not on the path.

| measurement | known answers |
|---|---|
| sp | matched 6 dB pad (K = 2.125, \|Delta\| = 0.25) written directly and from a real ngspice `.sp` run, a point with K = 0.653 at either end of the sweep, S11 and S22 worst at either band edge on a grid without 2.4 and 2.5 GHz, S21 interpolated at 2.4 GHz, a unilateral case |
| noise | a 6 dB pi pad through ngspice `.noise` at 16.85, 85 and -40 C (finding R11), the same pad with a noisy load (reads 3 dB higher), `--rs`, interpolation in power |
| settle | exponential recovery with a drifting output, a settled segment, falling then rising gain, two segments of 120 and 250 ns in both orders, the dead low mode, a high mode below its limit, the unsettled 400 ns segment, and a deck that writes its own segments file with `echo` |

Every subcommand is also run on missing, empty, header-only, garbled and non-finite files, on sweeps
that miss the band or the spot frequency, and on malformed segment files, and each must fail.
