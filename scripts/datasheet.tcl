#!/usr/bin/env tclsh
package require Tcl 8.6
package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CONFIGURATION
# Python's tomllib reads each file; an included file's entries come first. Returns a list of
# {table fields}, each entry tagged with the file that it came from.
set toml_reader {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
proc read_config {path {depth 0}} {
    global root toml_reader
    if {$depth > 4} {
        fail "$path: includes nested too deep"
    }
    read_text $path
    if {[catch {exec python3 -c $toml_reader $path 2>@1} json]} {
        fail "$path: unread configuration: [lindex [split $json \n] end]"
    }
    set data [json::json2dict $json]
    set entries {}
    if {[dict exists $data include]} {
        set entries [read_config [file join $root [dict get $data include]] [expr {$depth + 1}]]
    }
    foreach table {library cell corner bench spec} {
        if {![dict exists $data $table]} { continue }
        set list [expr {$table eq "library" ? [list [dict get $data $table]] : [dict get $data $table]}]
        foreach fields $list {
            dict set fields source [file tail $path]
            lappend entries [list $table $fields]
        }
    }
    return $entries
}

# VALUES
# signoff's values.csv: row, where, value, unit, netlist. Returns a dict row -> list of {where value netlist}
# with one value per run: a figure printed twice in one run (a meas and its echo) must agree.
proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: not a values table: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path: unread line: $line"
        }
        lassign $fields row where value unit netlist
        if {![is_number $value]} {
            fail "$path: $row at $where: $value is not a number"
        }
        set seen 0
        if {[dict exists $values $row]} {
            foreach entry [dict get $values $row] {
                lassign $entry other_where other_value
                if {$other_where eq $where} {
                    set scale [expr {max(abs($value), abs($other_value), 1e-12)}]
                    if {abs($value - $other_value) > 1e-3 * $scale} {
                        fail "$path: $row at $where: two values, $other_value and $value"
                    }
                    set seen 1
                }
            }
        }
        if {!$seen} {
            dict lappend values $row [list $where $value $netlist]
        }
    }
    return $values
}

# NETLIST OF A ROW
# signoff's values.csv says for each value what was simulated: "configured" (or "layout") is every cell as
# the configuration gives it, the drawn blocks from their extractions; "schematic" is a run where some cell
# had no layout, which the report's notes name. Command benches run no deck, so their marks are the
# generator's.
proc row_netlist {name} {
    global rows benches command_marks values
    set bench [lindex [split [dict get $rows $name figure] .] 0]
    if {[dict exists $benches $bench command]} {
        if {![dict exists $command_marks $bench]} {
            fail "command bench $bench has no netlist mark in the generator"
        }
        return [dict get $command_marks $bench]
    }
    set known [dict create layout extracted configured extracted schematic $::schematic_mark]
    set marks {}
    foreach entry [dict get $values $name] {
        set mark [lindex $entry 2]
        if {![dict exists $known $mark]} {
            fail "row $name: unknown netlist \"$mark\""
        }
        lappend marks [dict get $known $mark]
    }
    return [join [lsort -unique $marks] " and "]
}

# NUMBERS
# A finite number: Tcl's double also takes nan and inf
proc is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc number {value} {
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    } elseif {$size < 1e-3} {
        return [format %.1e $value]
    } elseif {$size < 10} {
        return [format %.3f $value]
    } elseif {$size < 100} {
        return [format %.2f $value]
    } elseif {$size < 1e4} {
        return [format %.1f $value]
    }
    return [format %.0f $value]
}

proc with_commas {value} {
    set text [format %.0f $value]
    while {[regsub {^(-?\d+)(\d{3})} $text {\1,\2} text]} {}
    return $text
}

# A nominal run at a corner: the corner alone, or with the row's own settings ("tt vdd=1.1", "tt temp=27")
proc nominal_at {corner where} {
    return [expr {$where eq $corner || [regexp "^${corner}( \\w+=\\S+)+\$" $where]}]
}

