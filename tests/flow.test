# ============================================================================
# flow.test    known answers for the readings of the counter's flow
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]
set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a case file with some text replaced, written to the test folder
proc variant {name source map} {
    set handle [open [case $source] r]
    set text [read $handle]
    close $handle
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant $name: nothing replaced"
    }
    makeFile $changed $name
}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
test route-clean {the last iteration's count, not the first} -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_clean.rpt]
} -result 0

test route-left {three violations left, listed three times} -body {
    flow::route_violations [case flow_route_left.log] [case flow_route_left.rpt]
} -result 3

test route-disagree {a report that lists fewer than the log counts fails} -body {
    flow::route_violations [case flow_route_left.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations, the route log 3*}

test route-no-log {a missing route log fails} -body {
    flow::route_violations [case flow_route_none.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*no report*}

test route-no-report {a missing violation report fails} -body {
    flow::route_violations [case flow_route_clean.log] [case flow_route_none.rpt]
} -returnCodes error -match glob -result {*no report*}

test route-garbled {a count that is not a number fails} -body {
    set log [variant garbled_route.log flow_route_clean.log {{violations = 0.} {violations = none.}}]
    flow::route_violations $log [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*garbled*}

test route-unfinished {a route that did not complete fails} -body {
    set log [variant unfinished_route.log flow_route_clean.log {{[INFO DRT-0198] Complete detail routing.} {}}]
    flow::route_violations $log [case flow_route_clean.rpt]
} -returnCodes error -match glob -result {*did not complete*}

test route-garbled-report {an unknown line in the violation report fails} -body {
    set report [variant garbled_route.rpt flow_route_left.rpt {{bbox = (13.5} {box (13.5}}]
    flow::route_violations [case flow_route_left.log] $report
} -returnCodes error -match glob -result {*garbled*}

# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------
test slack-slow {negative setup slack keeps its sign} -body {
    set slacks [flow::slacks [case flow_sta_slow.log] slow]
    list [near [dict get $slacks setup] -0.3125 1e-9] [near [dict get $slacks hold] 0.2444 1e-9]
} -result {1 1}

test slack-fast {the fast corner's own figures} -body {
    set slacks [flow::slacks [case flow_sta_fast.log] fast]
    list [near [dict get $slacks setup] 4.6245 1e-9] [near [dict get $slacks hold] 0.1072 1e-9]
} -result {1 1}

test slack-swapped {the slow report read as the fast corner fails} -body {
    flow::slacks [case flow_sta_slow.log] fast
} -returnCodes error -match glob -result {*timed at corner slow, not fast*}

test slack-missing {a missing timing report fails} -body {
    flow::slacks [case flow_sta_none.log] slow
} -returnCodes error -match glob -result {*no report*}

test slack-garbled {a slack that is not a number fails} -body {
    flow::slacks [variant garbled_sta.log flow_sta_fast.log {{max 4.6245} {max 4.62x5}}] fast
} -returnCodes error -match glob -result {*not a number*}

test slack-infinite {an infinite slack (no path) fails} -body {
    flow::slacks [variant infinite_sta.log flow_sta_fast.log {{min 0.1072} {min INF}}] fast
} -returnCodes error -match glob -result {*not a number*}

test slack-no-hold {a report without hold slack fails} -body {
    flow::slacks [variant nohold_sta.log flow_sta_fast.log {{worst slack min 0.1072} {}}] fast
} -returnCodes error -match glob -result {*no worst hold slack*}

test slack-no-derate {a report timed without the derate fails} -body {
    flow::slacks [variant noderate_sta.log flow_sta_fast.log {{derate: early 0.95 late 1.05} {}}] fast
} -returnCodes error -match glob -result {*no 5 % derate*}

test slack-unconstrained {a warning of check_setup fails} -body {
    flow::slacks [variant unconstrained_sta.log flow_sta_fast.log \
        {{check_setup begin} "check_setup begin\nWarning: There is 1 unconstrained endpoint."}] fast
} -returnCodes error -match glob -result {*unconstrained endpoint*}

test slack-unannotated {a loaded net without parasitics fails} -body {
    flow::slacks [variant unannotated_sta.log flow_sta_fast.log \
        {{Found 2 unannotated drivers.} "Found 3 unannotated drivers.\n q_meta\$_DFF_PN0_/Q"}] fast
} -returnCodes error -match glob -result {*q_meta$_DFF_PN0_/Q drives a net without parasitics*}

test slack-partial {a driver with part of its parasitics fails} -body {
    flow::slacks [variant partial_sta.log flow_sta_fast.log \
        {{Found 0 partially} {Found 1 partially}}] fast
} -returnCodes error -match glob -result {*partly without parasitics*}

cleanupTests
