# Parameters of the channel model from transistor waveforms
package require Tcl 8.6
source [file join [file dirname [info script]] waveform.tcl]

namespace eval fit {
    variable rise_weight 30.0   ;# shaper samples on the rise above 10% of the peak
}

# SAMPLING
# Values of a waveform on a uniform grid from 'from' to 'to'
proc fit::resample {times values step from to} {
    if {$step <= 0 || $to <= $from} {
        error "empty resampling window $from to $to at step $step"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to is outside the waveform"
    }
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    set count [expr {int(round(($to - $from) / $step))}]
    for {set sample 0} {$sample <= $count} {incr sample} {
        set time [expr {$from + $sample * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
    }
    return $result
}

# MODEL SECTIONS
# The same difference equations as model/channel_model.sv: every pole is
# exact for a held input and trapezoidal in a moving one. Times in ns.
proc fit::pole {samples step tau} {
    set keep [expr {exp(-$step / $tau)}]
    set state 0.0
    set previous 0.0
    set result {}
    foreach input $samples {
        set state [expr {$keep * $state + (1.0 - $keep) * 0.5 * ($previous + $input)}]
        set previous $input
        lappend result $state
    }
    return $result
}

# CSA output for a charge that arrives at the first sample: {gain rise decay}
proc fit::csa_response {parameters charge count step} {
    lassign $parameters gain rise decay
    set ideal {}
    set keep [expr {exp(-$step / $decay)}]
    set held [expr {$gain * $charge}]
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend ideal $held
        set held [expr {$held * $keep}]
    }
    return [pole $ideal $step $rise]
}

# Shaper output below its baseline for a CSA waveform: {gain cr rc amplifier}
proc fit::shaper_response {parameters csa step} {
    lassign $parameters gain cr rc amplifier
    set high {}
    foreach value $csa lag [pole $csa $step $cr] {
        lappend high [expr {$gain * ($value - $lag)}]
    }
    return [pole [pole $high $step $rc] $step $amplifier]
}

proc fit::squared_error {model measured {weights {}}} {
    set sum 0.0
    if {![llength $weights]} {
        set weights [lrepeat [llength $measured] 1.0]
    }
    foreach a $model b $measured weight $weights {
        set sum [expr {$sum + $weight * ($a - $b) * ($a - $b)}]
    }
    return $sum
}

# MINIMISER
# Nelder-Mead on a command that takes a parameter list and returns a cost. A
# fixed count of iterations, so every run takes the same path.
proc fit::minimise {cost start scales iterations} {
    set size [llength $start]
    set simplex [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        set point $start
        lset point $axis [expr {[lindex $start $axis] + [lindex $scales $axis]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap index $order {lindex $simplex $index}]
        set values [lmap index $order {lindex $values $index}]
        set centre [lrepeat $size 0.0]
        foreach point [lrange $simplex 0 end-1] {
            set centre [lmap c $centre p $point {expr {$c + $p / $size}}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflectedValue [{*}$cost $reflected]
        if {$reflectedValue < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expandedValue [{*}$cost $expanded]
            if {$expandedValue < $reflectedValue} {
                lset simplex end $expanded
                lset values end $expandedValue
            } else {
                lset simplex end $reflected
                lset values end $reflectedValue
            }
        } elseif {$reflectedValue < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflectedValue
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contractedValue [{*}$cost $contracted]
            if {$contractedValue < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $contractedValue
            } else {
                set best [lindex $simplex 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [lmap b $best p [lindex $simplex $index] {expr {0.5 * ($b + $p)}}]
                    lset simplex $index $point
                    lset values $index [{*}$cost $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $simplex $best] [lindex $values $best]]
}

# Cost of a parameter set that has a time constant or gain at or below zero
proc fit::guarded {command parameters} {
    foreach value $parameters {
        if {$value <= 0} {
            return 1e30
        }
    }
    return [{*}$command $parameters]
}

# CSA
# Gain, rise pole and Rf*Cf decay from the CSA output after a charge.
# 'samples' start at the arrival and are taken every 'step' ns, less the quiescent level.
proc fit::csa {samples charge step} {
    if {[llength $samples] < 100} {
        error "too few CSA samples to fit"
    }
    set top [tcl::mathfunc::max {*}$samples]
    if {$top <= 0} {
        error "the CSA output never rises"
    }
    set start [list [expr {$top / $charge}] 2.0 [expr {100.0 * $step * [llength $samples]}]]
    set scales [list [expr {0.1 * [lindex $start 0]}] 1.0 [expr {0.3 * [lindex $start 2]}]]
    set count [llength $samples]
    set cost [list fit::guarded [list apply {{samples charge count step parameters} {
        fit::squared_error [fit::csa_response $parameters $charge $count $step] $samples
    }} $samples $charge $count $step]]
    lassign [minimise $cost $start $scales 400] best
    return $best
}

# SHAPER
# Gain and the three poles from the shaper output below its baseline, driven
# by the fitted CSA. The rise carries the width, so it is weighted above the
# tail. The two lag poles are interchangeable, so the longer is taken as the
# integrator.
proc fit::shaper {samples csa step} {
    variable rise_weight
    if {[llength $samples] != [llength $csa] || [llength $samples] < 100} {
        error "shaper and CSA samples do not match"
    }
    set depth [tcl::mathfunc::max {*}$samples]
    if {$depth <= 0} {
        error "the shaper never leaves its baseline"
    }
    set peak [lsearch -exact -real $samples $depth]
    set peakTime [expr {$peak * $step}]
    set gain [expr {exp(1.0) * $depth / [tcl::mathfunc::max {*}$csa]}]
    set start [list $gain [expr {0.8 * $peakTime}] [expr {0.8 * $peakTime}] [expr {0.1 * $peakTime}]]
    set scales [list [expr {0.1 * $gain}] [expr {0.1 * $peakTime}] [expr {0.1 * $peakTime}] [expr {0.05 * $peakTime}]]
    set weights {}
    set index 0
    foreach value $samples {
        lappend weights [expr {$index <= $peak && $value > 0.1 * $depth ? $rise_weight : 1.0}]
        incr index
    }
    set cost [list fit::guarded [list apply {{samples csa step weights parameters} {
        fit::squared_error [fit::shaper_response $parameters $csa $step] $samples $weights
    }} $samples $csa $step $weights]]
    lassign [minimise $cost $start $scales 600] best
    lassign $best gain cr rc amplifier
    if {$amplifier > $rc} {
        lassign [list $rc $amplifier] amplifier rc
    }
    return [list $gain $cr $rc $amplifier]
}

# DISCRIMINATOR DELAY
# delay = fast + spread / sqrt(1 + slope / knee), least squares in fast and
# spread for each knee on a log grid. Returns {fast spread knee worst_error}.
# A fit whose fast delay would fall below zero is done again through zero: a
# crossing near the peak can be slower than one of a smaller slope, which
# tilts the free fit past the origin.
proc fit::delay_law {slopes delays} {
    if {[llength $slopes] != [llength $delays] || [llength $slopes] < 3} {
        error "a delay law needs at least three slopes with a delay each"
    }
    foreach slope $slopes delay $delays {
        if {![string is double -strict $slope] || $slope <= 0 || ![string is double -strict $delay]} {
            error "slope '$slope' or delay '$delay' is not usable"
        }
    }
    set best {}
    for {set step 0} {$step <= 400} {incr step} {
        set knee [expr {0.01 * 10.0 ** ($step / 100.0)}]
        set xs [lmap slope $slopes {expr {1.0 / sqrt(1.0 + $slope / $knee)}}]
        set n [llength $xs]
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        foreach x $xs y $delays {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set determinant [expr {$n * $sxx - $sx * $sx}]
        if {abs($determinant) < 1e-12} continue
        set spread [expr {($n * $sxy - $sx * $sy) / $determinant}]
        set fast [expr {($sy - $spread * $sx) / $n}]
        if {$fast < 0} {
            set fast 0.0
            set spread [expr {$sxy / $sxx}]
        }
        if {$spread < 0} continue
        set worst 0.0
        foreach x $xs y $delays {
            set worst [expr {max($worst, abs($fast + $spread * $x - $y))}]
        }
        if {$best eq "" || $worst < [lindex $best 3]} {
            set best [list $fast $spread $knee $worst]
        }
    }
    if {$best eq ""} {
        error "no delay law with a delay that falls with the slope fits"
    }
    return $best
}
