set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim tester_spice.tcl]

if {[llength $argv] ni {1 3} || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/convert.tcl VOLTS \[GAIN RATIO\]"
    exit 2
}
lassign $argv volts gain ratio
if {$gain eq ""} {
    set gain 16
    set ratio 8
}

set dir [file join $root build convert]
file mkdir $dir
set header [tester_spice::typical_header $dir]
set netlist [tester_spice::project_cells $dir $root]

set tester [tester_spice::open [dict create dir $dir header $header netlist $netlist root $root vddd 1.8]]
{*}$tester codes $gain $ratio
{*}$tester apply $volts
set started [clock milliseconds]
if {[catch {{*}$tester read} code]} {
    puts stderr "conversion failed: $code"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
{*}$tester close
puts "vin = $volts V, gain $gain, ratio $ratio: code $code ($seconds s)"
