#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "tone_figures: $message"
    exit 1
}

# One sample a line: time, OUT, INP - INN, or wrdata's four columns for two vectors
proc read_samples {path} {
    if {![file readable $path]} { fail "no waveform file $path" }
    set handle [open $path r]
    set times {}
    set outs {}
    set ins {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        foreach field $fields {
            if {![string is double -strict $field]} { close $handle; fail "$path:$number: not a number: $field" }
        }
        switch [llength $fields] {
            3 { lassign $fields t out in }
            4 {
                lassign $fields t out t2 in
                if {abs($t2 - $t) > 1e-12 + 1e-9 * abs($t)} { close $handle; fail "$path:$number: the two time columns differ" }
            }
            default { close $handle; fail "$path:$number: expected 3 or 4 columns, found [llength $fields]" }
        }
        if {[llength $times] > 0 && $t <= [lindex $times end]} {
            # ngspice repeats a time point at a breakpoint: keep the later value
            if {$t == [lindex $times end]} {
                lset outs end $out
                lset ins end $in
                continue
            }
            close $handle
            fail "$path:$number: time goes backwards"
        }
        lappend times $t
        lappend outs $out
        lappend ins $in
    }
    close $handle
    if {[llength $times] < 2} { fail "$path: fewer than two samples" }
    return [list $times $outs $ins]
}

# Linear interpolation onto a uniform grid of count points from start, step apart
proc resample {times values start step count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Complex amplitude of harmonic h over a whole number of periods
proc harmonic {samples h periods} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set re 0.0
    set im 0.0
    set k 0
    foreach v $samples {
        set phase [expr {2.0 * $pi * $h * $periods * $k / $count}]
        set re [expr {$re + $v * cos($phase)}]
        set im [expr {$im - $v * sin($phase)}]
        incr k
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

proc magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

# SETTINGS
set options [dict create -f0 1000.0 -from 2.0e-3 -periods 2 -harmonics 10]
if {[info exists env(SIGNOFF_DIR)]} {
    dict set options -file [file join $env(SIGNOFF_DIR) tone.dat]
}
if {[llength $argv] % 2 != 0} { fail "options come in pairs" }
foreach {key value} $argv {
    if {![dict exists $options $key] && $key ne "-file"} { fail "unknown option $key" }
    dict set options $key $value
}
if {![dict exists $options -file]} { fail "no waveform file: give -file or set SIGNOFF_DIR" }
set f0 [dict get $options -f0]
set start [dict get $options -from]
set periods [dict get $options -periods]
set harmonics [dict get $options -harmonics]
if {!([string is double -strict $f0] && $f0 > 0)} { fail "bad -f0 $f0" }
if {![string is double -strict $start]} { fail "bad -from $start" }
if {!([string is integer -strict $periods] && $periods >= 1)} { fail "bad -periods $periods" }

# WINDOW
lassign [read_samples [dict get $options -file]] times outs ins
set stop [expr {$start + $periods / $f0}]
if {[lindex $times 0] > $start || [lindex $times end] < $stop * (1 - 1e-9)} {
    fail "the file covers [lindex $times 0] to [lindex $times end] s, not the window $start to $stop s"
}
set count [expr {1000 * $periods}]
set step [expr {($stop - $start) / $count}]
set out [resample $times $outs $start $step $count]
set in [resample $times $ins $start $step $count]

# FIGURES
set in1 [harmonic $in 1 $periods]
set out1 [harmonic $out 1 $periods]
set in_amplitude [magnitude $in1]
set out_amplitude [magnitude $out1]
if {$in_amplitude < 1e-6} { fail "no input tone at $f0 Hz (amplitude $in_amplitude V)" }
if {$out_amplitude < 1e-6} { fail "no output tone at $f0 Hz (amplitude $out_amplitude V)" }

# the sign of the in-phase part tells an inverting path
lassign $in1 in_re in_im
lassign $out1 out_re out_im
set in_phase [expr {($out_re * $in_re + $out_im * $in_im) / ($in_amplitude * $in_amplitude)}]
set gain [expr {$in_phase >= 0 ? $out_amplitude / $in_amplitude : -$out_amplitude / $in_amplitude}]

set distortion 0.0
for {set h 2} {$h <= $harmonics} {incr h} {
    set distortion [expr {$distortion + pow([magnitude [harmonic $out $h $periods]], 2)}]
}
set thd [expr {100.0 * sqrt($distortion) / $out_amplitude}]

puts [format "gain = %.5g" $gain]
puts [format "thd_pct = %.5g" $thd]
puts [format "out_pp_mv = %.5g" [expr {2000.0 * $out_amplitude}]]
