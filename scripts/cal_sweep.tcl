#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts model_figures.tcl]

proc fail {message} {
    puts stderr "cal_sweep: $message"
    exit 1
}

lassign $argv draws samples jobs
foreach value [list $draws $samples $jobs] {
    if {![string is integer -strict $value] || $value < 1} { fail "usage: cal_sweep.tcl DRAWS SAMPLES JOBS" }
}
if {$samples < 2} { fail "at least two mismatch samples are needed for a sigma" }

set corners {tt ss_cold ss_hot ff_hot ff_hot_1v1}
set config sweep/sweep.toml
set runs [file join $root build signoff]
set work [file join $root build cal_sweep]
set points 13
set residual_limit_mv 0.75
set done_limit_ms 1.5
set started [clock seconds]
file mkdir $work

proc signoff_sim {arguments log} {
    global work
    puts "signoff sim $arguments"
    if {[catch {exec signoff sim {*}$arguments > [file join $work $log] 2>@1} message]} {
        fail "signoff sim $arguments failed: see build/cal_sweep/$log"
    }
}

# One figure of every mismatch sample, from its run log
proc sample_figures {bench corner name} {
    global runs samples config
    set configuration [file rootname [file tail $config]]
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $runs $configuration.sim.$bench spec $bench ${corner}_sample_$sample run.log]
        if {[catch {require_figures $log [list $name]} value]} { fail $value }
        lappend values [lindex $value 0]
    }
    return $values
}

# BLOCK RUNS
signoff_sim [list $config parameters -j $jobs] parameters.log
foreach corner $corners {
    set folder [file join $runs sweep.sim.parameters spec parameters $corner]
    if {[catch {
        set plusargs($corner) [split [string trim [read [set handle [open [file join $folder model.plusargs] r]]]] \n]
        close $handle
        set vdd($corner) [deck_param [file join $folder header.spice] vdd]
        set vexc($corner) [deck_param [file join $folder header.spice] vexc]
        set parameters($corner) [require_figures [file join $folder command.log] {
            gain_model t0_model bw_model_khz vos_mv vn_model_nv nl2_per_v nl3_per_v2 cmp_vos_mv cmp_vn_estimate_mv
        }]
    } message]} { fail "parameters at $corner: $message" }
}
# Each signoff sim empties its bench's run folder, so every corner's samples are read before the next.
foreach corner $corners {
    signoff_sim [list $config offset --corner $corner --samples $samples -j $jobs] offset.$corner.log
    set amplifier($corner) [mean_sigma [sample_figures offset $corner vos_mv]]
    set mid($corner) [mean_sigma [lmap level [sample_figures offset $corner mid_v] \
        supply [sample_figures offset $corner supply_v] {expr {$level / $supply}}]]
    signoff_sim [list $config comp --corner $corner --samples $samples -j $jobs] comp.$corner.log
    set comparator($corner) [mean_sigma [sample_figures comp $corner vos_mv]]
}
set block_seconds [expr {[clock seconds] - $started}]

# MODEL RUNS
if {[catch {exec iverilog -g2012 -Wall -o [file join $work sweep.vvp] [file join $root model gg_macro.sv] \
        [file join $root rtl gg_cal.sv] [file join $root benches model gg_macro_sweep.sv] 2>@1} message]} {
    fail "compiling the sweep bench: $message"
}
set seed 1
foreach corner $corners {
    lassign $amplifier($corner) amp_mean amp_sigma
    lassign $comparator($corner) cmp_mean cmp_sigma
    puts "model sweep at $corner: $draws draws"
    if {[catch {exec vvp -n [file join $work sweep.vvp] {*}$plusargs($corner) \
            +sweep_draws=$draws +sweep_seed=$seed +sweep_vdd=$vdd($corner) +sweep_vexc=$vexc($corner) \
            +sweep_amp_mean=[expr {$amp_mean * 1e-3}] +sweep_amp_sigma=[expr {$amp_sigma * 1e-3}] \
            +sweep_cmp_mean=[expr {$cmp_mean * 1e-3}] +sweep_cmp_sigma=[expr {$cmp_sigma * 1e-3}] \
            +sweep_mid_mean=[lindex $mid($corner) 0] +sweep_mid_sigma=[lindex $mid($corner) 1] \
            +sweep_arm_limit=1.5e-3 > [file join $work $corner.log] 2>@1} message]} {
        fail "model sweep at $corner: $message"
    }
    if {[catch {read_sweep [file join $work $corner.log] $draws $points} result]} { fail $result }
    set results($corner) $result
    incr seed
}
set total_seconds [expr {[clock seconds] - $started}]

