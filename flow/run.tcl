set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}

# Each run builds in its own folder, so that parallel runs never share one.
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set orfs [file join $work orfs]
set reports [file join $work timing]
file delete -force $orfs $reports
file mkdir $orfs $reports

# STOCK FLOW
# From the run's folder, where the flow leaves its stray files too
set ::env(SNAP_ROOT) $root
set started [clock seconds]
cd $work
if {[catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$orfs >& [file join $work flow.log]
} message]} {
    fail "the stock flow stopped, see [file join $work flow.log]: [lindex [split $message \n] 0]"
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# TIMING AT EACH CORNER
set results [file join $orfs results sky130hd snap_pulse_seq base]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libraries [dict create \
    slow [file join $kit sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $kit sky130_fd_sc_hd__ff_n40C_1v95.lib]]

set ::env(SNAP_ODB) [file join $results 6_final.odb]
set ::env(SNAP_SPEF) [file join $results 6_final.spef]
set ::env(SNAP_SDC) [file join $root flow snap_pulse_seq.sdc]
set ::env(SNAP_REPORTS) $reports
dict for {corner library} $libraries {
    set ::env(SNAP_CORNER) $corner
    set ::env(SNAP_LIB) $library
    set log [file join $reports $corner.log]
    if {[catch {
        exec openroad -no_init -no_splash -exit [file join $root flow timing.tcl] >& $log
    } message]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    set check [string trim [flow_reports::read_text [file join $reports check_$corner.rpt]]]
    if {$check ne ""} { fail "check_setup at the $corner corner:\n$check" }
}

# FIGURES
if {[catch {
    set setup {}
    set hold {}
    foreach corner [dict keys $libraries] {
        lappend setup [file join $reports setup_$corner.rpt]
        lappend hold [file join $reports hold_$corner.rpt]
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns, strobe output %.3f ns, cmp input %.3f ns" \
            $corner [flow_reports::slack_of [lindex $setup end]] [flow_reports::slack_of [lindex $hold end]] \
            [flow_reports::slack_of [file join $reports strobe_$corner.rpt]] \
            [flow_reports::slack_of [file join $reports cmp_$corner.rpt]]]
    }
    set setup_slack [flow_reports::worst_slack $setup]
    set hold_slack [flow_reports::worst_slack $hold]
    set violations [flow_reports::route_violations \
        [file join $orfs reports sky130hd snap_pulse_seq base 5_route_drc.rpt] \
        [file join $orfs logs sky130hd snap_pulse_seq base 5_2_route.log]]
} message]} {
    fail $message
}
puts [string trim [flow_reports::read_text [file join $reports layout_slow.rpt]]]
puts [format "flow run %.1f min" $minutes]
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts "route_violations = $violations"