# ROW STATISTICS
# min and max over every run of the row; typical is the nominal tt run (at the corner's own supply or
# the row's), or the mean of the tt draws, or none when the row never runs at tt.
proc row_summary {row} {
    global values
    if {![dict exists $values $row]} {
        fail "row $row has no value in the run"
    }
    set all {}
    set typical {}
    set draws {}
    foreach entry [dict get $values $row] {
        lassign $entry where value
        lappend all $value
        if {[nominal_at tt $where] || [regexp {^tt, (mean|sigma)} $where]} {
            set typical $value
        } elseif {[regexp {^tt sample \d+$} $where]} {
            lappend draws $value
        }
    }
    set note ""
    if {$typical eq "" && [llength $draws]} {
        set typical [expr {[tcl::mathop::+ {*}$draws] / double([llength $draws])}]
        set note "mean of the draws"
    }
    return [list [tcl::mathfunc::min {*}$all] $typical [tcl::mathfunc::max {*}$all] [llength $all] $note]
}

proc row_runs {row} {
    global values
    set corners {}
    set samples 0
    set others {}
    foreach entry [dict get $values $row] {
        set where [lindex $entry 0]
        if {[regexp {^(\w+) sample \d+$} $where -> corner]} {
            incr samples
            lappend corners $corner
        } elseif {[regexp {^(\w+), (mean|sigma) of (\d+) samples$} $where -> corner statistic count]} {
            return "$statistic of $count draws at $corner"
        } else {
            lappend others $where
        }
    }
    set parts {}
    if {[llength $others] == 5} {
        set supplies [lsort -unique [lmap where $others { regexp -inline {vdd=\S+} $where }]]
        if {$supplies eq {{}}} {
            lappend parts "5 corners"
        } else {
            lappend parts "5 corners at [string map {vdd= {}} [join $supplies]] V"
        }
    } elseif {[llength $others]} {
        lappend parts [join [lmap where $others { regsub { vdd=(\S+)} $where { at \1 V} }] ", "]
    }
    if {$samples} {
        set draw_corners [lmap corner $::corners { expr {$corner in $corners ? $corner : [continue]} }]
        set count [expr {$samples / [llength $draw_corners]}]
        if {[llength $draw_corners] == [llength $::corners]} {
            lappend parts "$count draws at each of [llength $::corners] corners"
        } else {
            lappend parts "$count draws at [join $draw_corners { and }]"
        }
    }
    return [join $parts "; "]
}

