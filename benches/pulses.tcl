set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]

foreach name {DIR HEADER NETLIST} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        puts stderr "pulses: SIGNOFF_$name is not set"
        exit 1
    }
}

if {[catch {
    extract::pulses $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root
} figures]} {
    puts stderr "pulses: $figures"
    exit 1
}

# CHARGE PER TURN-ON
# Each class of turn-on is printed, and the row takes the largest of the three.
foreach mirror {source sink} {
    set worst 0.0
    foreach class {first same opposite} {
        set charge [expr {[dict get $figures ${mirror}_charge_$class] * 1e15}]
        puts [format "%s_q_%s_fc = %.4f" $mirror $class $charge]
        if {abs($charge) > abs($worst)} {
            set worst $charge
        }
    }
    puts [format "%s_q_fc = %.4f" $mirror $worst]
    puts [format "%s_q_resid_fc = %.4f" $mirror [expr {[dict get $figures ${mirror}_residual] * 1e15}]]
    puts [format "%s_pulse_ua = %.4f" $mirror [expr {[dict get $figures ${mirror}_pulse_current] * 1e6}]]
}

# MEMORY AND DUMP NODE
foreach mirror {source sink} {
    puts [format "%s_memory_pct = %.4f" $mirror [expr {[dict get $figures ${mirror}_memory_total] * 100}]]
}
puts [format "dump_error_mv = %.4f" [expr {[dict get $figures dump_error] * 1e3}]]
puts [format "plate_pf = %.4f" [expr {[dict get $figures plate_capacitance] * 1e12}]]
