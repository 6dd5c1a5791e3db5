read_db $::env(FLOW_ODB)
check_antennas -report_file $::env(FLOW_OUT)_antennas.rpt
report_design_area

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts "cells $cells"
