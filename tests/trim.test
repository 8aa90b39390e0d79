package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim snap_trim.tcl]
source [file join $root tests lib fake_converter.tcl]

proc errors {gain ratio offset} {
    return [dict create gain $gain ratio $ratio offset $offset]
}

proc trim_of {name errors {script {}}} {
    set result [snap_trim::run [fake::tester $name $errors $script]]
    return [list [dict get $result gain] [dict get $result ratio]]
}

# Codes that put T129 and T255 nearest their ideal places, by trying every pair
proc best_codes {errors} {
    set best {}
    set best_cost Inf
    for {set gain 0} {$gain < 32} {incr gain} {
        for {set ratio 0} {$ratio < 16} {incr ratio} {
            set cost [expr {max(abs([fake::t129 $errors $gain $ratio] - 1) / 0.3937,
                                abs([fake::t255 $errors $gain $ratio] - 127) / 1.2319)}]
            if {$cost < $best_cost} {
                set best_cost $cost
                set best [list $gain $ratio]
            }
        }
    }
    return $best
}

# KNOWN ANSWERS
# Worked by hand from T129 = k (1 + 127 h) + v and T255 = 127 k (1 + h) + v.
test known-ratio-high {sink 0.5 % high} -body {
    trim_of a [errors 0 0.005 0]
} -result {15 6}

test known-ratio-low {sink 0.5 % low} -body {
    trim_of b [errors 0 -0.005 0]
} -result {16 9}

test known-gain-low {current 8 % low} -body {
    trim_of c [errors -0.08 0 0]
} -result {24 8}

test known-gain-high {current 8 % high} -body {
    trim_of d [errors 0.08 0 0]
} -result {8 7}

test known-offset {comparator offset +0.3 LSB} -body {
    trim_of e [errors 0 0 0.3]
} -result {15 7}

# The ratio search at gain code 16 finds 8; the gain trim to code 5 takes T129
# down by 0.12 LSB, so the check reads ratio 9 at V1 and moves up.
test known-check-moves-up {current 12 % high, sink 0.4 % low} -body {
    trim_of f1 [errors 0.12 -0.004 0]
} -result {5 9}

# The ratio search finds 7; the gain trim to code 29 takes T129 up, so the
# check reads ratio 7 again, which now fails, and moves down.
test known-check-moves-down {current 12 % low, sink 0.4 % high} -body {
    trim_of f2 [errors -0.12 0.004 0]
} -result {29 6}

# BOTH SIGNS AND BOTH ORDERS
# The ratio error is the half-mismatch of sink and source; the range covers 2.3 %.
set planted {
    {0.10 0.012 0.2} {-0.10 0.012 0.2} {0.10 -0.012 -0.2} {-0.10 -0.012 -0.2}
    {0.012 0.015 0} {-0.012 -0.015 0} {0.03 -0.02 0.5} {-0.11 0.018 -0.5}
    {0.05 0.0 -0.9} {0.0 0.02 0.0} {-0.05 -0.02 0.4} {0.13 0.005 0.1} {-0.11 -0.004 -0.1}
}
set index 0
foreach case $planted {
    lassign $case gain ratio offset
    incr index
    test planted-$index "gain $gain, ratio $ratio, offset $offset: within one code" -body {
        set e [errors $gain $ratio $offset]
        lassign [trim_of p$index $e] found_gain found_ratio
        lassign [best_codes $e] best_gain best_ratio
        expr {abs($found_gain - $best_gain) <= 1 && abs($found_ratio - $best_ratio) <= 1}
    } -result 1
}

test readings-bounded {never more than 13 readings} -body {
    set most 0
    foreach case $planted {
        set tester [fake::tester count[incr index] [errors {*}$case]]
        set result [snap_trim::run $tester]
        set most [expr {max($most, [dict get $result readings])}]
    }
    expr {$most <= 13 && $most >= 10}
} -result 1

# BAD READINGS
test reading-missing {an empty reading stops the trim} -body {
    trim_of m1 [errors 0 0 0] {3 ""}
} -returnCodes error -match glob -result {tester reading missing (reading 3 at *}

test reading-garbled {a garbled reading stops the trim} -body {
    trim_of m2 [errors 0 0 0] {2 "12x"}
} -returnCodes error -match glob -result {tester reading '12x' is not a whole code (reading 2 *}

test reading-fraction {a fractional code stops the trim} -body {
    trim_of m3 [errors 0 0 0] {5 "128.5"}
} -returnCodes error -match glob -result {*'128.5' is not a whole code (reading 5 *}

test reading-high {a code above 255 stops the trim} -body {
    trim_of m4 [errors 0 0 0] {1 256}
} -returnCodes error -match glob -result {tester reading 256 is out of range*}

test reading-negative {a negative code stops the trim} -body {
    trim_of m5 [errors 0 0 0] {7 -1}
} -returnCodes error -match glob -result {tester reading -1 is out of range*}

test reading-last {the last reading, the ratio check, is checked too} -body {
    trim_of m6 [errors 0 0.005 0] {10 ""}
} -returnCodes error -match glob -result {tester reading missing (reading 10 *}

# RANGE
test ratio-off-high {sink 6 % high is beyond the ratio range} -body {
    trim_of r1 [errors 0 0.06 0]
} -returnCodes error -result {ratio search ran off the low end: code 0 fails}

test ratio-off-low {sink 6 % low is beyond the ratio range} -body {
    trim_of r2 [errors 0 -0.06 0]
} -returnCodes error -result {ratio search ran off the high end: code 15 still passes}

test gain-off-low {current 20 % low is beyond the gain range} -body {
    trim_of r3 [errors -0.20 0 0]
} -returnCodes error -result {gain search ran off the high end: code 31 still passes}

test gain-off-high {current 20 % high is beyond the gain range} -body {
    trim_of r4 [errors 0.20 0 0]
} -returnCodes error -result {gain search ran off the low end: code 0 fails}

cleanupTests
