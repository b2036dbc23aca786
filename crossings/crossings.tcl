# Each block's shortest bench at the crossings, then a table of its figures and signoff's verdicts.

set config crossings/crossings.toml
set corners {ss_cold_rlow ss_hot_rlow ff_cold_1v1 ff_cold_1v3 ss_cold_1v3}
set benches {comp cal ac cmrr dac startup}   ;# longest first
set options(comp) {--samples 3}
set options(ac) {--samples 2}
set options(cmrr) {--samples 3}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set logs build/crossings
set table crossings/table.md

# The configuration holds these rows at tt alone; the DAC's span is ratiometric to the supply.
set typical_only {dac_code0 dac_code127 dac_dnl supply_current gain_mismatch}
file mkdir $logs

# TABLE ROWS
# figure, bench and the row that reads it
set figures {
    {iref_ua           startup bias_startup}
    {pm_deg            ac      phase_margin}
    {bw_khz            ac      bandwidth}
    {gain_1k           ac      gain_mismatch}
    {t0                ac      -}
    {vsd_fb_min_mv     ac      headroom_feedback_pair}
    {vsd_tail_min_mv   ac      headroom_sense_tail}
    {y_minus_x_mv      ac      mirror_balance}
    {cmrr_db           cmrr    cmrr_corners}
    {cmrr_fs_db        cmrr    cmrr_full_scale}
    {v_code0_mv        dac     dac_code0}
    {v_code127_mv      dac     dac_code127}
    {dnl_lsb           dac     dac_dnl}
    {vos_mv            comp    comparator_offset_sigma}
    {vos_mv            comp    comparator_offset_mean}
    {t_done_ms         cal     done_time}
    {vos_in_mv         cal     offset_after_trim}
    {code              cal     -}
    {idd_ua            cal     supply_current}
}

# RUNS
# Two runs of one bench share signoff's run folder, so a bench never runs twice at once.
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running [dict create]
set started [clock seconds]

proc launch {} {
    global queue running jobs config options logs
    while {[dict size $running] < $jobs} {
        set index -1
        for {set i 0} {$i < [llength $queue]} {incr i} {
            set bench [lindex $queue $i 0]
            set busy 0
            dict for {channel job} $running {
                if {[lindex $job 0] eq $bench} { set busy 1 }
            }
            if {!$busy} { set index $i; break }
        }
        if {$index < 0} { return }
        lassign [lindex $queue $index] bench corner
        set queue [lreplace $queue $index $index]
        set extra [expr {[info exists options($bench)] ? $options($bench) : {}}]
        set command [list signoff sim $config $bench --corner $corner -j 1 {*}$extra]
        puts "start $bench $corner"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        set log [open $logs/$bench.$corner.log w]
        dict set running $channel [list $bench $corner $log [clock seconds]]
        fileevent $channel readable [list collect $channel]
    }
}

proc collect {channel} {
    global running status done
    lassign [dict get $running $channel] bench corner log begun
    puts -nonewline $log [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
    }
    close $log
    set status($bench,$corner) $code
    puts "done  $bench $corner: exit $code, [expr {[clock seconds] - $begun}] s"
    dict unset running $channel
    launch
    if {[dict size $running] == 0} { set done 1 }
}

# With the argument "table" the table is written again from the last run's logs.
if {[lindex $argv 0] eq "table"} {
    set channel [open $logs/minutes r]
    lassign [read -nonewline $channel] minutes jobs
    close $channel
    foreach bench $benches {
        foreach corner $corners {
            set status($bench,$corner) [expr {[file exists $logs/$bench.$corner.log] ? 0 : 1}]
        }
    }
} else {
    launch
    vwait done
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    set channel [open $logs/minutes w]
    puts $channel "$minutes $jobs"
    close $channel
}

# LOGS
# The first line that signoff prints for a run holds its figures; mismatch runs give lo..hi.
proc figures_of {text bench corner} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp "^$bench ${corner}(?: mismatch)?: (.*)\$" $line -> body]} {
            foreach pair [split $body ,] {
                if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+?)(\(sigma [^)]*\))?$} $pair -> name value]} {
                    if {![dict exists $found $name]} { dict set found $name $value }
                }
            }
        }
    }
    return $found
}

proc rows_of {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([^:]+): (\S+) (\S+) \(([^)]*)\) at (\S+)(.*)$} $line -> row verdict value unit limit where rest]} {
            set spread {}
            regexp {(\d+) values from (\S+) to (\S+)} $rest -> count low high
            if {[info exists high]} { set spread "$low..$high"; unset high }
            if {[dict exists $found $row] && [string match met* $verdict]} { continue }
            dict set found $row [list $verdict $value $unit $limit $spread $line]
        }
    }
    return $found
}

