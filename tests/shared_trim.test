package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib point.tcl]

# RUN FOLDERS
# Two benches of one run, each with its points, as signoff lays them out
set run [makeDirectory shared_trim_run]
proc point_dir {bench name header netlist} {
    set dir [file join $::run spec $bench $name]
    file mkdir $dir
    set out [open [file join $dir trim_header.spice] w]
    puts -nonewline $out $header
    close $out
    set out [open [file join $dir cells.spice] w]
    puts -nonewline $out $netlist
    close $out
    return $dir
}

proc at_point {dir script} {
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    uplevel 1 $script
}

set header "* tt temp=27 vdd=1.8\n.temp 27\n.param vdd=1.8\n"
set netlist "* The cells of bench trim\n.subckt rccm_p a b\n.ends\n"
set trimmed [point_dir trim tt_temp_27_vdd_1.8 $header $netlist]
# A drift point's trim header holds the trim condition; only its title names the point
set drift [point_dir trim tt_temp_-40_vdd_1.62 [string map {"* tt temp=27 vdd=1.8" "* tt temp=-40 vdd=1.62"} $header] $netlist]
set static [point_dir static tt $header [string map {trim static} $netlist]]
set other [point_dir trim ss_cold_temp_27_vdd_1.8 "$header.lib ss\n" $netlist]
set sample [point_dir trim tt_sample_1 $header "$netlist.param MC_MM_SWITCH=1\n"]

test shared-none {a point with no finished trim finds none} -body {
    at_point $drift {point::finished_trim [point::trim_key [point::trim_header_path]]}
} -result {}

at_point $trimmed {point::record_trim [point::trim_key [point::trim_header_path]] 15 8 10}

test shared-drift {a point of the same corner takes the finished codes} -body {
    at_point $drift {
        set record [point::finished_trim [point::trim_key [point::trim_header_path]]]
    }
    list [dict get $record gain] [dict get $record ratio] [dict get $record readings] \
        [expr {[dict get $record path] eq $trimmed}]
} -result {15 8 10 1}

test shared-bench {another bench of the same deck takes them too} -body {
    at_point $static {
        dict get [point::finished_trim [point::trim_key [point::trim_header_path]]] gain
    }
} -result 15

test shared-corner {another process does not} -body {
    at_point $other {point::finished_trim [point::trim_key [point::trim_header_path]]}
} -result {}

test shared-sample {another netlist does not} -body {
    at_point $sample {point::finished_trim [point::trim_key [point::trim_header_path]]}
} -result {}

test shared-garbled {a record cut short is no record} -body {
    set out [open [file join $trimmed trim_record] w]
    puts $out "key"
    close $out
    at_point $drift {point::finished_trim [point::trim_key [point::trim_header_path]]}
} -result {}

test shared-missing {a point with no header fails} -body {
    file delete [file join $drift trim_header.spice]
    at_point $drift {point::trim_key [point::trim_header_path]}
} -returnCodes error -match glob -result {*trim_header.spice*}

cleanupTests
