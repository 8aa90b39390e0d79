# Transistor back end of the trim tester: one ngspice process in pipe mode per
# trim, so that a mismatch sample stays the same from reading to reading.

source [file join [file dirname [file normalize [info script]]] decode.tcl]

namespace eval tester_spice {
    variable count 0
}

# Opens a converter. options: dir, header, netlist, root, temp, vdd, vddd,
# step_ns, stop_ns. Returns the tester command prefix.
proc tester_spice::open {options} {
    variable count
    set name t[incr count]
    namespace eval ::tester_spice::$name {}
    upvar #0 ::tester_spice::${name}::state state
    set state [dict merge {gain 16 ratio 8 volts 0.85} $options]

    set root [dict get $options root]
    set deck [file join [dict get $options dir] converter_$name.sp]
    set out [::open $deck w]
    puts $out "* snap-pulse single conversion"
    puts $out ".include [dict get $options header]"
    puts $out ".include [dict get $options netlist]"
    puts $out ".include $root/spice/snap_pulse_core.spice"
    puts $out ".include $root/spice/snap_pulse_bench.spice"
    puts $out ".end"
    close $out

    set pipe [::open "|ngspice -p $deck 2>@1" r+]
    fconfigure $pipe -buffering line
    dict set state pipe $pipe
    dict set state log [::open [file join [dict get $options dir] converter_$name.log] w]
    command $name "set num_threads=1"
    return [list ::tester_spice::call $name]
}

proc tester_spice::call {name verb args} {
    upvar #0 ::tester_spice::${name}::state state
    switch -- $verb {
        apply { dict set state volts [lindex $args 0] }
        codes {
            dict set state gain [lindex $args 0]
            dict set state ratio [lindex $args 1]
        }
        condition {
            lassign $args temp vdd vddd
            dict set state temp $temp
            dict set state vdd $vdd
            dict set state vddd $vddd
        }
        read { return [convert $name] }
        close { close_converter $name }
        default { error "tester: unknown verb $verb" }
    }
    return
}

# One command, and every line it printed up to the marker that follows it
proc tester_spice::command {name text} {
    upvar #0 ::tester_spice::${name}::state state
    set pipe [dict get $state pipe]
    set log [dict get $state log]
    puts $log "> $text"
    puts $pipe $text
    puts $pipe "echo @@end"
    set lines {}
    while {true} {
        if {[gets $pipe line] < 0} {
            error "ngspice ended during '$text'"
        }
        if {$line eq "@@end"} {
            break
        }
        puts $log $line
        lappend lines $line
    }
    flush $log
    return $lines
}

# One conversion at the present voltage, codes and condition; returns the
# decoded code, or the raw text when it cannot be decoded, for the trim to refuse.
proc tester_spice::convert {name} {
    upvar #0 ::tester_spice::${name}::state state
    set commands [list \
        "destroy all" \
        [format "alterparam vin_v=%.9f" [dict get $state volts]] \
        "alterparam gain_code=[dict get $state gain]" \
        "alterparam ratio_code=[dict get $state ratio]" \
        "alterparam vdd=[dict get $state vdd]" \
        "alterparam vddd=[dict get $state vddd]" \
        "reset" \
        "option temp=[dict get $state temp]" \
        "tran [dict get $state step_ns]n [dict get $state stop_ns]n" \
        "meas tran done_at when v(done)=[expr {[dict get $state vddd] / 2}] rise=1"]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend commands "meas tran bit$bit find v(code$bit) at=[dict get $state stop_ns]n"
    }
    foreach text $commands {
        command $name $text
    }

    set echo "echo @@done \$&done_at"
    for {set bit 0} {$bit < 8} {incr bit} {
        append echo " \$&bit$bit"
    }
    set printed [command $name $echo]
    set line [lsearch -inline -glob $printed "@@done *"]
    if {$line eq ""} {
        return ""
    }
    set fields [lrange $line 1 end]
    if {![string is double -strict [lindex $fields 0]]} {
        return "no done: $fields"
    }
    set levels [lrange $fields 1 end]
    if {[catch {decode::code $levels [dict get $state vddd]} code]} {
        return "undecoded: $code"
    }
    return $code
}

proc tester_spice::close_converter {name} {
    upvar #0 ::tester_spice::${name}::state state
    set pipe [dict get $state pipe]
    puts $pipe "quit"
    catch {close $pipe}
    close [dict get $state log]
    namespace delete ::tester_spice::$name
}
