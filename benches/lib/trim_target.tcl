namespace eval trim_target {
    variable lsb_v [expr {0.8 / 256.0}]
    variable span_low_v 0.45
    variable window_lsb 8.0
    variable coarse_lsb 0.25
    variable fine_lsb 0.005
}

proc trim_target::ideal_v {code} {
    variable lsb_v
    variable span_low_v
    return [expr {$span_low_v + $code * $lsb_v}]
}

# Codes of a list of inputs; anything but one whole code 0..255 per input is an error.
proc trim_target::codes_of {convert gain ratio volts} {
    set codes [{*}$convert $gain $ratio $volts]
    if {[llength $codes] != [llength $volts]} {
        error "converter gave [llength $codes] codes for [llength $volts] inputs at gain $gain, ratio $ratio"
    }
    foreach code $codes value $volts {
        if {![string is entier -strict $code] || $code < 0 || $code > 255} {
            error "converter gave '$code' at $value V, gain $gain, ratio $ratio, not a code"
        }
    }
    return $codes
}

# Transition into code target at the given trim codes, looked for within the
# window around centre_v: a coarse grid brackets it and a fine grid inside the
# bracket places it. convert is a command prefix that takes gain, ratio and a
# list of volts and returns their codes. Returns a dict with side (below, inside
# or above the window) and, inside, volts.
proc trim_target::transition {convert gain ratio target centre_v} {
    variable lsb_v
    variable window_lsb
    variable coarse_lsb
    variable fine_lsb

    # COARSE
    set steps [expr {int(round(2 * $window_lsb / $coarse_lsb))}]
    set low_v [expr {$centre_v - $window_lsb * $lsb_v}]
    set grid {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend grid [expr {$low_v + $step * $coarse_lsb * $lsb_v}]
    }
    set first [first_reaching [codes_of $convert $gain $ratio $grid] $target]
    if {$first == 0} {
        return [dict create side below]
    }
    if {$first < 0} {
        return [dict create side above]
    }

    # FINE
    set below [lindex $grid $first-1]
    set above [lindex $grid $first]
    set steps [expr {int(round($coarse_lsb / $fine_lsb))}]
    set grid {}
    for {set step 1} {$step < $steps} {incr step} {
        lappend grid [expr {$below + $step * $fine_lsb * $lsb_v}]
    }
    set first [first_reaching [codes_of $convert $gain $ratio $grid] $target]
    if {$first > 0} {
        set below [lindex $grid $first-1]
        set above [lindex $grid $first]
    } elseif {$first == 0} {
        set above [lindex $grid 0]
    } else {
        set below [lindex $grid end]
    }
    return [dict create side inside volts [expr {0.5 * ($below + $above)}]]
}

proc trim_target::first_reaching {codes target} {
    set index 0
    foreach code $codes {
        if {$code >= $target} {
            return $index
        }
        incr index
    }
    return -1
}

# The code whose transition lies nearest ideal_v. transitions is a dict from
# code to the result of transition; a code whose transition lies outside the
# window is farther than any inside. Returns a dict with code and offset_lsb.
proc trim_target::nearest {transitions ideal_v} {
    variable lsb_v
    set best {}
    foreach {code found} $transitions {
        if {[dict get $found side] ne "inside"} {
            continue
        }
        set offset [expr {([dict get $found volts] - $ideal_v) / $lsb_v}]
        if {$best eq "" || abs($offset) < abs([dict get $best offset_lsb])} {
            set best [dict create code $code offset_lsb $offset]
        }
    }
    if {$best eq ""} {
        error "no code puts its transition within the window around $ideal_v V"
    }
    return $best
}

proc trim_target::sweep {convert name last fixed target} {
    set transitions {}
    for {set code 0} {$code <= $last} {incr code} {
        if {$name eq "ratio"} {
            dict set transitions $code [transition $convert $fixed $code $target [ideal_v $target]]
        } else {
            dict set transitions $code [transition $convert $code $fixed $target [ideal_v $target]]
        }
    }
    return [nearest $transitions [ideal_v $target]]
}

# IDEAL TRIM CODES
# What the procedure aims at, found by sweeping every code: the ratio code whose
# T129 lies nearest its ideal voltage at the middle gain code, the gain code whose
# T255 lies nearest at that ratio code, and then the ratio code nearest at that
# gain code, which the procedure's last check reads for. Returns a dict with gain,
# ratio and first_ratio, and the offsets in LSB of T129 and T255 there.
proc trim_target::ideal {convert {gain_codes 32} {ratio_codes 16}} {
    set gain_mid [expr {$gain_codes / 2}]
    set first [sweep $convert ratio [expr {$ratio_codes - 1}] $gain_mid 129]
    set gain [sweep $convert gain [expr {$gain_codes - 1}] [dict get $first code] 255]
    set ratio [sweep $convert ratio [expr {$ratio_codes - 1}] [dict get $gain code] 129]
    return [dict create gain [dict get $gain code] ratio [dict get $ratio code] \
        first_ratio [dict get $first code] t129_lsb [dict get $ratio offset_lsb] \
        t255_lsb [dict get $gain offset_lsb]]
}

# PLANTED ERRORS
# A parameter file from the ideal one with the mirror currents scaled: both by
# 1 + gain, the sink by 1 + ratio and the source by 1 - ratio (ratio is the
# sink-to-source half-mismatch), and the comparator offset set in LSB.
proc trim_target::planted {ideal path gain ratio offset_lsb} {
    variable lsb_v
    set changes {}
    foreach name {source_current sink_current} sign {-1 1} {
        set scale [expr {(1 + $gain) * (1 + $sign * $ratio)}]
        set values {}
        foreach value [model::parameter $ideal $name] {
            if {![string is double -strict $value]} {
                error "$ideal: $name has '$value', not a current"
            }
            lappend values [format %.6g [expr {$value * $scale}]]
        }
        dict set changes $name $values
    }
    dict set changes comparator_offset [format %.6g [expr {$offset_lsb * $lsb_v}]]
    return [model::variant $ideal $path $changes]
}