proc limit_text {fields} {
    set parts {}
    if {[dict exists $fields min] && [dict exists $fields max]} {
        if {[dict get $fields min] == -[dict get $fields max]} {
            set text "within +-[dict get $fields max]"
        } else {
            set text "[dict get $fields min] to [dict get $fields max]"
        }
    } elseif {[dict exists $fields min]} {
        set text ">= [dict get $fields min]"
    } elseif {[dict exists $fields max]} {
        set text "<= [dict get $fields max]"
    } else {
        fail "row [dict get $fields name] has no limit"
    }
    if {[dict exists $fields stretch] && [dict get $fields stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Whose row it is: the specification's locked file, or the project's own
proc row_owner {name} {
    global locked_rows
    return [expr {$name in $locked_rows ? "specification" : "project"}]
}

# A stretch row gates nothing and has no item in report.json; its verdict is in signoff's table.md, whose
# first column is the row's about text.
proc row_status {name} {
    global statuses rows table_lines
    if {[dict exists $statuses $name]} {
        return [dict get $statuses $name]
    }
    set fields [dict get $rows $name]
    if {[dict exists $fields stretch] && [dict get $fields stretch] eq "true" && [dict exists $fields about]} {
        set found [lsearch -all -inline -exact -index 0 $table_lines [dict get $fields about]]
        if {[llength $found] == 1} {
            set verdict [lindex $found 0 end]
            if {[string match "met *(stretch)" $verdict]} {
                return "met (stretch)"
            } elseif {[string match "missed *(stretch)" $verdict]} {
                return "missed (stretch)"
            }
        }
    }
    fail "row $name has no status in the report"
}

# TABLES
proc electrical_table {} {
    global rows labels left_out run_key
    set lines [list \
        "| figure | runs | min | typ | max | unit | limit | status | netlist | run |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {name fields} $rows {
        if {$name in $left_out} { continue }
        if {![dict exists $labels $name]} {
            fail "row $name has no label in the generator"
        }
        lassign [row_summary $name] low typical high count note
        set runs [row_runs $name]
        if {$note ne ""} {
            append runs " (typ: $note)"
        }
        if {$typical eq ""} {
            set typical_text "no tt run"
        } else {
            set typical_text [number $typical]
        }
        set unit [expr {[dict exists $fields unit] ? [dict get $fields unit] : ""}]
        lappend lines "| [dict get $labels $name] | $runs | [number $low] | $typical_text | [number $high] |\
            $unit | [limit_text $fields], [row_owner $name] | [row_status $name] | [row_netlist $name] |\
            $run_key(macro) |"
    }
    return [join $lines \n]
}

# One line a row, one column a corner, nominal runs only
proc corner_table {names} {
    global rows labels corners left_out
    set lines [list "| figure | [join $corners { | }] | unit | netlist |" \
        "|---|[string repeat ---| [llength $corners]]---|---|"]
    foreach name $names {
        if {![dict exists $rows $name]} {
            fail "no row $name in the configuration"
        }
        set cells {}
        foreach corner $corners {
            set found ""
            foreach entry [dict get $::values $name] {
                lassign $entry where value
                if {[nominal_at $corner $where]} {
                    set found [number $value]
                }
            }
            # A row over draws alone gives the range of its draws at the corner; a row whose corners leave
            # this one out says so; any other gap stops the generator.
            if {$found eq ""} {
                set draws {}
                foreach entry [dict get $::values $name] {
                    lassign $entry where value
                    if {[regexp "^${corner} sample \\d+\$" $where]} { lappend draws $value }
                }
                set fields [dict get $rows $name]
                if {[llength $draws]} {
                    set found "[number [tcl::mathfunc::min {*}$draws]] to [number [tcl::mathfunc::max {*}$draws]]"
                } elseif {[dict exists $fields corners] && $corner ni [dict get $fields corners]} {
                    set found "not run"
                } else {
                    fail "row $name has no nominal run at $corner"
                }
            }
            lappend cells $found
        }
        set fields [dict get $rows $name]
        lappend lines "| [dict get $labels $name] | [join $cells { | }] | [dict get $fields unit] |\
            [row_netlist $name] |"
    }
    return [join $lines \n]
}

proc draws_line {name} {
    global values rows labels
    set draws {}
    foreach entry [dict get $values $name] {
        lassign $entry where value
        if {[regexp {sample \d+$} $where]} {
            lappend draws $value
        }
    }
    if {[llength $draws] < 2} {
        fail "row $name has fewer than two draws"
    }
    set count [llength $draws]
    set mean [expr {[tcl::mathop::+ {*}$draws] / double($count)}]
    set square 0.0
    foreach value $draws {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    return [list $count [tcl::mathfunc::min {*}$draws] $mean [tcl::mathfunc::max {*}$draws] $sigma]
}

proc draws_table {names} {
    global rows labels
    set lines [list "| figure | runs | min | mean | max | sigma | unit | netlist |" "|---|---|---|---|---|---|---|---|"]
    foreach name $names {
        lassign [draws_line $name] count low mean high sigma
        set fields [dict get $rows $name]
        lappend lines "| [dict get $labels $name] | [row_runs $name] | [number $low] | [number $mean] |\
            [number $high] | [number $sigma] | [dict get $fields unit] | [row_netlist $name] |"
    }
    return [join $lines \n]
}

# AREA
# Each block's outline and the macro's, from the LVS of its own sign-off run
proc block_area {name} {
    global block_reports
    set report [dict get $block_reports $name]
    if {![dict exists $report figures $name.area_um2]} {
        fail "the run of $name has no $name.area_um2"
    }
    set area [dict get $report figures $name.area_um2]
    if {![string is double -strict $area] || $area <= 0} {
        fail "the run of $name: $name.area_um2 = $area"
    }
    return $area
}

proc area_table {} {
    global leaves macro_cell run_key
    set lines [list "| block | area (um^2) | from |" "|---|---|---|"]
    set sum 0.0
    foreach leaf $leaves {
        set area [block_area $leaf]
        set sum [expr {$sum + $area}]
        lappend lines "| $leaf | [with_commas $area] | LVS, $run_key($leaf) |"
    }
    lappend lines "| the five blocks | [with_commas $sum] | their sum |"
    lappend lines "| $macro_cell, the analog macro | [with_commas [block_area $macro_cell]] | LVS, $run_key($macro_cell) |"
    return [join $lines \n]
}

# GAIN TAPS
# Each corner's taps run prints gain_tap0 to gain_tap7 in its log.
proc taps_table {} {
    global corners run_folder run_key
    set lines [list "| corner | [join [lmap tap {0 1 2 3 4 5 6 7} { string cat "tap $tap" }] { | }] | step min (%) | step max (%) |" \
        "|---|[string repeat ---| 10]"]
    foreach corner $corners {
        set path [file join $run_folder spec taps $corner run.log]
        set gains [dict create]
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*gain_tap([0-7])\s*=\s*(\S+)\s*$} $line -> tap value]} {
                if {![is_number $value]} {
                    fail "$path: gain_tap$tap = $value is not a number"
                }
                dict set gains $tap $value
            }
        }
        set cells {}
        set steps {}
        foreach tap {0 1 2 3 4 5 6 7} {
            if {![dict exists $gains $tap]} {
                fail "$path: no gain_tap$tap"
            }
            lappend cells [number [dict get $gains $tap]]
            if {$tap} {
                lappend steps [expr {100.0 * ([dict get $gains $tap] / [dict get $gains [expr {$tap - 1}]] - 1)}]
            }
        }
        lappend lines "| $corner | [join $cells { | }] | [number [tcl::mathfunc::min {*}$steps]] |\
            [number [tcl::mathfunc::max {*}$steps]] |"
    }
    return [join $lines \n]
}

