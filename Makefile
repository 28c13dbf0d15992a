# Build and test targets of the bamboo-switch LNA

PDK_ROOT ?= /opt/pdk
comma := ,
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# lna_ctrl
CTRL_BUILD := build/ctrl
CTRL_PORTS := clk rst_n en mode en_a hi_a fast rdy vddd vss
CTRL_GATES := $(CTRL_BUILD)/lna_ctrl_gates.v $(CTRL_BUILD)/lna_ctrl.json
CTRL_CELL_MODELS := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v

.PHONY: all test tt plots datasheet-runs datasheet compression two-tone flow ctrl-bench timing-plot signoff layout extract crossings mc ctrl test-ctrl test-ctrl-rtl test-ctrl-gates ctrl-slice ctrl-fast-toggle ctrl-cosim ctrl-cosim-slice clean

BENCHES := sp_high sp_low noise power startup settle_en settle_mode duty pd

all: ctrl layout extract

# Own tests: measurement code and the control logic's directed test
test: ctrl
	scripts/run_tests.sh

# Every bench once at the typical corner, schematic, no mismatch
tt: ctrl extract
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 --out build/tt
	cat build/tt/spec/table.md

# Crossings of the ranges, outside CI (doc/crossings.md records them)
CROSSINGS := ss_cold_hv ff_hot_lv ss_rclow_cold ff_rchigh_cold tt_analog_high tt_analog_low
CROSSING_BENCHES := sp_high sp_low noise startup settle_en settle_mode power pd model

crossings: ctrl extract
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) \
		--samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Long mismatch runs, outside CI (the datasheet records them)
# S21 in both modes also at ss_cold, where the gain has the least margin.
mc: ctrl extract
	signoff sim signoff/lna.toml sp_high sp_low power --corner tt --samples 200 --out build/mc200
	signoff sim signoff/lna.toml sp_high sp_low --corner ss_cold --samples 200 --out build/mc200_ss_cold
	signoff sim sweeps/mismatch.toml settle_en --corner tt --samples 10 --out build/mc_settle
	cat build/mc200/spec/table.md build/mc200_ss_cold/spec/table.md build/mc_settle/spec/table.md

# Datasheet plots from the tt runs (needs Matplotlib)
plots:
	python3 scripts/plots.py --runs build/tt --out doc/plots sparameters_tt settle_en_tt

# VCO tuning and settling plots from a run of signoff/vco.toml (needs Matplotlib)
VCO_RUNS ?= build/signoff/vco

.PHONY: vco-plots
vco-plots:
	python3 scripts/vco_plots.py --runs $(VCO_RUNS) --out doc/plots

# Datasheet curves, outside CI: S-parameters and noise at the sign-off corners, settling at tt
# signoff sim empties its --out folder, so the two sets of runs keep their own folders.
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold
DATASHEET_SIM := signoff sim signoff/lna.toml

datasheet-runs: ctrl extract
	$(DATASHEET_SIM) sp_high sp_low noise --corner $(subst $(eval) ,$(comma),$(DATASHEET_CORNERS)) \
		--samples 0 -j 2 --out build/datasheet/corners
	$(DATASHEET_SIM) settle_en settle_mode --corner tt --samples 0 -j 2 --out build/datasheet/settle
	cat build/datasheet/corners/spec/table.md build/datasheet/settle/spec/table.md

# Curves of the datasheet from those runs (needs Matplotlib)
datasheet: datasheet-runs
	python3 scripts/plots.py --runs build/datasheet --out doc/plots sparameters_corners nf_band settle_en_tt settle_mode_tt

# Gain against input power, transistors beside the model, at tt, outside CI (needs Matplotlib)
compression: ctrl extract
	signoff sim sweeps/compression.toml compression model --corner tt --samples 0 -j 2 --out build/compression
	python3 scripts/plots.py --runs build/compression --out doc/plots compression_tt

# Two-tone IIP3 of the whole LNA in high mode at the sign-off corners, outside CI
TWO_TONE_CORNERS := tt ss_cold ss_hot ff_cold

two-tone: ctrl extract
	signoff sim sweeps/two_tone.toml two_tone --corner $(subst $(eval) ,$(comma),$(TWO_TONE_CORNERS)) \
		--samples 0 -j 2 --out build/two_tone
	cat build/two_tone/spec/table.md

# lna_ctrl's random testbench and reset test around the model (signoff runs it as the bench ctrl_tb)
ctrl-bench:
	bash tb/ctrl_tb.sh

# Timing diagram of the datasheet from a directed run of the model (needs Matplotlib)
CTRL_TB_BUILD := build/ctrl_tb
MODEL_SOURCES := model/lna_model.sv model/lna_analog_model.sv

timing-plot: doc/plots/timing.png

$(CTRL_TB_BUILD)/timing.vcd: tb/ctrl_tb.sv $(MODEL_SOURCES) rtl/lna_ctrl.sv
	mkdir -p $(CTRL_TB_BUILD)
	iverilog -g2012 -s ctrl_timing_tb -o $(CTRL_TB_BUILD)/timing.vvp $^
	vvp -n $(CTRL_TB_BUILD)/timing.vvp +vcd=$@

