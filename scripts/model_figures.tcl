# Every proc raises an error on a missing or garbled input, and the scripts that source this file exit
# non-zero on it.

# NUMBERS
# A SPICE number with its scale suffix (1.5m, 8k, 2meg); anything else is an error.
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {[string is double -strict $lower]} { return [expr {double($lower)}] }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]+)$} $lower -> mantissa suffix]} {
        error "not a SPICE number: '$text'"
    }
    foreach {name scale} $scales {
        if {[string first $name $suffix] == 0} { return [expr {$mantissa * $scale}] }
    }
    error "not a SPICE number: '$text'"
}

# One .param of a deck or include, by name
proc deck_param {path name} {
    if {![file readable $path]} { error "no file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} { lappend found $value }
    }
    if {[llength $found] != 1} { error "$path: expected one .param $name, found [llength $found]" }
    return [spice_number [lindex $found 0]]
}

# LOGS
# The "name = number" lines of a log as a dict of name and every value printed under it, in order
proc read_figures {path} {
    if {![file readable $path]} { error "no log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        dict lappend figures $name $value
    }
    return $figures
}

# The named figures of a log, in order. A name missing, printed with two different values, or with a
# value that is not a number is an error.
proc require_figures {path names} {
    set figures [read_figures $path]
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} { error "$path: no figure $name" }
        set printed [lsort -unique [dict get $figures $name]]
        if {[llength $printed] != 1} { error "$path: $name printed with different values: $printed" }
        set value [lindex $printed 0]
        if {![string is double -strict $value]} { error "$path: $name is not a number: '$value'" }
        lappend values [expr {double($value)}]
    }
    return $values
}

# The DC transfer printed by parameters.inc: input in V, OUT - MID in V, at least five points, rising input
proc read_transfer {path} {
    if {![file readable $path]} { error "no log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set inputs {}
    set outputs {}
    foreach line [split $text \n] {
        if {![regexp {^transfer: in_mv (\S+) out_minus_mid_v (\S+)\s*$} $line -> input output]} { continue }
        if {![string is double -strict $input] || ![string is double -strict $output]} {
            error "$path: garbled transfer line '$line'"
        }
        if {[llength $inputs] > 0 && $input * 1e-3 <= [lindex $inputs end]} {
            error "$path: transfer inputs do not rise at $input mV"
        }
        lappend inputs [expr {$input * 1e-3}]
        lappend outputs [expr {double($output)}]
    }
    if {[llength $inputs] < 5} { error "$path: [llength $inputs] transfer points, at least 5 needed" }
    return [list $inputs $outputs]
}

# FITS
# Least-squares polynomial of the given degree; coefficients from the constant term up
proc polynomial_fit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} { error "polynomial fit: [llength $xs] x and [llength $ys] y" }
    set size [expr {$degree + 1}]
    if {$count < $size} { error "polynomial fit: $count points for degree $degree" }

    # Normal equations, with x scaled to its largest magnitude to keep them well conditioned
    set scale 0.0
    foreach x $xs { if {abs($x) > $scale} { set scale [expr {abs(double($x))}] } }
    if {$scale == 0.0} { error "polynomial fit: every x is zero" }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} { set matrix($row,$column) 0.0 }
    }
    foreach x $xs y $ys {
        set u [expr {double($x) / $scale}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($u, $row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * pow($u, $row)}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} { set best $row }
        }
        if {abs($matrix($best,$pivot)) < 1e-12} { error "polynomial fit: singular" }
        if {$best != $pivot} {
            for {set column 0} {$column <= $size} {incr column} {
                set swap $matrix($pivot,$column)
                set matrix($pivot,$column) $matrix($best,$column)
                set matrix($best,$column) $swap
            }
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum $matrix($row,$size)
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - $matrix($row,$column) * $solved($column)}]
        }
        set solved($row) [expr {$sum / $matrix($row,$row)}]
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$solved($row) / pow($scale, $row)}]
    }
    return $coefficients
}

# The model's nonlinearity from the DC transfer. With OUT - MID = a0 + a1 x + a2 x^2 + a3 x^3 and the
# linear output's deviation d = a1 x, OUT - MID = d + nl2 d^2 + nl3 d^3 (offset aside): nl2 = a2/a1^2 in 1/V,
# nl3 = a3/a1^3 in 1/V^2.
proc nonlinearity {inputs outputs} {
    lassign [polynomial_fit $inputs $outputs 3] a0 a1 a2 a3
    if {$a1 <= 1.0} { error "transfer slope $a1 V/V: the amplifier does not amplify" }
    return [list [expr {$a2 / ($a1 * $a1)}] [expr {$a3 / ($a1 * $a1 * $a1)}] $a1]
}

