namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable image_name snap_pulse_model.vvp
}

proc model::sources {} {
    variable root
    return [list [file join $root model convert_tb.sv] [file join $root model snap_pulse_model.sv] \
        [file join $root rtl snap_pulse_seq.sv]]
}

# Simulation image in dir, compiled again when a source is newer
proc model::build {dir} {
    variable image_name
    file mkdir $dir
    set image [file join $dir $image_name]
    set stale [expr {![file exists $image]}]
    foreach source [sources] {
        if {![file exists $source]} {
            error "model: no source $source"
        }
        if {!$stale && [file mtime $source] >= [file mtime $image]} {
            set stale 1
        }
    }
    if {$stale} {
        if {[catch {exec iverilog -g2012 -o $image {*}[sources] 2>@1} message]} {
            file delete -force $image
            error "model: iverilog failed: $message"
        }
    }
    return $image
}

proc model::check_code {value name last} {
    if {![string is entier -strict $value] || $value < 0 || $value > $last} {
        error "model: $name code '$value' is not a whole number from 0 to $last"
    }
}

# Codes of the inputs in volts, one conversion each in one Icarus run
proc model::convert {params gain ratio volts {dir ""}} {
    check_code $gain gain 31
    check_code $ratio ratio 15
    if {![file isfile $params]} {
        error "model: no parameter file $params"
    }
    if {[llength $volts] == 0} {
        error "model: no input voltages"
    }
    foreach value $volts {
        if {![string is double -strict $value]} {
            error "model: input '$value' is not a voltage"
        }
    }

    set temporary [expr {$dir eq ""}]
    if {$temporary} {
        set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            snap_model_[pid]_[clock clicks]]
    }
    set image [build $dir]
    set list [file join $dir volts_[pid].txt]
    set out [open $list w]
    foreach value $volts {
        puts $out [format %.12g $value]
    }
    close $out

    set failed [catch {exec vvp -n $image +model_params=[file normalize $params] \
        +volts=$list +gain=$gain +ratio=$ratio 2>@1} output]
    if {$temporary} {
        file delete -force $dir
    }
    if {$failed} {
        error "model: simulation failed: $output"
    }
    return [codes $output [llength $volts]]
}

# Codes from the simulation log; every input must have one with all bits known.
proc model::codes {output count} {
    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^@@timeout (\d+) (\w+)} $line -> index what]} {
            error "model: conversion $index never finished ($what did not come)"
        }
        if {[regexp {^@@code (\d+) (\S+)$} $line -> index bits]} {
            if {$index != [llength $codes]} {
                error "model: conversion $index out of order"
            }
            if {![regexp {^[01]{8}$} $bits]} {
                error "model: conversion $index gave code $bits with an unknown bit"
            }
            lappend codes [expr {"0b$bits"}]
        }
    }
    if {[llength $codes] != $count} {
        error "model: [llength $codes] codes for $count inputs"
    }
    return $codes
}

# Value of one parameter in a parameter file, as the list of its numbers
proc model::parameter {params name} {
    set in [open $params]
    set lines [split [read $in] \n]
    close $in
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $words 0] eq $name} {
            return [lrange $words 1 end]
        }
    }
    error "model: $params has no $name"
}

# A copy of a parameter file with some parameters changed (a dict of name to value)
proc model::variant {params path changes} {
    set in [open $params]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set done {}
    set out [open $path w]
    foreach line $lines {
        set name [lindex [regexp -all -inline {\S+} [lindex [split $line #] 0]] 0]
        if {$name ne "" && [dict exists $changes $name]} {
            set line "$name [dict get $changes $name]"
            lappend done $name
        }
        puts $out $line
    }
    close $out
    foreach name [dict keys $changes] {
        if {$name ni $done} {
            file delete $path
            error "model: $params has no $name to change"
        }
    }
    return $path
}
