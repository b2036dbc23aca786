# The macro's antenna check in Magic, against the kit's own ratios. Magic prints a net's effective ratio
# only when it breaks its limit, so the check runs on a copy of the kit's technology with every antenna
# ratio divided by the same scale: each net above that fraction of its limit is then listed with its
# true ratio, and scripts/antenna_figures.tcl judges them against the limits times the scale.
set scale 100
set work build/antenna
file mkdir $work

# SCALED TECHNOLOGY
set kit [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
set copy [open $work/sky130A_antenna.tech w]
set rules 0
while {[gets $kit line] >= 0} {
    if {[regexp {^(\s*antenna\s+\S+\s+(?:sidewall|surface))\s+(.*)$} $line -> head ratios]} {
        set scaled {}
        foreach ratio $ratios { lappend scaled [expr {$ratio eq "none" ? "none" : $ratio / double($scale)}] }
        set line "$head $scaled"
        incr rules
    }
    puts $copy $line
}
close $kit
close $copy
if {$rules == 0} { error "no antenna rules in the kit's technology" }
tech load $work/sky130A_antenna.tech -noprompt
puts "antenna scale = $scale"
puts "antenna rules = $rules"

# EXTRACTION AND CHECK
cd $work
gds read ../layout/gg_analog.gds
load gg_analog
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
