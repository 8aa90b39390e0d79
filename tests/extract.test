package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model extract.tcl]

set period 7.8125e-9

# Charges of the train for current, charge per pulse and memory per pulse
proc train {current charge memory} {
    set charges {}
    foreach width {64 32 16 8 4 2 1 8} index {0 1 2 3 4 5 6 7} {
        lappend charges [expr {($current * $width * $::period + $charge) * (1 + $memory * $index)}]
    }
    return $charges
}

proc fitted {charges memory} {
    set fit [extract::charge_fit $charges $::period $memory]
    list [format %.4f [expr {[dict get $fit current] * 1e6}]] \
        [format %.4f [expr {[dict get $fit charge] * 1e15}]] \
        [format %.4f [expr {[dict get $fit residual] * 1e15}]]
}

test fit-charge {current and a negative charge per pulse come back} -body {
    fitted [train 1.72e-6 -0.3e-15 0] 0
} -result {1.7200 -0.3000 0.0000}

test fit-memory {the memory is taken out before the fit} -body {
    fitted [train 1.6e-6 0.5e-15 -0.002] -0.002
} -result {1.6000 0.5000 0.0000}

test fit-memory-ignored {memory left in the charges shows as a residual} -body {
    expr {[lindex [fitted [train 1.6e-6 0.5e-15 -0.002] 0] 2] > 0.1}
} -result 1

test fit-garbled {a charge that is not a number fails} -body {
    extract::charge_fit [lreplace [train 1.6e-6 0 0] 3 3 nan] $period 0
} -returnCodes error -result {extract: train charge 'nan' is not a number}

test fit-short {seven charges fail} -body {
    extract::charge_fit [lrange [train 1.6e-6 0 0] 0 6] $period 0
} -returnCodes error -result {extract: 7 train charges, not 8}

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