# FIGURES
set all_residuals {}
set all_offsets {}
set all_passed 0
set all_draws 0
set inl_all 0.0
set rows {}
set offset_rows {}
set worst_rows {}
set missed_rows {}
foreach corner $corners {
    set passed 0
    set errors 0
    set never 0
    set residuals {}
    set gains {}
    set inl_worst 0.0
    set inl_draw -1
    set done_worst 0.0
    set ranked {}
    set offsets {}
    set gain_nominal [lindex $parameters($corner) 0]
    if {[catch {
        set ref0 [plusarg_value $plusargs($corner) gg_ref0]
        set ref127 [plusarg_value $plusargs($corner) gg_ref127]
    } message]} { fail "parameters at $corner: $message" }
    dict for {draw figures} $results($corner) {
        lappend offsets [offset_before_trim [dict get $figures arms] $vexc($corner) $vdd($corner) \
            $ref0 $ref127 $gain_nominal [dict get $figures amp_mv]]
        if {[dict get $figures code] < 0} {
            incr never
            lappend missed_rows "| $corner | $draw | done never rose | | | |"
            continue
        }
        set residual [dict get $figures residual_mv]
        lappend residuals $residual
        lappend all_residuals $residual
        if {[draw_passes $figures $residual_limit_mv $done_limit_ms]} {
            incr passed
        } else {
            lappend missed_rows [format "| %s | %d | %.3f mV, done %.3f ms | %d | %.3f | %.3f |" $corner $draw \
                $residual [dict get $figures done_ms] [dict get $figures code] \
                [dict get $figures amp_mv] [dict get $figures cmp_mv]]
        }
        if {[dict get $figures cal_err]} { incr errors }
        if {[dict get $figures done_ms] > $done_worst} { set done_worst [dict get $figures done_ms] }
        lassign [linearity [dict get $figures inputs] [dict get $figures outputs]] gain inl
        lappend gains $gain
        if {$inl > $inl_worst} {
            set inl_worst $inl
            set inl_draw $draw
        }
        lappend ranked [list [expr {abs($residual)}] $draw]
    }
    set yield [expr {100.0 * $passed / $draws}]
    incr all_passed $passed
    incr all_draws $draws
    if {$inl_worst > $inl_all} { set inl_all $inl_worst }
    lappend all_offsets {*}$offsets
    lassign [mean_sigma $offsets] offset_mean offset_sigma
    lappend offset_rows [format "| %s | %+.3f | %.3f | %+.3f to %+.3f |" $corner $offset_mean $offset_sigma \
        [::tcl::mathfunc::min {*}$offsets] [::tcl::mathfunc::max {*}$offsets]]
    lassign $amplifier($corner) amp_mean amp_sigma
    lassign $comparator($corner) cmp_mean cmp_sigma
    lappend rows [format "| %s | %.3f / %.3f | %.3f / %.3f | %.3f | %d of %d (%.1f %%) | %.3f to %+.3f | %.3f | %d | %.2f to %.2f | %.3f (draw %d) |" \
        $corner $amp_mean $amp_sigma $cmp_mean $cmp_sigma [expr {[lindex $mid($corner) 1] * $vdd($corner) * 1e3}] \
        $passed $draws $yield \
        [::tcl::mathfunc::min {*}$residuals] [::tcl::mathfunc::max {*}$residuals] $done_worst $errors \
        [::tcl::mathfunc::min {*}$gains] [::tcl::mathfunc::max {*}$gains] $inl_worst $inl_draw]
    foreach entry [lrange [lsort -real -decreasing -index 0 $ranked] 0 2] {
        set figures [dict get $results($corner) [lindex $entry 1]]
        lappend worst_rows [format "| %s | %d | %+.3f | %d | %+.3f | %+.3f | %s |" $corner [lindex $entry 1] \
            [dict get $figures residual_mv] [dict get $figures code] [dict get $figures amp_mv] \
            [dict get $figures cmp_mv] [join [lmap arm [dict get $figures arms] {format %+.3f [expr {$arm * 100}]}] " "]]
    }
    set parameter_rows($corner) $parameters($corner)
}