# OFFSET DRIFT
# The residual after a calibration at 27 C, read at 0 C and at 70 C with the code held; the drift is
# the slope between the two.
proc drift_table {cold hot} {
    global corners values rows
    set lines [list "| corner | at 0 C (mV) | at 70 C (mV) | drift (uV/C) |" "|---|---|---|---|"]
    foreach corner $corners {
        set pair {}
        foreach name [list $cold $hot] {
            if {![dict exists $values $name]} {
                fail "row $name has no value in the run"
            }
            set found ""
            foreach entry [dict get $values $name] {
                if {[nominal_at $corner [lindex $entry 0]]} { set found [lindex $entry 1] }
            }
            if {$found eq ""} {
                fail "row $name has no nominal run at $corner"
            }
            lappend pair $found
        }
        lassign $pair low high
        lappend lines "| $corner | [number $low] | [number $high] | [number [expr {1000.0 * ($high - $low) / 70}]] |"
    }
    return [join $lines \n]
}

# MODEL SWEEP
# doc/cal_sweep.md holds its figures as "name = number" lines and names its run on a line
# "run: ...". Every figure below must be there.
set sweep_figures {
    sweep_draws          "amplifier and bridge draws"                          ""
    sweep_yield_pct      "draws with the residual offset within +-0.75 mV"     "%"
    sweep_residual_sigma_mv "residual offset after calibration, sigma"         "mV"
    sweep_residual_max_mv "residual offset after calibration, largest"         "mV"
    sweep_offset_sigma_mv "offset before trim, sigma"                          "mV"
    sweep_linearity_pct  "nonlinearity over +-15,000 microstrain, of full scale" "%"
}

proc read_sweep {path} {
    global sweep_figures
    set figures [dict create]
    set run ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path: $name = $value is not a number"
            }
            dict set figures $name $value
        } elseif {[regexp {^run: (.+)$} $line -> text]} {
            set run [string trim $text]
        }
    }
    if {$run eq ""} {
        fail "$path: no line naming its run"
    }
    set lines [list "| figure | value | unit |" "|---|---|---|"]
    foreach {name label unit} $sweep_figures {
        if {![dict exists $figures $name]} {
            fail "$path: no figure $name"
        }
        lappend lines "| $label | [number [dict get $figures $name]] | $unit |"
    }
    return [list [join $lines \n] $run]
}