doc/plots/timing.png: $(CTRL_TB_BUILD)/timing.vcd scripts/plot_timing.py
	python3 scripts/plot_timing.py $< $@

# lna_ctrl through the stock OpenROAD flow (signoff runs it as the bench ctrl_flow)
flow:
	bash flow/lna_ctrl.sh

# The whole sign-off; its last line decides
signoff: ctrl
	signoff run signoff/lna.toml

ctrl: $(CTRL_BUILD)/lna_ctrl.spice

# Drawn blocks
# Each script draws its block from the kit's device generators and writes build/layout/BLOCK.gds.
LAYOUT_BLOCKS := lna_core bias_ref mode_mirror out_follower
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# Extracted netlists for the whole LNA's benches
# signoff extract writes Magic's netlist with one device a finger, which runs the transients several
# times slower. merge_fingers.py folds each device's fingers into one line (m, with the finger width
# kept), and signoff/lna.toml simulates that netlist, which signoff matches against the schematic.
extract: $(LAYOUT_BLOCKS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds blocks/%.spice signoff/%.toml scripts/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# abc hangs under a long TMPDIR, so yosys gets /tmp
$(CTRL_GATES) &: rtl/lna_ctrl.sv rtl/lna_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/yosys.log -c rtl/lna_ctrl.tcl

$(CTRL_BUILD)/lna_ctrl.spice: $(CTRL_BUILD)/lna_ctrl.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $@ --top lna_ctrl --ports "$(CTRL_PORTS)" \
		--kit-spice $(SC_HD)/spice/sky130_fd_sc_hd.spice

$(CTRL_BUILD)/tb_rtl.vvp: tb/lna_ctrl_directed_tb.sv rtl/lna_ctrl.sv
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(CTRL_BUILD)/tb_gates.vvp: tb/lna_ctrl_directed_tb.sv $(CTRL_BUILD)/lna_ctrl_gates.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $^ $(CTRL_CELL_MODELS)

# The testbench stops with $$stop on a failure, which vvp -N turns into exit code 1.
test-ctrl: test-ctrl-rtl test-ctrl-gates

test-ctrl-rtl: $(CTRL_BUILD)/tb_rtl.vvp
	@echo "lna_ctrl directed test, RTL"
	vvp -n -N $(CTRL_BUILD)/tb_rtl.vvp

test-ctrl-gates: $(CTRL_BUILD)/tb_gates.vvp
	@echo "lna_ctrl directed test, gate netlist with the kit's cell models"
	vvp -n -N $(CTRL_BUILD)/tb_gates.vvp

ctrl-slice: $(CTRL_BUILD)/lna_ctrl.spice
	/usr/bin/time -f "wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S" \
		ngspice -b benches/ctrl_slice.sp > $(CTRL_BUILD)/ctrl_slice.log 2>&1; \
		status=$$?; grep -E "^[a-z_]+ = |rror|too small" $(CTRL_BUILD)/ctrl_slice.log; exit $$status

# rdy through a mode pin moved faster than its rule, lna_ctrl as kit-cell transistors at tt
ctrl-fast-toggle: $(CTRL_BUILD)/lna_ctrl.spice
	ngspice -b tb/ctrl_fast_toggle.sp > $(CTRL_BUILD)/ctrl_fast_toggle.log 2>&1; \
		status=$$?; grep -E "^[a-z_]+ = |rror|too small" $(CTRL_BUILD)/ctrl_fast_toggle.log; exit $$status

ctrl-cosim: $(CTRL_BUILD)/lna_ctrl_cosim.vvp

$(CTRL_BUILD)/lna_ctrl_cosim.vvp: rtl/lna_ctrl.sv
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $@ $<

ctrl-cosim-slice: $(CTRL_BUILD)/lna_ctrl_cosim.vvp
	/usr/bin/time -f "wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S" \
		ngspice -b benches/ctrl_cosim_slice.sp > $(CTRL_BUILD)/ctrl_cosim_slice.log 2>&1; \
		status=$$?; grep -E "^[a-z_]+ = |rror|too small" $(CTRL_BUILD)/ctrl_cosim_slice.log; exit $$status

clean:
	rm -rf build

# One enable of the VCO held through a 50 us burst, both modes, outside CI (doc/vco.md records it)
BURST_CORNERS := tt ss_cold ss_hot ff_cold ff_hot_hv
JOBS ?= $(shell nproc)

.PHONY: vco-burst
vco-burst: ctrl extract
	signoff sim sweeps/vco_burst.toml burst_high burst_low --corner $(subst $(eval) ,$(comma),$(BURST_CORNERS)) \
		--samples 0 -j $(JOBS) --out build/vco_burst
	cat build/vco_burst/spec/table.md

# Enable edge over one clk period, schematic, outside CI (doc/measurements.md records it)
EDGE_PHASES := 0n 2n 6n 10n 14n 18n 22n 26.25n 30.25n

.PHONY: edge-sweep
edge-sweep: ctrl
	signoff sim sweeps/edge_phase.toml edge_phase --corner tt,ss_cold --schematic --samples 0 -j 4 \
		--at phase=$(subst $(eval) ,$(comma),$(EDGE_PHASES)) --out build/edge_sweep
