set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root trim snap_trim.tcl]
source [file join $root trim tester_model.tcl]
source [file join $root benches lib trim_target.tcl]
source [file join $root benches lib bad_reading.tcl]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build tester]
}
file mkdir $dir
set image_dir [file join $dir image]
set ideal [file join $root tests cases model_ideal.params]

# PLANTED CASES
# Current error (fraction), sink-to-source half-mismatch (fraction) and comparator
# offset (LSB). The first four have the gain error the larger, moving T255 by about
# 13 LSB against 1.5 LSB of T129; the next four have the ratio error the larger.
set cases {
    {0.10 0.012 0} {-0.10 0.012 0} {0.10 -0.012 0} {-0.10 -0.012 0}
    {0.012 0.018 0} {-0.012 0.018 0} {0.012 -0.018 0} {-0.012 -0.018 0}
    {0.05 0.006 0.3} {-0.05 -0.006 -0.3}
}
set bad_readings {"" "12x" "128.5" "256" "-1"}

proc model_converter {params gain ratio volts} {
    return [model::convert $params $gain $ratio $volts $::image_dir]
}

proc trim {params script} {
    set tester [bad_reading::wrap [tester_model::open [dict create params $params dir $::image_dir]] $script]
    set failed [catch {snap_trim::run $tester} result]
    set history [{*}$tester history]
    {*}$tester close
    return [list $failed $result $history]
}

set code_error 0
set accepted 0
set injected 0
set unmeasured 0
set number 0
foreach case $cases {
    lassign $case gain ratio offset
    incr number
    set params [trim_target::planted $ideal [file join $dir case_$number.params] $gain $ratio $offset]
    set label [format "case %d (gain %+.3f, ratio %+.4f, offset %+.1f LSB)" $number $gain $ratio $offset]

    # IDEAL CODES
    set target [trim_target::ideal [list model_converter $params]]

    # CLEAN TRIM
    lassign [trim $params {}] failed result history
    if {$failed} {
        puts "$label: the trim failed: $result"
        incr unmeasured
        continue
    }
    set found_gain [dict get $result gain]
    set found_ratio [dict get $result ratio]
    set error [expr {max(abs($found_gain - [dict get $target gain]),
                         abs($found_ratio - [dict get $target ratio]))}]
    set code_error [expr {max($code_error, $error)}]
    puts [format "%s: ideal gain %d, ratio %d (T129 %+.3f, T255 %+.3f LSB); found gain %d, ratio %d in %d readings" \
        $label [dict get $target gain] [dict get $target ratio] [dict get $target t129_lsb] \
        [dict get $target t255_lsb] $found_gain $found_ratio [dict get $result readings]]
    puts "case_${number}_code_error = $error"

    # BAD READINGS
    dict for {position reading_number} [bad_reading::positions $history] {
        foreach bad $bad_readings {
            lassign [trim $params [dict create $reading_number $bad]] failed result spoiled
            incr injected
            if {![bad_reading::stopped $failed $spoiled $reading_number]} {
                incr accepted
                puts "$label: reading $reading_number ($position) given as '$bad' did not stop the trim"
            }
        }
    }
}

puts "bad_readings_injected = $injected"
puts "code_error = $code_error"
puts "bad_readings_accepted = $accepted"
if {$unmeasured > 0} {
    puts stderr "tester: $unmeasured planted cases could not be trimmed"
    exit 1
}
