source [file join [file dirname [file normalize [info script]]] lib point.tcl]

set tester [point::trimmed_converter]
set convert [list point::conversion $tester]

set t1 [measure::transition $convert 1 [snap_trim::ideal_v 1]]
set t255 [measure::transition $convert 255 [snap_trim::ideal_v 255]]
set t1_v [dict get $t1 volts]
set t255_v [dict get $t255 volts]
puts [format "t1_v = %.6f" $t1_v]
puts [format "t255_v = %.6f" $t255_v]
puts [format "offset_lsb = %.4f" [measure::offset_lsb $t1_v $t255_v]]
puts [format "gain_error_lsb = %.4f" [measure::gain_error_lsb $t1_v $t255_v]]
puts "search_readings = [expr {[dict get $t1 readings] + [dict get $t255 readings]}]"

# MIRROR MISMATCH
# Before trim at the first code pair the trim applies (gain 16, ratio 8, the
# MSB alone, half a ratio step above the range centre); after trim at the codes found.
puts [format "mismatch_before_pct = %.4f" [point::mismatch_pct $point::before]]
puts [format "mismatch_after_pct = %.4f" [point::mismatch_pct [lindex [{*}$tester history] end]]]
{*}$tester close

# A trim that ran off its range leaves figures for the record, and fails the run.
if {$point::trim_failed} {
    exit 1
}
