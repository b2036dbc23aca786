#!/usr/bin/env tclsh
package require Tcl 8.6
package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts area.tcl]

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
# The subset of TOML that the configurations use: tables, arrays of tables, and key = value on one line.
# Returns a list of {table fields} in file order, an included file's entries where it is included.
proc read_config {path {depth 0}} {
    global root
    if {$depth > 4} {
        fail "$path: includes nested too deep"
    }
    set entries {}
    set table ""
    set fields [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            lappend entries [list $table $fields]
            set table $name
            set fields [dict create]
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            set value [string trim $value]
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                set value $text
            } elseif {[string is double -strict $value] || $value in {true false}} {
            } elseif {[regexp {^\[.*\]$} $value] || [regexp {^\{.*\}$} $value]} {
            } else {
                fail "$path:$number: unread value: $line"
            }
            if {$table eq "" && $key eq "include"} {
                set entries [concat $entries [read_config [file join $root $value] [expr {$depth + 1}]]]
                continue
            }
            dict set fields $key $value
        } else {
            fail "$path:$number: unread line: $line"
        }
    }
    lappend entries [list $table $fields]
    set tagged {}
    foreach entry $entries {
        lassign $entry table fields
        if {$table eq ""} { continue }
        if {![dict exists $fields source]} {
            dict set fields source [file tail $path]
        }
        lappend tagged [list $table $fields]
    }
    return $tagged
}

