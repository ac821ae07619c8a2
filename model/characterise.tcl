# Model parameters from block runs at the corner that signoff gives, and the model's widths against the transistors
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure channel.tcl]
source [file join $root measure fit.tcl]
source [file join $root model spice.tcl]

namespace eval characterise {
    variable step 0.25              ;# ns, resampling of the transistor waveforms
    variable charge 5e-15
    variable charges {5 10 20 50 100}  ;# fC, as in model/channel_widths.spice
    variable rise_iterations 60
}

proc characterise::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# FRONT END
# CSA and shaper after 5 fC with every switch open, each block loaded by the next
proc characterise::front_end {directory} {
    spice::run [file join $::root model front_end.spice] $directory {front_end.dat}
    return [front_end_fit $directory]
}

proc characterise::front_end_fit {directory} {
    variable step
    variable charge
    set table [channel::load [file join $directory front_end.dat]]
    set arrival [expr {1e9 * [lindex [channel::arrivals $table] 0]}]
    set times [lmap time [wave::column $table time] {expr {1e9 * $time}}]
    set end [expr {[lindex $times end] - 1.0}]

    set csa [wave::column $table csa]
    set quiescent [wave::mean $times $csa [expr {$arrival - 10}] [expr {$arrival - 1}]]
    set samples [lmap value [fit::resample $times $csa $step $arrival $end] {expr {$value - $quiescent}}]
    lassign [fit::csa $samples $charge $step] csaGain csaRise csaDecay

    # The shaper is fitted over the first 400 ns, its pulse and the start of
    # its undershoot, on the same grid as the whole run.
    set shaper [wave::column $table shaper]
    set baseline [wave::mean $times $shaper [expr {$arrival - 10}] [expr {$arrival - 1}]]
    set whole [lmap value [fit::resample $times $shaper $step $arrival $end] {expr {$baseline - $value}}]
    set drive [fit::csa_response [list $csaGain $csaRise $csaDecay] $charge [llength $whole] $step]
    set last [expr {int(round(400.0 / $step))}]
    lassign [fit::shaper [lrange $whole 0 $last] [lrange $drive 0 $last] $step] shaperGain cr rc amplifier

    # The undershoot after the pulse comes from the Rf*Cf decay, which the
    # CR-RC does not cancel. It is compared over the whole run, past the fit.
    set model [fit::shaper_response [list $shaperGain $cr $rc $amplifier] $drive $step]
    set undershoots [dict create undershoot_transistor_mv [expr {-1e3 * [tcl::mathfunc::min {*}$whole]}] \
                         undershoot_model_mv [expr {-1e3 * [tcl::mathfunc::min {*}$model]}]]

    set parameters [dict create CsaGain $csaGain CsaRiseNs $csaRise CsaDecayNs $csaDecay \
                        ShaperGain $shaperGain ShaperCrNs $cr ShaperRcNs $rc ShaperAmpNs $amplifier \
                        BaselineV $baseline]
    return [list $parameters $undershoots]
}

# DISCRIMINATORS
# Trip levels from a slow ramp
proc characterise::discriminators {directory} {
    set figures [spice::figures [spice::run [file join $::root model discriminators.spice] $directory {}]]
    set result [dict create]
    foreach side {lower upper} prefix {Lower Upper} {
        if {![dict exists $figures ${side}_trip_v]} {
            error "the discriminator run printed no ${side}_trip_v"
        }
        dict set result ${prefix}TripV [dict get $figures ${side}_trip_v]
    }
    return $result
}

# TRANSISTOR CHANNEL
# The whole channel at every charge: its widths, and each discriminator's
# delay from the shaper's crossing of its trip level to its hit, with the
# shaper's slope there in mV/ns.
proc characterise::channel_widths {directory trips} {
    variable charges
    set outputs [lmap charge $charges {string cat channel_ $charge .dat}]
    spice::run [file join $::root model channel_widths.spice] $directory $outputs
    set widths {}
    set points [dict create lower {{} {}} upper {{} {}}]
    foreach output $outputs {
        set table [channel::load [file join $directory $output]]
        set arrival [lindex [channel::arrivals $table] 0]
        lappend widths [expr {1e9 * [channel::width $table $arrival]}]
        foreach side {lower upper} {
            lassign [channel::trip $table [dict get $trips $side] $arrival] crossing slope
            set hit [lindex [channel::rises $table hit_$side $crossing] 0]
            if {$hit eq ""} {
                error "no $side hit after the trip level is crossed in $output"
            }
            lassign [dict get $points $side] slopes delays
            lappend slopes [expr {1e-6 * $slope}]
            lappend delays [expr {1e9 * ($hit - $crossing)}]
            dict set points $side [list $slopes $delays]
        }
    }
    return [list $widths $points]
}

