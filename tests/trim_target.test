package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root benches lib trim_target.tcl]
source [file join $root tests lib fake_converter.tcl]

set lsb [expr {0.8 / 256.0}]

proc errors {gain ratio offset} {
    return [dict create gain $gain ratio $ratio offset $offset]
}

# The scripted converter with a list of inputs
proc fake_list {errors gain ratio volts} {
    return [lmap value $volts {fake::code $errors $value $gain $ratio}]
}

proc found_lsb {errors gain ratio target} {
    set result [trim_target::transition [list fake_list $errors] $gain $ratio $target \
        [trim_target::ideal_v $target]]
    if {[dict get $result side] ne "inside"} {
        return [dict get $result side]
    }
    return [expr {([dict get $result volts] - 0.85) / $::lsb}]
}

# Within the fine grid's 0.005 LSB, halved by taking the middle of the bracket
proc near {value expected} {
    expr {abs($value - $expected) <= 0.003}
}

# Codes whose T129 and T255 lie nearest, from the scripted converter's own sums
proc nearest_by_sums {errors} {
    set best_ratio {}
    for {set ratio 0} {$ratio < 16} {incr ratio} {
        set distance [expr {abs([fake::t129 $errors 16 $ratio] - 1)}]
        if {$best_ratio eq "" || $distance < $best_distance} {
            set best_ratio $ratio
            set best_distance $distance
        }
    }
    set best_gain {}
    for {set gain 0} {$gain < 32} {incr gain} {
        set distance [expr {abs([fake::t255 $errors $gain $best_ratio] - 127)}]
        if {$best_gain eq "" || $distance < $best_distance} {
            set best_gain $gain
            set best_distance $distance
        }
    }
    set first_ratio $best_ratio
    set best_ratio {}
    for {set ratio 0} {$ratio < 16} {incr ratio} {
        set distance [expr {abs([fake::t129 $errors $best_gain $ratio] - 1)}]
        if {$best_ratio eq "" || $distance < $best_distance} {
            set best_ratio $ratio
            set best_distance $distance
        }
    }
    return [list $best_gain $best_ratio $first_ratio]
}

proc ideal_codes {errors} {
    set result [trim_target::ideal [list fake_list $errors]]
    return [list [dict get $result gain] [dict get $result ratio] [dict get $result first_ratio]]
}

# TRANSITIONS
test t129-offset-up {T129 moved up by a comparator offset of 0.3 LSB} -body {
    set errors [errors 0 0 0.3]
    near [found_lsb $errors 16 8 129] [fake::t129 $errors 16 8]
} -result 1

test t129-offset-down {T129 moved down by -0.7 LSB of offset} -body {
    set errors [errors 0 0 -0.7]
    near [found_lsb $errors 16 8 129] [fake::t129 $errors 16 8]
} -result 1

test t129-ratio {T129 of a sink 1 % high at ratio code 13, 3.5 LSB up} -body {
    set errors [errors 0 0.01 0]
    list [near [found_lsb $errors 16 13 129] [fake::t129 $errors 16 13]] \
        [format %.2f [fake::t129 $errors 16 13]]
} -result {1 4.46}

test t255-gain {T255 of a current 3 % low, about 4 LSB below ideal} -body {
    set errors [errors -0.03 0 0]
    near [found_lsb $errors 16 8 255] [fake::t255 $errors 16 8]
} -result 1

test t255-outside-above {a current 10 % high puts T255 above the 8 LSB window} -body {
    found_lsb [errors 0.10 0 0] 16 8 255
} -result above

test t255-outside-below {a current 10 % low puts T255 below the window} -body {
    found_lsb [errors -0.10 0 0] 16 8 255
} -result below

# NEAREST CODE
set inside_low [dict create side inside volts [expr {[trim_target::ideal_v 129] - 0.3 * $lsb}]]
set inside_high [dict create side inside volts [expr {[trim_target::ideal_v 129] + 0.1 * $lsb}]]
set outside [dict create side below]

test nearest-above {the nearer transition above the ideal, given last} -body {
    dict get [trim_target::nearest [dict create 3 $inside_low 4 $inside_high] [trim_target::ideal_v 129]] code
} -result 4

