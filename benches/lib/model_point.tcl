source [file join $root model extract.tcl]
source [file join $root model model.tcl]

namespace eval model_point {}

# Parameters extracted at the point, or at the trim condition with trim 1, each in
# its own folder. Returns the parameter file.
proc model_point::parameters {{trim 0}} {
    if {$trim} {
        set header [point::trim_header]
        set name trim
    } else {
        set header [point::env HEADER]
        set name point
    }
    set dir [file join [point::env DIR] model_$name]
    set path [file join $dir $name.params]
    set values [extract::run $dir $header [point::env NETLIST] $::root $path]
    puts [format "model_extract_%s_s = %.1f" $name [dict get $values seconds]]
    return $path
}

proc model_point::at_trim_condition {} {
    expr {[point::env TEMP] == $point::trim_temp && [point::env VDD] == $point::trim_vdd
        && [point::env VDDD] == $point::trim_vdd}
}
