# Datasheet runs overwrote each other

The datasheet needs sp_high, sp_low and noise at the four sign-off corners, but settle_en and settle_mode
only at tt. The first attempt ran the two sets one after the other with the same `--out build/datasheet`,
and after the second `signoff sim` the noise run of the first had gone.

Cause: `signoff sim` empties its whole `--out` folder before it starts, not only the folders of the benches
it runs.

Fix: `make datasheet-runs` gives each set its own folder, build/datasheet/corners and
build/datasheet/settle. scripts/plots.py looks for spec/BENCH/CORNER in every run folder it is given and in
their subfolders, so `--runs build/datasheet` finds both sets.
