read_db $::env(SNAP_ODB)
read_liberty $::env(SNAP_LIB)
read_spef $::env(SNAP_SPEF)

# The SDC measures the tree, and its loads then need the parasitics read again.
set ::clock_tree_built 1
read_sdc $::env(SNAP_SDC)
read_spef $::env(SNAP_SPEF)

# REPORTS
proc report_to {name script} {
    sta::redirect_file_begin [file join $::env(SNAP_REPORTS) $name]
    set failed [catch {uplevel #0 $script} message]
    sta::redirect_file_end
    if {$failed} { error $message }
}

set corner $::env(SNAP_CORNER)
report_to setup_$corner.rpt {
    report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap input_pins}
}
report_to hold_$corner.rpt {
    report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap input_pins}
}
report_to strobe_$corner.rpt {
    report_checks -path_delay max -to [get_ports strobe] -digits 3
}
report_to cmp_$corner.rpt {
    report_checks -path_delay max -from [get_ports cmp] -digits 3
}
report_to check_$corner.rpt {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}

# LAYOUT FIGURES
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
set channel [open [file join $::env(SNAP_REPORTS) layout_$corner.rpt] w]
puts $channel [format "die %.3f x %.3f um" [expr {[$die dx] / $units}] [expr {[$die dy] / $units}]]
puts $channel [format "core %.3f x %.3f um" [expr {[$core dx] / $units}] [expr {[$core dy] / $units}]]
puts $channel "cells $cells"
close $channel
