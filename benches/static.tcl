source [file join [file dirname [file normalize [info script]]] lib point.tcl]

set lsb [expr {0.8 / 256.0}]
set tester [point::trimmed_converter]

set pairs {}
set volts {}
foreach expected {1 63 64 127 128 191 192 254} {
    lappend volts [expr {0.45 + ($expected + 0.5) * $lsb}]
    set code [point::conversion $tester [lindex $volts end]]
    puts "code_$expected = $code"
    lappend pairs [list $expected $code]
}
puts "error_lsb = [measure::largest_error $pairs]"
{*}$tester close

# MODEL AT THE SAME CODES
# Parameters extracted at the point, and the trim codes found on the transistors
source [file join $root benches lib model_point.tcl]
set params [model_point::parameters]
set model_codes [model::convert $params {*}$point::codes $volts [file join [point::env DIR] model_run]]
set differences {}
foreach pair $pairs model_code $model_codes {
    puts "model_code_[lindex $pair 0] = $model_code"
    lappend differences [list [lindex $pair 1] $model_code]
}
puts "model_diff_lsb = [measure::largest_error $differences]"

# A trim that ran off its range leaves figures for the record, and fails the run.
if {$point::trim_failed} {
    exit 1
}
