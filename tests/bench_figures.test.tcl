#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]

# KIT HEADER, TYPICAL CORNER
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
set header [list \
    ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach part {
    continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes
    continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells
    rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin
} {
    set path [file join $kit $part.spice]
    if {![file exists $path]} {
        puts stderr "missing kit file $path"
        exit 2
    }
    lappend header ".include $path"
}
lappend header ".temp 27" ".param vdd=1.2"
# A case with its own stand-in cells names the bench it feeds; the others use the real cells
set real_cells {}
foreach cell {gg_comp gg_dac} {
    lappend real_cells ".include [file join $root cells $cell.spice]"
}

source [file join [file dirname [file normalize [info script]]] check.tcl]

# RUN ONE CASE
# Returns a dict of the figures the deck printed.
# $ROOT is the project's root, as signoff reads a deck. The project's own includes are read in place,
# as signoff does, so that $ROOT inside them (the logic's compiled design) is replaced too.
proc deck_body {lines} {
    global root
    set body {}
    foreach line [lrange $lines 1 end] {
        set line [string map [list {${ROOT}} $root {$ROOT} $root] $line]
        if {[regexp {^\s*\.include\s+(\S+)} $line -> include] && [file pathtype $include] eq "relative"} {
            set path [file join $root $include]
            if {![file exists $path]} {
                error "missing include $include"
            }
            set body [concat $body [deck_body [concat [list "* $include"] [split [read_file $path] \n]]]]
            continue
        }
        lappend body $line
    }
    return $body
}

proc run_case {name path work} {
    global root header real_cells
    set lines [split [read_file $path] \n]
    set body [deck_body $lines]
    set bench [lsearch -inline -regexp $lines {^\*\s*bench\s+\w+\s*$}]
    if {$bench ne ""} {
        # The case's .param lines go after the bench's, so that they override them (arm_mismatch).
        set bench_path [file join $root benches [lindex $bench 2].sp]
        set bench_body [deck_body [split [read_file $bench_path] \n]]
        set end [lsearch -regexp $bench_body {^\s*\.end\s*$}]
        if {$end < 0} { set end [llength $bench_body] }
        set params [lsearch -all -inline -regexp $body {^\s*\.param\s}]
        set body [concat [lsearch -all -inline -not -regexp $body {^\s*\.param\s}] \
            [lrange $bench_body 0 [expr {$end - 1}]] $params [lrange $bench_body $end end]]
        set cells {}
    } else {
        set cells $real_cells
    }
    set folder [file join $work $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $folder run.sp] "[lindex $lines 0]\n[join [concat $header $cells] \n]\n[join $body \n]\n"
    catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}
    set figures [dict create]
    foreach line [split [read_file [file join $folder run.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value] && [string is double -strict $value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# NOISE SPLIT CASES
# The noise bench's script on raw files: its string figure in nV/rtHz (-1 when unreadable), and a line
# that its split must print
set split_cases {
    split_known 5 {DDA devices not named as in the schematic 8 (1 devices)}
    split_garbled -1 {no split}
    split_no_string -1 {feedback string and switches, none in this netlist}
    split_missing -1 {no split}
}
set split_names {}
foreach {name want line} $split_cases {
    lappend split_names $name
}

# CASES
if {[llength $argv]} {
    set paths {}
    set chosen {}
    foreach name $argv {
        if {$name in $split_names} {
            lappend chosen $name
        } else {
            lappend paths [file join $root tests cases $name.sp]
        }
    }
    set split_names $chosen
} else {
    set paths [lsort [concat [glob -nocomplain [file join $root tests cases amp_*.sp]] \
        [glob -nocomplain [file join $root tests cases comp_*.sp]] \
        [glob -nocomplain [file join $root tests cases dac_*.sp]] \
        [glob -nocomplain [file join $root tests cases bias_*.sp]]]]
}
# A case measured against another runs after it.
set first {}
set later {}
foreach path $paths {
    if {[file exists $path] && [regexp {\n\*\s*expect\s+\S+\s+\S+\s+\S+\s+after\s} [read_file $path]]} {
        lappend later $path
    } else {
        lappend first $path
    }
}
set paths [concat $first $later]
if {![llength $paths] && ![llength $split_names]} {
    puts stderr "no test cases"
    exit 2
}

set work [file join $root build tests bench_figures]
file delete -force $work
file mkdir $work

set results [dict create]
set passed 0
set failed 0
set missed 0
foreach path $paths {
    set name [file rootname [file tail $path]]
    if {![file exists $path]} {
        puts "FAIL $name: no such case"
        incr failed
        continue
    }
    # Expectations: FIGURE VALUE TOLERANCE [after CASE], FIGURE any, or fail FIGURE. A case that misses
    # its values for a known reason stays in with a line "* miss REASON": a value outside its tolerance is
    # printed as a listed miss and does not fail the test; any other problem (a figure not printed, an
    # unreadable expectation) still fails.
    set expects {}
    set miss ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\*\s*expect\s+(.*)$} $line -> expect]} {
            lappend expects [string trim $expect]
        } elseif {[regexp {^\*\s*miss\s+(.*)$} $line -> reason]} {
            set miss [string trim $reason]
        }
    }
    set started [clock milliseconds]
    set figures [run_case $name $path $work]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    dict set results $name $figures

    set problems {}
    if {![llength $expects]} {
        lappend problems "no expectation in the case"
    }
    foreach expect $expects {
        if {[regexp {^fail\s+(\w+)$} $expect -> figure]} {
            if {[dict exists $figures $figure]} {
                lappend problems "$figure = [dict get $figures $figure] printed, a failure expected"
            }
        } elseif {[regexp {^(\w+)\s+any$} $expect -> figure]} {
            if {![dict exists $figures $figure]} {
                lappend problems "$figure not printed"
            }
        } elseif {[regexp {^(\w+)\s+(\S+)\s+(\S+)(?:\s+after\s+(\w+))?$} $expect -> figure want tolerance base]} {
            if {![dict exists $figures $figure]} {
                lappend problems "$figure not printed"
                continue
            }
            set got [dict get $figures $figure]
            if {$base ne ""} {
                if {![dict exists $results $base] || ![dict exists [dict get $results $base] $figure]} {
                    lappend problems "$figure of $base not available"
                    continue
                }
                set got [expr {$got - [dict get [dict get $results $base] $figure]}]
            }
            if {abs($got - $want) > $tolerance} {
                lappend problems "$figure = $got, expected $want +- $tolerance"
            }
        } else {
            lappend problems "unreadable expectation: $expect"
        }
    }
    set off_value [lsearch -all -regexp $problems {^\w+ = \S+, expected }]
    if {[llength $problems] && $miss ne "" && [llength $off_value] == [llength $problems]} {
        puts "miss $name ($seconds s): [join $problems {; }] (listed: $miss)"
        incr missed
    } elseif {[llength $problems]} {
        puts "FAIL $name ($seconds s): [join $problems {; }]"
        incr failed
    } else {
        puts "pass $name ($seconds s)[expr {$miss ne "" ? " (listed as a miss, and now passes)" : ""}]"
        incr passed
    }
}

foreach {name want line} $split_cases {
    if {$name ni $split_names} { continue }
    set raw [file join $root tests cases $name.raw]
    set script [file join $root scripts noise_split.tcl]
    set problems {}
    if {[catch {exec tclsh $script string $raw} got] || ![string is double -strict $got]} {
        lappend problems "string figure unreadable: $got"
    } elseif {abs($got - $want) > 1e-3} {
        lappend problems "string figure $got, expected $want"
    }
    if {[catch {exec tclsh $script groups $raw} split] || [string first $line $split] < 0} {
        lappend problems "split lacks \"$line\""
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
