package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]

set period 7.8125e-9

# TRAINS
test schedule-edges {a two-pulse train at the sequencer's edges} -body {
    set schedule [extract::schedule {{0.5 {source 2 sink 1}}}]
    set pulses {}
    foreach pulse [dict get $schedule pulses] {
        lappend pulses [dict get $pulse direction] [dict get $pulse on] [dict get $pulse off] \
            [dict get $pulse after] [dict get $pulse read]
    }
    list $pulses [dict get $schedule reads] [dict get $schedule events strobe] \
        [dict get $schedule events track]
} -result {{source 9 11 first 0 sink 15 16 opposite 1} {9 15 20} {{0 0} {6 1} {7 0} {12 1} {13 0} {17 1} {18 0}} {{0 1} {4 0} {20 1}}}

test schedule-next-train {the next train tracks for 64 clocks after the last read} -body {
    set schedule [extract::schedule {{0.5 {source 1}} {0.9 {source 1 source 2}}}]
    list [dict get $schedule events vin] [dict get $schedule reads] \
        [lmap pulse [dict get $schedule pulses] {dict get $pulse after}]
} -result {{{-60 0.5} {14 0.9}} {9 14 83 88 94} {first first same}}

test schedule-garbled {a pulse of no mirror fails} -body {
    extract::schedule {{0.5 {source 2 drain 1}}}
} -returnCodes error -result {extract: train 1 has a pulse 'drain 1'}

test pwl-edges {levels change 0.3 ns after their edge, in 100 ps} -body {
    extract::pwl {{0 0} {2 1} {3 1} {4 0}} 0.3 {{vddd}}
} -result {PWL(0 0 15.9250n 0 16.0250n {vddd} 31.5500n {vddd} 31.6500n 0)}

# CHARGE FIT
proc samples {slope charges} {
    set result {}
    foreach {class periods} {first 64 first 64 same 32 same 16 same 1 same 64 opposite 8 opposite 2 opposite 4} {
        lappend result [list $periods [expr {$slope * $periods + [dict get $charges $class]}] $class]
    }
    return $result
}

proc fitted {fit} {
    lmap name {slope first same opposite residual} {format %.4f [expr {[dict get $fit $name] * 1e15}]}
}

test fit-classes {one slope and a charge for each class, of either sign} -body {
    fitted [extract::class_fit [samples 13.9e-15 {first 0.12e-15 same -0.05e-15 opposite 0.31e-15}] {first same opposite}]
} -result {13.9000 0.1200 -0.0500 0.3100 0.0000}

test fit-classes-swapped {the same charges in other classes come back in theirs} -body {
    fitted [extract::class_fit [samples 13.9e-15 {first 0.31e-15 same 0.12e-15 opposite -0.05e-15}] {first same opposite}]
} -result {13.9000 0.3100 0.1200 -0.0500 0.0000}

test fit-residual {a charge off its line shows as the residual} -body {
    set data [samples 13.9e-15 {first 0 same 0 opposite 0}]
    lset data 3 1 [expr {[lindex $data 3 1] + 0.4e-15}]
    expr {[dict get [extract::class_fit $data {first same opposite}] residual] > 0.2e-15}
} -result 1

test fit-class-missing {a class with no pulse fails} -body {
    extract::class_fit {{32 5e-13 same} {16 2.5e-13 same}} {same opposite}
} -returnCodes error -result {extract: no pulse of class opposite}

test fit-class-garbled {an unknown class fails} -body {
    extract::class_fit {{64 1e-12 first} {32 5e-13 later}} {first same opposite}
} -returnCodes error -result {extract: pulse class 'later' is none of first, same, opposite}

# PLATE CHARGE
set sloped {{0.3 4.0e-12} {0.85 4.4e-12} {1.4 4.8e-12}}

test charge-flat {a flat curve gives C times the move} -body {
    format %.4e [extract::plate_charge {{0.3 4.4e-12} {1.4 4.4e-12}} 0.5 0.7]
} -result 8.8000e-13

test charge-sloped {a sloped curve is integrated across its levels, either way} -body {
    list [format %.5e [extract::plate_charge $sloped 0.75 0.95]] \
        [format %.5e [extract::plate_charge $sloped 0.95 0.75]]
} -result {8.80000e-13 -8.80000e-13}

test charge-sloped-side {a move on one side of the middle level takes its own capacitance} -body {
    format %.5e [extract::plate_charge $sloped 0.4 0.5]
} -result 4.10909e-13

test charge-outside {a level outside the curve fails} -body {
    extract::plate_charge $sloped 0.2 0.5
} -returnCodes error -result {extract: plate level 0.2 V lies outside the capacitance curve (0.3 to 1.4 V)}

