# Channel figures from the waveform tables that the event, pair, widths, peaking, late-event and straddle decks write
package require Tcl 8.6
source [file join [file dirname [info script]] waveform.tcl]

namespace eval channel {}

# TABLES
# Columns named v(xdut.shaper) or v(mask) are keyed shaper and mask.
proc channel::load {path} {
    set table [dict create]
    dict for {name column} [wave::read_table $path] {
        regsub {^v\((.*)\)$} $name {\1} name
        regsub {^xdut\.} $name {} name
        dict set table $name $column
    }
    return $table
}

# CHARGE ARRIVAL
# Midpoint of each injection step, found on the step source's own waveform
proc channel::arrivals {table} {
    set times [wave::column $table time]
    set values [wave::column $table step]
    set slopes {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        lappend slopes [expr {$t1 > $t0 ? abs($v1 - $v0) / ($t1 - $t0) : 0.0}]
    }
    set steepest [tcl::mathfunc::max {*}$slopes]
    if {$steepest <= 0} {
        error "the injection step never moves"
    }
    set result {}
    set inside 0
    set index 0
    foreach slope $slopes {
        if {!$inside && $slope > 0.01 * $steepest} {
            set inside 1
            set first $index
        } elseif {$inside && $slope <= 0.01 * $steepest} {
            set inside 0
            set before [lindex $values $first]
            set after [lindex $values $index]
            set middle [expr {0.5 * ($before + $after)}]
            set window [lrange $times $first $index]
            lappend result [lindex [wave::crossings $window [lrange $values $first $index] $middle] 0]
        }
        incr index
    }
    if {$inside} {
        error "the injection step is still moving at the end of the run"
    }
    return $result
}

# LOGIC EDGES
proc channel::threshold {table} {
    set supply [wave::column $table vdd]
    return [expr {0.5 * [lindex $supply end]}]
}

proc channel::rises {table name {from -inf} {to inf}} {
    set found {}
    foreach time [wave::crossings [wave::column $table time] [wave::column $table $name] [threshold $table] rise] {
        if {$time >= $from && $time <= $to} {
            lappend found $time
        }
    }
    return $found
}

# WIDTH
# Rising-edge width of the event that arrives at 'arrival': the first lower hit, then the first upper hit.
proc channel::width {table arrival {span 150e-9}} {
    set to [expr {$arrival + $span}]
    set lower [rises $table hit_lower $arrival $to]
    set upper [rises $table hit_upper $arrival $to]
    if {![llength $lower] || ![llength $upper]} {
        error "no hit pair within [expr {$span * 1e9}] ns of the event at [expr {$arrival * 1e9}] ns"
    }
    set width [expr {[lindex $upper 0] - [lindex $lower 0]}]
    if {$width <= 0} {
        error "upper hit comes before the lower hit at [expr {$arrival * 1e9}] ns"
    }
    return $width
}

# TRIP
# First fall of the shaper through 'level' after 'arrival', as {time slope},
# the slope in V/s between the two samples around the crossing.
proc channel::trip {table level arrival {span 150e-9}} {
    set times [wave::column $table time]
    set shaper [wave::column $table shaper]
    set to [expr {$arrival + $span}]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $shaper 0 end-1] v1 [lrange $shaper 1 end] {
        if {$t0 < $arrival || $t1 <= $t0} continue
        if {$t0 > $to} break
        if {$v0 >= $level && $v1 < $level} {
            set time [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
            return [list $time [expr {($v0 - $v1) / ($t1 - $t0)}]]
        }
    }
    error "the shaper does not fall through $level within [expr {$span * 1e9}] ns of the event at [expr {$arrival * 1e9}] ns"
}

# An event is encoded when it gives exactly one lower and then one upper hit.
proc channel::encoded {table arrival {span 150e-9}} {
    set to [expr {$arrival + $span}]
    set lower [rises $table hit_lower $arrival $to]
    set upper [rises $table hit_upper $arrival $to]
    return [expr {[llength $lower] == 1 && [llength $upper] == 1 && [lindex $lower 0] < [lindex $upper 0]}]
}

# BASELINE AND RECOVERY
proc channel::baseline {table arrival} {
    set times [wave::column $table time]
    return [wave::mean $times [wave::column $table shaper] [expr {$arrival - 10e-9}] [expr {$arrival - 1e-9}]]
}

