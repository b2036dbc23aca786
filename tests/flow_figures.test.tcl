#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts flow_figures.tcl]
set cases [file join $here cases]
source [file join [file dirname [file normalize [info script]]] check.tcl]

proc figures {route finish} {
    global script cases
    set code [catch {exec tclsh $script [file join $cases $route] [file join $cases $finish] 2>@1} output]
    return [command_result $code $output]
}

# KNOWN ANSWERS
# The router's final count, not its per-iteration ones, whichever comes first; the finish stage's slacks,
# not an earlier stage's.
set r [figures flow_route_clean.json flow_finish_met.json]
check "clean route after 22 errors in its first iteration reads 0" {[dict get $r status] eq "ok" && [dict get $r route_violations] == 0}
check "finish slacks, not the clock tree's" {[dict get $r status] eq "ok" && [dict get $r setup_slack_ns] == 978.397 && [dict get $r hold_slack_ns] == 0.208623}

set r [figures flow_route_three_first.json flow_finish_negative.json]
check "final count ahead of the iterations reads 3" {[dict get $r status] eq "ok" && [dict get $r route_violations] == 3}
check "negative slacks keep their sign, setup and hold not swapped" {[dict get $r status] eq "ok" && [dict get $r setup_slack_ns] == -0.125 && [dict get $r hold_slack_ns] == -0.0312}

# BROKEN REPORTS
set r [figures flow_route_no_count.json flow_finish_met.json]
check "no final route count fails" {[dict get $r status] eq "error" && ![dict exists $r route_violations]}

set r [figures flow_route_not_count.json flow_finish_met.json]
check "a fractional route count fails" {[dict get $r status] eq "error"}

set r [figures flow_route_clean.json flow_finish_no_hold.json]
check "no hold slack fails" {[dict get $r status] eq "error" && ![dict exists $r hold_slack_ns]}

set r [figures flow_route_clean.json flow_finish_nan.json]
check "a hold slack of nan fails" {[dict get $r status] eq "error"}

set r [figures flow_route_clean.json flow_finish_cut.json]
check "a report cut short fails" {[dict get $r status] eq "error"}

set r [figures flow_route_clean.json flow_no_such_report.json]
check "a missing report fails" {[dict get $r status] eq "error"}

set code [catch {exec tclsh $script [file join $cases flow_route_clean.json] 2>@1} output]
check "one report alone fails" {$code != 0}

puts "flow figures tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
