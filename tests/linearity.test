package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model linearity.tcl]

# Ramp codes with given hits per code, 16 everywhere else and 8 in each end code
proc ramp_codes {changes} {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        set count [expr {$code == 0 || $code == 255 ? 8 : 16}]
        if {[dict exists $changes $code]} {
            set count [dict get $changes $code]
        }
        lappend codes {*}[lrepeat $count $code]
    }
    return $codes
}

proc rounded {value} {
    format %.4f $value
}

test ramp-ideal {an even ramp has no DNL, INL or missing code} -body {
    set result [linearity::ramp [ramp_codes {}]]
    list [rounded [dict get $result dnl_lsb]] [rounded [dict get $result inl_lsb]] \
        [dict get $result missing_codes] [llength [dict get $result dnl]] [llength [dict get $result inl]]
} -result {0.0000 0.0000 0 254 255}

test ramp-wide-narrow {a wide code then a narrow one} -body {
    set result [linearity::ramp [ramp_codes {100 24 101 8}]]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [rounded [lindex $dnl 99]] [rounded [lindex $dnl 100]] [rounded [lindex $dnl 101]] \
        [rounded [lindex $inl 99]] [rounded [lindex $inl 100]] [rounded [lindex $inl 101]] \
        [rounded [dict get $result dnl_lsb]] [rounded [dict get $result inl_lsb]]
} -result {0.5000 -0.5000 0.0000 0.0000 0.5000 0.0000 0.5000 0.5000}

test ramp-worst-either-order {the largest magnitude, whichever comes first} -body {
    set first [linearity::ramp [ramp_codes {40 21 41 11 200 6 201 26}]]
    set second [linearity::ramp [ramp_codes {40 6 41 26 200 21 201 11}]]
    list [rounded [dict get $first dnl_lsb]] [rounded [dict get $second dnl_lsb]]
} -result {0.6250 0.6250}

test ramp-missing {a code that no input reaches is missing} -body {
    set result [linearity::ramp [ramp_codes {50 0 51 32}]]
    list [dict get $result missing_codes] [rounded [lindex [dict get $result dnl] 49]] \
        [rounded [dict get $result dnl_lsb]]
} -result {1 -1.0000 1.0000}

test ramp-coarse {fewer than 16 points per code fail} -body {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend codes {*}[lrepeat 8 $code]
    }
    linearity::ramp $codes
} -returnCodes error -match glob -result {*points per code*}

test ramp-empty {no codes fail} -body {
    linearity::ramp {}
} -returnCodes error -result {linearity: no codes}

test ramp-garbled {a code that is not a number fails} -body {
    linearity::ramp [linsert [ramp_codes {}] 100 12x]
} -returnCodes error -match glob -result {*'12x' is not a code*}

test ramp-short {a ramp that misses an end code fails} -body {
    linearity::ramp [lrange [ramp_codes {}] 0 end-8]
} -returnCodes error -match glob -result {*end in code 255}

proc ideal_tone {amplitude} {
    set lsb [expr {0.8 / 256}]
    set codes {}
    foreach volts [linearity::tone_volts 0.85 $lsb 1024 509 $amplitude] {
        set code [expr {int(floor(($volts - 0.85) / $lsb + 128))}]
        lappend codes [expr {min(255, max(0, $code))}]
    }
    return $codes
}

test sndr-ideal {an ideal 8-bit quantiser of a full-scale tone} -body {
    set sndr [linearity::sndr [ideal_tone 127.5] 509]
    expr {abs($sndr - 49.9) < 0.3 ? "ok" : $sndr}
} -result ok

test sndr-one-bit-lost {every code doubled down to 7 bits loses 6 dB} -body {
    set codes {}
    foreach code [ideal_tone 127.5] {
        lappend codes [expr {($code / 2) * 2}]
    }
    set sndr [linearity::sndr $codes 509]
    expr {abs($sndr - 43.9) < 0.5 ? "ok" : $sndr}
} -result ok

test sndr-pure {a pure tone has no error to measure} -body {
    set codes {}
    for {set index 0} {$index < 16} {incr index} {
        lappend codes [expr {$index % 2 ? 200 : 56}]
    }
    linearity::sndr $codes 8
} -returnCodes error -match glob -result {*no tone bin*}

test sndr-length {a record that is no power of two fails} -body {
    linearity::sndr [lrange [ideal_tone 127.5] 0 1019] 509
} -returnCodes error -match glob -result {*not a power of two}

test sndr-garbled {a garbled sample fails} -body {
    linearity::sndr [lreplace [ideal_tone 127.5] 3 3 {}] 509
} -returnCodes error -match glob -result {*is not a code*}

test worst-both-orders {the largest DNL and the lowest SNDR, in either order} -body {
    set names {dnl_lsb sndr_db}
    set first [linearity::worst {nominal {dnl_lsb 0.2 sndr_db 48} offset_plus {dnl_lsb 0.5 sndr_db 47}} $names]
    set second [linearity::worst {offset_plus {dnl_lsb 0.5 sndr_db 47} nominal {dnl_lsb 0.2 sndr_db 48}} $names]
    list $first $second
} -result {{dnl_lsb 0.5 sndr_db 47} {dnl_lsb 0.5 sndr_db 47}}

test worst-missing {a variant without a figure fails} -body {
    linearity::worst {nominal {dnl_lsb 0.2} q_plus {}} {dnl_lsb}
} -returnCodes error -result {linearity: variant q_plus has no figure dnl_lsb}

cleanupTests
