namespace eval linearity {
    variable points_per_code_min 16
}

proc linearity::check_codes {codes} {
    if {[llength $codes] == 0} {
        error "linearity: no codes"
    }
    foreach code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code > 255} {
            error "linearity: '$code' is not a code from 0 to 255"
        }
    }
}

# Transfer figures from the codes of a rising ramp of equally spaced inputs that
# starts in code 0 and ends in code 255. The code widths come from the code
# histogram and are taken against their mean over codes 1 to 254, so DNL and INL
# are endpoint figures. INL is given at the transitions into codes 1 to 255.
# Returns a dict: dnl (codes 1 to 254), inl (transitions 1 to 255), dnl_lsb,
# inl_lsb (largest magnitudes), missing_codes and points_per_code.
proc linearity::ramp {codes} {
    variable points_per_code_min
    check_codes $codes
    if {[lindex $codes 0] != 0 || [lindex $codes end] != 255} {
        error "linearity: the ramp must start in code 0 and end in code 255"
    }

    set hits [lrepeat 256 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 254]
    set total [::tcl::mathop::+ {*}$inner]
    set width [expr {double($total) / 254}]
    if {$width < $points_per_code_min} {
        error [format "linearity: %.1f points per code, at least %d needed" $width $points_per_code_min]
    }

    set dnl {}
    set missing 0
    foreach count $inner {
        lappend dnl [expr {$count / $width - 1}]
        if {$count == 0} {
            incr missing
        }
    }

    # Transition into code c at the count of inputs below it
    set inl {}
    set below [lindex $hits 0]
    set first $below
    for {set code 1} {$code <= 255} {incr code} {
        lappend inl [expr {($below - $first) / $width - ($code - 1)}]
        incr below [lindex $hits $code]
    }

    return [dict create dnl $dnl inl $inl dnl_lsb [largest $dnl] inl_lsb [largest $inl] \
        missing_codes $missing points_per_code $width]
}

proc linearity::largest {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# In-place radix-2 FFT of the real sequence; returns the power of bins 0 to N/2.
proc linearity::power_spectrum {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 4 || (1 << $bits) != $count} {
        error "linearity: $count samples, not a power of two"
    }

    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset re $reversed [expr {double([lindex $samples $index])}]
    }

    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set base 0} {$base < $count} {incr base $size} {
                set top [expr {$base + $k}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }

    set power {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend power [expr {[lindex $re $bin] ** 2 + [lindex $im $bin] ** 2}]
    }
    return $power
}

# SNDR in dB of a coherently sampled tone of cycles periods over the record,
# without a window: the tone's bin against every other bin but DC.
proc linearity::sndr {codes cycles} {
    check_codes $codes
    set count [llength $codes]
    if {![string is entier -strict $cycles] || $cycles < 1 || $cycles >= $count / 2} {
        error "linearity: $cycles cycles is no tone bin for $count samples"
    }
    set power [power_spectrum $codes]
    set signal [lindex $power $cycles]
    set rest 0.0
    for {set bin 1} {$bin < [llength $power]} {incr bin} {
        if {$bin != $cycles} {
            set rest [expr {$rest + [lindex $power $bin]}]
        }
    }
    if {$signal <= 0 || $rest <= 0} {
        error "linearity: no tone or no error in the record"
    }
    return [expr {10 * log10($signal / $rest)}]
}

# Inputs in volts of a ramp with points per LSB, from 4 LSB below the ideal
# transition into code 1 to 4 LSB above the one into code 255, so that a trimmed
# converter's offset and gain error still leave both end codes in the ramp
proc linearity::ramp_volts {vth lsb points} {
    set step [expr {$lsb / $points}]
    set volts {}
    set count [expr {262 * $points}]
    for {set index 0} {$index < $count} {incr index} {
        lappend volts [expr {$vth + (-131 * $lsb) + ($index + 0.5) * $step}]
    }
    return $volts
}

# Inputs of a coherent tone around vth, amplitude in LSB
proc linearity::tone_volts {vth lsb count cycles amplitude} {
    set pi [expr {acos(-1)}]
    set volts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend volts [expr {$vth + $lsb * (-0.5 + $amplitude * sin(2 * $pi * $cycles * $index / $count))}]
    }
    return $volts
}

# Worst of each figure over the variants (a dict of variant to figure dict).
# SNDR takes the lowest, every other figure the largest.
proc linearity::worst {variants names} {
    if {[dict size $variants] == 0} {
        error "linearity: no variants"
    }
    set result {}
    foreach name $names {
        set worst {}
        dict for {variant figures} $variants {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                error "linearity: variant $variant has no figure $name"
            }
            set value [dict get $figures $name]
            if {$worst eq ""} {
                set worst $value
            } elseif {$name eq "sndr_db"} {
                set worst [expr {min($worst, $value)}]
            } else {
                set worst [expr {max($worst, $value)}]
            }
        }
        dict set result $name $worst
    }
    return $result
}
