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
