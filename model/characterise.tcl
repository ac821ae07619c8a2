# Model parameters from block runs at the corner that signoff gives, and the model's 5 fC width against the transistors
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure channel.tcl]
source [file join $root measure fit.tcl]
source [file join $root model spice.tcl]

namespace eval characterise {
    variable step 0.25      ;# ns, resampling of the transistor waveforms
    variable charge 5e-15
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
    set rise [lmap value [fit::resample $times $csa $step $arrival $end] {expr {$value - $quiescent}}]
    lassign [fit::csa $rise $charge $step] csaGain csaRise csaDecay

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
    figure undershoot_transistor_mv [expr {-1e3 * [tcl::mathfunc::min {*}$whole]}]
    figure undershoot_model_mv [expr {-1e3 * [tcl::mathfunc::min {*}$model]}]

    return [dict create CsaGain $csaGain CsaRiseNs $csaRise CsaDecayNs $csaDecay \
                ShaperGain $shaperGain ShaperCrNs $cr ShaperRcNs $rc ShaperAmpNs $amplifier \
                BaselineV $baseline]
}

# DISCRIMINATORS
proc characterise::discriminators {directory} {
    set figures [spice::figures [spice::run [file join $::root model discriminators.spice] $directory {}]]
    set result [dict create]
    foreach side {lower upper} prefix {Lower Upper} {
        set slopes {}
        set delays {}
        for {set index 0} {[dict exists $figures ramp_slope_$index]} {incr index} {
            lappend slopes [dict get $figures ramp_slope_$index]
            lappend delays [dict get $figures ${side}_delay_$index]
        }
        if {![dict exists $figures ${side}_trip_v]} {
            error "the discriminator run printed no ${side}_trip_v"
        }
        lassign [fit::delay_law $slopes $delays] fast spread knee worst
        dict set result ${prefix}TripV [dict get $figures ${side}_trip_v]
        dict set result ${prefix}DelayNs $fast
        dict set result ${prefix}SpreadNs $spread
        dict set result ${prefix}Knee $knee
        dict set result ${side}_law_error $worst
    }
    return $result
}

# TRANSISTOR CHANNEL
proc characterise::channel_width {directory} {
    spice::run [file join $::root model channel_5fc.spice] $directory {channel.dat}
    set table [channel::load [file join $directory channel.dat]]
    return [expr {1e9 * [channel::width $table [lindex [channel::arrivals $table] 0]]}]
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

proc characterise::model_width {directory parameters} {
    variable charge
    set binary [compile $directory $parameters]
    set pins [spice::reset_pins]
    set output [exec vvp -n $binary +mode=single +charge_fc=[expr {$charge * 1e15}] \
        +delay=[dict get $pins delay] +width=[dict get $pins reset_width]]
    if {![regexp {width_ns = ([-+0-9.eE]+)} $output -> width]} {
        error "the model printed no width: $output"
    }
    return $width
}

proc characterise::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $env(SIGNOFF_DIR)
    set parameters [front_end [file join $directory front_end]]
    set discriminators [discriminators [file join $directory discriminators]]
    set transistors [channel_width [file join $directory channel]]

    set laws {}
    dict for {name value} $discriminators {
        if {[string match *_law_error $name]} {
            dict set laws $name $value
        } else {
            dict set parameters $name $value
        }
    }
    set model [model_width [file join $directory model] $parameters]

    dict for {name value} $parameters {
        figure $name $value
    }
    figure lower_law_error_ns [dict get $laws lower_law_error]
    figure upper_law_error_ns [dict get $laws upper_law_error]
    figure transistor_width_ns $transistors
    figure model_width_ns $model
    figure width_error_pct [expr {100.0 * abs($model - $transistors) / $transistors}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch characterise::main message]} {
        puts stderr "characterise.tcl: $message"
        exit 1
    }
}
