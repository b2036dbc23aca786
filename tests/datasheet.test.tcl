#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests datasheet]
file delete -force $work
file mkdir $work

source [file join [file dirname [file normalize [info script]]] check.tcl]

proc report {name problems} {
    global passed failed
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "pass $name"
        incr passed
    }
}

# GENERATOR
# Each case lays out a run folder from the fixtures, changes what it names, runs the generator and
# checks its exit and its output. The report is always written after the values, as signoff does.
# Each block's own run: its area from LVS
set block_areas {gg_analog 160000 gg_bias 2000 gg_dda 74409.1348 gg_fbstring 5000 gg_dac 30000 gg_comp 1500}
# Every corner's taps log: steps 0.690 %, 0.685 %, 0.680 %, 0.676 %, 0.671 %, 1.000 % and 0.990 %
set tap_gains {29.0 29.2 29.4 29.6 29.8 30.0 30.3 30.6}

proc lay_out {name} {
    global cases work block_areas tap_gains
    set folder [file join $work $name]
    file mkdir [file join $folder run spec]
    file copy [file join $cases datasheet_values.csv] [file join $folder run spec values.csv]
    file copy [file join $cases datasheet_table.md] [file join $folder run spec table.md]
    file copy [file join $cases datasheet_report.json] [file join $folder run report.json]
    foreach {block area} $block_areas {
        file mkdir [file join $folder blocks $block]
        write_file [file join $folder blocks $block report.json] \
            "{\"name\": \"$block\", \"verdict\": \"PASS\", \"figures\": {\"$block.area_um2\": $area}}\n"
    }
    foreach corner {tt ss_cold ss_hot ff_hot ff_hot_1v1} {
        file mkdir [file join $folder run spec taps $corner]
        set log "Circuit: taps\n"
        foreach tap {0 1 2 3 4 5 6 7} gain $tap_gains {
            append log "gain_tap$tap = $gain\n"
        }
        write_file [file join $folder run spec taps $corner run.log] $log
    }
    set now [clock seconds]
    file mtime [file join $folder run spec values.csv] [expr {$now - 60}]
    file mtime [file join $folder run report.json] $now
    return $folder
}

proc generate {folder arguments} {
    global root cases
    set command [list tclsh [file join $root scripts datasheet.tcl] \
        --config tests/cases/datasheet_config.toml --run [file join $folder run] \
        --blocks [file join $folder blocks] --template tests/cases/datasheet_template.md \
        --output [file join $folder datasheet.md]]
    set status [catch {exec {*}$command {*}$arguments 2>@1} message]
    set text ""
    if {[file exists [file join $folder datasheet.md]]} {
        set text [read_file [file join $folder datasheet.md]]
    }
    return [list $status $message $text]
}

proc expect_lines {name result lines} {
    lassign $result status message text
    set problems {}
    if {$status} {
        lappend problems "failed: $message"
    }
    foreach line $lines {
        if {[string first $line $text] < 0} {
            lappend problems "no line \"$line\""
        }
    }
    report $name $problems
}

proc expect_failure {name result words} {
    lassign $result status message text
    set problems {}
    if {!$status} {
        lappend problems "passed, a failure expected"
    } elseif {[string first $words $message] < 0} {
        lappend problems "failed without \"$words\": $message"
    }
    if {$text ne ""} {
        lappend problems "wrote a datasheet"
    }
    report $name $problems
}

proc edit_file {path from to} {
    set text [read_file $path]
    if {[string first $from $text] < 0} {
        error "$path has no \"$from\""
    }
    set mtime [file mtime $path]
    write_file $path [string map [list $from $to] $text]
    file mtime $path $mtime
}

