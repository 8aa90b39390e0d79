namespace eval fake {
    variable lsb_v [expr {0.8 / 256.0}]
}

# errors: dict with gain (current error, fraction), ratio (sink-to-source
# half-mismatch, fraction) and offset (comparator offset, LSB)
proc fake::code {errors volts gain_code ratio_code} {
    variable lsb_v
    set current [expr {(1 + [dict get $errors gain]) * (1 + ($gain_code - 15.5) * 0.0097)}]
    set half [expr {[dict get $errors ratio] + ($ratio_code - 7.5) * 0.0031}]
    set sink [expr {$current * (1 + $half)}]
    set source [expr {$current * (1 - $half)}]
    set offset [dict get $errors offset]

    set residue [expr {($volts - 0.85) / $lsb_v}]
    set code 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        variable last_residue_v [expr {$residue * $lsb_v}]
        set decision [expr {$residue > $offset}]
        set code [expr {$code | ($decision << $bit)}]
        if {$bit > 0} {
            set periods [expr {1 << ($bit - 1)}]
            if {$decision} {
                set residue [expr {$residue - $periods * $sink}]
            } else {
                set residue [expr {$residue + $periods * $source}]
            }
        }
    }
    return $code
}

# Code and plate difference before the last decision, in volts, as a dict
proc fake::conversion {errors volts gain_code ratio_code} {
    variable last_residue_v
    set code [code $errors $volts $gain_code $ratio_code]
    return [dict create code $code difference $last_residue_v]
}

# Transitions into codes 129 and 255 in LSB above the threshold, from the same sums
proc fake::t129 {errors gain_code ratio_code} {
    set current [expr {(1 + [dict get $errors gain]) * (1 + ($gain_code - 15.5) * 0.0097)}]
    set half [expr {[dict get $errors ratio] + ($ratio_code - 7.5) * 0.0031}]
    return [expr {[dict get $errors offset] + $current * (64 * (1 + $half) - 63 * (1 - $half))}]
}

proc fake::t255 {errors gain_code ratio_code} {
    set current [expr {(1 + [dict get $errors gain]) * (1 + ($gain_code - 15.5) * 0.0097)}]
    set half [expr {[dict get $errors ratio] + ($ratio_code - 7.5) * 0.0031}]
    return [expr {[dict get $errors offset] + 127 * $current * (1 + $half)}]
}

# A tester object over the fake converter. script, if given, is a list of
# replacement readings by reading number (1-based): {3 "" 5 abc} makes the
# third reading empty and the fifth garbled.
proc fake::tester {name errors {script {}}} {
    namespace eval ::fake::$name {}
    set ::fake::${name}::errors $errors
    set ::fake::${name}::script $script
    set ::fake::${name}::volts 0.85
    set ::fake::${name}::gain 16
    set ::fake::${name}::ratio 8
    set ::fake::${name}::count 0
    return [list ::fake::call $name]
}

proc fake::call {name verb args} {
    upvar #0 ::fake::${name}::volts volts ::fake::${name}::gain gain \
        ::fake::${name}::ratio ratio ::fake::${name}::count count \
        ::fake::${name}::errors errors ::fake::${name}::script script
    switch -- $verb {
        apply { set volts [lindex $args 0] }
        codes { lassign $args gain ratio }
        read {
            incr count
            if {[dict exists $script $count]} {
                return [dict get $script $count]
            }
            return [code $errors $volts $gain $ratio]
        }
        readings { return $count }
        default { error "fake tester: unknown verb $verb" }
    }
    return
}
