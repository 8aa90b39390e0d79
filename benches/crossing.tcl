if {[llength $argv] != 6} {
    puts stderr "usage: tclsh benches/crossing.tcl RUN_FOLDER PROCESS TEMP VDD RES CAP"
    puts stderr "  RUN_FOLDER is a run of a deck bench left by signoff sim; RES and CAP are low, typical or high"
    exit 2
}
lassign $argv folder process temp vdd res cap

# The run's deck with its kit header moved to the crossing. The deck keeps its
# cells, seed and body.
set in [open [file join $folder run.sp]]
set lines [split [read $in] \n]
close $in

set moved 0
set out_lines {}
set condition {parameters_(fet|res|cap)_|corners/|rescap/res_|^\.temp |^\.param vddd?=[0-9.]+$}
foreach line $lines {
    if {[regexp $condition $line]} {
        incr moved
    }
    regsub {parameters_fet_[a-z]+\.spice} $line "parameters_fet_$process.spice" line
    regsub {parameters_res_[a-z]+\.spice} $line "parameters_res_[expr {$res eq {typical} ? {nom} : $res}].spice" line
    regsub {parameters_cap_[a-z]+\.spice} $line "parameters_cap_[expr {$cap eq {typical} ? {nom} : $cap}].spice" line
    regsub {corners/[a-z]+\.spice} $line "corners/$process.spice" line
    regsub {corners/[a-z]+/specialized_cells} $line "corners/$process/specialized_cells" line
    regsub {rescap/res_[a-z]+__cap_[a-z]+} $line "rescap/res_${res}__cap_${cap}" line
    regsub {^\.temp .*} $line ".temp $temp" line
    regsub {^\.param vdd=[0-9.]+$} $line ".param vdd=$vdd" line
    regsub {^\.param vddd=[0-9.]+$} $line ".param vddd=$vdd" line
    lappend out_lines $line
}
# Eleven header lines carry the condition, and the deck's first line names it.
if {$moved < 11} {
    puts stderr "only $moved header lines of $folder/run.sp carry the condition; is it a signoff run?"
    exit 1
}
set name crossing_${process}_${temp}_${vdd}_${res}_${cap}
set deck [file join $folder $name.sp]
set out [open $deck w]
puts $out "* crossing: $process, $temp C, $vdd V, res $res, cap $cap"
puts $out [join [lrange $out_lines 1 end] \n]
close $out

# The same ngspice settings as signoff's own run of the deck
set init [file join $folder .. .. .. spice .spiceinit]
if {![file exists $init]} {
    puts stderr "no signoff .spiceinit beside $folder"
    exit 1
}
file copy -force $init [file join $folder .spiceinit]

set here [pwd]
cd $folder
set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
cd $here
if {$failed} {
    puts stderr "ngspice failed on $deck: $message"
    exit 1
}
set in [open [file join $folder $name.log]]
foreach line [split [read $in] \n] {
    if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> figure value] && [string is double -strict $value]} {
        puts "$figure = $value"
    }
}
close $in
