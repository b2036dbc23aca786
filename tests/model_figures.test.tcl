#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set cases [file join $here cases]
source [file join $root scripts model_figures.tcl]
source [file join [file dirname [file normalize [info script]]] check.tcl]


proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# SPICE NUMBERS
check "1.5m" {[spice_number 1.5m] == 1.5e-3}
check "2meg" {[spice_number 2meg] == 2e6}
check "8k" {[spice_number 8k] == 8e3}
check "-3.3e-2" {[spice_number -3.3e-2] == -0.033}
check "100u" {[near [spice_number 100u] 1e-4 1e-18]}
refuses "letters only" {spice_number abc}
refuses "unknown suffix" {spice_number 1.5x}
refuses "empty" {spice_number ""}
check "the bridge's imbalance" {[deck_param [file join $root benches bridge_imbalance.inc] arm_mismatch] == 1.5e-3}
refuses "a parameter set twice" {deck_param [file join $cases model_param_twice.inc] arm_mismatch}
refuses "a parameter missing" {deck_param [file join $root benches bridge_imbalance.inc] vexc}
refuses "a missing include" {deck_param [file join $cases no_such_file.inc] arm_mismatch}

# BLOCK RUN LOG
set known [file join $cases model_blocks_known.log]
lassign [require_figures $known {gain_1k vos_mv t0 vn_1k_nv ref0_ratio}] gain vos t0 vn ref0
check "gain read" {$gain == 29.9774}
check "negative offset read with its sign" {$vos == -0.686938}
check "loop gain read" {$t0 == 33.6592}
check "noise read" {$vn == 50.6206}
check "code-0 ratio read" {$ref0 == 0.00333333}
check "a measure's padded line" {[require_figures $known {found_gain}] == 29.97742}
refuses "gain missing" {require_figures [file join $cases model_blocks_no_gain.log] {gain_1k}}
refuses "gain garbled" {require_figures [file join $cases model_blocks_garbled.log] {gain_1k}}
refuses "offset printed twice, differently" {require_figures [file join $cases model_blocks_twice.log] {vos_mv}}
refuses "no log" {require_figures [file join $cases no_such_file.log] {gain_1k}}

# TRANSFER AND NONLINEARITY
# The known case holds OUT - MID = 0.1 mV + 30 x - 30 x^2 - 5000 x^3 at seven inputs.
lassign [read_transfer $known] inputs outputs
check "seven transfer points" {[llength $inputs] == 7}
check "inputs in volts" {[near [lindex $inputs 0] -9e-3 1e-15] && [near [lindex $inputs end] 9e-3 1e-15]}
lassign [polynomial_fit $inputs $outputs 3] a0 a1 a2 a3
check "fit: constant" {[near $a0 1e-4 1e-9]}
check "fit: slope" {[near $a1 30.0 1e-6]}
check "fit: square" {[near $a2 -30.0 1e-3]}
check "fit: cube" {[near $a3 -5000.0 0.5]}
lassign [nonlinearity $inputs $outputs] nl2 nl3 slope
check "nl2 = a2/a1^2" {[near $nl2 [expr {-30.0 / 900.0}] 1e-6]}
check "nl3 = a3/a1^3" {[near $nl3 [expr {-5000.0 / 27000.0}] 1e-5]}
check "transfer slope" {[near $slope 30.0 1e-6]}
lassign [polynomial_fit {1 2 3} {5 3 1} 1] b0 b1
check "falling line" {[near $b0 7.0 1e-12] && [near $b1 -2.0 1e-12]}
refuses "four transfer points" {read_transfer [file join $cases model_transfer_short.log]}
refuses "inputs not rising" {read_transfer [file join $cases model_transfer_falling.log]}
refuses "transfer value garbled" {read_transfer [file join $cases model_transfer_garbled.log]}
refuses "fit with too few points" {polynomial_fit {1 2 3} {1 2 3} 3}
refuses "fit of unequal lists" {polynomial_fit {1 2 3 4} {1 2 3} 1}
refuses "inverting transfer" {nonlinearity {-2 -1 0 1 2} {2 1 0 -1 -2}}

# PLUSARGS
check "plusargs text" {[plusargs_text {gain 29.9774 vos -0.000686938 seed 1}] eq
    "+gg_gain=29.9774\n+gg_vos=-0.000686938\n+gg_seed=1\n"}
refuses "plusarg not a number" {plusargs_text {gain 29.9x}}
refuses "plusarg empty" {plusargs_text {gain {}}}
refuses "plusarg infinite" {plusargs_text [list gain Inf]}
refuses "plusarg name with a space" {plusargs_text {{gain 1} 30}}

