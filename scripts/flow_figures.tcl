#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "flow_figures: $message"
    exit 1
}

proc metric {path key} {
    if {![file readable $path]} { fail "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # The exact key: the router also writes one count for each iteration (key__iter:N).
    set pattern "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)"
    set matches [regexp -all -inline $pattern $text]
    if {[llength $matches] == 0} { fail "no $key in $path" }
    if {[llength $matches] > 2} { fail "$key appears more than once in $path" }
    set value [string trim [lindex $matches 1] \"]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$key in $path is not a number: $value"
    }
    return $value
}

# FIGURES
# With CORNERS = slow fast, the finish stage's worst slacks are OpenSTA's worst over both corners.
if {[llength $argv] != 2} { fail "usage: flow_figures.tcl ROUTE_JSON FINISH_JSON" }
lassign $argv route finish

set violations [metric $route detailedroute__route__drc_errors]
if {![string is integer -strict $violations] || $violations < 0} {
    fail "detailedroute__route__drc_errors in $route is not a count: $violations"
}
set setup [metric $finish finish__timing__setup__ws]
set hold [metric $finish finish__timing__hold__ws]

puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