# DELAY LAWS
# Each law is fitted to the channel's own crossings. Delays from linear ramps
# missed the 5 fC upper delay by 0.6 ns at ff_1v32_125, because that crossing
# sits near the peak, where the input flattens after it.
proc characterise::delay_laws {crossings} {
    set result [dict create]
    foreach side {lower upper} prefix {Lower Upper} {
        lassign [dict get $crossings $side] slopes delays
        lassign [fit::delay_law $slopes $delays] fast spread knee worst
        dict set result ${prefix}DelayNs $fast
        dict set result ${prefix}SpreadNs $spread
        dict set result ${prefix}Knee $knee
        dict set result ${side}_law_error $worst
    }
    return $result
}

# MODEL
# The testbench is compiled with one corner's parameters.
proc characterise::compile {directory parameters} {
    file mkdir $directory
    set options {}
    dict for {name value} $parameters {
        lappend options -Pmodel_tb.$name=[format %.9g $value]
    }
    set binary [file join $directory model_tb]
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    exec iverilog -g2012 {*}$options -o $binary \
        [file join $::root model model_tb.sv] [file join $::root model bench_clock.sv] \
        [file join $::root model channel_model.sv] [file join $::root rtl sequencer.sv] \
        [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] >& [file join $directory compile.log]
    return $binary
}

proc characterise::model_widths {directory parameters} {
    variable charges
    set binary [compile $directory $parameters]
    set pins [spice::reset_pins]
    set widths {}
    foreach charge $charges {
        set output [exec vvp -n $binary +mode=single +charge_fc=$charge \
            +delay=[dict get $pins delay] +width=[dict get $pins reset_width]]
        if {![regexp {width_ns = ([-+0-9.eE]+)} $output -> width]} {
            error "the model printed no width at $charge fC: $output"
        }
        lappend widths $width
    }
    return $widths
}

proc characterise::errors_pct {model transistors} {
    return [lmap a $model b $transistors {expr {100.0 * ($a - $b) / $b}}]
}

# CSA RISE
# The rise pole and the slew limit of the CSA are fitted to the transistors'
# widths at every charge, because the lower threshold is crossed in the first
# few nanoseconds of a large pulse, where the shaper fit has little weight.
# The shaper gain is scaled with them, since the 5 fC upper crossing sits near
# the peak, where 0.3 mV of height moves it by half a nanosecond. The slew is
# searched on a log scale, and the cost is the fourth power of each error, so
# that the worst charge weighs most.
proc characterise::with_rise {parameters point} {
    lassign $point rise slew scale
    dict set parameters CsaRiseNs $rise
    dict set parameters CsaSlewVPerNs [expr {10.0 ** $slew}]
    dict set parameters ShaperGain [expr {$scale * [dict get $parameters ShaperGain]}]
    return $parameters
}

proc characterise::fit_rise {directory parameters transistors} {
    variable rise_iterations
    set cost [list apply {{directory parameters transistors point} {
        lassign $point rise slew scale
        if {$rise <= 0.1 || $slew < -3.0 || $slew > 1.0 || $scale < 0.8 || $scale > 1.2} {
            return 1e30
        }
        set widths [characterise::model_widths $directory [characterise::with_rise $parameters $point]]
        set sum 0.0
        foreach error [characterise::errors_pct $widths $transistors] {
            set sum [expr {$sum + $error ** 4}]
        }
        return $sum
    }} $directory $parameters $transistors]
    set start [list [dict get $parameters CsaRiseNs] -0.5 1.0]
    set scales [list [expr {-0.4 * [lindex $start 0]}] -0.5 0.02]
    lassign [fit::minimise $cost $start $scales $rise_iterations] best
    return [with_rise $parameters $best]
}

proc characterise::main {} {
    global env
    variable charges
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $env(SIGNOFF_DIR)
    lassign [front_end [file join $directory front_end]] parameters undershoots
    set parameters [dict merge $parameters [discriminators [file join $directory discriminators]]]
    set trips [dict create lower [dict get $parameters LowerTripV] upper [dict get $parameters UpperTripV]]
    lassign [channel_widths [file join $directory channel] $trips] transistors crossings

    set laws {}
    dict for {name value} [delay_laws $crossings] {
        if {[string match *_law_error $name]} {
            dict set laws $name $value
        } else {
            dict set parameters $name $value
        }
    }
    set parameters [fit_rise [file join $directory rise] $parameters $transistors]
    set model [model_widths [file join $directory model] $parameters]
    set errors [errors_pct $model $transistors]

    dict for {name value} $parameters {
        figure $name $value
    }
    dict for {name value} $undershoots {
        figure $name $value
    }
    figure lower_law_error_ns [dict get $laws lower_law_error]
    figure upper_law_error_ns [dict get $laws upper_law_error]
    foreach charge $charges width $transistors modelWidth $model {
        figure transistor_width_${charge}fc_ns $width
        figure model_width_${charge}fc_ns $modelWidth
    }
    figure width_error_pct [expr {abs([lindex $errors [lsearch -exact $charges 5]])}]
    figure widths_error_pct [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch characterise::main message]} {
        puts stderr "characterise.tcl: $message"
        exit 1
    }
}
