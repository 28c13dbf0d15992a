# lna_ctrl

lna_ctrl turns the radio's en and mode pins into the switch controls of the bias blocks. Both pins are
asynchronous to clk, the radio's 32 MHz reference (31.25 ns). Each one passes a two-flop synchroniser,
and en_a and hi_a are the second flops themselves, so the bias moves at most two periods and a clk-to-q
(65 ns) after a pin edge. The block is synthesisable SystemVerilog (`rtl/lna_ctrl.sv`) mapped onto
sky130_fd_sc_hd, and the analog decks see it as a subcircuit of kit cells at transistor level.

## Ports

| pin | direction | function |
|---|---|---|
| clk | in | 32 MHz reference, may stop three periods after en falls |
| rst_n | in | asynchronous reset, active low |
| en | in | enable (1) or power-down (0), asynchronous, held for at least three periods |
| mode | in | high mode (1) or low mode (0), asynchronous, held for at least three periods |
| en_a | out | bias enable, second synchroniser flop |
| hi_a | out | high-mode bias, synchronised mode while enabled, 0 otherwise |
| fast | out | fast-charge pulse of two periods |
| rdy | out | gain settled in the requested mode |
| vddd, vss | supply | logic rail and ground (SPICE subcircuit only) |

The SPICE subcircuit is `lna_ctrl clk rst_n en mode en_a hi_a fast rdy vddd vss`. Every output is
driven by a sky130_fd_sc_hd__buf_2, because the outputs drive switch gates of tens to a few hundred fF.

## Operation

After reset, or with en low, all four outputs are 0. When en rises, the first flop picks it up at the next
clk edge and en_a follows one edge later. hi_a is registered from the same edge, so en_a and hi_a rise
together when the radio enables straight into high mode. The enable is ANDed into hi_a's flop input rather
than after the flop, so hi_a has no gate between its flop and its buffer and cannot glitch when en and mode
move in the same cycle.

fast rises at the edge where en_a rises or hi_a changes and stays high for exactly two periods. A second
move during the pulse restarts it. fast does not pulse on disable, since the bias is going to the rails
anyway.

rdy has two halves. A registered `settled` bit rises ten periods (312.5 ns) after the last edge that moved
en_a or hi_a. On top of that, rdy is gated by `en` and by `mode` compared with a copy of hi_a, straight from
the pins. A radio that changes mode and samples rdy in the same cycle therefore reads 0. The copy used for
the comparison is hi_a delayed by one period. We do this because `settled` is cleared at the same edge where
hi_a moves, and comparing against hi_a itself would race the two clk-to-q delays and could leave a short
high pulse on rdy. With the delayed copy, `settled` has been low for a whole period before the comparison
turns true again.

An enable into high mode with the pin edge placed 2 ns after clk edge 0 runs as follows:

| clk edge | time from the pin | event |
|---|---|---|
| 1 | 29.25 ns | first synchroniser stage takes en and mode |
| 2 | 60.5 ns | en_a, hi_a and fast rise (plus clk-to-q and buffer) |
| 4 | 123 ns | fast falls |
| 12 | 373 ns | rdy rises |

The contract that verification holds the block to:

| quantity | value |
|---|---|
| en_a and hi_a after a pin edge | more than one period, at most 65 ns |
| fast width | 2 periods (62.5 ns) |
| rdy rise after the last move of en_a or hi_a | 10 periods (312.5 ns) |
| rdy fall after a pin disagrees with its synchronised copy | before the next clk edge (about 0.5 ns at tt with 100 fF) |

### Reset and clock stop

Every flop is a sky130_fd_sc_hd__dfrtp_1 with asynchronous reset. When rst_n is released, every flop
input other than the first synchroniser stage is 0, so a release close to a clk edge cannot start anything.
The first stage is a synchroniser anyway.

The RTL's reset acts on the falling edge of rst_n in an event simulator. A testbench or a d_cosim deck must
either give rst_n a falling edge or hold it low across a clk edge. If rst_n simply starts at 0, the RTL's
outputs stay unknown until the first clk edge. The transistor netlist has no such issue.

After en falls, all outputs are 0 two clk edges later, and the delayed hi_a copy settles at the third. The
logic is then static, which is why clk may stop three periods after en falls.

## Build