# RECORD
set stamp [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set minutes [format %.1f [expr {$total_seconds / 60.0}]]
set handle [open [file join $root doc cal_sweep.md] w]
puts $handle "<!-- Generated by make cal-sweep (scripts/cal_sweep.tcl) on $stamp; do not edit. -->"
puts $handle "<!-- Runs: signoff sim sweep/sweep.toml parameters, offset and comp ($samples samples) at every corner, then the real-number model, $draws draws a corner. -->"
puts $handle ""
puts $handle "# Calibration sweep of the real-number model"
puts $handle ""
puts $handle "Made by `make cal-sweep` on $stamp, in $minutes minutes of wall time ($block_seconds s of it the block runs). Every"
puts $handle "figure here comes from the model (model/gg_macro.sv with rtl/gg_cal.sv in Icarus), whose parameters come from"
puts $handle "the block runs of `signoff sim sweep/sweep.toml` at the same corner on the extracted core and the other blocks'"
puts $handle "schematics. Each draw powers the model up from zero with the cal deck's timing and calibrates it. The amplifier's"
puts $handle "offset is drawn from a normal distribution with the mean and sigma of $samples mismatch runs of the offset deck"
puts $handle "(benches/model/offset.sp), the comparator's from $samples runs of the comp bench, and MID's ratio to VDD from the"
puts $handle "same offset runs. Each of the four bridge arms is uniform within +-0.15 %. The draws use fixed seeds (1 to 5,"
puts $handle "one a corner); the mismatch runs use signoff's fixed seeds."
puts $handle ""
puts $handle "A draw passes when its residual, (OUT - VDD/2)/30 averaged after done as in the cal bench, is within +-$residual_limit_mv mV"
puts $handle "and done rises within $done_limit_ms ms of the supply crossing 1.1 V. After calibration the bridge is strained over"
puts $handle "+-15,000 microstrain in 13 steps (+-9 mV), and each draw's gain and INL come from the least-squares line through"
puts $handle "OUT against the bridge's differential output. INL is the largest distance from that line in percent of the fitted"
puts $handle "output span; the model's input noise is off while these points are read, so the INL is static."
puts $handle ""
puts $handle "## Results"
puts $handle ""
puts $handle "| corner | amplifier offset mean / sigma (mV) | comparator offset mean / sigma (mV) | MID sigma (mV) | yield | residual (mV) | worst done (ms) | cal_err | gain (V/V) | worst INL (%) |"
puts $handle "|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows { puts $handle $row }
puts $handle ""
puts $handle "## Offset before trim"
puts $handle ""
puts $handle "Each draw's input-referred offset at code 64, before the search: (OUT - VDD/2)/G with OUT = G (Vd + REF - Vos), from"
puts $handle "its arms and amplifier offset and the corner's gain and DAC ends; the output's square and cube terms are left out."
puts $handle ""
puts $handle "| corner | mean (mV) | sigma (mV) | range (mV) |"
puts $handle "|---|---|---|---|"
foreach row $offset_rows { puts $handle $row }
puts $handle ""
puts $handle "## Figures"
puts $handle ""
puts $handle "All corners together, for the datasheet:"
puts $handle ""
puts $handle "run: make cal-sweep of $stamp, model"
puts $handle ""
puts $handle "```"
puts $handle "sweep_draws = $all_draws"
puts $handle [format "sweep_yield_pct = %.2f" [expr {100.0 * $all_passed / $all_draws}]]
puts $handle [format "sweep_residual_sigma_mv = %.4f" [lindex [mean_sigma $all_residuals] 1]]
puts $handle [format "sweep_residual_max_mv = %.4f" [::tcl::mathfunc::max {*}[lmap value $all_residuals {expr {abs($value)}}]]]
puts $handle [format "sweep_offset_sigma_mv = %.4f" [lindex [mean_sigma $all_offsets] 1]]
puts $handle [format "sweep_linearity_pct = %.4f" $inl_all]
puts $handle "```"
puts $handle ""
puts $handle "## Model parameters"
puts $handle ""
puts $handle "From the parameters bench at each corner (the model bench's block runs without the transistor calibration)."
puts $handle ""
puts $handle "| corner | gain | T0 | bandwidth (kHz) | offset (mV) | noise (nV/rtHz) | nl2 (1/V) | nl3 (1/V^2) | comparator offset (mV) | comparator noise, estimate (mV) |"
puts $handle "|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    puts $handle "| $corner | [join [lmap value $parameter_rows($corner) {format %.4g $value}] " | "] |"
}
puts $handle ""
puts $handle "## Worst draws"
puts $handle ""
puts $handle "The three largest residuals at each corner. Arms are INP low, INP high, INN low, INN high, in percent."
puts $handle ""
puts $handle "| corner | draw | residual (mV) | code | amplifier offset (mV) | comparator offset (mV) | arms (%) |"
puts $handle "|---|---|---|---|---|---|---|"
foreach row $worst_rows { puts $handle $row }
puts $handle ""
puts $handle "## Misses"
puts $handle ""
if {[llength $missed_rows] == 0} {
    puts $handle "No draw missed the residual or the done limit."
} else {
    puts $handle "| corner | draw | miss | code | amplifier offset (mV) | comparator offset (mV) |"
    puts $handle "|---|---|---|---|---|---|"
    foreach row $missed_rows { puts $handle $row }
}
close $handle

set handle [open [file join $root doc cal_sweep_histogram.txt] w]
puts $handle "# make cal-sweep of $stamp, $all_draws draws of the model"
puts $handle "# Generated by scripts/cal_sweep.tcl from $draws draws at each of tt ss_cold ss_hot ff_hot ff_hot_1v1, all"
puts $handle "# corners together; bins of 0.05 mV centred on residual_mv."
puts $handle "# residual_mv count"
foreach {centre count} [histogram $all_residuals 0.05] { puts $handle "$centre $count" }
close $handle

puts "cal-sweep: doc/cal_sweep.md and doc/cal_sweep_histogram.txt written, $minutes minutes"
foreach row $rows { puts $row }
