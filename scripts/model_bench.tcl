#!/usr/bin/env tclsh
set root [pwd]
source [file join $root scripts model_figures.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    puts "model bench failed: $message"
    exit 1
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs one deck in the bench's folder; its log is NAME.log
proc run_ngspice {name} {
    global folder
    if {[catch {exec ngspice -b $name.sp > $folder/$name.log 2>@1} message]} {
        fail "ngspice $name.sp failed: [lindex [split $message \n] 0] (see $folder/$name.log)"
    }
    set handle [open $folder/$name.log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b} $line] || [regexp {doAnalyses: } $line]} {
            fail "ngspice $name.sp: $line (see $folder/$name.log)"
        }
    }
}

# The calibration sweep asks for the block runs and the plusargs file alone.
set parameters_only [expr {[lindex $argv 0] eq "parameters"}]

# SETTINGS OF THE CORNER
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VEXC SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set vdd [spice_number $env(SIGNOFF_VDD)]
set vexc [spice_number $env(SIGNOFF_VEXC)]
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set cell_library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

if {[catch {
    set head [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set buffer [subcircuit $cell_library sky130_fd_sc_hd__buf_2]

    # SIMULATOR SETTINGS
    # The settings signoff gives its own decks: one thread, HSPICE-compatible parsing of the kit.
    write_lines $folder/.spiceinit [list \
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"]

    # DECKS
    write_lines $folder/blocks.sp [concat \
        [list "gimgauge model parameters: DDA offset, loop, noise, transfer and DAC at $env(SIGNOFF_CORNER)"] \
        $head [inline_deck $root benches/model/amplifier.inc 0] \
        [list .control] [inline_deck $root benches/model/offset.inc 0] \
        [inline_deck $root benches/model/parameters.inc 0] [list .endc .end]]
    write_lines $folder/comparator.sp [concat \
        [list "gimgauge model parameters: comparator offset, one nominal run at $env(SIGNOFF_CORNER)"] \
        $head $buffer [inline_deck $root benches/comp.sp] [list .end]]
    write_lines $folder/comparator_noise.sp [concat \
        [list "gimgauge model parameters: comparator noise estimate at $env(SIGNOFF_CORNER)"] \
        $head $buffer [inline_deck $root benches/model/comparator_noise.inc 0] [list .end]]
    if {!$parameters_only} {
        write_lines $folder/cal.sp [concat \
            [list "gimgauge model bench: the cal deck's macro on transistors at $env(SIGNOFF_CORNER)"] \
            $head $buffer [inline_deck $root benches/cal.sp] [list .end]]
    }
} message]} { fail $message }

# BLOCK RUNS
cd $folder
run_ngspice blocks
run_ngspice comparator
run_ngspice comparator_noise

if {[catch {
    lassign [require_figures blocks.log {
        supply_v mid_v ref_star_mv gain_1k vos_mv bw_khz ref0_ratio ref127_ratio mid_ratio t0 vn_1k_nv
    }] supply_v mid_v ref_star_mv gain_1k vos_mv bw_khz ref0_ratio ref127_ratio mid_ratio t0 vn_1k_nv
    lassign [read_transfer blocks.log] inputs outputs
    lassign [nonlinearity $inputs $outputs] nl2 nl3 transfer_gain
    lassign [require_figures comparator.log {vos_mv}] cmp_vos_mv
    lassign [require_figures comparator_noise.log {cmp_vn_mv}] cmp_vn_mv
    if {abs($supply_v - $vdd) > 0.01 * $vdd} { error "block run's supply $supply_v V, corner's $vdd V" }

    set plusargs [plusargs_text [list \
        gain $gain_1k t0 $t0 bw_hz [expr {$bw_khz * 1e3}] vos [expr {$vos_mv * 1e-3}] \
        vn [expr {$vn_1k_nv * 1e-9}] nl2 $nl2 nl3 $nl3 \
        ref0 $ref0_ratio ref127 $ref127_ratio mid $mid_ratio \
        cmp_vos [expr {$cmp_vos_mv * 1e-3}] cmp_vn [expr {$cmp_vn_mv * 1e-3}] seed 1]]
    set handle [open model.plusargs w]
    puts -nonewline $handle $plusargs
    close $handle
} message]} { fail $message }

puts "gain_model = $gain_1k"
puts "t0_model = $t0"
puts "bw_model_khz = $bw_khz"
puts "vos_mv = $vos_mv"
puts "ref_crossing_mv = $ref_star_mv"
puts "vn_model_nv = $vn_1k_nv"
puts "nl2_per_v = $nl2"
puts "nl3_per_v2 = $nl3"
puts "transfer_gain = $transfer_gain"
puts "ref0_over_vdd = $ref0_ratio"
puts "ref127_over_vdd = $ref127_ratio"
puts "mid_over_vdd = $mid_ratio"
puts "cmp_vos_mv = $cmp_vos_mv"
puts "cmp_vn_estimate_mv = $cmp_vn_mv"
if {$parameters_only} { exit 0 }

# MODEL CALIBRATION
# The cal deck's bridge imbalance and supply; its timing is the model bench's own copy.
if {[catch {
    set mismatch [deck_param [file join $root benches bridge_imbalance.inc] arm_mismatch]
    exec iverilog -g2012 -Wall -o model_cal.vvp [file join $root model gg_macro.sv] \
        [file join $root rtl gg_cal.sv] [file join $root benches model gg_macro_cal.sv] > model_compile.log 2>@1
    set arguments [split [string trim $plusargs] \n]
    exec vvp -n model_cal.vvp {*}$arguments +cal_vdd=$vdd +cal_vexc=$vexc +cal_mismatch=$mismatch \
        > model.log 2>@1
    lassign [read_model_run model.log] code_model done_model_ms cal_err_model
} message]} { fail "model run: $message" }

# TRANSISTOR CALIBRATION
run_ngspice cal
if {[catch {
    lassign [require_figures cal.log {code}] code_tran
    set code_err [code_error $code_model [expr {int($code_tran)}]]
} message]} { fail "transistor run: $message" }

puts "done_model_ms = $done_model_ms"
puts "cal_err_model = $cal_err_model"
puts "code_model = $code_model"
puts "code_tran = [expr {int($code_tran)}]"
puts "code_err = $code_err"