set failed 0
set missed {}
set elsewhere {}
set schematics {}
foreach bench $benches {
    foreach corner $corners {
        set channel [open $logs/$bench.$corner.log r]
        set text [read $channel]
        close $channel
        foreach {match names} [regexp -all -inline {Schematic of ([^;]+);} $text] {
            foreach name [split [string map {{ } {}} $names] ,] {
                if {$name ni $schematics} { lappend schematics $name }
            }
        }
        set figure($bench,$corner) [figures_of $text $bench $corner]
        set row($bench,$corner) [rows_of $text]
        if {[dict size $figure($bench,$corner)] == 0} {
            set failed 1
            lappend missed "- $bench at $corner: no figure; exit $status($bench,$corner), log $logs/$bench.$corner.log"
            continue
        }
        dict for {name entry} $row($bench,$corner) {
            lassign $entry verdict value unit limit spread line
            if {[string match met* $verdict]} { continue }
            if {$name in $typical_only} {
                lappend elsewhere "- $bench at $corner: $line"
            } else {
                lappend missed "- $bench at $corner: $line"
            }
        }
        if {$status($bench,$corner) != 0 && ![dict size $row($bench,$corner)]} {
            set failed 1
            lappend missed "- $bench at $corner: exit $status($bench,$corner) with no row judged"
        }
    }
}

# TABLE
set out [open $table w]
puts $out "Generated by make crossings (crossings/crossings.tcl) from signoff sim runs of crossings/crossings.toml; do not edit."
puts $out ""
puts $out "Schematics of [join [lsort $schematics] {, }], every other block from its layout's extraction. [format %.1f $minutes] minutes at $jobs runs at once, one simulation each. A cell is signoff's figure for the row (lo..hi over the draws where the row takes several), or the bench's own where no row reads it. A * marks a row that signoff reports missed there. Draws: comp [lindex $options(comp) end], ac [lindex $options(ac) end] and cmrr [lindex $options(cmrr) end] beside their nominal runs, cal its rows' two. The rows [join $typical_only {, }] hold at tt alone (the DAC's span is ratiometric, specified at 1.2 V), so their cells are for reference and a + marks such a row reported missed."
puts $out ""
puts $out "| corner | process | vdd | temp | passives |"
puts $out "|---|---|---|---|---|"
set channel [open $config r]
set text [read $channel]
close $channel
foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
    foreach key {name process vdd temp res} {
        regexp "\n$key = \"?(\[^\"\n\]*)\"?" $block -> setting($key)
    }
    puts $out "| $setting(name) | $setting(process) | $setting(vdd) V | $setting(temp) C | $setting(res) |"
}
puts $out ""
puts -nonewline $out "| bench | figure | row | limit |"
foreach corner $corners { puts -nonewline $out " $corner |" }
puts $out ""
puts -nonewline $out "|---|---|---|---|"
foreach corner $corners { puts -nonewline $out "---|" }
puts $out ""
foreach entry $figures {
    lassign $entry name bench spec
    set limit -
    set unit {}
    set cells {}
    foreach corner $corners {
        if {$spec ne "-" && [dict exists $row($bench,$corner) $spec]} {
            lassign [dict get $row($bench,$corner) $spec] verdict value unit limit spread
            set cell [expr {$spread ne {} ? $spread : $value}]
            if {![string match met* $verdict]} {
                append cell [expr {$spec in $typical_only ? " +" : " *"}]
            }
        } elseif {[dict exists $figure($bench,$corner) $name]} {
            set cell [dict get $figure($bench,$corner) $name]
            if {[regexp {^(\S+)\.\.(\S+)$} $cell -> low high] && $low eq $high} { set cell $low }
        } else {
            set cell "none"
        }
        lappend cells $cell
    }
    if {$unit ne {}} { set limit "$limit $unit" }
    puts $out "| $bench | $name | $spec | $limit | [join $cells { | }] |"
}
puts $out ""
proc section {out title lines} {
    puts $out "$title\n"
    puts $out [expr {[llength $lines] ? [join $lines \n] : "- none"}]
}
section $out "Rows missed and runs that gave no figure:" $missed
puts $out ""
section $out "Rows held at tt alone, missed here:" $elsewhere
close $out
puts "table in $table, [format %.1f $minutes] minutes"
exit $failed
