#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set runner [file join $root benches logic run.sh]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench.[pid]]
file mkdir $scratch
source [file join [file dirname [file normalize [info script]]] check.tcl]

# RUNS
# A patched copy of the RTL in a folder of its own; the runner's exit status and its figures
proc run_bench {case} {
    global root runner scratch env
    set folder [file join $scratch [file rootname [file tail $case]]]
    file mkdir [file join $folder rtl]
    file copy -force [file join $root rtl gg_cal.sv] [file join $folder rtl gg_cal.sv]
    if {$case ne ""} {
        exec patch -s -p1 -d $folder < [file join $root tests cases $case]
    }
    set env(SIGNOFF_DIR) [file join $folder work]
    set code [catch {exec sh $runner [file join $folder rtl gg_cal.sv] 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [command_result $code $output]
}

proc figures_are {result failures unknown} {
    expr {[dict get $result status] eq "ok" && [dict exists $result failures]
          && [dict get $result failures] == $failures && [dict get $result unknown_outputs] == $unknown}
}

# KNOWN ANSWERS
set r [run_bench ""]
check "the RTL as it stands passes every check" {[figures_are $r 0 0]}

set r [run_bench logic_done_late.patch]
check "done one cycle late fails each of twelve calibrations" {[figures_are $r 12 0]}

set r [run_bench logic_strobe_first_half.patch]
check "cmp_clk in the first half fails each of twelve calibrations" {[figures_are $r 12 0]}

set r [run_bench logic_strobe_after_done.patch]
check "cmp_clk after done fails each of twelve calibrations" {[figures_are $r 12 0]}

set r [run_bench logic_no_error_at_zero.patch]
check "no cal_err at code 0 fails the one search beyond that end" {[figures_are $r 1 0]}

# The flag without reset: unknown before the first search ends, and still 1 in the three resets that
# follow an error (the first, the one after +19.6 mV, and the mid-search one).
set r [run_bench logic_error_flag_unreset.patch]
check "cal_err without reset is one unknown output and four failed resets" {[figures_are $r 4 1]}

# Every reset and the power-down then leave the last code (14 failures), ten searches from it end wrong,
# and the first misses its cal_err.
set r [run_bench logic_code_unreset.patch]
check "the code without reset is seven unknown outputs" {[figures_are $r 25 7]}

# No pulse in twelve calibrations; Q never moves, so eleven codes run to 127 and ten flags are wrong; cmp_clk
# is unknown in the power-down.
set r [run_bench logic_strobe_undriven.patch]
check "an undriven cmp_clk is unknown, and so is cal_err" {[figures_are $r 34 2]}

# The power-down leaves the search running (code 108), and en's rise restarts nothing: done four edges
# later, at the running search's code, after two strobes.
set r [run_bench logic_enable_ignored.patch]
check "en left out of the reset fails the power-down and the calibration after it" {[figures_are $r 4 0]}

# BROKEN INPUTS
set r [run_bench logic_syntax_error.patch]
check "RTL that does not compile voids the run" {[dict get $r status] eq "error" && ![dict exists $r failures]}

set env(SIGNOFF_DIR) [file join $scratch missing]
set code [catch {exec sh $runner [file join $scratch no_such_file.sv] 2>@1} output]
unset env(SIGNOFF_DIR)
check "a missing RTL file voids the run" {$code != 0}

file delete -force $scratch
puts "logic bench tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
