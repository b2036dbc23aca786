#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Rows of whitespace-separated numbers, at least min_rows of them with min_columns columns each
proc read_columns {path min_columns min_rows} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} { continue }
        if {[llength $words] < $min_columns} {
            close $channel
            fail "$path: a row of [llength $words] columns, $min_columns expected"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                fail "$path: $word is not a number"
            }
        }
        lappend rows $words
    }
    close $channel
    if {[llength $rows] < $min_rows} {
        fail "$path: [llength $rows] rows, at least $min_rows expected"
    }
    return $rows
}

# What the run simulated: signoff names each extracted block in the bench's cells.spice.
proc run_netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line {^\* (\w+), extracted} $text] { lappend names $name }
    set names [lsort $names]
    if {$names eq {gg_dda}} {
        return "extracted core"
    } elseif {$names eq {gg_bias gg_comp gg_dac gg_dda gg_fbstring}} {
        return "all five blocks extracted"
    } elseif {[llength $names]} {
        return "extracted [join $names {, }]"
    }
    return "schematic"
}

proc heading {bench folder path} {
    set when [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
    return "$bench bench, [file tail $folder], $when, [run_netlist $folder]"
}

# Residual histogram: comment lines, the first naming the run; an optional "residual_mv count" line;
# then one bin a row, centres evenly spaced, counts whole and not negative.
proc read_histogram {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set run ""
    set bins {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[string index $line 0] eq "#"} {
            if {$run eq ""} {
                set run [string trim [string range $line 1 end]]
            }
            continue
        }
        if {$line eq "residual_mv count" && ![llength $bins]} { continue }
        set words [regexp -all -inline {\S+} $line]
        lassign $words centre count
        if {[llength $words] != 2 || ![string is double -strict $centre] || ![string is integer -strict $count]
            || $count < 0} {
            fail "$path: unread line: $line"
        }
        lappend bins [list $centre $count]
    }
    if {$run eq ""} {
        fail "$path: no comment line naming its run"
    }
    if {[llength $bins] < 3} {
        fail "$path: [llength $bins] bins, at least 3 expected"
    }
    set width [expr {[lindex $bins 1 0] - [lindex $bins 0 0]}]
    if {$width <= 0} {
        fail "$path: bin centres do not rise"
    }
    for {set index 1} {$index < [llength $bins]} {incr index} {
        set step [expr {[lindex $bins $index 0] - [lindex $bins $index-1 0]}]
        if {abs($step - $width) > 1e-6 * $width} {
            fail "$path: bins unevenly spaced"
        }
    }
    if {[tcl::mathop::+ {*}[lmap bin $bins { lindex $bin 1 }]] == 0} {
        fail "$path: no draws"
    }
    return [list $run $width $bins]
}

proc gnuplot {script variables output} {
    global root
    set settings {}
    dict for {name value} $variables {
        lappend settings "$name='[string map {' ''} $value]'"
    }
    lappend settings "output='[string map {' ''} $output]'"
    if {[catch {exec gnuplot -e [join $settings {; }] [file join $root scripts $script]} message]} {
        fail "gnuplot $script: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        fail "gnuplot $script wrote no $output"
    }
    puts "[file tail $output]: [expr {[file size $output] / 1024}] KB"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

# ARGUMENTS
# RUN_FOLDER is a signoff sim of cal, ac and noise at tt. Every input is read and checked before gnuplot
# sees any; --check-only stops there.
if {![llength $argv]} {
    fail "usage: tclsh scripts/plots.tcl RUN_FOLDER \[--histogram FILE\] \[--output-dir doc\] \[--check-only\]"
}
set run [file normalize [lindex $argv 0]]
set histogram ""
set output_dir [file join $root doc]
set check_only 0
for {set index 1} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        --histogram { set histogram [lindex $argv [incr index]] }
        --output-dir { set output_dir [file normalize [lindex $argv [incr index]]] }
        --check-only { set check_only 1 }
        default { fail "unknown option [lindex $argv $index]" }
    }
}

# INPUTS
set cal_folder [file join $run spec cal tt]
set ac_folder [file join $run spec ac tt]
set noise_folder [file join $run spec noise tt]
set cal_data [file join $cal_folder cal.dat]
set closed_data [file join $ac_folder ac_closed.dat]
set loop_data [file join $ac_folder ac_loop.dat]
set noise_data [file join $noise_folder noise.dat]
read_columns $cal_data 5 100
read_columns $closed_data 2 20
read_columns $loop_data 3 20
read_columns $noise_data 2 20
set cal_heading [heading cal $cal_folder $cal_data]
set ac_heading [heading ac $ac_folder $closed_data]
set noise_heading [heading noise $noise_folder $noise_data]
if {$histogram ne ""} {
    lassign [read_histogram $histogram] sweep_run width bins
}
if {$check_only} {
    puts "inputs read"
    exit 0
}

# PLOTS
file mkdir $output_dir
gnuplot plot_calibration.gp [dict create data $cal_data heading "Power-up calibration: $cal_heading"] \
    [file join $output_dir plot_calibration.png]
gnuplot plot_gain.gp [dict create closed $closed_data loop $loop_data heading "Gain: $ac_heading"] \
    [file join $output_dir plot_gain.png]
gnuplot plot_noise.gp [dict create data $noise_data heading "Input noise: $noise_heading"] \
    [file join $output_dir plot_noise.png]
if {$histogram ne ""} {
    set work [file join $root build plots]
    file mkdir $work
    set channel [open [file join $work histogram.dat] w]
    foreach bin $bins {
        puts $channel [join $bin " "]
    }
    close $channel
    gnuplot plot_histogram.gp [dict create data [file join $work histogram.dat] width $width \
        heading "Residual offset: $sweep_run, model"] [file join $output_dir plot_cal_sweep.png]
}