# Known answers: gain min 29.5, typ 30.0 (printed twice at tt), max 30.5; the bandwidth's largest value
# comes first in the file and its smallest in the middle; a stretch row missed; three draws at tt; the
# drift up at tt and down at ff_hot; the blocks' areas and their sum; the taps' steps.
set folder [lay_out known]
expect_lines generator_known [generate $folder --without-model] {
    "| gain at 1 kHz, tap 4 | 5 corners | 29.50 | 30.00 | 30.50 | V/V | 28.8 to 31.2, specification | met | extracted | R1 |"
    "| closed-loop bandwidth into 20 pF | 5 corners | 27.00 | 36.00 | 49.00 | kHz | >= 20, specification | met | extracted | R1 |"
    "| DAC DNL | tt | 5.1e-05 | 5.1e-05 | 5.1e-05 | LSB | <= 0.5, specification | met | schematic | R1 |"
    "| 25.10 | 33.60 | 35.90 | dB | >= 95 (stretch), specification | missed (stretch) |"
    "| gain at 1 kHz over draws | 3 draws at tt (typ: mean of the draws) | 29.50 | 29.90 | 30.30 | V/V | 28.8 to 31.2, project | missed, open |"
    "| gain at 1 kHz, tap 4 | 30.00 | 29.50 | 30.50 | 29.90 | 30.10 | V/V | extracted |"
    "| gain at 1 kHz over draws | 3 draws at tt | 29.50 | 29.90 | 30.30 | 0.400 | V/V | extracted |"
    "| residual offset, calibrated at 27 C, read at 0 C | 5 corners | -0.120 | 0.080 | 0.200 | mV | within +-0.75, project | met | extracted | R1 |"
    "Left out of this edition, because their benches are not built yet: model_code."
    "| tt | 0.080 | 0.175 | 1.357 |"
    "| ss_cold | -0.120 | 0.050 | 2.429 |"
    "| ff_hot | 0.200 | -0.010 | -3.000 |"
    "| tt | 29.00 | 29.20 | 29.40 | 29.60 | 29.80 | 30.00 | 30.30 | 30.60 | 0.671 | 1.000 |"
    "Macro 160,000 um^2."
    "| gg_dda | 74,409 | LVS, R4 |"
    "| gg_comp | 1,500 | LVS, R7 |"
    "| the five blocks | 112,909 | their sum |"
    "| gg_analog, the analog macro | 160,000 | LVS, R2 |"
    "| R4 | `signoff run signoff/gg_dda.toml` |"
    "The model's sweep is not in this edition"
}

set folder [lay_out full]
write_file [file join $folder plot_cal_sweep.png] ""
expect_lines generator_full [generate $folder [list --config tests/cases/datasheet_config_full.toml \
    --sweep tests/cases/datasheet_cal_sweep.md]] {
    "| model's final code against the transistors' | 5 corners | 0 | 0 | 1.000 | codes | <= 1, specification | met | model | R1 |"
    "| draws with the residual offset within +-0.75 mV | 99.50 | % |"
    "| nonlinearity over +-15,000 microstrain, of full scale | 0.120 | % |"
    "| R8 | make cal-sweep of 2026-12-23 10:00 UTC, model | | |"
    "!\[Residual offset over the model's draws\](plot_cal_sweep.png)"
    "Every row of the configuration is in the table."
}

set folder [lay_out no_histogram]
expect_failure generator_no_histogram [generate $folder [list --config tests/cases/datasheet_config_full.toml \
    --sweep tests/cases/datasheet_cal_sweep.md]] "no picture plot_cal_sweep.png"

set folder [lay_out no_sweep]
expect_failure generator_no_sweep [generate $folder [list --config tests/cases/datasheet_config_full.toml \
    --sweep tests/cases/datasheet_no_such_sweep.md]] "missing"

set folder [lay_out short_sweep]
expect_failure generator_short_sweep [generate $folder [list --config tests/cases/datasheet_config_full.toml \
    --sweep tests/cases/datasheet_cal_sweep_short.md]] "no figure sweep_linearity_pct"

set folder [lay_out no_model_bench]
expect_failure generator_no_model_bench [generate $folder {}] "no bench model"

set folder [lay_out missing_row]
set path [file join $folder run spec values.csv]
set mtime [file mtime $path]
write_file $path [join [lsearch -all -inline -not [split [read_file $path] \n] bandwidth,*] \n]
file mtime $path $mtime
expect_failure generator_missing_row [generate $folder --without-model] "row bandwidth has no value"

set folder [lay_out garbled_value]
edit_file [file join $folder run spec values.csv] "ss_hot,30.5," "ss_hot,thirty,"
expect_failure generator_garbled_value [generate $folder --without-model] "is not a number"

set folder [lay_out two_values]
edit_file [file join $folder run spec values.csv] "gain,tt,30.0001," "gain,tt,31.0,"
expect_failure generator_two_values [generate $folder --without-model] "two values"

set folder [lay_out values_newer]
file mtime [file join $folder run spec values.csv] [expr {[clock seconds] + 60}]
expect_failure generator_values_newer [generate $folder --without-model] "newer than its report"

set folder [lay_out no_report]
file delete [file join $folder run report.json]
expect_failure generator_no_report [generate $folder --without-model] "missing"

