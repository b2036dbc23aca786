#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts tone_figures.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tone_figures.[pid]]
file mkdir $scratch
source [file join [file dirname [file normalize [info script]]] check.tcl]

# SYNTHETIC WAVEFORMS
# Uneven steps, as ngspice writes them; out = dc + gain x in + harmonics of the output
proc write_tone {path gain {second 0.0} {third 0.0} {columns 3} {stop 4.2e-3}} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    set t 0.0
    set k 0
    while {$t <= $stop} {
        set in [expr {9e-3 * sin(2 * $pi * 1000 * $t + 0.3)}]
        set fundamental [expr {$gain * $in}]
        set amplitude [expr {abs($gain) * 9e-3}]
        set out [expr {0.6 + $fundamental
            + $second * $amplitude * sin(2 * (2 * $pi * 1000 * $t + 0.3) + 1.0)
            + $third * $amplitude * sin(3 * (2 * $pi * 1000 * $t + 0.3) - 0.4)}]
        if {$columns == 3} {
            puts $handle [format "%.9e %.9e %.9e" $t $out $in]
        } else {
            puts $handle [format "%.9e %.9e %.9e %.9e" $t $out $t $in]
        }
        set t [expr {$t + (($k % 3) + 1) * 0.4e-6}]
        incr k
    }
    close $handle
}

proc figures {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [command_result $code $output]
}

proc near {value target tolerance} {
    expr {[string is double -strict $value] && abs($value - $target) <= $tolerance}
}

# KNOWN ANSWERS
write_tone $scratch/clean.dat 30.0
set r [figures -file $scratch/clean.dat]
check "clean tone gives gain 30" {[dict get $r status] eq "ok" && [near [dict get $r gain] 30.0 0.02]}
check "clean tone gives no distortion" {[dict get $r status] eq "ok" && [dict get $r thd_pct] < 0.02}

write_tone $scratch/half.dat 15.0
set r [figures -file $scratch/half.dat]
check "half gain reads 15" {[dict get $r status] eq "ok" && [near [dict get $r gain] 15.0 0.01]}

write_tone $scratch/inverted.dat -30.0
set r [figures -file $scratch/inverted.dat]
check "inverting path reads negative" {[dict get $r status] eq "ok" && [near [dict get $r gain] -30.0 0.02]}

write_tone $scratch/harmonics.dat 30.0 0.01 0.005
set r [figures -file $scratch/harmonics.dat]
check "1% second and 0.5% third give 1.118%" {[dict get $r status] eq "ok" && [near [dict get $r thd_pct] 1.118 0.01]}
check "harmonics leave the gain" {[dict get $r status] eq "ok" && [near [dict get $r gain] 30.0 0.02]}

write_tone $scratch/four.dat 30.0 0.02 0.0 4
set r [figures -file $scratch/four.dat]
check "wrdata's four columns read alike" {[dict get $r status] eq "ok" && [near [dict get $r thd_pct] 2.0 0.01] && [near [dict get $r gain] 30.0 0.02]}

set r [figures -file $scratch/clean.dat -from 1.0e-3 -periods 3]
check "another whole-period window agrees" {[dict get $r status] eq "ok" && [near [dict get $r gain] 30.0 0.02]}

# BAD INPUT
set r [figures -file $scratch/none.dat]
check "missing file fails" {[dict get $r status] eq "error" && [string match "*no waveform file*" [dict get $r text]]}

set r [figures -file $here/cases/tone_garbled.dat -from 2.0e-3 -periods 1]
check "garbled number fails" {[dict get $r status] eq "error" && [string match "*not a number*" [dict get $r text]]}

set r [figures -file $here/cases/tone_columns.dat]
check "two columns fail" {[dict get $r status] eq "error" && [string match "*expected 3 or 4 columns*" [dict get $r text]]}

write_tone $scratch/short.dat 30.0 0.0 0.0 3 3.5e-3
set r [figures -file $scratch/short.dat]
check "window beyond the file fails" {[dict get $r status] eq "error" && [string match "*not the window*" [dict get $r text]]}

write_tone $scratch/silent.dat 0.0
set handle [open $scratch/silent.dat]
set text [read $handle]
close $handle
set handle [open $scratch/silent.dat w]
foreach line [split [string trim $text] \n] {
    lassign $line t out in
    puts $handle "$t $out 0.0"
}
close $handle
set r [figures -file $scratch/silent.dat]
check "silent input fails" {[dict get $r status] eq "error" && [string match "*no input tone*" [dict get $r text]]}

set handle [open $scratch/backwards.dat w]
puts $handle "2.0e-3 0.6 0.0\n1.9e-3 0.6 0.0"
close $handle
set r [figures -file $scratch/backwards.dat -periods 1]
check "time going backwards fails" {[dict get $r status] eq "error" && [string match "*backwards*" [dict get $r text]]}

file delete -force $scratch
puts "tone_figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
