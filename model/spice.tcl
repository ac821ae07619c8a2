# Plain ngspice runs for a command bench, on the models and cells that signoff gives
package require Tcl 8.6

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc spice::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECK
# ngspice expands no variable in .include, so every file that names $ROOT is
# inlined with the project's path put in.
proc spice::expand {path} {
    variable root
    set path [string map [list {$ROOT} $root] $path]
    if {![file readable $path]} {
        error "deck file $path is missing"
    }
    set text [read_text $path]
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?(\$ROOT/[^"\s]+)"?\s*$} $line -> included]} {
            append result [expand $included]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            append result [string map [list {$ROOT} $root] $line] \n
        }
    }
    return $result
}

# Title line of the deck, then the corner's header and the cells, then the deck's body
proc spice::write_deck {source target} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "$name is not set or not readable"
        }
    }
    set body [expand $source]
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    set channel [open $target w]
    puts $channel $title
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $rest
    puts $channel ".end"
    close $channel
}

# RUN
# One ngspice run in its own folder. A run whose log shows an error, or that
# leaves any of the expected files unwritten, fails.
proc spice::run {source directory outputs} {
    file mkdir $directory
    set name [file rootname [file tail $source]]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    foreach output $outputs {
        file delete -force [file join $directory $output]
    }
    write_deck $source $deck
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck >& $log} message options]
    cd $here
    set text [read_text $log]
    foreach pattern {{(?n)^\s*Error\M} {(?n)^\s*ERROR\M} {[Ff]atal} {[Tt]imestep too small} {simulation\(s\) aborted}} {
        if {[regexp $pattern $text match]} {
            error "ngspice run $name failed ($match), see $log"
        }
    }
    if {$status && [dict get $options -errorcode] ne "NONE"} {
        error "ngspice run $name exited with an error: $message"
    }
    foreach output $outputs {
        if {![file exists [file join $directory $output]]} {
            error "ngspice run $name wrote no $output, see $log"
        }
    }
    return $text
}

# Figures that a run printed as 'name = number'
proc spice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# RESET PINS
# Delay and width as the fixture sets them for every channel deck
proc spice::reset_pins {} {
    variable root
    set path [file join $root bench fixture_sequencer.spice]
    set text [read_text $path]
    foreach name {delay reset_width} {
        if {![regexp -line "^\\.param $name=(\\d+)\\s*$" $text -> value]} {
            error "$path sets no .param $name"
        }
        dict set result $name $value
    }
    return $result
}
