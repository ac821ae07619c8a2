package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure fit.tcl]
source [file join [file dirname [info script]] .. model spice.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Index of the first sample at or past 'level', interpolated, times 'step'
proc rise_time {samples level step} {
    set previous [lindex $samples 0]
    set index 0
    foreach value $samples {
        if {$value >= $level && $index > 0} {
            return [expr {$step * ($index - 1 + ($level - $previous) / ($value - $previous))}]
        }
        set previous $value
        incr index
    }
    error "level never reached"
}

# SAMPLING
test resample-linear {a ramp is read back on the new grid} -body {
    set values [fit::resample {0 1 2 3} {0 10 20 30} 0.5 0.5 2.5]
    list [llength $values] [lindex $values 0] [lindex $values end]
} -result {5 5.0 25.0}

test resample-outside {a window past the waveform fails} -body {
    fit::resample {0 1 2} {0 1 2} 0.5 0 3
} -returnCodes error -match glob -result {window * is outside the waveform}

# POLES
test pole-step {a held step reaches 1 - 1/e after one time constant} -body {
    set response [fit::pole [lrepeat 401 1.0] 0.25 50.0]
    near [lindex $response 200] [expr {1.0 - exp(-1.0)}] 0.002
} -result 1

# IDEAL CR-RC
# An ideal CSA into equal 50 ns poles: peak at 50 ns, 12.5 ns from 30% to 70% on the rise.
test shaper-ideal {the model sections give the ideal CR-RC answers} -body {
    set step 0.05
    set csa [fit::csa_response {1.0 1e-6 1e12} 1.0 8000 $step]
    set pulse [fit::shaper_response {1.0 50.0 50.0 1e-6} $csa $step]
    set peak [tcl::mathfunc::max {*}$pulse]
    set peakTime [expr {$step * [lsearch -exact -real $pulse $peak]}]
    set width [expr {[rise_time $pulse [expr {0.7 * $peak}] $step] - [rise_time $pulse [expr {0.3 * $peak}] $step]}]
    list [near $peakTime 50.0 0.005] [near $width 12.5 0.01] [near $peak [expr {exp(-1.0)}] 0.002]
} -result {1 1 1}

# MINIMISER
test minimise-bowl {a shifted bowl gives its centre} -body {
    lassign [fit::minimise {apply {{point} {
        lassign $point x y
        expr {($x - 3.0) ** 2 + 4.0 * ($y + 1.0) ** 2}
    }}} {0.0 0.0} {1.0 1.0} 200] best
    lassign $best x y
    list [expr {abs($x - 3.0) < 1e-3}] [expr {abs($y + 1.0) < 1e-3}]
} -result {1 1}

# CSA FIT
test csa-known {gain, rise and decay come back from a known CSA} -body {
    set step 0.25
    set samples [fit::csa_response {2.5e12 4.0 2000.0} 5e-15 4000 $step]
    lassign [fit::csa $samples 5e-15 $step] gain rise decay
    list [near $gain 2.5e12 0.01] [near $rise 4.0 0.05] [near $decay 2000.0 0.05]
} -result {1 1 1}

test csa-double {a CSA of twice the gain is not read as the first} -body {
    set step 0.25
    set samples [fit::csa_response {5.0e12 4.0 2000.0} 5e-15 4000 $step]
    lassign [fit::csa $samples 5e-15 $step] gain
    near $gain 2.5e12 0.2
} -result 0

test csa-flat {a CSA output that never rises fails} -body {
    fit::csa [lrepeat 400 0.0] 5e-15 0.25
} -returnCodes error -result {the CSA output never rises}

# SHAPER FIT
test shaper-known {the fitted shaper reproduces a known pulse and its differentiator} -body {
    set step 0.25
    set csa [fit::csa_response {2.5e12 4.0 2000.0} 5e-15 1600 $step]
    set pulse [fit::shaper_response {5.0 50.0 40.0 3.0} $csa $step]
    lassign [fit::shaper $pulse $csa $step] gain cr rc amplifier
    set again [fit::shaper_response [list $gain $cr $rc $amplifier] $csa $step]
    set peak [tcl::mathfunc::max {*}$pulse]
    list [near [tcl::mathfunc::max {*}$again] $peak 0.005] [near $cr 50.0 0.05] [expr {$rc >= $amplifier}]
} -result {1 1 1}

test shaper-mismatch {shaper and CSA samples of unequal length fail} -body {
    fit::shaper [lrepeat 200 1.0] [lrepeat 150 1.0] 0.25
} -returnCodes error -result {shaper and CSA samples do not match}

# DELAY LAW
proc law {fast spread knee slopes} {
    lmap slope $slopes {expr {$fast + $spread / sqrt(1.0 + $slope / $knee)}}
}

test delay-known {a known delay law comes back} -body {
    set slopes {0.25 0.5 1 2.5 10 25}
    lassign [fit::delay_law $slopes [law 1.2 2.4 3.0 $slopes]] fast spread knee worst
    list [near $fast 1.2 0.02] [near $spread 2.4 0.02] [near $knee 3.0 0.03] [expr {$worst < 0.005}]
} -result {1 1 1 1}

test delay-order {the slopes may come in either order} -body {
    set slopes {25 10 2.5 1 0.5 0.25}
    lassign [fit::delay_law $slopes [law 1.2 2.4 3.0 $slopes]] fast spread knee
    list [near $fast 1.2 0.02] [near $spread 2.4 0.02] [near $knee 3.0 0.03]
} -result {1 1 1}

# The upper discriminator's crossings in the channel at tt (model bench): the
# 5 fC crossing sits near the peak and is faster than the 10 fC one.
test delay-through-zero {a fit that would give a negative fast delay passes through zero} -body {
    set slopes {1.03 2.113 4.652 9.255 13.857}
    set delays {6.741 6.978 6.455 5.848 5.515}
    lassign [fit::delay_law $slopes $delays] fast spread knee worst
    list [expr {$fast >= 0}] [expr {$spread > 0}] [expr {$worst < 0.5}]
} -result {1 1 1}

test delay-rising {a delay that grows with the slope has no law} -body {
    fit::delay_law {0.5 1 2 4} {1.0 1.5 2.0 2.5}
} -returnCodes error -result {no delay law with a delay that falls with the slope fits}

test delay-garbled {a delay that is not a number fails} -body {
    fit::delay_law {0.5 1 2} {1.0 fast 2.0}
} -returnCodes error -match glob -result {slope '1' or delay 'fast' is not usable}

test delay-short {two points are too few} -body {
    fit::delay_law {0.5 1} {1.0 2.0}
} -returnCodes error -result {a delay law needs at least three slopes with a delay each}

# NGSPICE OUTPUT
test figures-read {printed figures are read, other lines are not} -body {
    spice::figures "lower_trip_v        =  7.906913e-01\nNo. of Data Rows : 12051\nupper_delay_0 = 3.697\nnote = high"
} -result {lower_trip_v 7.906913e-01 upper_delay_0 3.697}

test expand-missing {a deck that includes a missing file fails} -setup {
    set path [makeFile {* deck
.include $ROOT/bench/no_such_fixture.spice
} deck.spice]
} -body {
    spice::expand $path
} -cleanup {
    removeFile deck.spice
} -returnCodes error -match glob -result {deck file */bench/no_such_fixture.spice is missing}

cleanupTests
