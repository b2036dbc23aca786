# Shared by the project's Tcl tests: counts of passed and failed checks, a script's printed figures, and file text.

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# Passes when the script errors out
proc refuses {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr passed
        puts "ok   $name ($message)"
    } else {
        incr failed
        puts "FAIL $name: no error"
    }
}

# A command's exit (status ok or error), its whole output (text), and each "name = value" line it printed
proc command_result {code output} {
    set result [dict create status [expr {$code ? "error" : "ok"}] text $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
