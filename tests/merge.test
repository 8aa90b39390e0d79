package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set merge [file join $root layout merge_fingers.tcl]

proc merged {magic schematic} {
    set out [makeFile {} merged.spice]
    exec tclsh $::merge [file join $::cases $magic] [file join $::cases $schematic] $out
    set in [open $out]
    set lines [lrange [split [string trim [read $in]] \n] 2 end]
    close $in
    return $lines
}

test fingers-merged {two fingers of one diode, one drawn the other way round, become one device with m = 2} -body {
    lsearch -inline -all [merged fingers_magic.spice fingers_schematic.spice] X*
} -result {{X1 ref ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=2 m=2} {X2 out ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1} {X3 out ref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1}}

test ports-reordered {the ports follow the schematic's order} -body {
    lindex [merged fingers_magic.spice fingers_schematic.spice] 0
} -result {.subckt pair ref out vssa}

test capacitors-kept {every capacitor is kept} -body {
    llength [lsearch -all [merged fingers_magic.spice fingers_schematic.spice] C*]
} -result 2

test ports-differ {a port missing from the layout is an error} -body {
    set schematic [makeFile ".subckt pair ref out vssa vdda\n.ends" other_schematic.spice]
    exec tclsh $::merge [file join $::cases fingers_magic.spice] $schematic [makeFile {} out.spice]
} -returnCodes error -match glob -result {*ports differ*}

cleanupTests
