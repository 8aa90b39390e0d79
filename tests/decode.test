package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim decode.tcl]

test lsb-first {code0 is the least significant bit} -body {
    decode::code {1.8 0 0 0 0 0 0 0} 1.8
} -result 1

test msb-last {code7 is the most significant bit} -body {
    decode::code {0 0 0 0 0 0 0 1.8} 1.8
} -result 128

test mixed {a mixed code at 1.62 V with real levels} -body {
    decode::code {1.61 0.002 1.55 0.0 0.01 1.6 0.0 1.62} 1.62
} -result 165

test threshold-follows-supply {1.3 V is high at 1.62 V but not at 1.98 V} -body {
    list [decode::code {1.3 0 0 0 0 0 0 0} 1.62] [catch {decode::code {1.3 0 0 0 0 0 0 0} 1.98}]
} -result {1 1}

test middle-level {a bit between the levels is refused} -body {
    decode::code {0 0 0.9 0 0 0 0 0} 1.8
} -returnCodes error -result {bit 2 at 0.9 V is neither low nor high}

test garbled {a bit that is no number is refused} -body {
    decode::code {0 0 0 0 0 nan? 0 0} 1.8
} -returnCodes error -result {bit 5 reads 'nan?', not a voltage}

test missing {seven bits are refused} -body {
    decode::code {0 0 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result {expected 8 bit levels, got 7*}

test empty {no bits are refused} -body {
    decode::code {} 1.8
} -returnCodes error -match glob -result {expected 8 bit levels, got 0*}

cleanupTests
