#!/usr/bin/env tclsh
# OUTLINES
# Fitted to the outlines that Magic's device generators of sky130A draw without a guard ring:
# a MOS finger is (W/nf + 0.88) x (L + 0.29) with 0.29 um more for the last contact strip
# (nfet 16/2: 16.88 x 2.58 um), a res_high_po is its width by L + 4.16 um of heads (0.69 x 0.5 um:
# 0.69 x 4.66 um), a cap_mim_m3_1 is (W + 1.86) x (L + 0.4) um. The PMOS's n-well and every
# spacing, guard ring and route are left to the overhead.
proc device_outline {model parameters} {
    foreach key {w l nf} {
        if {[dict exists $parameters $key]} {
            set value [dict get $parameters $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$model: $key = $value is not a size"
            }
            set $key $value
        }
    }
    if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
        if {![info exists w] || ![info exists l]} {
            error "$model: no w or l"
        }
        if {![info exists nf]} { set nf 1 }
        return [list front [expr {($w / $nf + 0.88) * ($nf * $l + ($nf + 1) * 0.29)}]]
    }
    if {[regexp {^sky130_fd_pr__res_high_po_(\d+)p(\d+)$} $model -> units decimals]} {
        if {![info exists l]} {
            error "$model: no l"
        }
        return [list front [expr {"$units.$decimals" * ($l + 4.16)}]]
    }
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        if {![info exists w] || ![info exists l]} {
            error "$model: no w or l"
        }
        return [list mim [expr {($w + 1.86) * ($l + 0.4)}]]
    }
    error "$model: no outline known"
}

# NETLIST
# Returns a dict: subcircuit name -> list of {model parameters} for each instance.
proc read_subcircuits {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $lines]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current eq ""} {
            error "$path: a line outside any subcircuit: $line"
        } elseif {[string index $first 0] eq "x"} {
            set parameters [dict create]
            set model ""
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set parameters $key $value
                } else {
                    set model $word
                }
            }
            if {[dict exists $parameters m]} {
                error "$path: m= on $first"
            }
            dict lappend cells $current [list $model $parameters]
        } elseif {[string index $first 0] eq "c"} {
            # estimated wire loads, no device
        } else {
            error "$path: no outline for the element $first"
        }
    }
    return $cells
}

# AREA OF ONE CELL
# Returns {front_um2 mim_um2}.
proc cell_area {cells name {depth 0}} {
    if {$depth > 20} {
        error "$name: subcircuits nested too deep"
    }
    if {![dict exists $cells $name]} {
        error "no subcircuit $name"
    }
    set front 0.0
    set mim 0.0
    foreach instance [dict get $cells $name] {
        lassign $instance model parameters
        if {[dict exists $cells $model]} {
            lassign [cell_area $cells $model [expr {$depth + 1}]] inner_front inner_mim
            set front [expr {$front + $inner_front}]
            set mim [expr {$mim + $inner_mim}]
        } else {
            lassign [device_outline $model $parameters] layer area
            set $layer [expr {[set $layer] + $area}]
        }
    }
    return [list $front $mim]
}

# COMMAND
# tclsh scripts/area.tcl CELL.spice CELL: the outlines of MOS and poly resistors (front_um2) and of MIM
# capacitors (mim_um2) through the cell's own subcircuits
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/area.tcl CELL.spice CELL"
        exit 2
    }
    lassign $argv path name
    if {[catch {cell_area [read_subcircuits $path] [string tolower $name]} areas]} {
        puts stderr $areas
        exit 1
    }
    lassign $areas front mim
    puts [format "front_um2 = %.1f" $front]
    puts [format "mim_um2 = %.1f" $mim]
}
