# Plot titles said schematic for extracted runs

The S-parameter and settling plots of the Performance section were titled "schematic", but the runs of
`make tt` behind them simulate lna_core, bias_ref and mode_mirror from their extracted netlists.

Cause: the titles were fixed text in scripts/plots.py, written before the blocks were drawn.

Fix: scripts/plots.py reads the cells.spice of each run it plots, where signoff marks every block that comes
from a layout, and names the extracted and the schematic blocks in the title. It stops with an error if the
runs of one figure differ in their netlists or if cells.spice is missing.
