package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure channel.tcl]

# IDEAL CR-RC
# (t/tau) exp(1 - t/tau): peak 1 at tau, 1% at 7.64 tau, 0.25 tau from 30% to 70% on the rise.
proc crrc {t tau} {
    if {$t <= 0} { return 0.0 }
    set x [expr {$t / $tau}]
    return [expr {$x * exp(1.0 - $x)}]
}

# A channel table with one event of depth 'depth' arriving at 'arrival', ideal discriminators at
# 30% and 70% of 'reference' (the upper tap in vth), and a mask that falls at 'maskFall' (0: never raised).
proc event_table {args} {
    array set option {tau 50e-9 arrival 20e-9 depth 0.027 reference 0.027 stop 600e-9 maskFall 0 extraEdge 0}
    array set option $args
    set table [dict create]
    foreach name {time step vdd shaper vth cmp_lower cmp_upper hit_lower hit_upper mask} {
        dict set table $name {}
    }
    set lowerArmed 1
    set upperArmed 1
    for {set index 0} {$index <= int($option(stop) / 0.1e-9)} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set pulse [expr {$option(depth) * [crrc [expr {$time - $option(arrival)}] $option(tau)]}]
        set lower [expr {$pulse > 0.3 * $option(reference) ? 1.2 : 0.0}]
        set upper [expr {$pulse > 0.7 * $option(reference) ? 1.2 : 0.0}]
        if {$option(extraEdge) > 0 && $time > $option(extraEdge) && $time < $option(extraEdge) + 2e-9} {
            set lower 1.2
        }
        set step [expr {$time < $option(arrival) - 0.5e-9 ? 0.0
                        : $time > $option(arrival) + 0.5e-9 ? -0.033
                        : -0.033 * ($time - $option(arrival) + 0.5e-9) / 1e-9}]
        set mask [expr {$option(maskFall) > 0 && $time > $option(arrival) + 30e-9 && $time < $option(maskFall) ? 1.2 : 0.0}]
        dict lappend table time $time
        dict lappend table step $step
        dict lappend table vdd 1.2
        dict lappend table shaper [expr {0.8 - $pulse}]
        dict lappend table vth [expr {0.8 - 0.7 * $option(reference)}]
        dict lappend table cmp_lower $lower
        dict lappend table cmp_upper $upper
        dict lappend table hit_lower $lower
        dict lappend table hit_upper $upper
        dict lappend table mask $mask
    }
    return $table
}