`make ctrl` runs Yosys on `rtl/lna_ctrl.tcl`. It reads the RTL with read_slang, maps flops and logic onto
the tt Liberty of sky130_fd_sc_hd (lpflow and probe cells excluded), puts a buf_2 on each output with
iopadmap, and writes `build/ctrl/lna_ctrl_gates.v` and `build/ctrl/lna_ctrl.json`.
`scripts/gates_to_spice.py` then writes `build/ctrl/lna_ctrl.spice`. It instantiates each kit cell by its
own name and with the port order of the kit's cell SPICE. VPWR and VPB go to vddd, and VGND and VNB go to
vss. The kit's cell subcircuits are not copied, so a deck includes
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` itself. The netlist has no
constant nets and no tie cells. The generator would connect a constant straight to a rail, and it stops
on an undriven net, an unconnected input or a cell that the kit does not have.

The current netlist has 41 cells and 522 transistors:

| cells | count |
|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 12 |
| sky130_fd_sc_hd__buf_2 | 4 |
| logic gates | 25 |

Yosys runs with TMPDIR=/tmp because abc hangs under a long TMPDIR.

## Verification

`make test-ctrl` runs `tb/lna_ctrl_directed_tb.sv` in Icarus twice. The first run is on the RTL. The second
is on the gate netlist with the kit's Verilog models (`-DFUNCTIONAL -DUNIT_DELAY=#1`, so flops have 1 ns
clk-to-q and gates none). Every pin edge is placed 2 ns after a clk edge, which gives the longest
synchroniser delay.

| case | what is checked |
|---|---|
| reset | with en and mode high and clk running, all outputs 0 and none unknown, during and after reset |
| enable into high | en_a latency, hi_a with en_a, one fast pulse of two periods, rdy ten periods after en_a |
| mode high to low, low to high | rdy falls before the next clk edge, hi_a latency, fast pulse, rdy ten periods after hi_a |
| mode changes back to back | two changes three periods apart, two fast pulses, rdy once, ten periods after the second |
| disable | rdy falls before the next clk edge, en_a and hi_a fall together within 65 ns, no fast pulse |
| enable into low | hi_a stays 0, fast pulse, rdy ten periods after en_a |
| short burst | en high for three periods only, rdy never rises, all outputs 0 afterwards |
| reset while enabled | all outputs 0 within 5 ns, and the block settles again after release |
| invariants | sampled every period: no unknown output, and hi_a, fast and rdy never high while en_a is low |

Timing checks allow 3 ns either side, which catches a wrong period count. Each case prints one line, and
the run closes with `N passed, N failed`. A failure makes vvp exit with code 1.

## Random testbench and reset test

Sign-off holds the logic to two figures from `tb/ctrl_tb.sh`: `failures`, which the row ctrl_bench
requires to be 0, and `x_after_reset`, which ctrl_reset requires to be 0. The script synthesises gates
from the RTL of the tree it runs in (`rtl/lna_ctrl.tcl` with its output folder in CTRL_OUT), then compiles
and runs two testbenches, each on the RTL and on those gates with the kit's unit-delay cell models. It
works in $SIGNOFF_DIR, or build/ctrl_tb when run by hand. `failures` adds up all four runs, and
`x_after_reset` the two runs of the reset test. The script exits non-zero when a tool or source is
missing, synthesis or a compile fails, vvp stops with an error or a log lacks exactly one count line. A
run that finds failures exits 0, so that the figures decide.

### Random testbench

`ctrl_tb` (in `tb/ctrl_tb.sv`) puts the logic inside the real-number model, with the supplies at 1.8 V and
no RF input, and drives en and mode from a fixed seed (4127) through 1,000 sequences, 15,657 clk periods in
all. Pin edges fall anywhere in the clk period, on a 1 ps grid. Each sequence is drawn from the table
below and ends with a hold of 3 to 6 periods (one time in three) or 13 to 20 periods, so rdy rises in most
of them.

| share | sequence |
|---|---|
| 30% | mode toggles |
| 20% | en toggles |
| 8% | both pins toggle, the second up to three periods after the first |
| 12% | a pin changes back within three periods (within one period in half the cases), sometimes a third time |
| 8% | en burst of 3 to 6 periods, or of less than three |
| 8% | reset while enabled, 1 ns to four periods long, with rdy up or still settling |
| 6% | clk stops three to five periods after en falls and runs again up to two periods before en rises, mode may move meanwhile |
| 8% | pins held for 15 to 30 periods |

We call a pin edge legal when the pin had held its previous level for three periods (93.75 ns) and rst_n
had been high for as long. The logic promises its timing only for legal edges, so the latency and rdy-drop
checks run on those alone. Every other check below holds whatever the pins do, and so the sequences that
break the pins' rule check that nothing breaks. A latency check is dropped when the same pin moves again
within 65 ns, since that edge was not legal after all.

