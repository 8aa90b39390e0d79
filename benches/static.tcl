source [file join [file dirname [file normalize [info script]]] lib point.tcl]

set lsb [expr {0.8 / 256.0}]
set tester [point::trimmed_converter]

set pairs {}
foreach expected {1 63 64 127 128 191 192 254} {
    set code [point::conversion $tester [expr {0.45 + ($expected + 0.5) * $lsb}]]
    puts "code_$expected = $code"
    lappend pairs [list $expected $code]
}
puts "error_lsb = [measure::largest_error $pairs]"
{*}$tester close

# A trim that ran off its range leaves figures for the record, and fails the run.
if {$point::trim_failed} {
    exit 1
}
