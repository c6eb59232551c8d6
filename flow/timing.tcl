# ==============================================================================
# timing.tcl
# Routed timing of sar_ctrl at one corner
# ==============================================================================

set corner  $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set spef    $results/6_timing_$corner.spef

# ------------------------------------------------------------------------------
# Design, one Liberty and parasitics
# ------------------------------------------------------------------------------
read_db $results/5_route.odb
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef

# The port budgets follow the routed tree, and a load set after the SPEF is
# timed wrongly until it is read again.
read_spef $spef
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
read_spef $spef

# ------------------------------------------------------------------------------
# Paths read by figures.py
# ------------------------------------------------------------------------------
puts "corner $corner"
report_units
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
report_design_area

# ------------------------------------------------------------------------------
# Record of the comparator loop and the clock gate
# ------------------------------------------------------------------------------
set record $reports/6_timing_$corner.rpt
report_clock_properties > $record
report_clock_latency >> $record
report_checks -from [get_ports cmpout] -path_delay min_max -group_path_count 5 -digits 4 -fields {slew cap} >> $record
report_checks -to [get_pins cmpclk_gate/B_N] -path_delay min_max -digits 4 >> $record
report_checks -to [get_ports cmpclk] -unconstrained -digits 4 >> $record
report_worst_slack -max -digits 4 >> $record
report_worst_slack -min -digits 4 >> $record
check_setup -verbose >> $record
