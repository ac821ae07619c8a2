package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory [file normalize $env(SIGNOFF_DIR)]
} else {
    set directory [file join [pwd] build logic]
}
file mkdir $directory

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Runs a command with its output in a log, and fails on a non-zero exit.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# The one line 'name = N' of a log; a missing, repeated or garbled line fails.
proc figure {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^FATAL} $text]} {
        fail "$log stopped with \$fatal"
    }
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        fail "[llength $lines] lines '$name = ...' in $log"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
        fail "garbled line in $log: [lindex $lines 0]"
    }
    return $value
}

# BUILD
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set image [file join $directory logic_tb]
run [file join $directory compile.log] iverilog -g2012 -o $image \
    [file join $root model logic_tb.sv] [file join $root model bench_clock.sv] \
    [file join $root model channel_model.sv] [file join $root rtl sequencer.sv] \
    [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]

# RUNS
set sequence_log [file join $directory sequence.log]
set reset_log [file join $directory reset.log]
run $sequence_log vvp -n $image
run $reset_log vvp -n $image +reset

set failures [figure $sequence_log failures]
set misses [figure $sequence_log dead_time_misses]
set unrejected [figure $sequence_log misencoded_unrejected]
set unknowns [figure $reset_log reset_unknowns]

set channel [open $sequence_log]
foreach line [split [read $channel] \n] {
    if {[string match {FAIL *} $line] || [string match {MISS *} $line] || [string match {UNREJECTED *} $line]} {
        puts stderr $line
    } elseif {[string match {logic_tb: *} $line]} {
        puts $line
    }
}
close $channel

puts "failures = $failures"
puts "dead_time_misses = $misses"
puts "misencoded_unrejected = $unrejected"
puts "reset_unknowns = $unknowns"
