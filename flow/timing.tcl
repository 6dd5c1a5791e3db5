# one Liberty corner alone
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# The kit's extraction rules are nominal: the slow corner takes them scaled up, the fast one down.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_OUT).spef
read_spef $::env(FLOW_OUT).spef

# The SDC after the parasitics, so that its delays count from the extracted tree.
set ::clock_tree_built 1
source $::env(FLOW_SDC)

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $::env(FLOW_OUT)_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $::env(FLOW_OUT)_hold.rpt
check_setup -verbose > $::env(FLOW_OUT)_check_setup.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