# LABELS
# A row with no label here stops the generator, so that a new row is never left out unseen.
set labels {
    offset_after_trim               "residual input offset after calibration"
    done_time                       "done after the supply crosses 1.1 V"
    supply_current                  "supply current after calibration, bridge excluded"
    cmrr_50hz                       "CMRR at 50 Hz, at the calibrated code"
    noise_1khz                      "input noise density at 1 kHz"
    phase_margin                    "phase margin into 20 pF"
    thd_1khz                        "THD, 18 mV peak-to-peak at 1 kHz"
    bandwidth                       "closed-loop bandwidth into 20 pF"
    comparator_offset_sigma         "comparator offset, sigma"
    dac_code0                       "DAC output at code 0"
    dac_code127                     "DAC output at code 127"
    dac_dnl                         "DAC DNL"
    gain_typical                    "gain at 1 kHz, tap 4"
    gain                            "gain at 1 kHz, tap 4"
    bias_startup                    "bias reference current after start-up"
    model_code                      "model's final code against the transistors'"
    logic_bench                     "calibration logic bench, failures"
    logic_reset                     "logic outputs unknown after reset"
    flow_routed                     "routed logic, DRC violations"
    flow_setup_slack                "routed logic, setup slack"
    flow_hold_slack                 "routed logic, hold slack"
    noise_integrated                "input noise, 1 Hz to 2 kHz"
    cmrr_50hz_stretch               "CMRR at 50 Hz, at the calibrated code"
    headroom_feedback_pair          "feedback pair's source-drain headroom"
    headroom_feedback_pair_low_supply "feedback pair's source-drain headroom"
    headroom_sense_tail             "sense tail's source-drain headroom"
    comparator_offset_mean          "comparator offset, mean"
    gain_mismatch                   "gain at 1 kHz over draws"
    cmrr_corners                    "CMRR at 50 Hz, at the calibrated code"
    cmrr_low_supply                 "CMRR at 50 Hz, at the calibrated code"
    gain_mismatch_low_supply        "gain at 1 kHz over draws"
    loop_gain                       "loop gain T0 at 1 Hz"
    mirror_balance                  "mirror balance Y - X"
    cmrr_mismatch_corners           "CMRR at 50 Hz, at the calibrated code"
    cmrr_full_scale                 "CMRR at 50 Hz, +-9 mV of DC input after calibration"
    fb_thevenin                     "FB's Thevenin resistance at 1 kHz"
    ref_thevenin                    "REF's Thevenin resistance at 1 kHz, worst code"
    cmrr_cold_high_supply           "CMRR at 50 Hz, at the calibrated code"
    residual_offset_low_supply      "residual offset, calibrated at 1.2 V, read at 1.1 V"
    residual_offset_high_supply     "residual offset, calibrated at 1.2 V, read at 1.3 V"
    offset_before_trim              "input offset before trim, code 64"
    offset_before_trim_mismatch     "input offset before trim, code 64"
    gain_tap0                       "gain at 1 kHz, tap 0"
    gain_tap7                       "gain at 1 kHz, tap 7"
    gain_tap_step_min               "smallest step between adjacent taps"
    gain_tap_step_max               "largest step between adjacent taps"
    drift_residual_cold             "residual offset, calibrated at 27 C, read at 0 C"
    drift_residual_hot              "residual offset, calibrated at 27 C, read at 70 C"
    dac_dnl_mismatch                "DAC DNL over draws"
    model_code_typical              "model's final code against the transistors', at tt"
    supply_current_corners          "supply current after calibration at every corner, bridge excluded"
    standby_current                 "standby current, EN low"
    standby_current_hot             "standby current, EN low, at ff, 70 C, 1.3 V"
    standby_out_low                 "OUT with EN low"
    done_after_enable               "done after EN rises, after a power-down in mid-search"
    residual_after_enable           "residual input offset after a power-down and power-up by EN"
    psrr_50hz                       "supply rejection at 50 Hz, input-referred"
    psrr_1khz                       "supply rejection at 1 kHz, input-referred"
    psrr_100khz                     "supply rejection at 100 kHz, input-referred"
}