# PLUSARGS
# One +gg_NAME=value a line, in the order given; a value that is not a finite number is an error
proc plusargs_text {pairs} {
    set text ""
    foreach {name value} $pairs {
        if {![regexp {^[a-z0-9_]+$} $name]} { error "bad plusarg name '$name'" }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "plusarg $name is not a finite number: '$value'"
        }
        append text "+gg_$name=[format %.9g $value]\n"
    }
    return $text
}

# The model's final figures, as its bench prints them
proc read_model_run {path} {
    lassign [require_figures $path {code done_ms cal_err}] code done_ms cal_err
    if {$code != round($code) || $code < 0 || $code > 127} { error "$path: code $code is not a 7-bit code" }
    return [list [expr {int($code)}] $done_ms [expr {int($cal_err)}]]
}

# Codes apart, as a magnitude
proc code_error {code_model code_tran} {
    foreach code [list $code_model $code_tran] {
        if {![string is integer -strict $code] || $code < 0 || $code > 127} { error "not a 7-bit code: '$code'" }
    }
    return [expr {abs($code_model - $code_tran)}]
}

# DECKS
# A deck with its includes written in, for a command bench: the title line dropped when asked, .end
# dropped, relative includes read from the root, $ROOT made the root.
proc inline_deck {root path {drop_title 1}} {
    if {![file readable $path]} { error "no deck $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {$drop_title} { set lines [lrange $lines 1 end] }
    set result {}
    foreach line $lines {
        set line [string map [list {${ROOT}} $root {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> include]} {
            if {[file pathtype $include] eq "relative"} { set include [file join $root $include] }
            lappend result "* from [file tail $include]"
            lappend result {*}[inline_deck $root $include 0]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} { continue }
        lappend result $line
    }
    return $result
}

# One subcircuit of a SPICE library, from its .subckt line to its .ends
proc subcircuit {path name} {
    if {![file readable $path]} { error "no library $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$name\\s"]
    if {$start < 0} { error "$path: no subcircuit $name" }
    set stop [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    if {$stop < 0} { error "$path: subcircuit $name has no .ends" }
    return [lrange $lines $start $stop]
}

# SWEEP
# The sweep bench's lines for one corner: a dict of draws, each with its figures and its strain points.
# A draw line, point line or the end line missing or garbled is an error.
proc read_sweep {path expected_draws expected_points} {
    if {![file readable $path]} { error "no sweep log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set draws [dict create]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^draw } $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields end] eq "rose"} {
                if {![regexp {^draw (\d+) amp_mv (\S+) cmp_mv (\S+) arms (\S+) (\S+) (\S+) (\S+) done never rose$} \
                        $line -> draw amp cmp a1 a2 a3 a4]} { error "$path:$number: garbled draw line" }
                dict set draws $draw [dict create amp_mv $amp cmp_mv $cmp arms [list $a1 $a2 $a3 $a4] \
                    code -1 cal_err -1 done_ms -1 residual_mv {} inputs {} outputs {}]
                continue
            }
            if {![regexp {^draw (\d+) amp_mv (\S+) cmp_mv (\S+) arms (\S+) (\S+) (\S+) (\S+) code (\d+) cal_err ([01]) done_ms (\S+) residual_mv (\S+)$} \
                    $line -> draw amp cmp a1 a2 a3 a4 code cal_err done residual]} {
                error "$path:$number: garbled draw line"
            }
            foreach value [list $amp $cmp $a1 $a2 $a3 $a4 $done $residual] {
                if {![string is double -strict $value]} { error "$path:$number: not a number: $value" }
            }
            if {[dict exists $draws $draw]} { error "$path:$number: draw $draw twice" }
            dict set draws $draw [dict create amp_mv $amp cmp_mv $cmp arms [list $a1 $a2 $a3 $a4] \
                code $code cal_err $cal_err done_ms $done residual_mv $residual inputs {} outputs {}]
        } elseif {[regexp {^point } $line]} {
            if {![regexp {^point (\d+) (\d+) strain_ue (\S+) in_mv (\S+) out_v (\S+)$} $line -> draw point strain input output]} {
                error "$path:$number: garbled point line"
            }
            foreach value [list $strain $input $output] {
                if {![string is double -strict $value]} { error "$path:$number: not a number: $value" }
            }
            if {![dict exists $draws $draw]} { error "$path:$number: point of draw $draw before its draw line" }
            set inputs [dict get $draws $draw inputs]
            if {$point != [llength $inputs]} { error "$path:$number: point $point of draw $draw out of order" }
            dict set draws $draw inputs [lappend inputs [expr {$input * 1e-3}]]
            set outputs [dict get $draws $draw outputs]
            dict set draws $draw outputs [lappend outputs $output]
        } elseif {[regexp {^sweep end: (\d+) draws$} $line -> count]} {
            set ended 1
            if {$count != $expected_draws} { error "$path: the bench ran $count draws, $expected_draws expected" }
        }
    }
    if {!$ended} { error "$path: no end line, the sweep did not finish" }
    if {[dict size $draws] != $expected_draws} { error "$path: [dict size $draws] draws, $expected_draws expected" }
    dict for {draw figures} $draws {
        if {[dict get $figures code] >= 0 && [llength [dict get $figures inputs]] != $expected_points} {
            error "$path: draw $draw has [llength [dict get $figures inputs]] strain points, $expected_points expected"
        }
    }
    return $draws
}

# Gain (V/V) and INL (percent of the fitted output span) of one draw's points, from the least-squares line
proc linearity {inputs outputs} {
    lassign [polynomial_fit $inputs $outputs 1] offset gain
    set low [::tcl::mathfunc::min {*}$inputs]
    set high [::tcl::mathfunc::max {*}$inputs]
    set span [expr {abs($gain) * ($high - $low)}]
    if {$span <= 0.0} { error "linearity: no output span" }
    set worst 0.0
    foreach x $inputs y $outputs {
        set error [expr {abs($y - $offset - $gain * $x)}]
        if {$error > $worst} { set worst $error }
    }
    return [list $gain [expr {100.0 * $worst / $span}]]
}

# A draw meets the specification's residual and done limits
proc draw_passes {figures residual_limit_mv done_limit_ms} {
    if {[dict get $figures code] < 0} { return 0 }
    return [expr {abs([dict get $figures residual_mv]) <= $residual_limit_mv
        && [dict get $figures done_ms] <= $done_limit_ms}]
}

# Counts of values in bins of the given width, each bin centred on a whole multiple of the width;
# a list of centre and count from the lowest to the highest bin that holds a value
proc histogram {values width} {
    if {[llength $values] == 0} { error "histogram of no values" }
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(round($value / $width))}]
        dict incr counts $bin
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend result [format %.2f [expr {$bin * $width}]] $count
    }
    return $result
}