| check | when | limit |
|---|---|---|
| en_a latency | every legal en edge | en_a moves once, no earlier than 31.25 ns, and holds the new level at 65 ns |
| hi_a latency | every legal edge of en AND mode | the same for hi_a |
| rdy drop | every legal pin edge | rdy low at the next rising clk edge |
| fast | a quarter period after every rising clk edge | high exactly when en_a is high and en_a or hi_a moved at that edge, or moved at the edge before with en_a high |
| rdy never early | every rise of rdy | en and en_a high, at least 312.5 ns less 1.5 ns after en_a or hi_a last moved |
| rdy liveness | every sample with en high, pins and rst_n still for 65 ns and en_a and hi_a still for 314 ns | rdy high |
| gain | every change of the model's gain_db, every rise of rdy and every mode edge, while rdy is high | gain_db within 1 dB of 20 log10 of `xana.s21_of_mode(mode)` |
| disabled | every sample with en low for 65 ns | en_a, hi_a, fast and rdy 0 |
| reset | every sample in reset, and 1.5 ns after rst_n falls | all outputs 0 |
| invariants | every sample | no unknown output, hi_a and rdy only with en_a, rdy only with en |
| coverage | end of run | at least 10 of each checked event, and rdy high at the end |

The 1.5 ns margins cover the 1 ns clk-to-q of the unit-delay models. The fast check compares fast with
en_a and hi_a at every edge, which fixes the width of two periods, the edge on which the pulse starts and
its restart on a second move. The never-early and liveness checks together place every rise of
rdy after a legal hold at 312.5 ns after the last move, within 1.5 ns.

The bench reads the final gains from `xana.s21_of_mode` at time 0, so it holds rdy to whatever parameters
the model carries. A final gain that is not positive counts as a failure, because the gain check would
then have nothing to compare with. The model's gain stays exactly constant once settled, so with correct
logic the gain check judges about once per rise of rdy. With logic that lets rdy up early, it judges every
0.1 ns step of the settling gain. Every gain check waits half a ps after its event. The bench runs at
100 fs precision, and pins, clk and the model's 0.1 ns steps all fall on whole ps, so a check never races
the pin edge that moves rdy.

### Reset test

`ctrl_reset_tb` (in `tb/ctrl_reset_tb.sv`) holds four copies of the logic, each with its own pins. Every
flop and every pin starts unknown, and rst_n then takes the logic out of that state in four ways.

| case | before reset | reset | after release |
|---|---|---|---|
| 0 | pins unknown, clk running | from 40 ns, pins low 5 ns later, released 7.3 ns after a clk edge | enable into high, mode to low, disable, enable, reset of half a period while enabled |
| 1 | pins unknown | from 20 ns, pins high five edges later, released on a rising clk edge | mode to low and back, disable |
| 2 | clk unknown for 30 ns, pins unknown | 6 ns long between two clk edges, pins known from its start | enable, mode to low, disable |
| 3 | rst_n low from time 0 | released between edges after four edges | enable, mode to high, disable |

Each case is sampled at both edges of every clk period, from its release and from the first edge that
follows the reset taking effect (2 ns after rst_n falls, or the first rising clk edge in case 3, which the
RTL needs as described under Reset and clock stop). Case 2 is also sampled 2 ns into its reset. Every
unknown output at a sample adds one to `x_after_reset`, and a known output that is not 0 in reset adds one
to `failures`. The test runs for 60 periods.

### What is not checked

- Metastability and real delays. Pins meet clk on a 1 ps grid in an event simulator, and a pin edge on a
  clk edge resolves in whatever order Icarus takes. The kit's functional models have no setup, hold or
  recovery checks, so a release of rst_n next to a clk edge only shows that no unknown value results.
- The fall of rdy within a gate delay. The bench asks only for rdy low before the next clk edge, and the
  functional gates have no delay.
- The timing of en_a, hi_a and rdy after pin edges that break the pins' rule, beyond the checks that hold
  for any input.
- The model's RF path, noise and compression, a supply below 1.8 V and a clk that stops while en is high.
- Unknown pins after release, and the transistor netlist of the logic (see Timing probes).

### Last run

`signoff sim signoff/lna.toml ctrl_tb --corner tt`, on the model's defaults of the tt fit (final gain
12.490 dB in high mode and 5.843 dB in low mode):