# Command benches run no deck, so their figures are marked here.
set command_marks {
    model "model"
    logic "RTL around the model"
    flow  "routed logic"
}

# ARGUMENTS
# Every path has a default. --without-model leaves out the rows of benches that the configuration does not
# have yet, and the sweep, and says so in the datasheet; without it a missing input stops the generator.
set options [dict create \
    --config signoff/gimgauge.toml --run build/signoff/gimgauge --blocks build/signoff \
    --sweep doc/cal_sweep.md --template scripts/datasheet_template.md --output doc/datasheet.md]
set without_model 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    if {$option eq "--without-model"} {
        set without_model 1
    } elseif {[dict exists $options $option] && $index + 1 < [llength $argv]} {
        dict set options $option [lindex $argv [incr index]]
    } else {
        fail "unknown option $option"
    }
}
proc option_path {name} {
    global options root
    set path [dict get $options $name]
    return [expr {[file pathtype $path] eq "relative" ? [file join $root $path] : $path}]
}

# INPUTS
set config [read_config [option_path --config]]
set rows [dict create]
set benches [dict create]
set leaves {}
set corners {}
foreach entry $config {
    lassign $entry table fields
    switch -- $table {
        spec {
            if {[dict exists $rows [dict get $fields name]]} {
                fail "row [dict get $fields name] twice in the configuration"
            }
            dict set rows [dict get $fields name] $fields
        }
        bench { dict set benches [dict get $fields name] $fields }
        library { set leaves [dict get $fields cells] }
        corner { lappend corners [dict get $fields name] }
    }
}
if {![llength $leaves] || ![llength $corners] || ![dict size $rows]} {
    fail "the configuration names no blocks, corners or rows"
}

# Rows of the specification's locked limits, which the configuration includes
set locked_rows {}
foreach entry $config {
    lassign $entry table fields
    if {$table eq "spec" && [string match *.limits.toml [dict get $fields source]]} {
        lappend locked_rows [dict get $fields name]
    }
}
if {![llength $locked_rows]} {
    fail "the configuration includes no limits file with rows"
}

# Rows whose bench is not built yet: left out only on request
set left_out {}
dict for {name fields} $rows {
    set bench [lindex [split [dict get $fields figure] .] 0]
    if {![dict exists $benches $bench]} {
        if {!$without_model} {
            fail "row $name: no bench $bench in the configuration"
        }
        lappend left_out $name
    }
}

