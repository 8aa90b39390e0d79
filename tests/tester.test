package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim tester_spice.tcl]

set deck /runs/Folder/t1_1_conversion.sp
set held {@@held -3035.04}

# LOG OF ONE CONVERSION
test log-code {a conversion that finished gives its code and plates} -body {
    set result [tester_spice::conversion_result \
        [list "@@done 1.78137E-06" "@@bits 0 0 0 0 1.8 0 0 1.8" $held] $deck 1.8]
    list [dict get $result code] [format %.8f [dict get $result held]]
} -result {144 -0.00303504}

test log-done-failed {a done measure that failed is an error naming the deck} -body {
    tester_spice::conversion_result [list "@@done " "@@bits 0 0 0 0 0 0 0 0" $held] $deck 1.8
} -returnCodes error -result "$deck printed no '@@done' with 1 values"

test log-done-missing {a log without done is an error, never code 0} -body {
    tester_spice::conversion_result [list "@@bits 0 0 0 0 0 0 0 0" $held] $deck 1.8
} -returnCodes error -result "$deck printed no '@@done' with 1 values"

test log-done-early {done before the start edge is an error} -body {
    tester_spice::conversion_result [list "@@done 2.0E-07" "@@bits 0 0 0 0 0 0 0 0" $held] $deck 1.8
} -returnCodes error -match glob -result "done rose at 2.0E-07 s in $deck, outside the conversion"

test log-bit-between {a bit between the levels is an error} -body {
    tester_spice::conversion_result [list "@@done 1.78137E-06" "@@bits 0 0 0 0.9 0 0 0 0" $held] $deck 1.8
} -returnCodes error -match glob -result "undecodable code in $deck: bit 3 at 0.9 V*"

test log-bits-short {seven bits are an error} -body {
    tester_spice::conversion_result [list "@@done 1.78137E-06" "@@bits 0 0 0 0 0 0 0" $held] $deck 1.8
} -returnCodes error -result "$deck printed no '@@bits' with 8 values"

test log-held-garbled {a held difference that is no number is an error} -body {
    tester_spice::conversion_result [list "@@done 1.78137E-06" "@@bits 0 0 0 0 0 0 0 0" "@@held nan"] $deck 1.8
} -returnCodes error -result "$deck printed '@@held nan', not 1 numbers"

test log-no-image {a sequencer image that did not open is an error} -body {
    tester_spice::check_log [list "snap_pulse_seq.vvp: Unable to open input file." "Note: Starting dynamic gmin stepping"] $deck
} -returnCodes error -result "the sequencer image did not open in $deck"

# ONE CONVERSION UNDER CAPITAL LETTERS
# ngspice lowercases the sequencer's .model line, so a run under a folder
# with capital letters once converted every input to code 0.
test capital-folder {a conversion under folders with capital letters reads its code} -setup {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set base [file join $temporary SnapPulseTester[pid] Converter]
    file mkdir [file join $base Runs]
    file link -symbolic [file join $base ProjectRoot] $root
} -body {
    set dir [file join $base Runs]
    set tester [tester_spice::open [dict create dir $dir root [file join $base ProjectRoot] vddd 1.8 \
        header [tester_spice::typical_header $dir] \
        netlist [tester_spice::project_cells $dir [file join $base ProjectRoot]]]]
    {*}$tester codes 16 8
    {*}$tester apply 0.9
    set code [{*}$tester read]
    {*}$tester close
    expr {$code >= 140 && $code <= 148}
} -cleanup {
    file delete -force [file dirname $base]
} -result 1

cleanupTests
