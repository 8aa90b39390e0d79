source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] trim tester_spice.tcl]

namespace eval loop {}

proc loop::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

# LOOP BREAK IN A COPY OF THE NETLIST
# In each cell of cells, a device whose gate is on gate and which passes the test moves
# that gate to the net gate_loop. test gets the device's drain, source and body. Device lines
# are "X... d g s b model ..." in the schematic and the extracted netlists alike, and
# fingers that the extraction left apart are renamed together. A cell without such a
# device is an error.
proc loop::break_gate {netlist copy cells gate test} {
    set in [open $netlist]
    set lines [split [read $in] \n]
    close $in

    set cell ""
    set broken [dict create]
    foreach name $cells {
        dict set broken $name 0
    }
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {[dict exists $broken $cell]
                && [regexp {^([XxMm]\S*)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S*fet\S*)(.*)$} \
                    $line -> device s1 drain s2 on s3 source s4 body s5 model rest]
                && $on eq $gate && [{*}$test $drain $source $body]} {
            set line "$device$s1$drain${s2}${gate}_loop$s3$source$s4$body$s5$model$rest"
            dict incr broken $cell
        }
        lappend out $line
    }
    dict for {cell count} $broken {
        if {$count == 0} {
            error "no device with its gate on $gate found in $cell of $netlist"
        }
    }

    set file [open $copy w]
    puts $file [join $out \n]
    close $file
}

# RUN
# Runs the deck in its folder and prints each named figure that it echoed. A deck that
# did not finish, or a figure that is not a number, is an error.
proc loop::run {deck names} {
    set log [file rootname $deck].log
    tester_spice::ngspice $deck $log

    set in [open $log]
    set text [read $in]
    close $in
    if {[string first loop_bench_done $text] < 0} {
        error "the loop deck finished without its figures (log $log)"
    }
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "the loop deck printed no number for $name (log $log)"
        }
        puts "$name = $value"
    }
}
