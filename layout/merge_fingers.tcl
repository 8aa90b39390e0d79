if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl MAGIC_NETLIST SCHEMATIC_NETLIST OUT"
    exit 2
}
lassign $argv magic_path schematic_path out_path

# Magic extracts each finger as its own device, so a drawn block simulates with
# ten times the schematic's devices and a conversion takes ten times as long.
# Fingers that share gate, bulk, source and drain and have one size become one
# finger with m set to their count. The kit's models take their corner shift
# from the width of that finger, as for the drawn ones, and their mismatch
# sigma over the area times mult, so mult is set to the count too.

proc lines_of {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

proc number {text} {
    set scale {{} 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

proc ports_of {lines path} {
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            return [list $name [regexp -all -inline {\S+} $ports]]
        }
    }
    error "no .subckt in $path"
}

# PORTS IN THE SCHEMATIC'S ORDER
set magic [lines_of $magic_path]
lassign [ports_of $magic $magic_path] cell layout_ports
lassign [ports_of [lines_of $schematic_path] $schematic_path] schematic_cell schematic_ports
if {$cell ne $schematic_cell} {
    error "the layout's cell is $cell, the schematic's $schematic_cell"
}
if {[lsort $layout_ports] ne [lsort $schematic_ports]} {
    error "ports differ: layout {$layout_ports}, schematic {$schematic_ports}"
}

# GROUPS OF FINGERS
set groups [dict create]
set rest {}
set fingers 0
foreach line $magic {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $fields 0]] && [string match *fet* [lindex $fields 5]]} {
        lassign $fields name drain gate source bulk model
        set values [dict create]
        foreach pair [lrange $fields 6 end] {
            lassign [split $pair =] key value
            dict set values [string tolower $key] [number $value]
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "device $name has no $key: $line"
            }
        }
        set ends [lsort [list $drain $source]]
        set key [list $model [dict get $values w] [dict get $values l] $gate $bulk {*}$ends]
        dict lappend groups $key [list $drain $source $values]
        incr fingers
    } elseif {![regexp -nocase {^\.(subckt|ends)} $line]} {
        lappend rest $line
    }
}

# MERGED DEVICES
set devices {}
set index 0
dict for {key members} $groups {
    lassign $key model width length gate bulk
    lassign [lindex $members 0] drain source
    set count [llength $members]
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach member $members {
        lassign $member member_drain member_source values
        # A finger drawn the other way round brings its areas with its ends.
        if {$member_drain eq $drain} {
            set flip {ad ad as as pd pd ps ps}
        } else {
            set flip {ad as as ad pd ps ps pd}
        }
        dict for {from to} $flip {
            dict set sums $to [expr {[dict get $sums $to] + [dict get $values $from]}]
        }
    }
    set mean {}
    foreach key {ad as pd ps} {
        lappend mean [expr {[dict get $sums $key] / $count}]
    }
    lappend devices [format "X%d %s %s %s %s %s w=%.6g l=%.6g ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d" \
        [incr index] $drain $gate $source $bulk $model $width $length {*}$mean $count $count]
}

set out [open $out_path w]
puts $out "* $cell, extracted by Magic (capacitance only), fingers merged by layout/merge_fingers.tcl"
puts $out "* $fingers fingers as [llength $devices] devices"
puts $out ".subckt $cell [join $schematic_ports]"
foreach line $rest {
    if {[string trim $line] ne "" && ![string match {\**} $line]} {
        puts $out $line
    }
}
puts $out [join $devices \n]
puts $out ".ends $cell"
close $out
