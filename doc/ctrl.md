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
