if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/crossings.tcl CONFIG BENCH OUT"
    puts stderr "  runs BENCH once at tt on the schematics, then at each crossing, and writes OUT/BENCH.md"
    exit 2
}
lassign $argv config bench out

# CROSSINGS
# Process, temperature, supply, resistors, capacitors. The corners of the
# specification pair slow with cold and fast with hot; these are the others.
set crossings {
    {ss -40 1.62 typical typical}
    {ff 125 1.62 typical typical}
    {ss 125 1.62 typical typical}
    {ff -40 1.98 typical typical}
    {ss 27 1.8 low low}
    {ff 27 1.8 high high}
}

# TYPICAL RUN
# signoff sim also exits non-zero when a row misses at tt, so its exit alone
# does not stop the crossings; the tt run must have printed its figures.
set folder [file join $out $bench]
if {[catch {exec signoff sim $config $bench --corner tt --schematic --samples 0 --out $folder >@stdout 2>@stderr} message]} {
    puts stderr "signoff sim $config $bench exited non-zero: $message"
}
set runs [glob -nocomplain -type d [file join $folder spec $bench *]]
if {[llength $runs] != 1} {
    puts stderr "expected one run of $bench under $folder, found [llength $runs]"
    exit 1
}
set run [lindex $runs 0]
set log [file join $run run.log]
if {![file exists $log] || ![regexp -line {^\s*[a-z_0-9]+\s*=\s*[-+0-9.eE]+\s*$} [read [set channel [open $log]]]]} {
    puts stderr "the tt run of $bench printed no figure, see $log"
    exit 1
}
close $channel

# EACH CROSSING
set names {}
set table {}
foreach crossing $crossings {
    lassign $crossing process temp vdd res cap
    if {[catch {exec tclsh benches/crossing.tcl $run $process $temp $vdd $res $cap} printed]} {
        puts stderr "crossing $crossing of $bench failed: $printed"
        exit 1
    }
    set values [dict create]
    foreach line [split $printed \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> figure value]} {
            dict set values $figure $value
            if {$figure ni $names} {
                lappend names $figure
            }
        }
    }
    if {[dict size $values] == 0} {
        puts stderr "crossing $crossing of $bench printed no figure"
        exit 1
    }
    lappend table [list $crossing $values]
}

# TABLE
set lines [list "## $bench" "" "Made by \`tclsh benches/crossings.tcl $config $bench OUT\`, which reran the deck of \`signoff sim $config $bench --corner tt --schematic\` at each crossing with \`tclsh benches/crossing.tcl\`." ""]
lappend lines "| process | temp (C) | vdd (V) | R | C | [join $names { | }] |"
lappend lines "|[string repeat ---| [expr {5 + [llength $names]}]]"
foreach row $table {
    lassign $row crossing values
    set cells $crossing
    foreach name $names {
        if {[dict exists $values $name]} {
            lappend cells [format %.4g [dict get $values $name]]
        } else {
            lappend cells "none printed"
        }
    }
    lappend lines "| [join $cells { | }] |"
}
set file [open [file join $out $bench.md] w]
puts $file [join $lines \n]
puts $file ""
close $file
