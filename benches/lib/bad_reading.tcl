namespace eval bad_reading {
    variable count 0
}

# A tester that passes every verb to the tester below it, keeps a history of
# the readings (volts, gain, ratio, reading) and replaces scripted ones.
# script is a dict from reading number (1-based) to the reading returned in its
# place; the real conversion is still made.
proc bad_reading::wrap {tester {script {}}} {
    variable count
    set name w[incr count]
    namespace eval ::bad_reading::$name {}
    set ::bad_reading::${name}::state [dict create tester $tester script $script \
        volts {} gain {} ratio {} history {}]
    return [list ::bad_reading::call $name]
}

proc bad_reading::call {name verb args} {
    upvar #0 ::bad_reading::${name}::state state
    set tester [dict get $state tester]
    switch -- $verb {
        apply {
            dict set state volts [lindex $args 0]
            return [{*}$tester apply {*}$args]
        }
        codes {
            dict set state gain [lindex $args 0]
            dict set state ratio [lindex $args 1]
            return [{*}$tester codes {*}$args]
        }
        read {
            set reading [{*}$tester read]
            set number [expr {[llength [dict get $state history]] + 1}]
            if {[dict exists $state script $number]} {
                set reading [dict get $state script $number]
            }
            dict lappend state history [list [dict get $state volts] [dict get $state gain] \
                [dict get $state ratio] $reading]
            return $reading
        }
        history {
            return [dict get $state history]
        }
        close {
            namespace delete ::bad_reading::$name
            return [{*}$tester close]
        }
        default {
            return [{*}$tester $verb {*}$args]
        }
    }
}

# Reading numbers of the trim's parts in a clean history: the ratio search at
# V1, the gain search at V2 and the ratio check back at V1. Returns a dict from
# part to its reading numbers.
proc bad_reading::parts {history} {
    set parts {}
    set names {ratio_search gain_search ratio_check}
    set part -1
    set last_volts {}
    set number 0
    foreach entry $history {
        incr number
        set volts [lindex $entry 0]
        if {$volts ne $last_volts} {
            incr part
            set last_volts $volts
        }
        if {$part >= [llength $names]} {
            error "reading $number at $volts V: the trim has more than three parts"
        }
        dict lappend parts [lindex $names $part] $number
    }
    foreach part $names {
        if {![dict exists $parts $part]} {
            error "the trim's history has no $part"
        }
    }
    return $parts
}

# Reading numbers to spoil: the first reading, the middle of each search and the
# ratio check
proc bad_reading::positions {history} {
    set parts [parts $history]
    set ratio [dict get $parts ratio_search]
    set gain [dict get $parts gain_search]
    return [dict create first 1 \
        ratio_search [lindex $ratio [expr {[llength $ratio] / 2}]] \
        gain_search [lindex $gain [expr {[llength $gain] / 2}]] \
        ratio_check [lindex [dict get $parts ratio_check] end]]
}

# Whether the trim stopped at the spoiled reading: the run failed and the
# spoiled reading was the last one taken. A run that never reached the reading
# is an error, because the injection did not happen.
proc bad_reading::stopped {failed history number} {
    if {[llength $history] < $number} {
        error "the trim ended after [llength $history] readings, before reading $number"
    }
    return [expr {$failed && [llength $history] == $number}]
}