# Peak excursion of the shaper below its baseline, {time depth}
proc channel::peak {table arrival} {
    set times [wave::column $table time]
    set base [baseline $table $arrival]
    lassign [wave::extreme $times [wave::column $table shaper] min $arrival] time value
    return [list $time [expr {$base - $value}]]
}

# Last of: the shaper leaving the band of 1% of the 100 fC peak, an edge of either
# discriminator, the mask falling. Counted from the charge arrival. A logic signal
# still high at the end gives the whole run, as the band does.
proc channel::recovery {table arrival peak100} {
    set times [wave::column $table time]
    set base [baseline $table $arrival]
    set band [expr {0.01 * $peak100}]
    set shaper [wave::column $table shaper]
    set last [wave::last_outside $times $shaper [expr {$base - $band}] [expr {$base + $band}]]
    if {$last == [lindex $times end]} {
        puts "note: the shaper is still outside the 1% band at the end of the run"
    }
    foreach name {cmp_lower cmp_upper hit_lower hit_upper mask} {
        set values [wave::column $table $name]
        set edges [wave::edges_between $times $values [threshold $table] $arrival inf]
        if {[llength $edges]} {
            set last [expr {max($last, [lindex $edges end])}]
        }
        if {[lindex $values end] > [threshold $table]} {
            puts "note: $name is still high at the end of the run"
            set last [lindex $times end]
        }
    }
    return [expr {$last - $arrival}]
}

# Depth of the upper tap below the shaper baseline, in percent of the event's peak depth
proc channel::upper_tap {table arrival} {
    set times [wave::column $table time]
    set base [baseline $table $arrival]
    set tap [wave::mean $times [wave::column $table vth] [expr {$arrival - 10e-9}] [expr {$arrival - 1e-9}]]
    set depth [lindex [peak $table $arrival] 1]
    if {$base - $tap <= 0} {
        error "the upper tap is not below the shaper baseline"
    }
    if {$depth <= 0} {
        error "the shaper never goes below its baseline"
    }
    return [expr {100.0 * ($base - $tap) / $depth}]
}

# Shaper shift toward the thresholds when the mask falls, against the baseline
proc channel::release_step {table arrival} {
    set times [wave::column $table time]
    set falls [wave::crossings $times [wave::column $table mask] [threshold $table] fall]
    if {![llength $falls]} {
        error "the mask never falls"
    }
    set base [baseline $table $arrival]
    return [expr {$base - [wave::value_at $times [wave::column $table shaper] [lindex $falls end]]}]
}