proc write_table {path table} {
    set channel [open $path w]
    puts $channel [dict keys $table]
    set columns [dict values $table]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        set line {}
        foreach column $columns { lappend line [lindex $column $row] }
        puts $channel $line
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_measure {args} {
    exec [info nameofexecutable] [file join [file dirname [info script]] .. measure channel.tcl] {*}$args
}

# Figures printed as 'name = value', as a dict
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Release step of an ideal event: the pulse left when the mask falls
proc pulse_at {time arrival depth} {
    expr {$depth * [crrc [expr {$time - $arrival}] 50e-9]}
}

# An event deck's output folder: the 100 fC reference and one table per phase
proc event_directory {name phases} {
    set directory [makeDirectory $name]
    write_table [file join $directory peak.dat] [event_table depth 0.54 stop 150e-9]
    set phase 0
    foreach setting $phases {
        incr phase
        write_table [file join $directory event_$phase.dat] [event_table stop 400e-9 {*}$setting]
    }
    return $directory
}

# Two events in one table, the second 'offset' after the first, with its own settings
proc two_event_table {offset first second} {
    set one [event_table stop $offset {*}$first]
    set two [event_table stop 300e-9 {*}$second]
    set table [dict create]
    foreach name [dict keys $one] {
        set later [dict get $two $name]
        if {$name eq "time"} {
            set later [lmap time $later {expr {$time + $offset + 0.1e-9}}]
        } elseif {$name eq "step"} {
            set later [lmap value $later {expr {$value - 0.033}}]
        }
        dict set table $name [concat [dict get $one $name] $later]
    }
    return $table
}

# KNOWN ANSWERS
test crrc-peak {ideal CR-RC peaks at one time constant, 50 ns after the charge} -body {
    lassign [channel::peak [event_table] 20e-9] time depth
    list [near [expr {$time - 20e-9}] 50e-9 0.2e-9] [near $depth 0.027 1e-6]
} -result {1 1}

test crrc-one-percent {ideal CR-RC falls to 1% of its peak at 382 ns} -body {
    set table [event_table]
    set times [wave::column $table time]
    set last [wave::last_outside $times [wave::column $table shaper] [expr {0.8 - 0.01 * 0.027}] [expr {0.8 + 0.01 * 0.027}]]
    near [expr {$last - 20e-9}] 382e-9 0.5e-9
} -result 1

test crrc-width {30% to 70% of the peak takes 12.5 ns on the rise} -body {
    near [channel::width [event_table] 20e-9] 12.5e-9 0.1e-9
} -result 1

test crrc-width-factor-two {a 25 ns time constant gives half the width, not the same} -body {
    near [channel::width [event_table tau 25e-9] 20e-9] 6.25e-9 0.1e-9
} -result 1

test arrival-midpoint {the charge arrives at the middle of the injection edge} -body {
    near [lindex [channel::arrivals [event_table arrival 33e-9]] 0] 33e-9 0.05e-9
} -result 1

test width-larger-charge {a 100 fC event against 5 fC thresholds gives a short width} -body {
    set width [channel::width [event_table depth [expr {0.027 * 20}]] 20e-9]
    list [expr {$width < 1e-9}] [expr {$width > 0.2e-9}]
} -result {1 1}

test recovery-band-only {with no mask the 1% band of the 100 fC peak sets recovery} -body {
    # 1% of 20 times the 5 fC peak is 20% of the 5 fC peak, reached at 3.99 time constants
    near [channel::recovery [event_table] 20e-9 [expr {20 * 0.027}]] 199.6e-9 0.3e-9
} -result 1

test upper-tap {the upper tap at 70% of the 5 fC reference reads 70%} -body {
    near [channel::upper_tap [event_table] 20e-9] 70.0 0.01
} -result 1

test upper-tap-larger-peak {a peak twice the reference puts the same tap at 35%} -body {
    near [channel::upper_tap [event_table depth 0.054] 20e-9] 35.0 0.01
} -result 1

test release-step {the step is the pulse left below the baseline when the mask falls} -body {
    set expected [pulse_at 260e-9 20e-9 0.027]
    list [near [channel::release_step [event_table maskFall 260e-9] 20e-9] $expected 5e-6] [expr {$expected > 1e-3}]
} -result {1 1}

# WORST OF SEVERAL
test recovery-mask-last {the mask falling last sets recovery} -body {
    near [channel::recovery [event_table maskFall 400e-9 stop 500e-9] 20e-9 [expr {20 * 0.027}]] 380e-9 0.2e-9
} -result 1

test recovery-edge-last {a late discriminator edge after the mask sets recovery} -body {
    set recovery [channel::recovery [event_table maskFall 260e-9 extraEdge 300e-9 stop 500e-9] 20e-9 [expr {20 * 0.027}]]
    near $recovery 282e-9 0.2e-9
} -result 1

test pair-error-both-orders {the width error is positive whichever event is wider} -setup {
    set directory [makeDirectory pair]
} -body {
    set results {}
    foreach taus {{50e-9 45e-9} {45e-9 50e-9}} {
        lassign $taus first second
        set table [two_event_table 230e-9 [list tau $first] [list tau $second stop 230e-9]]
        write_table [file join $directory pair.dat] $table
        lappend results [string trim [lindex [split [exec [info nameofexecutable] [file join [file dirname [info script]] .. measure channel.tcl] pair $directory] \n] end]]
    }
    # against the first event: 1.25 ns of 12.5 ns, then 1.25 ns of 11.25 ns
    set errors [lmap line $results {lindex $line 2}]
    list [near [lindex $errors 0] 10.0 0.6] [near [lindex $errors 1] 11.11 0.6]
} -cleanup {
    removeDirectory pair
} -result {1 1}

test largest-magnitude-both-orders {the larger step in magnitude is picked, with its sign, in either order} -body {
    list [channel::largest_magnitude {1.5 -3.0}] [channel::largest_magnitude {-3.0 1.5}] \
        [channel::largest_magnitude {3.0 -1.5}] [channel::largest_magnitude {-1.5 3.0}]
} -result {-3.0 -3.0 3.0 3.0}

test phases-both-orders {the worse phase sets recovery and the larger step, whichever phase it is} -setup {
    set early [event_directory early {{maskFall 300e-9} {arrival 22.5e-9 maskFall 250e-9}}]
    set late [event_directory late {{maskFall 250e-9} {arrival 22.5e-9 maskFall 300e-9}}]
} -body {
    set one [figures [run_measure event -phases 2 $early]]
    set two [figures [run_measure event -phases 2 $late]]
    list [near [dict get $one recovery_phase1_ns] 280.0 0.2] [near [dict get $one recovery_phase2_ns] 227.5 0.2] \
        [near [dict get $one recovery_ns] 280.0 0.2] [near [dict get $two recovery_ns] 277.5 0.2] \
        [near [dict get $one release_step_mv] [expr {1e3 * [pulse_at 250e-9 22.5e-9 0.027]}] 0.01] \
        [near [dict get $two release_step_mv] [expr {1e3 * [pulse_at 250e-9 20e-9 0.027]}] 0.01]
} -cleanup {
    removeDirectory early
    removeDirectory late
} -result {1 1 1 1 1 1}

test single-phase {an event deck with one phase prints no per-phase figures} -setup {
    set directory [event_directory single {{maskFall 260e-9}}]
} -body {
    set result [figures [run_measure event $directory]]
    list [lsort [dict keys $result]] [near [dict get $result recovery_ns] 240.0 0.2]
} -cleanup {
    removeDirectory single
} -result {{peak100_mv recovery_ns release_step_mv} 1}

test widths-upper-tap {the widths bench prints the tap and the clearance from the 5 fC peak} -setup {
    set directory [makeDirectory widths]
    write_table [file join $directory peak_5.dat] [event_table stop 150e-9]
    foreach charge {5 10 20 50 100} {
        write_table [file join $directory widths_$charge.dat] [event_table depth [expr {0.027 * $charge / 5}] stop 180e-9]
    }
} -body {
    set result [figures [run_measure widths $directory]]
    list [near [dict get $result upper_tap_pct] 70.0 0.01] [near [dict get $result upper_clearance_pct] 30.0 0.01] \
        [dict get $result encoded]
} -cleanup {
    removeDirectory widths
} -result {1 1 5}

# BAD INPUT
test missing-file {a missing waveform file fails} -body {
    wave::read_table /nonexistent/event.dat
} -returnCodes error -match glob -result {*missing*}

test garbled-line {a garbled number fails} -setup {
    set path [makeFile "time shaper\n0 0.8\n1e-9 0.8x\n2e-9 0.8\n" garbled.dat]
} -body {
    wave::read_table $path
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result {*not a number*}

test short-line {a line with a missing field fails} -setup {
    set path [makeFile "time shaper\n0 0.8\n1e-9\n2e-9 0.8\n" short.dat]
} -body {
    wave::read_table $path
} -cleanup {
    removeFile short.dat
} -returnCodes error -match glob -result {*fields*}

test column-names {ngspice vector names are keyed by node name} -setup {
    set path [makeFile "time v(xdut.shaper) v(mask)\n0 0.8 0\n1e-9 0.79 1.2\n" named.dat]
} -body {
    lsort [dict keys [channel::load $path]]
} -cleanup {
    removeFile named.dat
} -result {mask shaper time}

test missing-vector {a table without the shaper vector fails} -body {
    channel::peak [dict create time {0 1 2} step {0 -1 -1}] 0.5
} -returnCodes error -match glob -result {*not in the table*}

# TRIP
proc ramp_table {slope} {
    set table [dict create time {} shaper {}]
    for {set index 0} {$index <= 600} {incr index} {
        set time [expr {$index * 0.1e-9}]
        dict lappend table time $time
        dict lappend table shaper [expr {$time < 20e-9 ? 0.8 : 0.8 - $slope * ($time - 20e-9)}]
    }
    return $table
}

test trip-ramp {a 1 mV/ns fall crosses 10 mV down 10 ns after it starts} -body {
    lassign [channel::trip [ramp_table 1e6] 0.79 20e-9] time slope
    list [format %.3f [expr {$time * 1e9}]] [format %.4g $slope]
} -result {30.000 1e+06}

test trip-ramp-factor-two {twice the slope crosses in half the time} -body {
    lassign [channel::trip [ramp_table 2e6] 0.79 20e-9] time slope
    list [format %.3f [expr {$time * 1e9}]] [format %.4g $slope]
} -result {25.000 2e+06}

test trip-never {a shaper that never reaches the level fails} -body {
    channel::trip [ramp_table 1e6] 0.70 20e-9 50e-9
} -returnCodes error -match glob -result {*does not fall through*}

test no-hit-pair {an event with no upper hit fails instead of giving a width} -body {
    channel::width [event_table depth 0.010] 20e-9
} -returnCodes error -match glob -result {*no hit pair*}

test swapped-edges {an upper hit before the lower hit fails} -body {
    set table [event_table]
    set lower [dict get $table hit_lower]
    dict set table hit_lower [dict get $table hit_upper]
    dict set table hit_upper $lower
    channel::width $table 20e-9
} -returnCodes error -match glob -result {*before the lower*}

test unsettled {a shaper that ends outside the band gives the whole run, not a short recovery} -body {
    near [channel::recovery [event_table stop 100e-9] 20e-9 [expr {20 * 0.027}]] 80e-9 0.2e-9
} -result 1

test late-single-event {a late-event run without its second event fails} -setup {
    set directory [makeDirectory late]
    write_table [file join $directory peak.dat] [event_table depth 0.54 stop 150e-9]
    write_table [file join $directory late.dat] [event_table stop 400e-9]
} -body {
    channel::late_figures $directory
} -cleanup {
    removeDirectory late
} -returnCodes error -match glob -result {*late run has 1 events*}

test straddle-hits {hits after the second event are counted, hits of the first are not} -setup {
    set directory [makeDirectory straddle]
} -body {
    set counts {}
    foreach second {{maskFall 60e-9} {depth 0.010 maskFall 60e-9}} {
        write_table [file join $directory straddle.dat] [two_event_table 100e-9 {} $second]
        lappend counts [dict get [figures [run_measure straddle $directory]] straddle_hits]
    }
    set counts
} -cleanup {
    removeDirectory straddle
} -result {2 1}

# The second pulse arrives at 120.1 ns; its lower comparator (8.1 mV of a 10 mV
# peak) rises 24.2 ns later, at 144.3 ns, and the mask falls at 160.1 ns.
test straddle-lead {the lower comparator's lead on the mask's fall is printed} -setup {
    set directory [makeDirectory straddle]
    write_table [file join $directory straddle.dat] [two_event_table 100e-9 {} {depth 0.010 maskFall 60e-9}]
} -body {
    near [dict get [figures [run_measure straddle $directory]] straddle_lead_ns] 15.8 0.1
} -cleanup {
    removeDirectory straddle
} -result 1

test straddle-not-straddling {a second event whose lower comparator is still low when the mask falls fails} -setup {
    set directory [makeDirectory straddle]
    write_table [file join $directory straddle.dat] [two_event_table 100e-9 {} {depth 0.010 tau 100e-9 maskFall 60e-9}]
} -body {
    channel::straddle_figures $directory
} -cleanup {
    removeDirectory straddle
} -returnCodes error -match glob -result {*does not straddle the release*}

test straddle-single-event {a straddle run without its second event fails} -setup {
    set directory [makeDirectory straddle]
    write_table [file join $directory straddle.dat] [event_table stop 400e-9]
} -body {
    channel::straddle_figures $directory
} -cleanup {
    removeDirectory straddle
} -returnCodes error -match glob -result {*straddle run has 1 events*}

test mask-never-falls {a mask that rises and never falls gives no step and the whole run as recovery} -setup {
    set directory [event_directory stuck {{maskFall 260e-9} {maskFall 700e-9}}]
} -body {
    set output [run_measure event -phases 2 $directory]
    set result [figures $output]
    list [dict exists $result release_step_mv] [dict exists $result release_step_phase1_mv] \
        [string match "*event_2: the mask never falls*" $output] [near [dict get $result recovery_ns] 380.0 0.2]
} -cleanup {
    removeDirectory stuck
} -result {0 1 1 1}

test mask-still-high {a mask still high at the end of the run gives the whole run as recovery} -body {
    near [channel::recovery [event_table maskFall 700e-9 stop 500e-9] 20e-9 [expr {20 * 0.027}]] 480e-9 0.2e-9
} -result 1

test missing-phase {a two-phase bench with one phase table fails} -setup {
    set directory [event_directory short {{maskFall 260e-9}}]
} -body {
    run_measure event -phases 2 $directory
} -cleanup {
    removeDirectory short
} -returnCodes error -match glob -result {*event_2.dat is missing*}

test bad-phases {a phase count that is not a whole number fails} -setup {
    set directory [event_directory count {{maskFall 260e-9}}]
} -body {
    channel::event_figures $directory 1.5
} -cleanup {
    removeDirectory count
} -returnCodes error -match glob -result {*whole number*}

test tap-above-baseline {an upper tap above the baseline fails} -body {
    set table [event_table]
    dict set table vth [lmap value [dict get $table vth] {expr {$value + 0.05}}]
    channel::upper_tap $table 20e-9
} -returnCodes error -match glob -result {*not below the shaper baseline*}

test missing-tap {a table without the upper tap fails} -body {
    set table [event_table]
    dict unset table vth
    channel::upper_tap $table 20e-9
} -returnCodes error -match glob -result {*vth is not in the table*}

test missing-peak-run {a widths folder without the 5 fC peak run fails} -setup {
    set directory [makeDirectory nopeak]
    foreach charge {5 10 20 50 100} {
        write_table [file join $directory widths_$charge.dat] [event_table depth [expr {0.027 * $charge / 5}] stop 180e-9]
    }
} -body {
    run_measure widths $directory
} -cleanup {
    removeDirectory nopeak
} -returnCodes error -match glob -result {*peak_5.dat is missing*}

test bench-usage {an unknown bench name fails} -body {
    exec [info nameofexecutable] [file join [file dirname [info script]] .. measure channel.tcl] rate .
} -returnCodes error -match glob -result {*usage*}

cleanupTests
