namespace eval measure {
    variable lsb_v [expr {0.8 / 256.0}]
}

# Input voltage of the transition into code target: the lowest input whose code
# is target or above. convert is a command prefix that takes volts and returns a
# whole code. The search starts from the code read at v_start, brackets the
# transition and bisects to resolution_lsb. Returns a dict with volts and readings.
proc measure::transition {convert target v_start {resolution_lsb 0.0625} {max_readings 16}} {
    variable lsb_v
    set count 0

    set code [run_one $convert $v_start count $max_readings]
    if {$code >= $target} {
        set high $v_start
        set low [expr {$v_start - ($code - $target + 1) * $lsb_v}]
        while {[set code [run_one $convert $low count $max_readings]] >= $target} {
            set high $low
            set low [expr {$low - ($code - $target + 1) * $lsb_v}]
        }
    } else {
        set low $v_start
        set high [expr {$v_start + ($target - $code) * $lsb_v}]
        while {[set code [run_one $convert $high count $max_readings]] < $target} {
            set low $high
            set high [expr {$high + ($target - $code) * $lsb_v}]
        }
    }

    # BISECT
    while {$high - $low > $resolution_lsb * $lsb_v * 1.000001} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[run_one $convert $middle count $max_readings] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict create volts [expr {0.5 * ($low + $high)}] readings $count]
}

proc measure::run_one {convert volts countVar max_readings} {
    upvar 1 $countVar count
    if {[incr count] > $max_readings} {
        error "transition search needed more than $max_readings readings"
    }
    set code [{*}$convert $volts]
    if {![string is entier -strict $code] || $code < 0 || $code > 255} {
        error "conversion at $volts V gave '$code', not a code"
    }
    return $code
}

# Input voltage of the transition into an odd code target from one
# conversion. The last decision compares the plate difference just before the
# last strobe with the comparator's threshold in place, and the plates follow
# the input one to one, so the transition lies where that difference meets the
# threshold. This holds while the earlier seven decisions are those of the
# transition (the code is target or target - 1); otherwise the input is moved
# by the code error and converted again. convert is a command prefix that
# takes volts and returns a dict with code and difference (volts). Returns a
# dict with volts and readings.
proc measure::transition_from_residue {convert target v_start threshold {max_readings 3} {tolerance_lsb 0.05}} {
    variable lsb_v
    if {$target % 2 != 1 || $target < 1 || $target > 255} {
        error "transition into code $target is not decided by the last bit alone"
    }
    if {![string is double -strict $threshold]} {
        error "threshold '$threshold' is not a voltage"
    }
    set volts $v_start
    for {set count 1} {$count <= $max_readings} {incr count} {
        set result [{*}$convert $volts]
        set code [dict get $result code]
        set difference [dict get $result difference]
        if {![string is entier -strict $code] || $code < 0 || $code > 255} {
            error "conversion at $volts V gave '$code', not a code"
        }
        if {![string is double -strict $difference]} {
            error "conversion at $volts V gave a plate difference of '$difference'"
        }
        if {$code == $target || $code == $target - 1} {
            set above [expr {($difference - $threshold) / $lsb_v}]
            if {($code == $target && $above < -$tolerance_lsb)
                    || ($code == $target - 1 && $above > $tolerance_lsb)} {
                error [format "code %d at %.6f V disagrees with the threshold by %.3f LSB" \
                    $code $volts $above]
            }
            return [dict create volts [expr {$volts - $above * $lsb_v}] readings $count]
        }
        set volts [expr {$volts - ($code - $target + 0.5) * $lsb_v}]
    }
    error "transition into code $target not reached in $max_readings readings"
}

# Offset and gain error on the transfer curve, in LSB, from T1 and T255 in volts
proc measure::offset_lsb {t1 t255} {
    variable lsb_v
    set ideal1 [expr {0.45 + $lsb_v}]
    set ideal255 [expr {0.45 + 255 * $lsb_v}]
    return [expr {0.5 * (($t1 - $ideal1) + ($t255 - $ideal255)) / $lsb_v}]
}

proc measure::gain_error_lsb {t1 t255} {
    variable lsb_v
    return [expr {($t255 - $t1) / $lsb_v - 254}]
}

# Largest code error over pairs of expected and converted codes, in LSB
proc measure::largest_error {pairs} {
    if {[llength $pairs] == 0} {
        error "no conversions to judge"
    }
    set worst 0
    foreach pair $pairs {
        lassign $pair expected code
        set worst [expr {max($worst, abs($code - $expected))}]
    }
    return $worst
}
