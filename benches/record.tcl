if {[llength $argv] < 4} {
    puts stderr "usage: tclsh benches/record.tcl OUT BENCH RUNS FIGURE ..."
    puts stderr "  RUNS is a glob of run folder names, such as *sample_*"
    exit 2
}
set figures [lassign $argv out bench runs]

# RUNS
set folders [lsort -dictionary [glob -nocomplain -type d [file join $out spec $bench $runs]]]
if {[llength $folders] == 0} {
    puts stderr "no runs $runs of $bench under $out"
    exit 1
}

set rows {}
foreach folder $folders {
    set logs [glob -nocomplain [file join $folder run.log] [file join $folder command.log]]
    if {[llength $logs] != 1} {
        puts stderr "no single log in $folder"
        exit 1
    }
    set in [open [lindex $logs 0]]
    set text [read $in]
    close $in

    set values {}
    foreach figure $figures {
        set pattern "(?n)^\\s*$figure\\s*=\\s*(\\S+)\\s*$"
        if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
            puts stderr "$folder printed no number for $figure"
            exit 1
        }
        lappend values $value
    }
    lappend rows [list [file tail $folder] $values]
}

# TABLE
puts "| Run | [join $figures { | }] |"
puts "|---[string repeat {|---} [llength $figures]]|"
foreach row $rows {
    lassign $row run values
    set cells {}
    foreach value $values {
        lappend cells [format %.4g $value]
    }
    puts "| $run | [join $cells { | }] |"
}

# MEAN AND SIGMA
set count [llength $rows]
set means {}
set sigmas {}
for {set index 0} {$index < [llength $figures]} {incr index} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 1 $index]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach row $rows {
        set squares [expr {$squares + ([lindex $row 1 $index] - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    lappend means [format %.4g $mean]
    lappend sigmas [format %.4g $sigma]
}
puts "| mean of $count | [join $means { | }] |"
puts "| sigma | [join $sigmas { | }] |"
