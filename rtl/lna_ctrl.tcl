# lna_ctrl synthesis onto sky130_fd_sc_hd (tt), run as: yosys -c rtl/lna_ctrl.tcl

yosys -import

set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl
if {[info exists ::env(CTRL_OUT)]} {
    set out $::env(CTRL_OUT)
}

# lpflow cells have extra rails and probe cells are for debug, so neither may appear here
set dont_use {}
foreach pattern {*lpflow* *probe*} {
    lappend dont_use -dont_use $pattern
}

# elaborate
read_slang rtl/lna_ctrl.sv --top lna_ctrl
read_liberty -lib $liberty
hierarchy -check -top lna_ctrl

# generic synthesis
synth -top lna_ctrl -flatten

# map to kit cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# output buffers for the bias-switch gate loads
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X lna_ctrl
opt_clean -purge
yosys rename -enumerate
check -assert -noinit
hierarchy -check -top lna_ctrl

# write out
tee -o $out/lna_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/lna_ctrl_gates.v
write_json $out/lna_ctrl.json
