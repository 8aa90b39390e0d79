source [file join [file dirname [file normalize [info script]]] lib point.tcl]

set tester [point::trimmed_converter]
lassign $point::codes gain ratio

# TRANSITIONS
# One conversion each, read from the last residue against the comparator's
# threshold in place at the point.
set threshold [{*}$tester threshold]
set convert [list point::conversion_with_plates $tester]
set t1 [measure::transition_from_residue $convert 1 [snap_trim::ideal_v 1] $threshold]
set t255 [measure::transition_from_residue $convert 255 [snap_trim::ideal_v 255] $threshold]
set t1_v [dict get $t1 volts]
set t255_v [dict get $t255 volts]
puts [format "threshold_mv = %.4f" [expr {$threshold * 1e3}]]
puts [format "t1_v = %.6f" $t1_v]
puts [format "t255_v = %.6f" $t255_v]
puts [format "offset_lsb = %.4f" [measure::offset_lsb $t1_v $t255_v]]
puts [format "gain_error_lsb = %.4f" [measure::gain_error_lsb $t1_v $t255_v]]
puts "search_readings = [expr {[dict get $t1 readings] + [dict get $t255 readings]}]"

# MIRROR MISMATCH
# Before trim at the centre codes, where the trim starts, and after trim at
# the codes found, both with the mirrors settled as at the end of tracking.
puts [format "mismatch_before_pct = %.4f" [point::mismatch_pct $tester 16 8]]
puts [format "mismatch_after_pct = %.4f" [point::mismatch_pct $tester $gain $ratio]]
{*}$tester close

# A trim that ran off its range leaves figures for the record, and fails the run.
if {$point::trim_failed} {
    exit 1
}
