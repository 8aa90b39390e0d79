namespace eval flow_reports {
    proc read_text {path} {
        if {![file readable $path]} { error "no report $path" }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # Worst slack of one OpenSTA report_checks file. Every path must end in a
    # slack line whose sign agrees with its MET or VIOLATED.
    proc slack_of {path} {
        set slacks {}
        set endpoints 0
        foreach line [split [read_text $path] \n] {
            if {[regexp {^Endpoint:} $line]} { incr endpoints }
            if {[string first "No paths found" $line] >= 0} { error "$path: no paths found" }
            if {[string first slack $line] < 0} continue
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
                error "$path: unreadable slack line '[string trim $line]'"
            }
            if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
                error "$path: slack $value marked $state"
            }
            lappend slacks $value
        }
        if {![llength $slacks]} { error "$path: no slack" }
        if {$endpoints != [llength $slacks]} {
            error "$path: $endpoints paths but [llength $slacks] slacks"
        }
        return [tcl::mathfunc::min {*}$slacks]
    }

    proc worst_slack {paths} {
        if {![llength $paths]} { error "no reports to take a slack from" }
        set worst {}
        foreach path $paths { lappend worst [slack_of $path] }
        return [tcl::mathfunc::min {*}$worst]
    }

    # Violations left by the detailed router. Its DRC report is empty when clean,
    # so the count must agree with the last total in the router's log.
    proc route_violations {report log} {
        set listed 0
        foreach line [split [read_text $report] \n] {
            if {[regexp {^violation type:} $line]} { incr listed }
        }

        set total {}
        foreach line [split [read_text $log] \n] {
            if {[string first "Number of violations" $line] < 0} continue
            if {![regexp {DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$} $line -> total]} {
                error "$log: unreadable violation line '[string trim $line]'"
            }
        }
        if {$total eq ""} { error "$log: no violation count from the detailed router" }
        if {$total != $listed} {
            error "$report lists $listed violations, the router's log counts $total"
        }
        return $total
    }
}