# BENCHES
proc channel::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The larger in magnitude, sign kept
proc channel::largest_magnitude {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Depth of the 100 fC reference event that a deck writes to peak.dat
proc channel::reference_peak {directory} {
    set reference [load [file join $directory peak.dat]]
    return [lindex [peak $reference [lindex [arrivals $reference] 0]] 1]
}

# Table of a run and the arrival times of its 'count' events
proc channel::events {directory run count} {
    set table [load [file join $directory $run.dat]]
    set arrivals [arrivals $table]
    if {[llength $arrivals] != $count} {
        error "the $run run has [llength $arrivals] events"
    }
    return [list $table $arrivals]
}

# One event at each arrival phase, event_1.dat to event_N.dat. The worst phase sets
# recovery_ns and release_step_mv. A phase whose mask never falls leaves
# release_step_mv out, so that its row fails as unmeasured, while recovery_ns
# still counts the whole run and fails on its own.
proc channel::event_figures {directory {phases 1}} {
    if {![string is integer -strict $phases] || $phases < 1} {
        error "phases must be a whole number of at least 1, not '$phases'"
    }
    set peak100 [reference_peak $directory]
    set recoveries {}
    set steps {}
    set missing 0
    for {set phase 1} {$phase <= $phases} {incr phase} {
        lassign [events $directory event_$phase 1] table arrivals
        set arrival [lindex $arrivals 0]
        lappend recoveries [recovery $table $arrival $peak100]
        if {[catch {release_step $table $arrival} step]} {
            puts "note: event_$phase: $step"
            set step {}
            incr missing
        }
        lappend steps $step
    }
    figure peak100_mv [expr {$peak100 * 1e3}]
    if {$phases > 1} {
        set phase 0
        foreach recovery $recoveries step $steps {
            incr phase
            figure recovery_phase${phase}_ns [expr {$recovery * 1e9}]
            if {$step ne ""} {
                figure release_step_phase${phase}_mv [expr {$step * 1e3}]
            }
        }
    }
    figure recovery_ns [expr {[tcl::mathfunc::max {*}$recoveries] * 1e9}]
    if {!$missing} {
        figure release_step_mv [expr {[largest_magnitude $steps] * 1e3}]
    }
}

# A second event placed in the release must be reset and the channel idle
# within the limit.
proc channel::late_figures {directory} {
    set peak100 [reference_peak $directory]
    lassign [events $directory late 2] table arrivals
    figure late_recovery_ns [expr {[recovery $table [lindex $arrivals 1] $peak100] * 1e9}]
}

# A second event that straddles the mask release must give no hit. The case
# holds only if the lower comparator is already high when the mask falls;
# otherwise the event is a new one and its hits are due, so the run fails
# instead of judging it. straddle_lead_ns is how long before the release the
# lower comparator rose.
proc channel::straddle_figures {directory} {
    lassign [events $directory straddle 2] table arrivals
    set second [lindex $arrivals 1]
    set times [wave::column $table time]
    set released {}
    foreach time [wave::crossings $times [wave::column $table mask] [threshold $table] fall] {
        if {$time > $second} {
            set released $time
            break
        }
    }
    if {$released eq ""} {
        error "the mask never falls after the second event"
    }
    set before [rises $table cmp_lower $second $released]
    set high [expr {[wave::value_at $times [wave::column $table cmp_lower] $released] > [threshold $table]}]
    if {![llength $before] || !$high} {
        error [format "the second event does not straddle the release: the lower comparator is low when the mask falls at %.1f ns" [expr {$released * 1e9}]]
    }
    figure straddle_lead_ns [expr {($released - [lindex $before end]) * 1e9}]
    set lower [rises $table hit_lower $second inf]
    set upper [rises $table hit_upper $second inf]
    figure straddle_hits [expr {[llength $lower] + [llength $upper]}]
}

proc channel::pair_figures {directory} {
    lassign [events $directory pair 2] table arrivals
    set first [width $table [lindex $arrivals 0]]
    set second [width $table [lindex $arrivals 1]]
    figure width_first_ns [expr {$first * 1e9}]
    figure width_second_ns [expr {$second * 1e9}]
    figure width_error_pct [expr {100.0 * abs($second - $first) / $first}]
}

proc channel::widths_figures {directory} {
    set charges {5 10 20 50 100}
    set widths {}
    set encoded 0
    foreach charge $charges {
        lassign [events $directory widths_$charge 1] table arrivals
        set arrival [lindex $arrivals 0]
        incr encoded [encoded $table $arrival]
        if {[catch {width $table $arrival} width]} {
            set width {}
            puts "note: $charge fC: $width"
        } else {
            figure width_${charge}fc_ns [expr {$width * 1e9}]
        }
        lappend widths $width
    }
    set falling 0
    set falling_to_100 0
    foreach previous [lrange $widths 0 end-1] next [lrange $widths 1 end] index {0 1 2 3} {
        if {$previous ne "" && $next ne "" && $next < $previous} {
            incr falling_to_100
            if {$index < 3} {
                incr falling
            }
        }
    }
    figure encoded $encoded
    figure falling_steps $falling
    figure falling_steps_to_100 $falling_to_100
    lassign [events $directory peak_5 1] table arrivals
    set tap [upper_tap $table [lindex $arrivals 0]]
    figure upper_tap_pct $tap
    figure upper_clearance_pct [expr {100.0 - $tap}]
}

proc channel::peaking_figures {directory} {
    set table [load [file join $directory peaking.dat]]
    set arrival [lindex [arrivals $table] 0]
    lassign [peak $table $arrival] time depth
    figure peak_mv [expr {$depth * 1e3}]
    figure peak_time_ns [expr {($time - $arrival) * 1e9}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv bench]
    set options {}
    if {$bench eq "event" && [lindex $arguments 0] eq "-phases"} {
        set arguments [lassign $arguments flag phases]
        lappend options $phases
    }
    lassign $arguments directory
    if {$directory eq ""} {
        set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    }
    if {$bench ni {event pair widths peaking late straddle} || [llength $arguments] > 1} {
        puts stderr "usage: channel.tcl event ?-phases N?|pair|widths|peaking|late|straddle ?DIRECTORY?"
        exit 2
    }
    if {[catch {channel::${bench}_figures $directory {*}$options} message]} {
        puts stderr "channel.tcl $bench: $message"
        exit 1
    }
}
