package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root model linearity.tcl]

set lsb [expr {0.8 / 256.0}]
set ideal [file join $root tests cases model_ideal.params]
set work [file join $root build tests model]
file mkdir $work

proc ideal_code {volts} {
    set code [expr {int(floor(($volts - 0.85) / $::lsb + 128))}]
    return [expr {min(255, max(0, $code))}]
}

# The ideal parameters with one line replaced, dropped (text "") or added (line "")
proc edited_params {name line text} {
    set in [open $::ideal]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set path [file join $::work edited_$name.params]
    set out [open $path w]
    foreach old $lines {
        if {$line ne "" && [string match "$line *" $old]} {
            if {$text ne ""} {
                puts $out $text
            }
        } else {
            puts $out $old
        }
    }
    if {$line eq ""} {
        puts $out $text
    }
    close $out
    return $path
}

test ideal-transfer {the ideal model gives floor(x + 128) at every code} -body {
    set volts [linearity::ramp_volts 0.85 $lsb 4]
    set codes [model::convert $ideal 16 8 $volts $work]
    set wrong 0
    foreach value $volts code $codes {
        if {$code != [ideal_code $value]} {
            incr wrong
        }
    }
    list [llength $codes] $wrong
} -result {1048 0}

test ideal-linearity {a fine ramp through the ideal model} -body {
    set codes [model::convert $ideal 16 8 [linearity::ramp_volts 0.85 $lsb 16] $work]
    set result [linearity::ramp $codes]
    list [format %.3f [dict get $result dnl_lsb]] [format %.3f [dict get $result inl_lsb]] \
        [dict get $result missing_codes]
} -result {0.000 0.000 0}

test ideal-sndr {a full-scale near-Nyquist tone through the ideal model} -body {
    set codes [model::convert $ideal 16 8 [linearity::tone_volts 0.85 $lsb 1024 509 127.5] $work]
    set sndr [linearity::sndr $codes 509]
    expr {abs($sndr - 49.9) < 0.3 ? "ok" : $sndr}
} -result ok

test gain-code {a higher gain code moves the plate further per period} -body {
    # With 10 % more current each period counts 1.1 LSB, so x = 100.5 reads as 91.4.
    set volts [expr {0.85 + 100.5 * $lsb}]
    list [model::convert $ideal 16 8 $volts $work] [model::convert $ideal 26 8 $volts $work]
} -result {228 219}

test offset-sign {a positive comparator offset lowers the code} -body {
    set params [edited_params offset comparator_offset "comparator_offset 1.5e-3"]
    model::convert $params 16 8 [expr {0.85 + 0.25 * $lsb}] $work
} -result 127

test charge-classes {the charge of a turn-on follows the pulse before it} -body {
    # At x = -126.7 LSB six source pulses follow the first. 0.2 LSB at each of them, or
    # 0.8 LSB at the first, turns the decision of bit 1, and the code reads 2 instead of 1.
    set volts [expr {0.85 - 126.7 * $lsb}]
    set codes {}
    foreach {name charge} {source_charge_same 2.5e-15 source_charge_opposite 2.5e-15
            source_charge_first 10e-15 sink_charge_same 2.5e-15} {
        set path [model::variant $ideal [file join $work $name.params] [list $name $charge]]
        lappend codes [model::convert $path 16 8 $volts $work]
    }
    set codes
} -result {2 1 2 1}

test parameters-missing-file {no parameter file} -body {
    model::convert [file join $work nothing.params] 16 8 0.9 $work
} -returnCodes error -match glob -result {model: no parameter file*}

test parameters-missing-line {a parameter left out stops the simulation} -body {
    model::convert [edited_params missing source_charge_same ""] 16 8 0.9 $work
} -returnCodes error -match glob -result {*lacks source_charge_same*}

test parameters-unknown {an unknown parameter stops the simulation} -body {
    model::convert [edited_params unknown "" "plate_leakage 1e-12"] 16 8 0.9 $work
} -returnCodes error -match glob -result {*unknown parameter plate_leakage*}

test parameters-garbled {a garbled value stops the simulation} -body {
    model::convert [edited_params garbled sink_charge_first "sink_charge_first 1.2e-15x"] 16 8 0.9 $work
} -returnCodes error -match glob -result {*'1.2e-15x' is not a number*}

test parameters-count {a table with a value too few stops the simulation} -body {
    model::convert [edited_params count source_ratio "source_ratio 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1"] 16 8 0.9 $work
} -returnCodes error -match glob -result {*source_ratio needs 16 values, has 15*}

test parameters-twice {a parameter given twice stops the simulation} -body {
    model::convert [edited_params twice "" "noise_sigma 0"] 16 8 0.9 $work
} -returnCodes error -match glob -result {*noise_sigma given twice*}

test codes-unknown-bit {a code with an unknown bit fails} -body {
    model::codes "@@code 0 10000000\n@@code 1 1000x000\n@@end 2" 2
} -returnCodes error -result {model: conversion 1 gave code 1000x000 with an unknown bit}

test codes-timeout {a conversion whose done never rose fails} -body {
    model::codes "@@code 0 10000000\n@@timeout 1 done" 2
} -returnCodes error -result {model: conversion 1 never finished (done did not come)}

test codes-short {fewer codes than inputs fail} -body {
    model::codes "@@code 0 10000000\n@@end 1" 2
} -returnCodes error -result {model: 1 codes for 2 inputs}

test convert-garbled-input {an input that is no voltage fails} -body {
    model::convert $ideal 16 8 {0.9 0.9V} $work
} -returnCodes error -result {model: input '0.9V' is not a voltage}

test convert-gain-range {a gain code out of range fails} -body {
    model::convert $ideal 32 8 0.9 $work
} -returnCodes error -result {model: gain code '32' is not a whole number from 0 to 31}

test variant-changes {a variant changes only the named parameters} -body {
    set path [model::variant $ideal [file join $work variant.params] {comparator_offset 1e-3 sink_charge_same -2e-16}]
    list [model::parameter $path comparator_offset] [model::parameter $path sink_charge_same] \
        [model::parameter $path source_charge_same] [llength [model::parameter $path source_current]]
} -result {1e-3 -2e-16 0 32}

test variant-unknown {a variant of a parameter the file lacks fails} -body {
    model::variant $ideal [file join $work variant.params] {plate_leakage 1}
} -returnCodes error -match glob -result {*has no plate_leakage to change}

cleanupTests