# Mean and sample sigma; fewer than two values is an error
proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "mean and sigma of $count values" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Input-referred offset before trim of one draw, mV: (OUT at code 64 - VDD/2)/G with OUT = G (Vd + REF64 - Vos),
# the bridge's Vd from its arms (INP low, INP high, INN low, INN high, relative), the output's square and
# cube terms left out
proc offset_before_trim {arms vexc vdd ref0 ref127 gain vos_mv} {
    if {[llength $arms] != 4} { error "offset before trim: four arms needed, got [llength $arms]" }
    if {$gain <= 0.0} { error "offset before trim: gain $gain" }
    lassign [lmap arm $arms {expr {1.0 + $arm}}] inp_low inp_high inn_low inn_high
    set vd [expr {$vexc * ($inp_low / ($inp_low + $inp_high) - $inn_low / ($inn_low + $inn_high))}]
    set ref64 [expr {$vdd * ($ref0 + 64.0 * ($ref127 - $ref0) / 127.0)}]
    return [expr {1e3 * ($vd + $ref64 - $vdd / 2.0 / $gain) - $vos_mv}]
}

# The value of one plusarg (+NAME=value) in a list of them
proc plusarg_value {plusargs name} {
    foreach entry $plusargs {
        if {[regexp "^\\+$name=(\\S+)\$" $entry -> value]} {
            if {![string is double -strict $value]} { error "plusarg $name = $value is not a number" }
            return $value
        }
    }
    error "no plusarg $name"
}