# MODEL AND TRANSISTOR RUNS
check "model run" {[read_model_run [file join $cases model_run_known.log]] eq {59 0.823861 0}}
refuses "done never rose" {read_model_run [file join $cases model_run_no_done.log]}
refuses "code beyond 7 bits" {read_model_run [file join $cases model_run_wide_code.log]}
refuses "code not a whole number" {read_model_run [file join $cases model_run_half_code.log]}
check "cal log with repeated measures" {[require_figures [file join $cases model_cal_repeated_measure.log] {code}] == 60}
refuses "cal log with two codes" {require_figures [file join $cases model_cal_two_codes.log] {code}}
check "code error, model below" {[code_error 59 61] == 2}
check "code error, model above" {[code_error 61 59] == 2}
check "code error, equal" {[code_error 60 60] == 0}
check "code error, ends" {[code_error 0 127] == 127}
refuses "code error, negative code" {code_error -1 5}
refuses "code error, not a code" {code_error 59 x}

# DECKS
set deck [inline_deck $root [file join $cases model_inline_top.sp]]
check "title dropped" {[lsearch $deck "title line of the case"] < 0}
check "include read in" {[lsearch $deck ".param value = 2k"] >= 0}
check "ROOT made the root" {[lsearch -exact $deck ".model cosim d_cosim sim_args=\[\"$root/build/gg_cal.vvp\"\]"] >= 0}
check "end dropped" {[lsearch -regexp $deck {^\.end\s*$}] < 0}
check "order kept" {[lsearch $deck ".param value = 2k"] < [lsearch $deck "r1 a 0 {value}"]}
refuses "missing deck" {inline_deck $root [file join $cases no_such_deck.sp]}
set library [file join $cases model_inline_part.inc]
refuses "missing subcircuit" {subcircuit $library sky130_fd_sc_hd__buf_2}

# SWEEP LOG
# Draw 0 is a line of 30 V/V. Draw 1 is OUT = 0.6 + d - 0.1 d^2 with d = 30 x: its best line keeps the slope,
# and its INL is 0.1 (0.27^2)(1 - 14/36) V over a 0.54 V span, 0.825 %.
set sweep [read_sweep [file join $cases model_sweep_known.log] 2 13]
check "two draws" {[dict size $sweep] == 2}
check "draw 0 code" {[dict get $sweep 0 code] == 69}
check "draw 0 residual with its sign" {[dict get $sweep 0 residual_mv] == -0.082917}
check "draw 1 cal_err" {[dict get $sweep 1 cal_err] == 1}
check "draw 0 points in volts" {[near [lindex [dict get $sweep 0 inputs] 0] -9e-3 1e-12]}
lassign [linearity [dict get $sweep 0 inputs] [dict get $sweep 0 outputs]] gain inl
check "line: gain" {[near $gain 30.0 1e-4]}
check "line: no INL" {$inl < 1e-3}
lassign [linearity [dict get $sweep 1 inputs] [dict get $sweep 1 outputs]] gain inl
check "square term: gain" {[near $gain 30.0 1e-4]}
check "square term: INL" {[near $inl 0.825 1e-3]}
lassign [linearity {-2e-3 0 2e-3} {0.66 0.6 0.54}] gain inl
check "inverting line: negative gain" {[near $gain -30.0 1e-9]}
refuses "flat line" {linearity {-1 0 1} {0.6 0.6 0.6}}
check "draw 0 passes" {[draw_passes [dict get $sweep 0] 0.75 1.5]}
check "draw 1 misses its residual" {![draw_passes [dict get $sweep 1] 0.75 1.5]}
check "residual at the limit passes" {[draw_passes {code 60 residual_mv 0.75 done_ms 0.8} 0.75 1.5]}
check "negative residual past the limit" {![draw_passes {code 60 residual_mv -0.76 done_ms 0.8} 0.75 1.5]}
check "late done" {![draw_passes {code 60 residual_mv 0.1 done_ms 1.6} 0.75 1.5]}
set never [read_sweep [file join $cases model_sweep_never_done.log] 2 13]
check "done never rose is read" {[dict get $never 1 code] == -1}
check "done never rose misses" {![draw_passes [dict get $never 1] 0.75 1.5]}
refuses "sweep unfinished" {read_sweep [file join $cases model_sweep_unfinished.log] 2 13}
refuses "sweep point missing" {read_sweep [file join $cases model_sweep_missing_point.log] 2 13}
refuses "sweep draw garbled" {read_sweep [file join $cases model_sweep_garbled.log] 2 13}
refuses "sweep with fewer draws than asked" {read_sweep [file join $cases model_sweep_known.log] 3 13}
refuses "no sweep log" {read_sweep [file join $cases no_such.log] 2 13}

# HISTOGRAM AND SPREAD
check "histogram" {[histogram {-0.08 -0.02 0.02 0.03 0.12} 0.05] eq {-0.10 1 -0.05 0 0.00 2 0.05 1 0.10 1}}
check "histogram, other order" {[histogram {0.12 0.03 0.02 -0.02 -0.08} 0.05] eq {-0.10 1 -0.05 0 0.00 2 0.05 1 0.10 1}}
refuses "histogram of nothing" {histogram {} 0.05}
lassign [mean_sigma {1 2 3 4}] mean sigma
check "mean" {$mean == 2.5}
check "sample sigma" {[near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12]}
refuses "sigma of one value" {mean_sigma {1}}

