namespace eval snap_trim {
    variable lsb_v      [expr {0.8 / 256.0}]
    variable span_low_v 0.45
    variable gain_codes 32
    variable ratio_codes 16

    # Nominal transition movement per code step, in LSB. A ratio step moves the
    # sink up and the source down by 0.31 % each, which shifts a transition
    # decided after all seven pulses by 127 * 0.0031 LSB. A gain step of 0.97 %
    # moves T255 by 127 * 0.0097 LSB.
    variable ratio_step_lsb [expr {127 * 0.0031}]
    variable gain_step_lsb  [expr {127 * 0.0097}]

    variable max_readings 13
    variable readings 0
    variable last_codes {}
}

# Input voltage of the ideal transition into code c
proc snap_trim::ideal_v {code} {
    variable lsb_v
    variable span_low_v
    return [expr {$span_low_v + $code * $lsb_v}]
}

# A reading must be a whole code from 0 to 255; anything else stops the trim.
proc snap_trim::check_reading {reading what} {
    set text [string trim $reading]
    if {$text eq ""} {
        error "tester reading missing ($what)"
    }
    if {![string is entier -strict $text]} {
        error "tester reading '$reading' is not a whole code ($what)"
    }
    if {$text < 0 || $text > 255} {
        error "tester reading $text is out of range 0..255 ($what)"
    }
    return [expr {$text + 0}]
}

proc snap_trim::convert {tester volts gain ratio} {
    variable readings
    variable max_readings
    variable last_codes [list $gain $ratio]
    if {[incr readings] > $max_readings} {
        error "trim needed more than $max_readings readings"
    }
    {*}$tester codes $gain $ratio
    {*}$tester apply $volts
    set what [format "reading %d at %.6f V, gain %d, ratio %d" $readings $volts $gain $ratio]
    return [check_reading [{*}$tester read] $what]
}

# Largest code in 0..last whose transition lies at or below the test voltage,
# bit by bit from the top. Returns the code; a boundary that the range does not
# bracket is an error, so an end code is never returned as a result.
proc snap_trim::search {tester name last volts target fixed_gain fixed_ratio} {
    set bits [expr {int(log($last + 1) / log(2) + 0.5)}]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[passes $tester $name $trial $volts $target $fixed_gain $fixed_ratio]} {
            set code $trial
        }
    }

    if {$code == $last} {
        error "$name search ran off the high end: code $last still passes"
    }
    if {$code == 0 && ![passes $tester $name 0 $volts $target $fixed_gain $fixed_ratio]} {
        error "$name search ran off the low end: code 0 fails"
    }
    return $code
}

proc snap_trim::passes {tester name code volts target fixed_gain fixed_ratio} {
    if {$name eq "ratio"} {
        set reading [convert $tester $volts $fixed_gain $code]
    } else {
        set reading [convert $tester $volts $code $fixed_ratio]
    }
    return [expr {$reading >= $target}]
}

# The whole procedure. Returns a dict with gain, ratio and readings.
proc snap_trim::run {tester} {
    variable readings 0
    variable ratio_step_lsb
    variable gain_step_lsb
    variable lsb_v
    variable gain_codes
    variable ratio_codes

    # Each test voltage sits half a step beyond the ideal transition, on the
    # side the search approaches from, so that the search lands on the nearer code.
    set v1 [expr {[ideal_v 129] + 0.5 * $ratio_step_lsb * $lsb_v}]
    set v2 [expr {[ideal_v 255] + 0.5 * $gain_step_lsb * $lsb_v}]
    set gain_mid [expr {$gain_codes / 2}]

    # RATIO AT V1
    set ratio [search $tester ratio [expr {$ratio_codes - 1}] $v1 129 $gain_mid 0]

    # GAIN AT V2
    set gain [search $tester gain [expr {$gain_codes - 1}] $v2 255 0 $ratio]

    # RATIO CHECK
    # The gain trim moves T129 by the old gain error. A gain code above the
    # middle means the current was low, so T129 rose and the ratio code may
    # have to come down; below the middle it fell and the code may go up.
    if {$gain >= $gain_mid} {
        if {[convert $tester $v1 $gain $ratio] < 129} {
            if {$ratio == 0} {
                error "ratio check ran off the low end"
            }
            incr ratio -1
        }
    } else {
        set next [expr {$ratio + 1}]
        if {$next >= $ratio_codes} {
            error "ratio check ran off the high end"
        }
        if {[convert $tester $v1 $gain $next] >= 129} {
            set ratio $next
        }
    }

    {*}$tester codes $gain $ratio
    return [dict create gain $gain ratio $ratio readings $readings]
}