| run | failures | unknown outputs | CPU time |
|---|---|---|---|
| random testbench, RTL | 0 | | 4.8 s |
| random testbench, gates | 0 | | 5.0 s |
| reset test, RTL | 0 | 0 | 0.007 s |
| reset test, gates | 0 | 0 | 0.016 s |
| total, with synthesis | 0 | 0 | 11.3 s |

Each random run checked 597 en_a and 476 hi_a latencies (31.33 to 62.50 ns on the RTL, 1 ns more on the
gates), 1,106 drops of rdy, 710 starts of fast in 14,859 samples, 365 rises of rdy (339 of them at 312.5 ns
after the last move, and the rest at pin edges that broke the pins' rule by returning to the level the
logic still held), 2,642 samples with rdy due, 378 gain checks with rdy high, 6,195 samples with en low,
91 resets and 71 clk stops.

Two planted faults show that the figures can fail. Each was applied with `patch -p1` to a copy of rtl/, tb/,
model/ and tests/ under build/ctrltry, and the script was run there.

| fault | effect | failures | x_after_reset |
|---|---|---|---|
| `lna_ctrl_rdy_first_stage.patch` | rdy compares mode with the first synchroniser stage, so a mode change from a settled state lets rdy up again for a period with the old gain | 241, over the RTL and the gates with 1,000 sequences | 0 |
| `lna_ctrl_sync_no_reset.patch` | the first synchroniser stage has no reset | 0 | 10 (4 on the RTL, 6 on the gates) |

### Timing diagram

![en, mode, clk, the outputs and the model's gain over an enable into high mode, a change to low mode and a disable](plots/timing.png)

`ctrl_timing_tb`, the second top module in `tb/ctrl_tb.sv`, runs the model through a reset, an enable into
high mode, a change to low mode and a disable, with every pin edge 2 ns after a clk edge, and dumps a VCD.
`scripts/plot_timing.py` draws the diagram from it. The gain axis shows the 30 dB below the highest gain,
and the off state sits on its lower edge.

## Timing probes

`make ctrl-slice` runs `benches/ctrl_slice.sp`, the transistor netlist with the kit's tt models. clk runs at
32 MHz with 100 ps edges, rst_n is pulsed over the first clk edge, en rises into low mode, mode goes high
and falls again near the end, and each output carries 100 fF. The transient is 500 ns with a step limit
of 9.99 ps. With a limit of exactly 10 ps, ngspice 45 stopped with "timestep too small" (a step of
1.25e-23 s) at a clk edge, on this deck and on a lone dfrtp_1. A plain RC load on the same clock ran
through.

`make ctrl-cosim-slice` runs `benches/ctrl_cosim_slice.sp` with the same pins and loads. The RTL runs in
Icarus through ngspice's d_cosim (simulation "ivlng", built by `make ctrl-cosim`), and its four outputs
drive the kit's buf_2 cells at transistor level through dac_bridge edges of 100 ps. d_cosim adds 300 ps to
every output edge in place of a clk-to-q. The adc_bridge on the pins has one threshold at vddd/2. With two
thresholds, a pin between them reaches Icarus as x, and 0 to x to 1 is two rising edges, which made the
synchroniser one period short.

Both decks print the same figures. These runs were made at tt on an 8-core machine that was running
other simulations at the same time (load average 5 to 9), so the times are upper bounds.

| figure | transistors | d_cosim |
|---|---|---|
| en_a latency from the pin | 61.16 ns | 61.31 ns |
| hi_a latency from the pin | 61.16 ns | 61.31 ns |
| fast width | 62.34 ns | 62.34 ns |
| rdy after hi_a | 312.63 ns | 312.50 ns |
| rdy fall after mode | 0.47 ns | 0.65 ns |
| time points | 50,278 | 50,309 |
| ngspice analysis time | 78 to 88 s | 3.7 to 4.0 s |
| wall time | 82 to 92 s | 5.9 to 6.3 s |
| CPU time (user) | 158 to 180 s | 8.8 to 9.4 s |

ngspice evaluates devices on two OpenMP threads by default, which is why CPU time is about twice wall
time. With `set num_threads=1` in `.spiceinit`, the transistor run took 107 s of wall time and 106 s of
CPU time, and with four threads 83 s of wall time, so a second thread helps and more do not. The KLU
solver (`.option klu`) took the analysis from 78 s to 74 s in back-to-back runs, since device evaluation
dominates. As transistors, the logic costs about 0.16 s of wall time per ns of simulated time at this
step, that is roughly 3 minutes added to a 1.2 us settling bench. Through d_cosim it costs almost
nothing.
