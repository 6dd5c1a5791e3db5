source /opt/signoff/sdc.tcl

# 1 GHz, the column bench's clock
create_clock -name clk -period 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% on-chip variation on every cell and net
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# The clock comes from a buffer of the user's tree and every other input, RST_N too, from one
# of the user's flip-flops. Each output drives a buffer of the column: a gate and a short wire.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q $inputs
set_load 0.01 [all_outputs]

# Delays count from the mean clock arrival at the registers, where the user's flip-flops sit too.
set outside [at_mean_arrival clk]

# The user's flip-flop switches 0.32 ns after its clock at the slow corner with this tree's
# leaf slew, 0.34 ns with the late derate, and 0.11 ns at the fast one, with 20 to 30 ps of skew.
set_input_delay {*}$outside -max 0.36 $inputs
set_input_delay {*}$outside -min 0.08 $inputs

# The release of RST_N reaches the registers only through the synchroniser, because the
# gate beside it holds the clear until the second stage rises, so that edge times no path.
set_false_path -rise_from [get_ports rst_n]

# A falling RST_N must reach every clear pin that it drives before the next edge reaches that
# flip-flop, or the edge may start a control that the clear then cuts short. Each such pin gets
# a setup data check against its own clock pin, moved from the launching edge to the next one.
# A clear pin falls only after RST_N, so clock-launched falls into it are no paths. Clear pins
# tied high belong to the registers that need no reset.
set clock_pins [all_registers -clock_pins]
set clear_pins {}
foreach clear [all_registers -async_pins] {
    if {[sta::pin_sim_logic_value $clear] ne "X"} continue
    lappend clear_pins $clear
    set register [get_full_name [get_cells -of_objects $clear]]
    foreach clock $clock_pins {
        if {[get_full_name [get_cells -of_objects $clock]] eq $register} {
            set_data_check -rise_from $clock -fall_to $clear -setup 0
        }
    }
}
set_multicycle_path 1 -setup -fall_from [get_ports rst_n] -to $clear_pins
set_false_path -from $clock_pins -fall_to $clear_pins
group_path -name reset_assert -fall_from [get_ports rst_n] -to $clear_pins

# The column's events within the cycle count from these edges: the controls settle within
# half a period after the clock, and none switches ahead of it.
set_output_delay {*}$outside -max 0.50 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]
