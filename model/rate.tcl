# Rate record: seeded Poisson trains through the model with the reset and without it, and the transfer curve
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model characterise.tcl]

namespace eval rate {
    variable corner tt_1v20_27
    variable rates {0.1 0.2 0.5 1 2 5 10}   ;# MHz
    variable events 1000
    variable seed 1
    variable parallel 4                      ;# vvp runs at once
    variable work [file join $::root build rate]
    variable doc [file join $::root doc]
}

# TRANSISTOR RUNS
# A fresh characterisation at the typical corner, which also gives the
# transistor widths at every charge
proc rate::signoff_runs {} {
    variable corner
    variable work
    set out [file join $work signoff]
    exec signoff sim [file join $::root signoff channel.toml] model --corner $corner --samples 0 --out $out >@ stdout 2>@ stderr
    set parameters [dict create]
    set widths [dict create]
    set log [spice::read_text [file join $out spec model $corner command.log]]
    foreach line [split $log \n] {
        if {[regexp {^([A-Z][A-Za-z]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set parameters $name $value
        } elseif {[regexp {^transistor_width_([0-9]+)fc_ns = ([-+0-9.eE]+)$} $line -> charge value]} {
            dict set widths $charge $value
        }
    }
    if {[dict size $parameters] != 17} {
        error "the model bench printed [dict size $parameters] parameters, expected 17"
    }
    if {[dict size $widths] != 5} {
        error "the model bench printed [dict size $widths] transistor widths, expected 5"
    }
    return [list $parameters $widths]
}

# MODEL RUNS
# Each run is a pipe, read to its end in the order started, so that at most
# 'parallel' are alive at once.
proc rate::model_runs {binary runs} {
    variable parallel
    set results {}
    for {set first 0} {$first < [llength $runs]} {incr first $parallel} {
        set pipes {}
        foreach arguments [lrange $runs $first [expr {$first + $parallel - 1}]] {
            lappend pipes [open [list | vvp -n $binary {*}$arguments 2>@1] r]
        }
        foreach pipe $pipes {
            set text [read $pipe]
            if {[catch {close $pipe} message]} {
                error "a model run failed: $message\n$text"
            }
            lappend results $text
        }
    }
    return $results
}

proc rate::main {} {
    variable corner
    variable rates
    variable events
    variable seed
    variable work
    variable doc
    file mkdir $work

    lassign [signoff_runs] parameters transistors
    set binary [characterise::compile [file join $work model] $parameters]
    set pins [spice::reset_pins]
    set delay [dict get $pins delay]
    set reset [dict get $pins reset_width]

    # TRANSFER CURVE
    lassign [model_runs $binary [list [list +mode=transfer +delay=$delay +width=$reset]]] text
    set transfer {}
    foreach line [split $text \n] {
        if {[regexp {^transfer (\S+) (\S+)$} $line -> charge width]} {
            lappend transfer $charge $width
        }
    }
    if {[llength $transfer] != 32} {
        error "the transfer run printed [expr {[llength $transfer] / 2}] points, expected 16"
    }

    # MODEL AT THE TRANSISTOR CHARGES
    set singles {}
    dict for {charge width} $transistors {
        lappend singles [list +mode=single +charge_fc=$charge +delay=$delay +width=$reset]
    }
    set points {}
    foreach charge [dict keys $transistors] text [model_runs $binary $singles] {
        if {![regexp {width_ns = (\S+)} $text -> width]} {
            error "the model printed no width at $charge fC: $text"
        }
        dict set points $charge $width
    }

    # TRAINS
    set runs {}
    set modes {}
    foreach mhz $rates {
        foreach mode {reset baseline} width [list $reset 0] {
            lappend runs [list +mode=train +rate_mhz=$mhz +events=$events +seed=$seed +delay=$delay +width=$width]
            lappend modes $mode
        }
    }
    set rows {}
    foreach mode $modes text [model_runs $binary $runs] {
        if {![regexp {train rate_mhz = (\S+) events = (\d+) good = (\d+) lost = (\d+)} $text -> mhz count good lost]} {
            error "a train run printed no result: $text"
        }
        lappend rows [list $mhz $mode $count $good $lost]
    }

    write_records $parameters $transistors $points $transfer $rows $delay $reset
    plot
}

# RECORDS
proc rate::write_records {parameters transistors points transfer rows delay reset} {
    variable corner
    variable events
    variable seed
    variable doc
    variable work

    set channel [open [file join $work rate.dat] w]
    puts $channel "# rate_mhz reset_good reset_lost baseline_good baseline_lost (fractions)"
    set table [dict create]
    foreach row $rows {
        lassign $row mhz mode count good lost
        dict set table $mhz $mode [list [expr {double($good) / $count}] [expr {double($lost) / $count}]]
    }
    foreach mhz [lsort -real [dict keys $table]] {
        lassign [dict get $table $mhz reset] resetGood resetLost
        lassign [dict get $table $mhz baseline] baseGood baseLost
        puts $channel [format "%g %.4f %.4f %.4f %.4f" $mhz $resetGood $resetLost $baseGood $baseLost]
    }
    close $channel

    set channel [open [file join $work transfer.dat] w]
    foreach {charge width} $transfer {
        puts $channel "$charge $width"
    }
    close $channel
    set channel [open [file join $work transistors.dat] w]
    dict for {charge width} $transistors {
        puts $channel "$charge $width"
    }
    close $channel

    set commit [string trim [exec git -C $::root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $::root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
    set channel [open [file join $doc rate.md] w]
    puts $channel "<!-- Generated by model/rate.tcl (make rate). Do not edit. -->"
    puts $channel "# Rate record"
    puts $channel ""
    puts $channel "We drive the channel model with Poisson trains of $events events each, with charges drawn"
    puts $channel "uniformly from 16 log-spaced values between 5 and 100 fC, at each rate below. Each train"
    puts $channel "runs once with the reset at the fixture's pins (delay $delay, width $reset) and once with width 0,"
    puts $channel "the time-invariant baseline, on the same seed. An event is good when its rising-edge width"
    puts $channel "lies within 5% of an isolated event of the same charge in the same mode, and lost when it"
    puts $channel "gives no lower and then upper hit before the next event arrives. This record is made"
    puts $channel "outside CI."
    puts $channel ""
    puts $channel "The model's parameters come from a fresh run of the `model` bench at $corner in the same"
    puts $channel "`make rate`, on commit $commit$dirty. Command: `make rate` (seed $seed, $events events a rate)."
    puts $channel ""
    puts $channel "| Rate (MHz) | Good, reset | Lost, reset | Good, width 0 | Lost, width 0 |"
    puts $channel "|---|---|---|---|---|"
    foreach mhz [lsort -real [dict keys $table]] {
        lassign [dict get $table $mhz reset] resetGood resetLost
        lassign [dict get $table $mhz baseline] baseGood baseLost
        puts $channel [format "| %g | %.3f | %.3f | %.3f | %.3f |" $mhz $resetGood $resetLost $baseGood $baseLost]
    }
    puts $channel ""
    puts $channel "Rising-edge width at $corner from the model and from the whole channel on transistors, with"
    puts $channel "the charge amplifier and the shaper extracted from their layout, both from the same \`model\`"
    puts $channel "run. The CSA rise, its slew limit and the shaper gain are fitted to these five widths"
    puts $channel "(doc/model.rst)."
    puts $channel ""
    puts $channel "| Charge (fC) | Model (ns) | Transistors (ns) | Model against transistors |"
    puts $channel "|---|---|---|---|"
    dict for {charge width} $transistors {
        set model [dict get $points $charge]
        puts $channel [format "| %s | %.3f | %.3f | %+.1f%% |" $charge $model $width [expr {100.0 * ($model - $width) / $width}]]
    }
    puts $channel ""
    puts $channel "Model parameters:"
    puts $channel ""
    puts $channel "| Parameter | Value |"
    puts $channel "|---|---|"
    dict for {name value} $parameters {
        puts $channel "| $name | $value |"
    }
    close $channel
}

# PLOTS
proc rate::plot {} {
    variable work
    variable doc
    set script [file join $work plot.gp]
    set channel [open $script w]
    puts $channel [string map [list @WORK@ $work @DOC@ $doc] {
set terminal pngcairo size 640,400 font "sans,10"
set grid
set key outside right

set output "@DOC@/rate.png"
set logscale x
set xlabel "Event rate (MHz)"
set ylabel "Fraction of events"
set yrange [0:1.05]
plot "@WORK@/rate.dat" using 1:2 with linespoints title "good, reset", \
     "@WORK@/rate.dat" using 1:3 with linespoints title "lost, reset", \
     "@WORK@/rate.dat" using 1:4 with linespoints dashtype 2 title "good, width 0", \
     "@WORK@/rate.dat" using 1:5 with linespoints dashtype 2 title "lost, width 0"

set output "@DOC@/transfer.png"
set logscale xy
set xlabel "Charge (fC)"
set ylabel "Rising-edge width (ns)"
set yrange [*:*]
plot "@WORK@/transfer.dat" using 1:2 with lines title "model", \
     "@WORK@/transistors.dat" using 1:2 with points pointtype 7 title "transistors"
}]
    close $channel
    exec gnuplot $script
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch rate::main message]} {
        puts stderr "rate.tcl: $message"
        exit 1
    }
}
