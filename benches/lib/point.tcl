set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim snap_trim.tcl]
source [file join $root trim tester_spice.tcl]
source [file join $root benches lib measure.tcl]

namespace eval point {
    variable trim_temp 27
    variable trim_vdd 1.8
    variable trim_failed 0
}

proc point::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

# The header of the point, moved to the trim condition. Process, resistor and
# capacitor corners and the mismatch sample stay as signoff wrote them.
proc point::trim_header {} {
    variable trim_temp
    variable trim_vdd
    set in [open [env HEADER]]
    set text [read $in]
    close $in

    set lines {}
    set seen 0
    foreach line [split $text \n] {
        if {[regexp {^\.temp\s} $line]} {
            set line ".temp $trim_temp"
            incr seen
        } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$trim_vdd"
            incr seen
        } elseif {[regexp {^\.param\s+vddd\s*=} $line]} {
            set line ".param vddd=$trim_vdd"
            incr seen
        }
        lappend lines $line
    }
    if {$seen != 3} {
        error "header [env HEADER] lacks one of .temp, vdd and vddd"
    }
    set path [file join [env DIR] trim_header.spice]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# A converter trimmed at the trim condition, then set to the point. A point
# away from the trim condition gets a converter with its own header; the fixed
# seed keeps the mismatch sample.
proc point::trimmed_converter {} {
    variable trim_temp
    variable trim_vdd
    variable trim_failed
    set options [dict create dir [env DIR] netlist [env NETLIST] root $::root]
    set tester [tester_spice::open [dict merge $options \
        [dict create header [trim_header] vddd $trim_vdd]]]

    # A trim that stops with an error leaves the part at the codes of its last
    # reading, the end of the range it ran off. The bench measures the part
    # there, so that the row shows how far out it is, and says the trim failed.
    if {[catch {snap_trim::run $tester} trim]} {
        puts stderr "trim failed: $trim"
        puts "trim_failed = 1"
        set trim_failed 1
        lassign $snap_trim::last_codes gain ratio
        if {![string match "*ran off*" $trim]} {
            error "trim failed: $trim"
        }
    }
    if {!$trim_failed} {
        puts "trim_failed = 0"
        set gain [dict get $trim gain]
        set ratio [dict get $trim ratio]
        puts "trim_readings = [dict get $trim readings]"
    }
    puts "gain_code = $gain"
    puts "ratio_code = $ratio"
    variable codes [list $gain $ratio]
    {*}$tester codes $gain $ratio

    if {[env TEMP] == $trim_temp && [env VDD] == $trim_vdd && [env VDDD] == $trim_vdd} {
        return $tester
    }
    {*}$tester close
    set tester [tester_spice::open [dict merge $options \
        [dict create header [env HEADER] vddd [env VDDD]]]]
    {*}$tester codes $gain $ratio
    return $tester
}

proc point::conversion {tester volts} {
    {*}$tester apply $volts
    set code [{*}$tester read]
    if {![string is entier -strict $code]} {
        error "conversion at $volts V failed: $code"
    }
    return $code
}

# Code and plate difference before the last strobe, as a dict
proc point::conversion_with_plates {tester volts} {
    set code [conversion $tester $volts]
    return [dict create code $code difference [{*}$tester held]]
}

# Sink-to-source current mismatch in % at the given codes
proc point::mismatch_pct {tester gain ratio} {
    {*}$tester codes $gain $ratio
    lassign [{*}$tester mirrors] source sink
    if {$source <= 0 || $sink <= 0} {
        error "mirror currents $source and $sink uA at gain $gain, ratio $ratio are no reading"
    }
    return [expr {($sink / $source - 1) * 100}]
}