set run_folder [option_path --run]
set report_path [file join $run_folder report.json]
set values_path [file join $run_folder spec values.csv]
set report [json::json2dict [read_text $report_path]]
set values [read_values $values_path]
if {[file mtime $values_path] > [file mtime $report_path]} {
    fail "$values_path is newer than its report: another run wrote it"
}
# The cells that some run took from SPICE: where they are all the kit's, the blocks were extracted.
set spice_cells {}
if {![dict exists $report checks spec notes]} { fail "$report_path: its spec check has no notes" }
foreach note [dict get $report checks spec notes] {
    if {[regexp {^([^:]+): simulated from the SPICE netlist} $note -> cells]} {
        foreach cell [split $cells ,] { lappend spice_cells [string trim $cell] }
    }
}
set spice_cells [lsort -unique $spice_cells]
if {[llength $spice_cells] && [llength [lsearch -all -inline -not $spice_cells sky130_*]] == 0} {
    set schematic_mark "extracted, kit cells from SPICE"
} else {
    set schematic_mark "schematic"
}
set statuses [dict create]
foreach item [dict get $report checks spec items] {
    set status [dict get $item status]
    set name [dict get $item name]
    set stretch [expr {[dict exists $rows $name] && [dict exists [dict get $rows $name] stretch]}]
    if {$status eq "pass"} {
        dict set statuses $name "met"
    } elseif {$stretch} {
        dict set statuses $name "missed (stretch)"
    } elseif {[dict exists $item pending]} {
        dict set statuses $name "missed, open"
    } else {
        dict set statuses $name "missed"
    }
}
set table_lines {}
foreach line [split [read_text [file join $run_folder spec table.md]] \n] {
    if {[regexp {^\|(.*)\|$} $line -> inner]} {
        lappend table_lines [lmap cell [split $inner |] { string trim $cell }]
    }
}
set macro_time [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M" -timezone :UTC]
set macro_verdict [dict get $report verdict]

# Each block's own sign-off run, and the analog macro's, in the folders that signoff names after them
set macro_cell gg_analog
set block_reports [dict create]
set runs [list "| run | what | finished (UTC) | verdict |" "|---|---|---|---|" \
    "| R1 | `signoff run [dict get $options --config]` | $macro_time | $macro_verdict |"]
set run_key(macro) R1
foreach name [list $macro_cell {*}$leaves] {
    set path [file join [option_path --blocks] $name report.json]
    dict set block_reports $name [json::json2dict [read_text $path]]
    set run_key($name) R[expr {[llength $runs] - 1}]
    set time [clock format [file mtime $path] -format "%Y-%m-%d %H:%M" -timezone :UTC]
    lappend runs "| $run_key($name) | `signoff run signoff/$name.toml` | $time |\
        [dict get $block_reports $name verdict] |"
}
set run_key(sweep) R[expr {[llength $runs] - 1}]

if {$without_model} {
    set sweep_text "The model's sweep is not in this edition: `make cal-sweep` has not run yet."
} else {
    lassign [read_sweep [option_path --sweep]] sweep_table sweep_run
    set sweep_text "From the model's sweep ($run_key(sweep)).\n\n$sweep_table\n\n"
    append sweep_text "!\[Residual offset over the model's draws\](plot_cal_sweep.png)"
    lappend runs "| $run_key(sweep) | $sweep_run | | |"
}

# TEMPLATE
# Markers: {{electrical}}, {{area}}, {{runs}}, {{sweep}}, {{left_out}}, {{corners ROW ...}},
# {{draws ROW ...}}, {{taps}}, {{drift COLD HOT}}, {{macro_area}}, {{macro_run}}
if {[llength $left_out]} {
    set left_out_text "Left out of this edition, because their benches are not built yet: [join $left_out {, }]."
} else {
    set left_out_text "Every row of the configuration is in the table."
}
set text [read_text [option_path --template]]
set output {}
set position 0
foreach {match inner} [regexp -all -inline -indices {\{\{([^{}]+)\}\}} $text] {
    append output [string range $text $position [expr {[lindex $match 0] - 1}]]
    set position [expr {[lindex $match 1] + 1}]
    set words [string range $text {*}$inner]
    set marker [lindex $words 0]
    switch -- $marker {
        electrical { append output [electrical_table] }
        area { append output [area_table] }
        macro_area { append output [with_commas [block_area $macro_cell]] }
        taps { append output [taps_table] }
        drift { append output [drift_table {*}[lrange $words 1 end]] }
        runs { append output [join $runs \n] }
        sweep { append output $sweep_text }
        left_out { append output $left_out_text }
        macro_run { append output "$run_key(macro), `signoff run [dict get $options --config]` of $macro_time UTC" }
        corners { append output [corner_table [lrange $words 1 end]] }
        draws { append output [draws_table [lrange $words 1 end]] }
        default { fail "unknown marker $words in the template" }
    }
}
append output [string range $text $position end]

# Every picture that the datasheet shows must lie beside it.
foreach {match picture} [regexp -all -inline {!\[[^\]]*\]\(([^)]+)\)} $output] {
    if {![file isfile [file join [file dirname [option_path --output]] $picture]]} {
        fail "no picture $picture beside [dict get $options --output]"
    }
}

set header "<!-- Generated by scripts/datasheet.tcl from scripts/datasheet_template.md and the runs named below; edit those, not this file. -->"
set channel [open [option_path --output] w]
puts -nonewline $channel "$header\n$output"
close $channel
