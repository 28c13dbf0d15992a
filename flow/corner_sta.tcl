# Slack of the routed lna_ctrl at one corner, run by the stock flow's `make run`

set corner $::env(CORNER)
set results $::env(RESULTS_DIR)

# one corner alone
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Any unconstrained pin or endpoint would leave the slack short of paths, so the check must be silent.
check_setup -verbose

set report $::env(REPORTS_DIR)/sta_$corner.rpt
report_checks -path_delay max -group_path_count 100 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 100 -format full_clock_expanded >> $report
report_checks -from [get_ports {en mode}] -to [get_ports rdy] -format full >> $report

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if { $corner == "slow" } {
    puts "antenna violations [check_antennas]"
}