test nearest-below {the nearer transition below the ideal, given first} -body {
    set low [dict create side inside volts [expr {[trim_target::ideal_v 129] - 0.1 * $lsb}]]
    set high [dict create side inside volts [expr {[trim_target::ideal_v 129] + 0.3 * $lsb}]]
    set result [trim_target::nearest [dict create 3 $low 4 $high] [trim_target::ideal_v 129]]
    list [dict get $result code] [format %.3f [dict get $result offset_lsb]]
} -result {3 -0.100}

test nearest-skips-outside {a code outside the window is never the nearest} -body {
    dict get [trim_target::nearest [dict create 0 $outside 5 $inside_low] [trim_target::ideal_v 129]] code
} -result 5

test nearest-none {no transition within the window is an error} -body {
    trim_target::nearest [dict create 0 $outside 1 [dict create side above]] [trim_target::ideal_v 129]
} -returnCodes error -match glob -result {no code puts its transition within the window*}

# IDEAL CODES, both signs and both orders of the errors
set index 0
foreach case {
    {0.08 0.005 0} {-0.08 0.005 0} {0.08 -0.005 0} {-0.08 -0.005 0}
    {0.01 0.015 0} {-0.01 0.015 0} {0.01 -0.015 0} {-0.01 -0.015 0.4}
} {
    incr index
    test ideal-$index "ideal codes of gain [lindex $case 0], ratio [lindex $case 1]" -body {
        set errors [errors {*}$case]
        expr {[ideal_codes $errors] eq [nearest_by_sums $errors]}
    } -result 1
}

test ideal-known {current 8 % low: gain code 24, worked by hand from T255 = 127 k (1 + h)} -body {
    lrange [ideal_codes [errors -0.08 0 0]] 0 0
} -result 24

# GARBLED CONVERTER
test garbled-code {a reading that is not a code is an error} -body {
    trim_target::transition {apply {{gain ratio volts} {lmap value $volts {expr {"12x"}}}}} 16 8 129 0.853125
} -returnCodes error -match glob -result {converter gave '12x' at *}

test short-list {fewer codes than inputs is an error} -body {
    trim_target::transition {apply {{gain ratio volts} {lrange [lmap value $volts {expr 128}] 1 end}}} 16 8 129 0.853125
} -returnCodes error -match glob -result {converter gave 64 codes for 65 inputs*}

test negative-code {a negative code is an error} -body {
    trim_target::transition {apply {{gain ratio volts} {lmap value $volts {expr -1}}}} 16 8 129 0.853125
} -returnCodes error -match glob -result {converter gave '-1' at *}

# PLANTED PARAMETER FILES
set ideal_file [file join $root tests cases model_ideal.params]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim_target_[pid]]
file mkdir $scratch

proc values_of {path name} {
    set in [open $path]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end]
        }
    }
    return {}
}

test planted-currents {gain +10 %, sink 1 % high: code 16 currents and the offset} -body {
    set path [trim_target::planted $ideal_file [file join $scratch a.params] 0.10 0.01 0.3]
    list [lindex [values_of $path sink_current] 16] [lindex [values_of $path source_current] 16] \
        [values_of $path comparator_offset] [llength [values_of $path sink_current]]
} -result {1.7776e-06 1.7424e-06 0.0009375 32}

test planted-signs {gain -10 %, sink 1 % low} -body {
    set path [trim_target::planted $ideal_file [file join $scratch b.params] -0.10 -0.01 -0.3]
    list [lindex [values_of $path sink_current] 0] [lindex [values_of $path source_current] 0] \
        [values_of $path comparator_offset]
} -result {1.1975e-06 1.2217e-06 -0.0009375}

test planted-missing-line {a file without comparator_offset is an error} -body {
    set path [file join $scratch short.params]
    set out [open $path w]
    puts $out "source_current 1e-6\nsink_current 1e-6"
    close $out
    trim_target::planted $path [file join $scratch c.params] 0 0 0
} -returnCodes error -match glob -result {*has no comparator_offset to change}

test planted-garbled-current {a current that is no number is an error} -body {
    set path [file join $scratch garbled.params]
    set out [open $path w]
    puts $out "source_current 1e-6 1.2x\nsink_current 1e-6\ncomparator_offset 0"
    close $out
    trim_target::planted $path [file join $scratch d.params] 0 0 0
} -returnCodes error -match glob -result {*source_current has '1.2x', not a current}

file delete -force $scratch
cleanupTests
