#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts antenna_figures.tcl]
set cases [file join $here cases]
source [file join $here check.tcl]

proc figures {log} {
    global script cases
    set code [catch {exec tclsh $script [file join $cases $log] 2>@1} output]
    return [command_result $code $output]
}

# KNOWN ANSWERS
# The worst net is the one nearest its own limit, not the one with the largest ratio: 120 of 400 on
# metal 2 (30 %) beats 650 of 2950 on a net tied to diffusion (22 %), in either order.
foreach log {antenna_two_planes.log antenna_two_planes_reversed.log} {
    set r [figures $log]
    check "$log: worst share 30.0 % at 120 of 400 on metal2" {[dict get $r status] eq "ok"
        && [dict get $r antenna_share_max_pct] == 30.0 && [dict get $r antenna_ratio_max] == 120
        && [dict get $r antenna_limit_at_max] == 400 && [dict get $r antenna_plane_at_max] eq "metal2"}
    check "$log: three nets listed, no violation" {[dict get $r antenna_nets_listed] == 3 && [dict get $r antenna_violations] == 0}
}

# VIOLATION
set r [figures antenna_over_limit.log]
check "410 of 400 on metal 4 fails as one violation" {[dict get $r status] eq "error"
    && [dict get $r antenna_violations] == 1 && [dict get $r antenna_share_max_pct] == 102.5}

# BROKEN LOGS
set r [figures antenna_unfinished.log]
check "a check that did not finish fails" {[dict get $r status] eq "error" && ![dict exists $r antenna_violations]}

set r [figures antenna_garbled.log]
check "an unreadable ratio fails" {[dict get $r status] eq "error" && ![dict exists $r antenna_violations]}

set r [figures antenna_no_scale.log]
check "a log without its scale fails" {[dict get $r status] eq "error"}

set r [figures antenna_no_nets.log]
check "a log that lists no net fails" {[dict get $r status] eq "error"}

set r [figures antenna_no_such_log.log]
check "a missing log fails" {[dict get $r status] eq "error"}

puts "antenna figures tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
