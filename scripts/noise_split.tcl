#!/usr/bin/env tclsh
proc read_raw {path} {
    set handle [open $path r]
    set section header
    set names {}
    set values {}
    while {[gets $handle line] >= 0} {
        switch -regexp -- $line {
            {^Variables:} { set section names; continue }
            {^Values:} { set section values; continue }
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$section eq "names" && [llength $fields] >= 2} {
            if {[lindex $fields 0] != [llength $names]} { close $handle; error "variable [lindex $fields 0] out of order" }
            lappend names [lindex $fields 1]
        } elseif {$section eq "values"} {
            lappend values {*}$fields
        }
    }
    close $handle
    set values [lrange $values 1 end]
    if {![llength $names] || [llength $values] != [llength $names]} {
        error "[llength $names] variables but [llength $values] values: one point expected"
    }
    set table [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} { error "$name is not a number: $value" }
        dict set table $name $value
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $table $name]} { error "no $name" }
    }
    if {[dict get $table inoise_spectrum] <= 0} { error "no input-referred noise" }
    return $table
}

# DEVICES
# A device's total is a name that no other name extends; its parts (1overf, id, thermal) extend it.
# Returns path -> total, the path being the instance's hierarchy (xdut.xdda.xs1.msky130_...).
proc devices {table} {
    set totals [dict create]
    dict for {name value} $table {
        if {![string match onoise* $name] || $name in {onoise_spectrum onoise_total}} { continue }
        if {[regexp {^(.*)[._][^._]+$} $name -> stem] && [dict exists $table $stem]} { continue }
        if {![regexp {^onoise[._][a-z]\.(.+)$} $name -> path]} {
            regsub {^onoise_} $name {} path
        }
        dict set totals $path $value
    }
    return $totals
}

proc input_referred {table power} {
    set gain [expr {[dict get $table onoise_spectrum] / [dict get $table inoise_spectrum]}]
    return [expr {1e9 * sqrt($power) / $gain}]
}

# STRING
proc string_noise {table} {
    set power 0.0
    set count 0
    dict for {name value} $table {
        if {[regexp {^onoise_r\.xdut\.xfb\.} $name] && ![regexp {_(1overf|thermal)$} $name]} {
            set power [expr {$power + $value * $value}]
            incr count
        }
    }
    if {$count == 0} { error "no resistor of the feedback string" }
    return [input_referred $table $power]
}

# GROUPS
# First match wins. Schematic names come first; an extracted core's devices fall to the line after them.
set groups {
    {input pairs} {^xdut\.xdda\.x[sf][12]\.}
    {mirror loads} {^xdut\.xdda\.xl[xy]\.}
    {tails} {^xdut\.xdda\.xt[sf]\.}
    {output stage} {^xdut\.xdda\.x(o|po)\.}
    {DDA devices not named as in the schematic} {^xdut\.xdda\.}
    {feedback string and switches} {^xdut\.xfb\.}
    {bias} {^xdut\.xbias\.}
    {DAC} {^xdut\.xdac\.}
    {comparator} {^xdut\.xcomp\.}
    {bridge} {^rin[pn]_}
    {bench pins and the rest} {.}
}

proc print_groups {table} {
    global groups
    set totals [devices $table]
    set powers [dict create]
    set counts [dict create]
    foreach {label pattern} $groups {
        dict set powers $label 0.0
        dict set counts $label 0
    }
    set flicker 0.0
    set sum 0.0
    dict for {path value} $totals {
        foreach {label pattern} $groups {
            if {[regexp $pattern $path]} {
                dict set powers $label [expr {[dict get $powers $label] + $value * $value}]
                dict incr counts $label
                break
            }
        }
        set sum [expr {$sum + $value * $value}]
        if {$label in {{input pairs} {mirror loads}}} {
            foreach part [dict keys $table "*.$path.1overf"] {
                set flicker [expr {$flicker + [dict get $table $part] ** 2}]
            }
        }
    }
    puts "noise at 1 kHz by group, nV/rtHz at the input"
    foreach {label pattern} $groups {
        if {[dict get $counts $label] == 0} {
            puts "  $label, none in this netlist"
        } else {
            puts [format "  %s %.4g (%d devices)" $label [input_referred $table [dict get $powers $label]] [dict get $counts $label]]
        }
    }
    if {[dict get $counts {input pairs}] + [dict get $counts {mirror loads}] > 0} {
        puts [format "  (flicker of pairs and loads %.4g)" [input_referred $table $flicker]]
    }
    puts [format "  devices together %.4g against the total %.4g" [input_referred $table $sum] \
        [expr {1e9 * [dict get $table inoise_spectrum]}]]
}

# MODES
# "string" prints the string's resistors in nV/rtHz at the input, or -1 when they can't be read.
# "groups" prints the split for the log and never a figure.
lassign $argv mode path
switch -- $mode {
    string {
        if {[catch {puts [format %.6g [string_noise [read_raw $path]]]}]} {
            puts -1
        }
    }
    groups {
        if {[catch {print_groups [read_raw $path]} message]} {
            puts "noise split: $message, no split"
        }
    }
    default {
        puts "noise split: unknown mode $mode, no split"
    }
}
