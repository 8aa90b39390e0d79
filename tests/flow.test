package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc case {name} {
    return [file join $::root tests cases flow $name]
}

# SLACK
test slack-worst-of-report {worst of two paths, the first one} -body {
    flow_reports::slack_of [case setup_slow.rpt]
} -result 0.509

test slack-worst-last {worst of two paths, the last one} -body {
    flow_reports::slack_of [case setup_fast.rpt]
} -result 1.437

test slack-violated {a violated path keeps its sign} -body {
    flow_reports::slack_of [case setup_violated.rpt]
} -result -0.047

# CORNERS IN BOTH ORDERS
test setup-slow-first {setup, slow corner first} -body {
    flow_reports::worst_slack [list [case setup_slow.rpt] [case setup_fast.rpt]]
} -result 0.509

test setup-fast-first {setup, fast corner first} -body {
    flow_reports::worst_slack [list [case setup_fast.rpt] [case setup_slow.rpt]]
} -result 0.509

test hold-slow-first {hold, slow corner first} -body {
    flow_reports::worst_slack [list [case hold_slow.rpt] [case hold_fast.rpt]]
} -result 0.191

test hold-fast-first {hold, fast corner first} -body {
    flow_reports::worst_slack [list [case hold_fast.rpt] [case hold_slow.rpt]]
} -result 0.191

test setup-violated-corner {a violated corner wins in either order} -body {
    list [flow_reports::worst_slack [list [case setup_violated.rpt] [case setup_slow.rpt]]] \
        [flow_reports::worst_slack [list [case setup_slow.rpt] [case setup_violated.rpt]]]
} -result {-0.047 -0.047}

# MISSING OR GARBLED REPORTS
test slack-missing-file {a report that was not written} -body {
    flow_reports::worst_slack [list [case setup_slow.rpt] [case setup_absent.rpt]]
} -returnCodes error -match glob -result {no report *setup_absent.rpt}

test slack-no-reports {no report at all} -body {
    flow_reports::worst_slack {}
} -returnCodes error -result {no reports to take a slack from}

test slack-no-paths {no paths found} -body {
    flow_reports::slack_of [case setup_empty.rpt]
} -returnCodes error -match glob -result {*no paths found}

test slack-truncated {a path without its slack line} -body {
    flow_reports::slack_of [case setup_truncated.rpt]
} -returnCodes error -match glob -result {*2 paths but 1 slacks}

test slack-garbled {a slack that is not a number} -body {
    flow_reports::worst_slack [list [case setup_slow.rpt] [case setup_garbled.rpt]]
} -returnCodes error -match glob -result {*unreadable slack line '0.5x9   slack (MET)'}

test slack-sign {a negative slack marked met} -body {
    flow_reports::slack_of [case setup_sign.rpt]
} -returnCodes error -match glob -result {*slack -0.509 marked MET}

# ROUTER
test route-clean {empty report, last count zero} -body {
    flow_reports::route_violations [case route_clean.rpt] [case route_converged.log]
} -result 0

test route-two-left {two violations in the report and the log} -body {
    flow_reports::route_violations [case route_two.rpt] [case route_two_left.log]
} -result 2

test route-disagree {an empty report against a count of two} -body {
    flow_reports::route_violations [case route_clean.rpt] [case route_two_left.log]
} -returnCodes error -match glob -result {*lists 0 violations, the router's log counts 2}

test route-no-count {a log without the router's count} -body {
    flow_reports::route_violations [case route_clean.rpt] [case route_no_count.log]
} -returnCodes error -match glob -result {*no violation count from the detailed router}

test route-garbled {a count that is not a number} -body {
    flow_reports::route_violations [case route_clean.rpt] [case route_garbled.log]
} -returnCodes error -match glob -result {*unreadable violation line*1O.'}

test route-missing {no DRC report} -body {
    flow_reports::route_violations [case route_absent.rpt] [case route_converged.log]
} -returnCodes error -match glob -result {no report *route_absent.rpt}

cleanupTests