# SWEEP BENCH, KNOWN ANSWER
# No noise, gain exactly 30, the DAC's ideal ends, balanced arms. An amplifier offset of +0.1 mV leaves
# code 64 with OUT 3 mV under VDD/2, a residual of -0.1 mV; -0.1 mV gives +0.1 mV at the same code.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_figures.[pid]]
file mkdir $scratch
exec iverilog -g2012 -Wall -o [file join $scratch sweep.vvp] [file join $root model gg_macro.sv] \
    [file join $root rtl gg_cal.sv] [file join $root benches model gg_macro_sweep.sv]
foreach {offset_mv residual_mv} {0.1 -0.1 -0.1 0.1} {
    exec vvp -n [file join $scratch sweep.vvp] +gg_gain=30 +gg_t0=1e9 +gg_vn=0 +gg_cmp_vn=0 +gg_cmp_vos=0 \
        +gg_nl2=0 +gg_nl3=0 +gg_ref0=[expr {4.0 / 1200}] +gg_ref127=[expr {35.75 / 1200}] +gg_mid=0.503125 \
        +sweep_draws=2 +sweep_vdd=1.2 +sweep_vexc=0.3 +sweep_amp_mean=[expr {$offset_mv * 1e-3}] \
        +sweep_amp_sigma=0 +sweep_cmp_sigma=0 +sweep_mid_sigma=0 +sweep_arm_limit=0 > [file join $scratch sweep.log]
    set known_sweep [read_sweep [file join $scratch sweep.log] 2 13]
    set figures [dict get $known_sweep 1]
    check "bench, offset $offset_mv mV: code 64" {[dict get $figures code] == 64}
    check "bench, offset $offset_mv mV: residual" {[near [dict get $figures residual_mv] $residual_mv 1e-3]}
    check "bench, offset $offset_mv mV: done at 0.824 ms" {[near [dict get $figures done_ms] 0.8239 1e-3]}
    lassign [linearity [dict get $figures inputs] [dict get $figures outputs]] gain inl
    check "bench, offset $offset_mv mV: gain 30" {[near $gain 30.0 1e-3]}
    check "bench, offset $offset_mv mV: no INL" {$inl < 1e-3}
    check "bench: full-scale input 9 mV" {[near [lindex [dict get $figures inputs] end] 9e-3 1e-9]}
}
# A square term of -0.1/V on OUT - MID gives the 0.825 % INL of the sweep log's draw 1: a shift of the
# point where it is centred only adds a line, which the fit takes up.
exec vvp -n [file join $scratch sweep.vvp] +gg_gain=30 +gg_t0=1e9 +gg_vn=0 +gg_cmp_vn=0 +gg_cmp_vos=0 \
    +gg_nl2=-0.1 +gg_nl3=0 +sweep_draws=1 +sweep_amp_sigma=0 +sweep_cmp_sigma=0 +sweep_mid_sigma=0 \
    +sweep_arm_limit=0 > [file join $scratch sweep.log]
set square_sweep [read_sweep [file join $scratch sweep.log] 1 13]
lassign [linearity [dict get $square_sweep 0 inputs] [dict get $square_sweep 0 outputs]] gain inl
check "bench, square term: INL 0.825 %" {[near $inl 0.825 0.002]}
check "bench, square term: gain near 30" {[near $gain 30.0 0.1]}
file delete -force $scratch


# OFFSET BEFORE TRIM
# The cal deck's bridge (+0.45 mV) with the tt block figures gives the ac bench's 1.12 mV at code 64.
set arms {1.5e-3 -1.5e-3 -1.5e-3 1.5e-3}
set before [offset_before_trim $arms 0.3 1.2 0.00333333 0.0297916 29.9774 -0.686938]
check "offset before trim at tt, known answer" {[near $before 1.122 0.005]}
check "offset before trim follows the amplifier's offset with its sign" {[near [offset_before_trim $arms 0.3 1.2 0.00333333 0.0297916 29.9774 0.313062] [expr {$before - 1.0}] 1e-9]}
check "offset before trim: INN's imbalance enters with the opposite sign" {[offset_before_trim {0 0 1.5e-3 -1.5e-3} 0.3 1.2 0.00333333 0.0297916 29.9774 0] < [offset_before_trim {1.5e-3 -1.5e-3 0 0} 0.3 1.2 0.00333333 0.0297916 29.9774 0]}
refuses "offset before trim with three arms" {offset_before_trim {0 0 0} 0.3 1.2 0.0033 0.0298 30 0}
check "plusarg read" {[plusarg_value {+gg_gain=29.9 +gg_ref0=0.00333} gg_ref0] == 0.00333}
refuses "missing plusarg" {plusarg_value {+gg_gain=29.9} gg_ref127}
refuses "garbled plusarg" {plusarg_value {+gg_ref0=abc} gg_ref0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
