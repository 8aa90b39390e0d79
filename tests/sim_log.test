package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib sim_log.tcl]

set log "run.log"

test figures-known {figures among other lines, in either order} -body {
    sim_log::figures "FAIL at 5: x\nchecks = 2535\nnoise\nfailures = 3\n" {failures checks} $log
} -result {checks 2535 failures 3}

test figures-zero {a zero is a figure, not a missing one} -body {
    sim_log::figures "unknown_outputs = 0" unknown_outputs $log
} -result {unknown_outputs 0}

test figures-missing {a figure never printed is an error} -body {
    sim_log::figures "checks = 10\n" {checks failures} $log
} -returnCodes error -result {run.log printed no 'failures = N'}

test figures-garbled {a figure that is no whole number is an error} -body {
    sim_log::figures "failures = 3x\n" failures $log
} -returnCodes error -result {run.log has 'failures = 3x', not a whole number}

test figures-negative {a negative count is an error} -body {
    sim_log::figures "failures = -1\n" failures $log
} -returnCodes error -result {run.log has 'failures = -1', not a whole number}

test figures-twice {a figure printed twice is an error, whichever comes first} -body {
    list [catch {sim_log::figures "failures = 0\nfailures = 4" failures $log} first] $first \
        [catch {sim_log::figures "failures = 4\nfailures = 0" failures $log} second] $second
} -result {1 {run.log printed failures twice} 1 {run.log printed failures twice}}

test figures-prefix {a longer name that starts with the figure's is not the figure} -body {
    sim_log::figures "failures_seen = 7\nfailures = 0" failures $log
} -result {failures 0}

cleanupTests