# Strings of an inline TOML array: ["tt", "ss_cold"] -> tt ss_cold
proc toml_strings {value} {
    return [regexp -all -inline {[^",\[\]\s]+} $value]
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
        if {![string is double -strict $value]} {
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

# NETLIST OF A BENCH
# signoff's csv marks every row of a configuration with undrawn blocks "schematic". A bench whose deck
# reaches a block with a layout key simulates that block's extraction, so the mark comes from the
# configuration: the leaf blocks that the deck and its includes instantiate, and which of them are drawn.
# Returns a dict: "" -> the deck's own instances, NAME -> the instances inside subcircuit NAME.
proc deck_instances {path {instances {}} {depth 0}} {
    global root
    if {$depth > 6} {
        fail "$path: includes nested too deep"
    }
    set current ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> include]} {
            set include [string map [list {$ROOT} $root] $include]
            if {[file pathtype $include] eq "relative"} {
                set include [file join $root $include]
            }
            set instances [deck_instances $include $instances [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict lappend instances $current
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {[regexp -nocase {^x\S*\s.*\s(\S+)$} $line -> name] && ![string match *=* $name]} {
            dict lappend instances $current [string tolower $name]
        }
    }
    return $instances
}

# The leaf blocks that a list of instances reaches, through the subcircuits defined beside them
proc reached_leaves {instances names {depth 0}} {
    global leaves
    if {$depth > 10} {
        fail "subcircuits nested too deep"
    }
    set reached {}
    foreach name $names {
        if {$name in $leaves} {
            lappend reached $name
        } elseif {[dict exists $instances $name]} {
            set reached [concat $reached [reached_leaves $instances [dict get $instances $name] [expr {$depth + 1}]]]
        }
    }
    return [lsort -unique $reached]
}

proc bench_netlist {bench} {
    global benches leaves drawn command_marks root
    if {![dict exists $benches $bench]} {
        fail "no bench $bench in the configuration"
    }
    set fields [dict get $benches $bench]
    if {[dict exists $fields command]} {
        if {![dict exists $command_marks $bench]} {
            fail "command bench $bench has no netlist mark in the generator"
        }
        return [dict get $command_marks $bench]
    }
    set instances [deck_instances [file join $root [dict get $fields deck]]]
    if {![dict exists $instances ""]} {
        fail "bench $bench: its deck instantiates nothing"
    }
    set reached [reached_leaves $instances [dict get $instances ""]]
    if {![llength $reached]} {
        fail "bench $bench reaches none of the blocks"
    }
    set extracted [lmap name $reached { expr {$name in $drawn ? $name : [continue]} }]
    if {![llength $extracted]} {
        return "schematic"
    } elseif {[llength $extracted] == [llength $reached]} {
        return "extracted"
    } elseif {$extracted eq {gg_dda}} {
        return "extracted core"
    }
    return "extracted [join $extracted {, }]"
}

# NUMBERS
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
        if {$where eq "tt" || [regexp {^tt vdd=} $where] || [regexp {^tt, (mean|sigma)} $where]} {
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
        set figure [dict get $fields figure]
        set bench [lindex [split $figure .] 0]
        set unit [expr {[dict exists $fields unit] ? [dict get $fields unit] : ""}]
        lappend lines "| [dict get $labels $name] | $runs | [number $low] | $typical_text | [number $high] |\
            $unit | [limit_text $fields], [row_owner $name] | [row_status $name] | [bench_netlist $bench] |\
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
                if {$where eq $corner || [regexp "^$corner vdd=\\S+\$" $where]} {
                    set found [number $value]
                }
            }
            if {$found eq ""} {
                fail "row $name has no nominal run at $corner"
            }
            lappend cells $found
        }
        set fields [dict get $rows $name]
        set bench [lindex [split [dict get $fields figure] .] 0]
        lappend lines "| [dict get $labels $name] | [join $cells { | }] | [dict get $fields unit] |\
            [bench_netlist $bench] |"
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
        set bench [lindex [split [dict get $fields figure] .] 0]
        lappend lines "| [dict get $labels $name] | [row_runs $name] | [number $low] | [number $mean] |\
            [number $high] | [number $sigma] | [dict get $fields unit] | [bench_netlist $bench] |"
    }
    return [join $lines \n]
}

# AREA
# A drawn block's area is its drawn outline from LVS. Each undrawn block is the outline of its devices
# (scripts/area.tcl) times the core's own ratio of drawn area to device outline; MIM capacitors sit over
# the devices, so a block counts the larger of its devices and its MIM.
proc area_table {} {
    global core_area block_area drawn leaves root run_key
    set cells [dict create]
    foreach leaf $leaves {
        set path [file join $root cells $leaf.spice]
        if {[catch {cell_area [read_subcircuits $path] $leaf} areas]} {
            fail "area of $leaf: $areas"
        }
        dict set cells $leaf $areas
    }
    if {"gg_dda" ni $drawn} {
        fail "the overhead is taken from the drawn core gg_dda, and the drawn blocks are: $drawn"
    }
    lassign [dict get $cells gg_dda] front mim
    set overhead [expr {$core_area / max($front, $mim)}]
    set lines [list "| block | devices (um^2) | MIM (um^2) | area (um^2) | from |" "|---|---|---|---|---|"]
    set total 0.0
    foreach leaf $leaves {
        lassign [dict get $cells $leaf] front mim
        if {$leaf eq "gg_dda"} {
            set area $core_area
            set from "LVS of the drawn block, $run_key(core)"
        } elseif {$leaf in $drawn} {
            set area [dict get $block_area $leaf]
            set from "LVS of the drawn block, $run_key($leaf)"
        } else {
            set area [expr {$overhead * max($front, $mim)}]
            set from "estimate"
        }
        set total [expr {$total + $area}]
        lappend lines "| $leaf | [with_commas $front] | [with_commas $mim] | [with_commas $area] | $from |"
    }
    lappend lines "| analog blocks | | | [with_commas $total] | drawn [expr {[llength $drawn] > 1 ? {blocks} : {core}}] and estimates |"
    return [list [join $lines \n] [format %.2f $overhead] [with_commas $total]]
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
    --config signoff/gimgauge.toml --run build/signoff/gimgauge --core-run build/signoff/gg_dda \
    --block-runs build/signoff \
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
set drawn {}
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
        library { set leaves [toml_strings [dict get $fields cells]] }
        cell {
            if {[dict exists $fields layout]} { lappend drawn [dict get $fields name] }
        }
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

set core_report_path [file join [option_path --core-run] report.json]
set core_report [json::json2dict [read_text $core_report_path]]
if {![dict exists $core_report figures gg_dda.area_um2]} {
    fail "$core_report_path: no gg_dda.area_um2"
}
set core_area [dict get $core_report figures gg_dda.area_um2]
if {![string is double -strict $core_area] || $core_area <= 0} {
    fail "$core_report_path: gg_dda.area_um2 = $core_area"
}
set core_time [clock format [file mtime $core_report_path] -format "%Y-%m-%d %H:%M" -timezone :UTC]

set run_key(macro) R1
set run_key(core) R2
set run_key(sweep) R3
set runs [list "| run | what | finished (UTC) | verdict |" "|---|---|---|---|" \
    "| R1 | `signoff run [dict get $options --config]` | $macro_time | $macro_verdict |" \
    "| R2 | `signoff run signoff/gg_dda.toml` | $core_time | [dict get $core_report verdict] |"]

if {$without_model} {
    set sweep_text "The model's sweep is not in this edition: `make cal-sweep` has not run yet."
} else {
    lassign [read_sweep [option_path --sweep]] sweep_table sweep_run
    set sweep_text "From the model's sweep ($run_key(sweep)).\n\n$sweep_table\n\n"
    append sweep_text "!\[Residual offset over the model's draws\](plot_cal_sweep.png)"
    lappend runs "| R3 | $sweep_run | | |"
}

# Every other drawn block's area comes from its own run, build/signoff/NAME by default.
set block_area [dict create]
set key 4
foreach leaf $drawn {
    if {$leaf eq "gg_dda"} continue
    set block_report_path [file join [option_path --block-runs] $leaf report.json]
    set block_report [json::json2dict [read_text $block_report_path]]
    if {![dict exists $block_report figures $leaf.area_um2]} {
        fail "$block_report_path: no $leaf.area_um2"
    }
    set area [dict get $block_report figures $leaf.area_um2]
    if {![string is double -strict $area] || $area <= 0} {
        fail "$block_report_path: $leaf.area_um2 = $area"
    }
    dict set block_area $leaf $area
    set run_key($leaf) R$key
    set block_time [clock format [file mtime $block_report_path] -format "%Y-%m-%d %H:%M" -timezone :UTC]
    lappend runs "| R$key | `signoff run signoff/$leaf.toml` | $block_time | [dict get $block_report verdict] |"
    incr key
}

# TEMPLATE
# Markers: {{electrical}}, {{area}}, {{runs}}, {{sweep}}, {{left_out}}, {{corners ROW ...}},
# {{draws ROW ...}}, {{area_total}}, {{overhead}}, {{macro_run}}
lassign [area_table] area_text overhead area_total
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
        area { append output $area_text }
        area_total { append output $area_total }
        overhead { append output $overhead }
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