# A run whose only cells from SPICE are the kit's marks its rows extracted; a report without the spec
# check's notes fails.
set folder [lay_out kit_spice]
edit_file [file join $folder run report.json] "gg_dac: simulated" "sky130_fd_sc_hd__buf_2: simulated"
expect_lines generator_kit_spice [generate $folder --without-model] \
    [list "| DAC DNL | tt | 5.1e-05 | 5.1e-05 | 5.1e-05 | LSB | <= 0.5, specification | met | extracted, kit cells from SPICE | R1 |"]
set folder [lay_out no_notes]
edit_file [file join $folder run report.json] "\"notes\"" "\"remarks\""
expect_failure generator_no_notes [generate $folder --without-model] "notes"

set folder [lay_out no_area]
edit_file [file join $folder blocks gg_dda report.json] "gg_dda.area_um2" "gg_dda.width_um"
expect_failure generator_no_area [generate $folder --without-model] "no gg_dda.area_um2"

set folder [lay_out no_block_run]
file delete [file join $folder blocks gg_analog report.json]
expect_failure generator_no_block_run [generate $folder --without-model] "missing"

set folder [lay_out no_tap]
edit_file [file join $folder run spec taps ss_hot run.log] "gain_tap5 = 30.0" "gain_tap5 30.0"
expect_failure generator_no_tap [generate $folder --without-model] "no gain_tap5"

set folder [lay_out garbled_tap]
edit_file [file join $folder run spec taps ff_hot run.log] "gain_tap2 = 29.4" "gain_tap2 = nan"
expect_failure generator_garbled_tap [generate $folder --without-model] "is not a number"

set folder [lay_out no_taps_run]
file delete -force [file join $folder run spec taps tt]
expect_failure generator_no_taps_run [generate $folder --without-model] "missing"

set folder [lay_out no_drift_corner]
set path [file join $folder run spec values.csv]
set mtime [file mtime $path]
write_file $path [join [lsearch -all -inline -not [split [read_file $path] \n] "drift_residual_hot,ss_hot*"] \n]
file mtime $path $mtime
expect_failure generator_no_drift_corner [generate $folder --without-model] "drift_residual_hot has no nominal run at ss_hot"

set folder [lay_out unknown_netlist]
edit_file [file join $folder run spec values.csv] "gain,ss_cold,29.5,V/V,layout" "gain,ss_cold,29.5,V/V,drawn"
expect_failure generator_unknown_netlist [generate $folder --without-model] "unknown netlist"

set folder [lay_out no_label]
set config [file join $folder config.toml]
write_file $config "[read_file [file join $cases datasheet_config.toml]]
\[\[spec\]\]
name = \"unlabelled\"
figure = \"ac.gain_1k\"
min = 1
unit = \"V/V\"
"
set path [file join $folder run spec values.csv]
set mtime [file mtime $path]
write_file $path "[read_file $path]unlabelled,tt,30,V/V,schematic\n"
file mtime $path $mtime
expect_failure generator_no_label [generate $folder [list --without-model --config $config]] \
    "row unlabelled has no label"

set folder [lay_out unread_config]
set config [file join $folder config.toml]
write_file $config "[read_file [file join $cases datasheet_config.toml]]\ncells = \[\"gg_bias\",\n"
expect_failure generator_unread_config [generate $folder [list --without-model --config $config]] "unread"

# HISTOGRAM
# The plot script's reader, without gnuplot; its fail is turned into an error here.
source [file join $root scripts plots.tcl]
proc fail {message} {
    error $message
}
set problems {}
if {[catch {read_histogram [file join $cases histogram_known.txt]} histogram]} {
    lappend problems $histogram
} else {
    lassign $histogram run width bins
    if {$run ne "make cal-sweep of 2026-12-23 10:00 UTC, 20 draws (histogram test)"} {
        lappend problems "run \"$run\""
    }
    if {abs($width - 0.05) > 1e-9} { lappend problems "bin width $width, expected 0.05" }
    if {[llength $bins] != 5 || [lindex $bins 2] ne {0.00 7}} { lappend problems "bins $bins" }
}
report histogram_known $problems

foreach {name words} {
    histogram_no_run "no comment line naming its run"
    histogram_garbled "unread line"
    histogram_uneven "unevenly spaced"
    histogram_missing "missing"
} {
    set problems {}
    if {![catch {read_histogram [file join $cases $name.txt]} message]} {
        lappend problems "passed, a failure expected"
    } elseif {[string first $words $message] < 0} {
        lappend problems "failed without \"$words\": $message"
    }
    report $name $problems
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
