# Transistor back end of the trim tester: one ngspice process in pipe mode,
# whose single transient runs conversion after conversion.
#
# The sequencer runs in Icarus through d_cosim, which starts once per ngspice
# process: a second analysis, or a reset, leaves it dead and every code 0. So
# the converter starts a conversion every frame_clocks, and each reading
# stops the transient after its conversion, reads the code, sets the next
# voltage and codes while the plates track, and resumes.

source [file join [file dirname [file normalize [info script]]] decode.tcl]

namespace eval tester_spice {
    variable count 0
    variable clock_ns 7.8125
    variable frame_clocks 220
    variable capacity 48

    # Clock edges, as the bench include times them: reset released after
    # edge 4, the first start taken on edge 69, done 152 edges after a start.
    variable first_start_edge 69
    variable done_edges 152
}

# Opens a converter. options: dir, header, netlist, root, vddd. The header
# holds the condition (process, temperature, supplies, mismatch sample).
# Returns the tester command prefix.
proc tester_spice::open {options} {
    variable count
    set name t[incr count]
    namespace eval ::tester_spice::$name {}
    upvar #0 ::tester_spice::${name}::state state
    set state [dict merge {gain 16 ratio 8 volts 0.85 conversion -1} $options]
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
        read { return [convert $name] }
        close { close_converter $name }
        default { error "tester: unknown verb $verb" }
    }
    return
}

proc tester_spice::edge_ns {edge} {
    variable clock_ns
    return [expr {$edge * $clock_ns}]
}

proc tester_spice::start_edge {conversion} {
    variable first_start_edge
    variable frame_clocks
    return [expr {$first_start_edge + $conversion * $frame_clocks}]
}

# The deck and the process, at the first reading, with its voltage and codes
proc tester_spice::launch {name} {
    variable frame_clocks
    variable capacity
    upvar #0 ::tester_spice::${name}::state state
    set root [dict get $state root]
    set dir [dict get $state dir]

    # Only signoff's own decks get $ROOT replaced, so this one gets a copy.
    set in [::open [file join $root spice snap_pulse_bench.spice]]
    set bench [string map [list {$ROOT} $root] [read $in]]
    close $in
    set bench_copy [file join $dir snap_pulse_bench_$name.spice]
    set out [::open $bench_copy w]
    puts -nonewline $out $bench
    close $out

    set deck [file join $dir converter_$name.sp]
    set out [::open $deck w]
    puts $out "* snap-pulse conversions for the trim tester"
    puts $out ".include [dict get $state header]"
    puts $out ".include [dict get $state netlist]"
    puts $out ".include $root/spice/snap_pulse_core.spice"
    puts $out ".include $bench_copy"
    puts $out ".param frame_clocks=$frame_clocks conversions=$capacity"
    puts $out [format ".param vin_v=%.9f gain_code=%d ratio_code=%d" \
        [dict get $state volts] [dict get $state gain] [dict get $state ratio]]
    puts $out ".end"
    close $out

    set pipe [::open "|ngspice -p $deck 2>@1" r+]
    fconfigure $pipe -buffering line
    dict set state pipe $pipe
    dict set state log [::open [file join $dir converter_$name.log] w]
    dict set state applied [list [dict get $state volts] [dict get $state gain] [dict get $state ratio]]
    command $name "set num_threads=1"
    command $name "save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)"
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

# Sources for the next conversion; the plates track them for 66 clocks after done.
proc tester_spice::apply_sources {name} {
    upvar #0 ::tester_spice::${name}::state state
    set vddd [dict get $state vddd]
    set volts [dict get $state volts]
    set gain [dict get $state gain]
    set ratio [dict get $state ratio]
    if {[list $volts $gain $ratio] eq [dict get $state applied]} {
        return
    }
    command $name [format "alter vvin dc=%.9f" $volts]
    for {set bit 0} {$bit < 5} {incr bit} {
        command $name "alter vgain$bit dc=[expr {(($gain >> $bit) & 1) * $vddd}]"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        command $name "alter vratio$bit dc=[expr {(($ratio >> $bit) & 1) * $vddd}]"
    }
    dict set state applied [list $volts $gain $ratio]
}

# One conversion at the present voltage and codes; returns the decoded code,
# or the raw text when it cannot be decoded, for the trim to refuse.
proc tester_spice::convert {name} {
    variable capacity
    variable frame_clocks
    variable done_edges
    upvar #0 ::tester_spice::${name}::state state

    dict incr state conversion
    set conversion [dict get $state conversion]
    if {$conversion >= $capacity} {
        error "converter ran out of its $capacity conversions"
    }
    if {$conversion == 0} {
        launch $name
    } else {
        apply_sources $name
    }

    set start [start_edge $conversion]
    set read_ns [edge_ns [expr {$start + $done_edges + 1}]]
    set stop_ns [edge_ns [expr {$start + $done_edges + 2}]]
    # A stop condition stays until deleted, and 'time' takes plain seconds.
    command $name "delete all"
    command $name [format "stop when time > %.9e" [expr {$stop_ns * 1e-9}]]
    if {$conversion == 0} {
        set tstop [edge_ns [start_edge $capacity]]
        command $name "tran 2n ${tstop}n"
    } else {
        command $name "resume"
    }

    set from_ns [edge_ns $start]
    set half [expr {[dict get $state vddd] / 2}]
    command $name "meas tran done$conversion when v(done)=$half rise=1 from=${from_ns}n"
    set echo "echo @@code \$&done$conversion"
    for {set bit 0} {$bit < 8} {incr bit} {
        command $name "meas tran bit${bit}_$conversion find v(code$bit) at=${read_ns}n"
        append echo " \$&bit${bit}_$conversion"
    }
    set printed [command $name $echo]

    set line [lsearch -inline -glob $printed "@@code *"]
    if {$line eq ""} {
        return ""
    }
    set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {![string is double -strict [lindex $fields 0]]} {
        return "no done: $fields"
    }
    if {[catch {decode::code [lrange $fields 1 end] [dict get $state vddd]} code]} {
        return "undecoded: $code"
    }
    return $code
}

proc tester_spice::close_converter {name} {
    upvar #0 ::tester_spice::${name}::state state
    if {[dict exists $state pipe]} {
        set pipe [dict get $state pipe]
        puts $pipe "quit"
        catch {close $pipe}
        close [dict get $state log]
    }
    namespace delete ::tester_spice::$name
}
