package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim snap_trim.tcl]
source [file join $root trim tester_model.tcl]

set ideal [file join $root tests cases model_ideal.params]
set work [file join $root build tests tester_model]

test trim-ideal {the production trim of the ideal model lands on the centre codes} -body {
    set tester [tester_model::open [dict create params $ideal dir $work]]
    set trim [snap_trim::run $tester]
    {*}$tester close
    list [dict get $trim gain] [dict get $trim ratio]
} -result {16 8}

test read-codes {a reading follows the applied voltage and codes} -body {
    set tester [tester_model::open [dict create params $ideal dir $work]]
    {*}$tester codes 16 8
    {*}$tester apply [expr {0.85 + 10.5 * 0.8 / 256}]
    set first [{*}$tester read]
    {*}$tester codes 6 8
    set second [{*}$tester read]
    {*}$tester close
    list $first $second
} -result {138 139}

test open-no-params {a tester without a parameter file fails} -body {
    tester_model::open [dict create dir $work]
} -returnCodes error -result {tester_model: no params given}

test unknown-verb {an unknown verb fails} -body {
    set tester [tester_model::open [dict create params $ideal dir $work]]
    catch {{*}$tester threshold} message
    {*}$tester close
    set message
} -result {tester_model: unknown verb threshold}

cleanupTests
