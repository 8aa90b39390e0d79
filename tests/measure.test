package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root tests lib fake_converter.tcl]

set lsb [expr {0.8 / 256.0}]

# A converter with given transitions: code c from edges(c) up, in volts
proc staircase {edges volts} {
    set code 0
    foreach edge $edges {
        if {$volts >= $edge} { incr code }
    }
    return $code
}

proc ideal_edges {changes} {
    set edges {}
    for {set code 1} {$code < 256} {incr code} {
        set edge [expr {0.45 + $code * $::lsb}]
        if {[dict exists $changes $code]} {
            set edge [expr {$edge + [dict get $changes $code] * $::lsb}]
        }
        lappend edges $edge
    }
    return $edges
}

# Within the search's resolution of 1/16 LSB, halved by taking the middle
proc near {value expected} {
    expr {abs($value - $expected) <= 1.0 / 32}
}

proc found {convert target} {
    set start [expr {0.45 + $target * $::lsb}]
    set result [measure::transition $convert $target $start]
    return [expr {([dict get $result volts] - $start) / $::lsb}]
}

# TRANSITION SEARCH
test t1-above {T1 0.3 LSB above ideal, found from below} -body {
    set convert [list apply {{errors volts} {fake::code $errors $volts 15.5 7.5}} [dict create gain 0 ratio 0 offset 0.3]]
    near [found $convert 1] 0.3
} -result 1

test t1-below {T1 0.3 LSB below ideal, found from above} -body {
    set convert [list apply {{errors volts} {fake::code $errors $volts 15.5 7.5}} [dict create gain 0 ratio 0 offset -0.3]]
    near [found $convert 1] -0.3
} -result 1

test t255-far {T255 5.4 LSB below ideal, bracket extended} -body {
    set convert [list staircase [ideal_edges {255 -5.4 254 -5.6 253 -5.8 252 -6.0 251 -6.2 250 -6.4}]]
    near [found $convert 255] -5.4
} -result 1

test t1-far-up {T1 4.7 LSB above ideal} -body {
    set convert [list staircase [ideal_edges {1 4.7 2 4.8 3 4.9 4 5.0 5 5.1}]]
    near [found $convert 1] 4.7
} -result 1

# A wide code below the transition must not move it: the transition into 255
# is the lower edge of code 255, not of code 254.
test lower-edge {the transition is the lower edge of the target code} -body {
    set convert [list staircase [ideal_edges {254 -2.0 255 0.5}]]
    near [found $convert 255] 0.5
} -result 1

test resolution {a transition 0.6 LSB up is found within 1/32 LSB} -body {
    set convert [list staircase [ideal_edges {1 0.6}]]
    set error [expr {[found $convert 1] - 0.6}]
    expr {abs($error) <= 1.0 / 32 && abs($error) < 0.6 / 2}
} -result 1

test readings-few {a search near ideal takes six readings} -body {
    set convert [list staircase [ideal_edges {1 0.2}]]
    dict get [measure::transition $convert 1 [expr {0.45 + $lsb}]] readings
} -result 6

test garbled {a conversion that is no code stops the search} -body {
    measure::transition [list apply {{volts} {return "1x"}}] 1 0.453125
} -returnCodes error -match glob -result {conversion at * gave '1x', not a code}

test stuck {a converter stuck at 0 stops the search after its readings} -body {
    measure::transition [list apply {{volts} {return 0}}] 1 0.453125
} -returnCodes error -result {transition search needed more than 16 readings}

# TRANSITION FROM THE LAST RESIDUE
proc fake_conversion {errors} {
    list apply {{errors volts} {fake::conversion $errors $volts 15.5 7.5}} $errors
}

proc from_residue {errors target {start_lsb 0} {threshold_lsb {}}} {
    if {$threshold_lsb eq ""} {
        set threshold_lsb [dict get $errors offset]
    }
    set start [expr {0.45 + ($target + $start_lsb) * $::lsb}]
    set result [measure::transition_from_residue [fake_conversion $errors] $target $start \
        [expr {$threshold_lsb * $::lsb}]]
    list [format %.4f [expr {([dict get $result volts] - 0.45) / $::lsb - $target}]] \
        [dict get $result readings]
}

test residue-t1-high {T1 0.3 LSB above ideal from one conversion} -body {
    from_residue [dict create gain 0 ratio 0 offset 0.3] 1
} -result {0.3000 1}

test residue-t1-low {T1 0.3 LSB below ideal, the sign follows} -body {
    from_residue [dict create gain 0 ratio 0 offset -0.3] 1
} -result {-0.3000 1}

test residue-t255-gain {T255 with 0.2 % more current agrees with the bisection} -body {
    set errors [dict create gain 0.002 ratio 0.001 offset 0.1]
    lassign [from_residue $errors 255] residue
    set bisected [found [list apply {{errors volts} {fake::code $errors $volts 15.5 7.5}} $errors] 255]
    expr {abs($residue - $bisected) <= 1.0 / 32 && abs($residue - (0.1 + 127 * 1.002 * 1.001 - 127)) < 1e-3}
} -result 1

test residue-far {a start 3 LSB below takes a second conversion} -body {
    from_residue [dict create gain 0 ratio 0 offset 0.2] 255 -3
} -result {0.2000 2}

test residue-even {an even target is refused} -body {
    from_residue [dict create gain 0 ratio 0 offset 0] 128
} -returnCodes error -result {transition into code 128 is not decided by the last bit alone}

test residue-disagree {a threshold 0.5 LSB below the decisions is an error} -body {
    from_residue [dict create gain 0 ratio 0 offset 0.5] 1 0 -0.5
} -returnCodes error -match glob -result {code 0 at * disagrees with the threshold by 0.500 LSB}

test residue-garbled {a plate difference that is no number is an error} -body {
    measure::transition_from_residue [list apply {{volts} {dict create code 1 difference 1.2e-3x}}] 1 0.453125 0
} -returnCodes error -match glob -result {*plate difference of '1.2e-3x'}

test residue-missing-code {a missing code is an error} -body {
    measure::transition_from_residue [list apply {{volts} {dict create code {} difference 0}}] 1 0.453125 0
} -returnCodes error -match glob -result {*gave '', not a code}

test residue-stuck {a converter stuck at 0 stops after three conversions} -body {
    measure::transition_from_residue [list apply {{volts} {dict create code 0 difference 0}}] 255 1.246875 0
} -returnCodes error -result {transition into code 255 not reached in 3 readings}

# FIGURES
test offset-gain {offset and gain error from T1 and T255} -body {
    set t1 [expr {0.45 + 1.5 * $lsb}]
    set t255 [expr {0.45 + 254.75 * $lsb}]
    list [format %.3f [measure::offset_lsb $t1 $t255]] [format %.3f [measure::gain_error_lsb $t1 $t255]]
} -result {0.125 -0.750}

test offset-sign {a converter reading high has a negative offset} -body {
    set t1 [expr {0.45 + 0.5 * $lsb}]
    set t255 [expr {0.45 + 254.5 * $lsb}]
    format %.3f [measure::offset_lsb $t1 $t255]
} -result -0.500

test largest-first {the worst error is found when it comes first} -body {
    measure::largest_error {{1 4} {63 62} {64 64}}
} -result 3

test largest-last {the worst error is found when it comes last, and negative} -body {
    measure::largest_error {{1 1} {63 62} {254 250}}
} -result 4

test largest-empty {no conversions is an error} -body {
    measure::largest_error {}
} -returnCodes error -result {no conversions to judge}

cleanupTests
