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

# TYPICAL HEADER
# The kit's models as signoff includes them, at tt, 27 C and 1.8 V.
set models [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
set dir [file join $root build convert]
file mkdir $dir
set header [file join $dir header_tt.spice]
set out [open $header w]
puts $out ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach file {
    continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
    continuous/models_resistors.spice continuous/models_capacitors.spice
    corners/tt.spice corners/tt/specialized_cells.spice
    rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
} {
    puts $out ".include [file join $models $file]"
}
puts $out ".temp 27"
puts $out ".param vdd=1.8 vddd=1.8"
close $out

# CELLS
set netlist [file join $dir cells.spice]
set out [open $netlist w]
foreach leaf {sample_switch rccm_p rccm_n trim_mirror comparator} {
    puts $out ".include [file join $root build xschem $leaf.spice]"
}
puts $out ".include [file join $root build spice kit_cells.spice]"
close $out

set tester [tester_spice::open [dict create dir $dir header $header netlist $netlist root $root vddd 1.8]]
{*}$tester codes $gain $ratio
{*}$tester apply $volts
set started [clock milliseconds]
set code [{*}$tester read]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
{*}$tester close
if {![string is entier -strict $code]} {
    puts stderr "conversion failed: $code (see $dir)"
    exit 1
}
puts "vin = $volts V, gain $gain, ratio $ratio: code $code ($seconds s)"
