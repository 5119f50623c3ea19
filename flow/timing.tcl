set corner $::env(CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
# slow with maximum and fast with minimum RC, about 11 % either side of the rules
set rc_scale {slow 1.11 fast 0.89}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(SDC)
source $platform/setRC.tcl

# parasitics of this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set scale [dict get $rc_scale $corner]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
read_spef $::env(RESULTS_DIR)/6_final_$corner.spef

# reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst of setup and hold, over every path group
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {$setup > 1e-3 || $hold > 1e-3} {
  error "no constrained path at the $corner corner"
}
puts "setup_slack [format %.3f [sta::time_sta_ui $setup]]"
puts "hold_slack [format %.3f [sta::time_sta_ui $hold]]"
puts "worst_slack [format %.3f [sta::time_sta_ui [expr {min($setup, $hold)}]]]"
