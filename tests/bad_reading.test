package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim snap_trim.tcl]
source [file join $root benches lib bad_reading.tcl]
source [file join $root tests lib fake_converter.tcl]

proc errors {gain ratio offset} {
    return [dict create gain $gain ratio $ratio offset $offset]
}

proc trim {name errors script} {
    set tester [bad_reading::wrap [fake::tester $name $errors] $script]
    set failed [catch {snap_trim::run $tester} result]
    return [list $failed [{*}$tester history]]
}

# WRAPPER
test wrap-passes {readings pass through unchanged, with their volts and codes} -body {
    set tester [bad_reading::wrap [fake::tester w1 [errors 0 0 0]]]
    {*}$tester codes 16 8
    {*}$tester apply 0.9
    set first [{*}$tester read]
    {*}$tester apply 0.5
    set second [{*}$tester read]
    list $first $second [{*}$tester history]
} -result {143 16 {{0.9 16 8 143} {0.5 16 8 16}}}

test wrap-replaces {only the scripted reading is replaced} -body {
    set tester [bad_reading::wrap [fake::tester w2 [errors 0 0 0]] {2 12x}]
    {*}$tester codes 16 8
    {*}$tester apply 0.9
    list [{*}$tester read] [{*}$tester read] [{*}$tester read]
} -result {143 12x 143}

test wrap-other-verbs {a verb the wrapper does not know goes to the tester below} -body {
    set tester [bad_reading::wrap [fake::tester w3 [errors 0 0 0]]]
    {*}$tester codes 16 8
    {*}$tester apply 0.9
    {*}$tester read
    {*}$tester readings
} -result 1

# PARTS OF A TRIM
# Current 12 % high and sink 0.4 % low: four ratio readings, five gain readings
# and the check (trim.test, known-check-moves-up).
test parts-known {the parts of a clean trim by reading number} -body {
    lassign [trim p1 [errors 0.12 -0.004 0] {}] failed history
    list $failed [bad_reading::parts $history] [bad_reading::positions $history]
} -result {0 {ratio_search {1 2 3 4} gain_search {5 6 7 8 9} ratio_check 10} {first 1 ratio_search 3 gain_search 7 ratio_check 10}}

test parts-two {a history without the ratio check is an error} -body {
    bad_reading::parts {{0.85 16 8 129} {1.24 16 8 250}}
} -returnCodes error -result {the trim's history has no ratio_check}

test parts-four {a fourth part is an error} -body {
    bad_reading::parts {{0.85 16 8 129} {1.24 16 8 250} {0.85 16 8 129} {1.24 16 8 250}}
} -returnCodes error -result {reading 4 at 1.24 V: the trim has more than three parts}

# STOPPED OR ACCEPTED
test stopped-at-reading {a failed run whose last reading is the spoiled one stopped} -body {
    bad_reading::stopped 1 {a b c} 3
} -result 1

test accepted-no-error {a run that ended without an error accepted the reading} -body {
    bad_reading::stopped 0 {a b c d} 3
} -result 0

test accepted-read-on {a run that read on past the spoiled reading accepted it} -body {
    bad_reading::stopped 1 {a b c d} 3
} -result 0

test not-reached {a run that ended before the spoiled reading is an error} -body {
    bad_reading::stopped 1 {a b} 3
} -returnCodes error -result {the trim ended after 2 readings, before reading 3}

# END TO END ON THE SCRIPTED CONVERTER
test spoiled-stops {a garbled reading in the gain search stops the trim there} -body {
    lassign [trim e1 [errors 0.12 -0.004 0] {7 12x}] failed history
    bad_reading::stopped $failed $history 7
} -result 1

test harmless-accepted {a reading replaced by its own value is accepted} -body {
    lassign [trim e2 [errors 0.12 -0.004 0] {}] failed history
    set value [lindex $history 6 3]
    lassign [trim e3 [errors 0.12 -0.004 0] [list 7 $value]] failed history
    bad_reading::stopped $failed $history 7
} -result 0

cleanupTests
