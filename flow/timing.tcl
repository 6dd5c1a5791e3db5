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

# worst slack of each kind of check, every endpoint's worst path
set worst {}
foreach end [find_timing_paths -path_delay min_max -group_path_count 1000000 -endpoint_path_count 1] {
    set role [string map {" " _} [$end check_role]]
    set slack [sta::time_sta_ui [$end slack]]
    if {![dict exists $worst $role] || $slack < [dict get $worst $role]} { dict set worst $role $slack }
}
dict for {role slack} $worst { puts [format "check %s %.4f" $role $slack] }

# timing at the ports, from the clock's edge at CLK
# Path ends are freed by the next search, so each is read at once.
puts [format "clock_period %.4f" [get_property [get_clocks clk] period]]
foreach port [all_inputs -no_clocks] {
    foreach side {max min} {
        set ends [find_timing_paths -from $port -path_delay $side]
        if {![llength $ends]} {
            puts "port_input [get_full_name $port] $side none"
            continue
        }
        set end [lindex $ends 0]
        puts [format "port_input %s %s %.4f %.4f" [get_full_name $port] $side [sta::time_sta_ui [$end slack]] \
            [sta::time_sta_ui [[[$end path] start_path] arrival]]]
    }
}
foreach port [all_outputs] {
    foreach side {max min} {
        set ends [find_timing_paths -to $port -path_delay $side]
        if {![llength $ends]} {
            puts "port_output [get_full_name $port] $side none"
            continue
        }
        puts [format "port_output %s %s %.4f" [get_full_name $port] $side [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]]
    }
}

# reset assertion
# The data checks of the SDC hold RST_N's fall to the next edge at each clear pin that it drives.
# Where it reaches a clear pin through gates alone, that path clears the register, because the
# gate that joins the synchroniser passes a falling reset whatever the synchroniser does. A clear
# pin that it reaches only through another register's clear is timed with clear arcs enabled.
set clears {}
foreach clear [all_registers -async_pins] {
    if {[sta::pin_sim_logic_value $clear] eq "X"} { lappend clears $clear }
}
puts "reset_assert_pins [llength $clears]"
set later {}
foreach clear $clears {
    set ends [find_timing_paths -fall_from [get_ports rst_n] -to $clear -path_delay max]
    if {[llength $ends]} {
        puts [format "reset_assert direct %.4f %s" [sta::time_sta_ui [[lindex $ends 0] slack]] [get_full_name $clear]]
    } else {
        lappend later $clear
    }
}
set sta_preset_clear_arcs_enabled 1
foreach clear $later {
    set ends [find_timing_paths -fall_from [get_ports rst_n] -to $clear -path_delay max]
    if {[llength $ends]} {
        puts [format "reset_assert through_clear %.4f %s" [sta::time_sta_ui [[lindex $ends 0] slack]] [get_full_name $clear]]
    } else {
        puts "reset_assert unreached [get_full_name $clear]"
    }
}
set sta_preset_clear_arcs_enabled 0
