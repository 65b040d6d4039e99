# ctrl_flow.tcl: slack and routing readers

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join $support::scripts ctrl_flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases ctrl_flow]

proc case {name} {
    ctrl_flow::read_text [file join $::cases $name]
}

# report both corners' values, in the order given
proc corner_slacks {logs check} {
    lmap log $logs {ctrl_flow::worst_slack [case $log] $check}
}

test ctrl_flow-1.1 {setup and hold slack from one corner's log} -body {
    set text [case slack_slow.log]
    list [ctrl_flow::worst_slack $text max] [ctrl_flow::worst_slack $text min]
} -result {18.7567 0.6052}

test ctrl_flow-1.2 {negative slack keeps its sign} -body {
    ctrl_flow::worst_slack "worst slack max 18.7567\nworst slack min -0.1250\n" min
} -result -0.1250

test ctrl_flow-1.3 {worst setup and hold over both corners, in either order} -body {
    set result {}
    foreach order {{slack_slow.log slack_fast.log} {slack_fast.log slack_slow.log}} {
        lappend result [ctrl_flow::worst [corner_slacks $order max]] \
            [ctrl_flow::worst [corner_slacks $order min]]
    }
    set result
} -result {18.7567 0.2381 18.7567 0.2381}

test ctrl_flow-1.4 {a failing corner sets the figure, in either order} -body {
    list [ctrl_flow::worst {0.2381 -0.0400}] [ctrl_flow::worst {-0.0400 0.2381}]
} -result {-0.0400 -0.0400}

test ctrl_flow-2.1 {a log without the hold line fails} -body {
    ctrl_flow::worst_slack "worst slack max 18.7567\n" min
} -returnCodes error -result {no worst min slack in the timing report}

test ctrl_flow-2.2 {an unconstrained or garbled slack fails} -body {
    set result {}
    foreach value {INF -INF NaN 1.2.3 ns} {
        lappend result [catch {ctrl_flow::worst_slack "worst slack max $value\n" max}]
    }
    set result
} -result {1 1 1 1 1}

test ctrl_flow-2.3 {two slack lines for one check fail} -body {
    ctrl_flow::worst_slack "worst slack max 1.0\nworst slack max 2.0\n" max
} -returnCodes error -result {more than one worst max slack in the timing report}

test ctrl_flow-2.4 {an empty or garbled corner list fails} -body {
    list [catch {ctrl_flow::worst {}}] [catch {ctrl_flow::worst {0.5 slack}}]
} -result {1 1}

test ctrl_flow-2.5 {a missing report fails} -body {
    ctrl_flow::read_text [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {missing report *no_such_report.rpt}

test ctrl_flow-3.1 {clean route: the last count, an empty DRC report} -body {
    ctrl_flow::route_violations [case route_clean.log] [case drc_clean.rpt]
} -result 0

test ctrl_flow-3.2 {the last iteration's count, not the first or the largest} -body {
    ctrl_flow::route_violations [case route_dirty.log] [case drc_dirty.rpt]
} -result 3

test ctrl_flow-3.3 {log and DRC report that disagree fail, either way} -body {
    list [catch {ctrl_flow::route_violations [case route_clean.log] [case drc_dirty.rpt]}] \
        [catch {ctrl_flow::route_violations [case route_dirty.log] [case drc_clean.rpt]}]
} -result {1 1}

test ctrl_flow-3.4 {a router log without a count fails} -body {
    ctrl_flow::route_violations "Total wire length = 1120 um.\n" ""
} -returnCodes error -result {the router log gives no violation count}

test ctrl_flow-3.5 {an unread line in the DRC report fails} -body {
    ctrl_flow::route_violations "\[INFO DRT-0199\]   Number of violations = 1.\n" \
        "violation type: Short\n\tsrcs: net:a net:b\nsegmentation fault\n"
} -returnCodes error -result {unread line in the DRC report: 'segmentation fault'}

support::cleanup
cleanupTests