# FIGURES OF THE TRAINS
# Plate readings of the project's trains for a plate of 4.4 pF at 0.85 V whose
# capacitance rises k per volt, 1.76 uA from each mirror, known charges per turn-on,
# and a 64-period pulse's current moved by the given memory per earlier pulse of its
# mirror in the train
proc readings {charges memory gaps {k 0.0}} {
    set schedule [extract::schedule $extract::trains]
    set capacitance 4.4e-12
    set step [expr {1.76e-6 * 7.8125e-9}]
    set plate {}
    set volts 0.0
    set train 0
    foreach pulse [dict get $schedule pulses] {
        if {[dict get $pulse train] != $train} {
            if {$train} {lappend plate $volts}
            set train [dict get $pulse train]
            set volts [lindex $extract::trains [expr {$train - 1}] 0]
            set earlier {source 0 sink 0}
        }
        lappend plate $volts
        set direction [dict get $pulse direction]
        set sign [expr {$direction eq "source" ? 1 : -1}]
        set key ${direction}_[dict get $pulse after]
        set scale 1.0
        if {[dict get $pulse periods] == 64} {
            set scale [expr {1 + [dict get $memory $direction] * [dict get $earlier $direction]}]
        }
        dict incr earlier $direction
        set charge [expr {$sign * ($step * $scale * [dict get $pulse periods] + [dict get $charges $key])}]
        set start [expr {$volts - 0.85}]
        set reach [expr {$start + 0.5 * $k * $start ** 2 + $charge / $capacitance}]
        if {$k == 0} {
            set volts [expr {0.85 + $reach}]
        } else {
            set volts [expr {0.85 + (sqrt(1 + 2 * $k * $reach) - 1) / $k}]
        }
    }
    lappend plate $volts
    set gap_list [lrepeat [llength $plate] 0.0]
    foreach {read gap} $gaps {lset gap_list $read $gap}
    set curve [list [list 0.3 [expr {$capacitance * (1 - 0.55 * $k)}]] \
        [list 1.4 [expr {$capacitance * (1 + 0.55 * $k)}]]]
    return [list $schedule $plate $gap_list $curve]
}

set charges {source_first 0.1e-15 source_same -0.08e-15 source_opposite 0.05e-15
    sink_first -0.12e-15 sink_same 0.02e-15 sink_opposite 0.11e-15}

test figures-charges {the charges per class come back from the plate readings} -body {
    set figures [extract::train_figures {*}[readings $charges {source 0 sink 0} {}]]
    lmap name {source_charge_first source_charge_same source_charge_opposite
            sink_charge_first sink_charge_same sink_charge_opposite} {
        format %.3f [expr {[dict get $figures $name] * 1e15}]
    }
} -result {0.100 -0.080 0.050 -0.120 0.020 0.110}

test figures-charges-sloped {the charges come back from a plate whose capacitance rises 2 % per volt} -body {
    set figures [extract::train_figures {*}[readings $charges {source 0 sink 0} {} 0.02]]
    lmap name {source_charge_first source_charge_same source_charge_opposite
            sink_charge_first sink_charge_same sink_charge_opposite} {
        format %.3f [expr {[dict get $figures $name] * 1e15}]
    }
} -result {0.100 -0.080 0.050 -0.120 0.020 0.110}

test figures-current {the pulse current comes back} -body {
    set figures [extract::train_figures {*}[readings $charges {source 0 sink 0} {}]]
    list [format %.4f [expr {[dict get $figures source_pulse_current] * 1e6}]] \
        [format %.4f [expr {[dict get $figures sink_pulse_current] * 1e6}]]
} -result {1.7600 1.7600}

test figures-memory {memories of -0.04 % and +0.015 % a pulse, past the charges per turn-on} -body {
    set figures [extract::train_figures {*}[readings $charges {source -0.0004 sink 0.00015} {} 0.02]]
    list [format %.6f [dict get $figures source_memory]] [format %.6f [dict get $figures sink_memory]] \
        [format %.5f [dict get $figures source_memory_total]] [format %.5f [dict get $figures sink_memory_total]]
} -result {-0.000400 0.000150 -0.00280 0.00105}

test figures-gap-worst {the worst dump-to-plate difference keeps its sign, in either order} -body {
    set first [extract::train_figures {*}[readings $charges {source 0 sink 0} {3 0.0012 10 -0.0021}]]
    set second [extract::train_figures {*}[readings $charges {source 0 sink 0} {3 -0.0021 10 0.0012}]]
    list [dict get $first dump_error] [dict get $second dump_error]
} -result {-0.0021 -0.0021}

test figures-garbled {a plate reading that is no number fails} -body {
    lassign [readings $charges {source 0 sink 0} {}] schedule plate gaps curve
    lset plate 4 nan
    extract::train_figures $schedule $plate $gaps $curve
} -returnCodes error -result {extract: plate reading 'nan' is not a number}

test figures-short {a plate reading missing fails} -body {
    lassign [readings $charges {source 0 sink 0} {}] schedule plate gaps curve
    extract::train_figures $schedule [lrange $plate 1 end] $gaps $curve
} -returnCodes error -match glob -result {extract: * plate readings for * read edges}

test rows-parsed {tagged lines give their numbers} -body {
    extract::rows {{noise} {@@current 3 8 1.5E-06 -1.49e-6} {@@current 4 8 1.6e-6 -1.59e-6}} @@current 4 deck
} -result {{3 8 1.5E-06 -1.49e-6} {4 8 1.6e-6 -1.59e-6}}

test rows-garbled {a tagged line with a word in it fails} -body {
    extract::rows {{@@current 3 8 1.5e-6 nan}} @@current 4 deck
} -returnCodes error -result {extract: deck printed '@@current 3 8 1.5e-6 nan', not 4 numbers}

test rows-short {a tagged line with a value missing fails} -body {
    extract::rows {{@@current 3 8 1.5e-6}} @@current 4 deck
} -returnCodes error -result {extract: deck printed '@@current 3 8 1.5e-6', not 4 values}

test row-missing {a line that never came fails} -body {
    extract::row {{@@noise 4e-5}} @@capacitance 1 deck
} -returnCodes error -result {extract: deck printed 0 lines '@@capacitance', not one}

cleanupTests
