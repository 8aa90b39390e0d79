source [file join [file dirname [file normalize [info script]]] decode.tcl]

namespace eval tester_spice {
    variable count 0
    variable clock_ns 7.8125

    # Clock edges, as the bench include times them: reset released after
    # edge 4, the start taken on edge 69, done 152 edges after the start.
    variable start_edge 69
    variable done_edges 152

    # Copy devices of the two mirrors, whose drain currents are the mirror
    # currents. The enable only steers them between output and dummy.
    variable source_copy {@m.xcore.xsource.xm2.msky130_fd_pr__pfet_01v8_lvt[id]}
    variable sink_copy {@m.xcore.xsink.xm2.msky130_fd_pr__nfet_01v8[id]}
}

# Opens a converter. options: dir, header, netlist, root, vddd. The header
# holds the condition (process, temperature, supplies, mismatch sample).
# Returns the tester command prefix.
proc tester_spice::open {options} {
    variable count
    set name t[incr count]
    namespace eval ::tester_spice::$name {}
    upvar #0 ::tester_spice::${name}::state state
    set state [dict merge {gain 16 ratio 8 volts 0.85 conversions 0 history {}} $options]

    # Only signoff's own decks get $ROOT replaced, so this one gets a copy.
    set root [dict get $state root]
    set in [::open [file join $root spice snap_pulse_bench.spice]]
    set bench [string map [list {$ROOT} $root] [read $in]]
    close $in
    set copy [file join [dict get $state dir] snap_pulse_bench_$name.spice]
    set out [::open $copy w]
    puts -nonewline $out $bench
    close $out
    dict set state bench $copy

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
        history { return [dict get $state history] }
        close { namespace delete ::tester_spice::$name }
        default { error "tester: unknown verb $verb" }
    }
    return
}

# Every reading is one ngspice run of one conversion from its own operating
# point. One process per trim does not work here. The sequencer runs in Icarus
# through d_cosim, which starts once per process, so a reset or a second
# analysis leaves every code 0. A code change inside a running transient moves
# the mirrors' references, and their regulation loops take tens of
# microseconds to settle, so the next conversion would read an unsettled
# current. The header's fixed seed draws the same mismatch sample in every run.
#
# Returns the decoded code, or the raw text when it cannot be decoded, for the
# trim to refuse.
proc tester_spice::convert {name} {
    variable clock_ns
    variable start_edge
    variable done_edges
    variable source_copy
    variable sink_copy
    upvar #0 ::tester_spice::${name}::state state

    dict incr state conversions
    set number [dict get $state conversions]
    set read_ns [expr {($start_edge + $done_edges + 1) * $clock_ns}]
    set stop_ns [expr {($start_edge + $done_edges + 2) * $clock_ns}]
    set half [expr {[dict get $state vddd] / 2}]

    set deck [file join [dict get $state dir] ${name}_conversion_$number.sp]
    set out [::open $deck w]
    puts $out "* snap-pulse conversion $number of tester $name"
    puts $out ".include [dict get $state header]"
    puts $out ".include [dict get $state netlist]"
    puts $out ".include [dict get $state root]/spice/snap_pulse_core.spice"
    puts $out ".include [dict get $state bench]"
    puts $out [format ".param vin_v=%.9f gain_code=%d ratio_code=%d" \
        [dict get $state volts] [dict get $state gain] [dict get $state ratio]]
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) $source_copy $sink_copy"
    puts $out "tran 2n ${stop_ns}n"
    puts $out "meas tran done_at when v(done)=$half rise=1"
    set echo "echo @@code \$&done_at"
    for {set bit 0} {$bit < 8} {incr bit} {
        puts $out "meas tran bit$bit find v(code$bit) at=${read_ns}n"
        append echo " \$&bit$bit"
    }
    puts $out "meas tran isource find $source_copy at=${read_ns}n"
    puts $out "meas tran isink find $sink_copy at=${read_ns}n"
    puts $out "$echo \$&isource \$&isink"
    puts $out ".endc"
    puts $out ".end"
    close $out

    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        return "ngspice failed: $message"
    }
    set in [::open $log]
    set printed [split [read $in] \n]
    close $in

    set line [lsearch -inline -glob $printed "@@code *"]
    if {$line eq ""} {
        return ""
    }
    set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {![string is double -strict [lindex $fields 0]]} {
        return "no done: $fields"
    }
    # Gain, ratio and the source and sink currents of every conversion
    dict lappend state history [list [dict get $state gain] [dict get $state ratio] {*}[lrange $fields 9 10]]
    if {[catch {decode::code [lrange $fields 1 8] [dict get $state vddd]} code]} {
        return "undecoded: $code"
    }
    return $code
}
