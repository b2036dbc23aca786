#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "antenna_figures: $message"
    exit 1
}

if {[llength $argv] != 1} { fail "usage: antenna_figures.tcl MAGIC_LOG" }
set path [lindex $argv 0]
if {![file readable $path]} { fail "no log $path" }
set handle [open $path]
set lines [split [read $handle] \n]
close $handle

# LOG
# A listed net is a plane line, then its ratio line; the limit printed is the kit's divided by the scale.
set scale ""
set started 0
set finished 0
set plane ""
set nets {}
foreach line $lines {
    if {[regexp {^antenna scale = (\S+)$} $line -> value]} {
        if {![string is integer -strict $value] || $value < 1} { fail "antenna scale is not a whole number: $value" }
        set scale $value
    } elseif {$line eq "Running antenna checks."} {
        set started 1
    } elseif {$line eq "antennacheck finished."} {
        set finished 1
    } elseif {[regexp {Cannot run antenna checks} $line]} {
        fail "Magic could not run the check: $line"
    } elseif {[regexp {^Antenna violation detected at plane (.+)$} $line -> plane]} {
    } elseif {[string match "Effective antenna ratio*" $line]} {
        if {![regexp {^Effective antenna ratio (\S+) > limit (\S+)$} $line -> ratio limit]
                || ![string is double -strict $ratio] || ![string is double -strict $limit]
                || [regexp -nocase {nan|inf} "$ratio $limit"] || $limit <= 0 || $ratio < 0} {
            fail "unreadable ratio line: $line"
        }
        if {$plane eq ""} { fail "a ratio with no plane before it: $line" }
        lappend nets [list $plane $ratio $limit]
        set plane ""
    }
}
if {$scale eq ""} { fail "no antenna scale in $path" }
if {!$started || !$finished} { fail "the check did not run to its end in $path" }
if {[llength $nets] == 0} { fail "no net reached 1/$scale of its limit, so the check saw no gate" }

# FIGURES
# Each listed net's share of the kit's own limit; one at or over its limit is a violation.
set violations 0
set worst ""
foreach net $nets {
    lassign $net plane ratio limit
    set share [expr {double($ratio) / ($limit * $scale)}]
    if {$share >= 1} {
        incr violations
        puts "violation on $plane: ratio $ratio against the kit's [expr {$limit * $scale}]"
    }
    if {$worst eq "" || $share > [lindex $worst 0]} { set worst [list $share $plane $ratio [expr {$limit * $scale}]] }
}
lassign $worst share plane ratio limit
puts "antenna_nets_listed = [llength $nets]"
puts "antenna_ratio_max = $ratio"
puts "antenna_limit_at_max = [format %g $limit]"
puts "antenna_plane_at_max = [string map {{ } _} $plane]"
puts "antenna_share_max_pct = [format %.1f [expr {100 * $share}]]"
puts "antenna_violations = $violations"
exit [expr {$violations > 0}]
