# primitives.tcl: the drawing primitives every block's script sources, before it draws
#   source [file join [file dirname [file normalize [info script]]] primitives.tcl]
# Lengths are in um, painted on Magic's internal grid of 5 nm. A script sets `block` (its cell's name)
# for fail, and `ports` (its ports in order) for pin.

snap internal
proc grid {um} { return [expr {round($um * 200)}] }
proc microns {internal} { return [expr {$internal / 200.0}] }

# A Tcl error leaves Magic's exit status at 0, so failures exit here.
proc fail {message} {
    puts stderr "[expr {[info exists ::block] ? $::block : {layout}}]: $message"
    exit 1
}

# Rectangles on the layers listed in kept_layers are also kept in drawn, for a script's own reports.
set kept_layers {}
set drawn {}
proc rect {layer x1 y1 x2 y2} {
    if {$layer in $::kept_layers} {
        lappend ::drawn [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    }
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

# FILL BLOCKAGE
# Boxes that the chip's metal fill must keep off. They are listed, not painted: Magic's sky130A technology
# reads the fill blockage layers back as its obstruction types on the metal planes, which breaks the DRC
# and the extraction of a block that carries them. write_gds lists them beside the GDS, and layout/fill.py
# draws them into the macro's release GDS.
set fill_boxes {}
proc fill_block {x1 y1 x2 y2} {
    lappend ::fill_boxes [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# a straight wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    } else {
        fail "wire on $layer is not straight: $x1 $y1 $x2 $y2"
    }
}

# A cut of w x h centred on x, y, the kit's smallest where w and h are left out. Each metal reaches 0.06
# past the cut's box in one direction (via.5a and its like): the lower along y, the upper along x; the
# upper also reaches `across` past it along y.
proc via {layer x y {w {}} {h {}} {across 0}} {
    if {$w eq ""} { set w [dict get {via1 0.26 via2 0.28 via3 0.32} $layer] }
    if {$h eq ""} { set h $w }
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    rect $lower [expr {$x - $w/2.0}] [expr {$y - $h/2.0 - 0.06}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0 + 0.06}]
    rect $upper [expr {$x - $w/2.0 - 0.06}] [expr {$y - $h/2.0 - $across}] [expr {$x + $w/2.0 + 0.06}] [expr {$y + $h/2.0 + $across}]
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# A label of 0.2 x 0.2 um centred on x, y; a port where the name is in ports, numbered in its order.
proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name center $layer
    set index [lsearch $::ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# TAPS
# A tap stripe: the tap (psd or nsd) over the box, local interconnect along its middle reaching `reach`
# past each end (one value for both, or the low end's and the high end's), contacts 1 um in from the
# ends. Returns the contacts' box.
proc tap_stripe {tap x1 y1 x2 y2 {reach 0}} {
    lassign [concat $reach $reach] low high
    set contact [dict get {psd psc nsd nsc} $tap]
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set m [expr {($y1 + $y2) / 2.0}]
        rect locali [expr {$x1 - $low}] [expr {$m - 0.085}] [expr {$x2 + $high}] [expr {$m + 0.085}]
        set cut [list [expr {$x1 + 1.0}] [expr {$m - 0.085}] [expr {$x2 - 1.0}] [expr {$m + 0.085}]]
    } else {
        set m [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$m - 0.085}] [expr {$y1 - $low}] [expr {$m + 0.085}] [expr {$y2 + $high}]
        set cut [list [expr {$m - 0.085}] [expr {$y1 + 1.0}] [expr {$m + 0.085}] [expr {$y2 - 1.0}]]
    }
    rect $contact {*}$cut
    return $cut
}

# A tap ring of width band around the box x1..x2, y1..y2: four tap stripes, their contacts under mcon,
# kept clear of the corners, and metal 1 all round.
proc ring {tap x1 y1 x2 y2 band} {
    set sides [list \
        [list [expr {$x1 - $band}] [expr {$y1 - $band}] [expr {$x2 + $band}] $y1] \
        [list [expr {$x1 - $band}] $y2 [expr {$x2 + $band}] [expr {$y2 + $band}]] \
        [list [expr {$x1 - $band}] [expr {$y1 - $band}] $x1 [expr {$y2 + $band}]] \
        [list $x2 [expr {$y1 - $band}] [expr {$x2 + $band}] [expr {$y2 + $band}]]]
    foreach side $sides {
        rect viali {*}[tap_stripe $tap {*}$side]
        rect metal1 {*}$side
    }
}

# CELLS
# One device from the kit's generator, in a cell of its own at its origin, with the kit's defaults but for
# the parameters given (key value ...); returns the size of its box, also kept in size(name).
proc generate {name device args} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    load $name
    box values 0 0 0 0
    magic::gencell sky130::$device device {*}$parameters
    select cell device
    set bounds [select bbox]
    select clear
    set ::size($name) [list [microns [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] [microns [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
    return $::size($name)
}

# An instance of a cell in the cell being drawn, its box's lower left corner at x, y, in one of
# getcell's orientations (0, 90, v, h, ...).
proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orient
    select clear
}

# an instance centred on x, y, its size from size(cell)
proc place_centred {cell x y} {
    lassign $::size($cell) w h
    place $cell [expr {$x - $w/2.0}] [expr {$y - $h/2.0}]
}

# OUTPUT
# Every cell drawn here but the kit's generated devices and the blocks' own (gg_*) takes the block's name
# in front, so that the macro reads all the blocks' GDS into one library without two cells of one name.
proc write_gds {cell file} {
    foreach other [cellname list allcells] {
        if {![string match sky130_* $other] && ![string match gg_* $other] && $other ne "(UNNAMED)"} {
            cellname rename $other ${cell}_$other
        }
    }
    file mkdir [file dirname $file]
    gds write $file
    set list_file "[file rootname $file]_fill.txt"
    file delete $list_file
    if {[llength $::fill_boxes]} {
        set channel [open $list_file w]
        puts $channel "# fill blockage of $cell in um, one box a line, from layout/$cell.tcl"
        foreach box $::fill_boxes { puts $channel $box }
        close $channel
    }
}

# The script's last step. Magic exits 0 after an uncaught Tcl error, even one after the GDS was written, so
# make gds requires this line in the script's log.
proc finish {} {
    puts "layout $::block finished"
    quit -noprompt
}

# Magic's full DRC over the top cell: the count, each rule with its first boxes (every box where DRC_ALL
# is set in the environment), and the cell's size. The full style changes the GDS output style, so a
# cell with resistors writes its GDS first.
proc drc_report {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] $why [lrange $boxes 0 1]"
        if {[info exists ::env(DRC_ALL)]} { foreach b $boxes { puts "    [lmap v $b {microns $v}]" } }
    }
    puts "size: [box width] x [box height]"
}
