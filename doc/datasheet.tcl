# Datasheet from the last signoff run of each configuration and the rate record
package require Tcl 8.6
package require json
package require sha256
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model spice.tcl]

namespace eval datasheet {
    variable configs {channel core channel_layout}
    variable work [file join $::root build datasheet]
}

# CORNERS
# The names of the [[corner]] blocks of the locked limits, in order
proc datasheet::corners {} {
    set names {}
    set inside 0
    foreach line [split [spice::read_text [file join $::root signoff channel.limits.toml]] \n] {
        if {[regexp {^\[} $line]} {
            set inside [regexp {^\[\[corner\]\]} $line]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "signoff/channel.limits.toml names no corner"
    }
    return $names
}

# ROWS
# [[spec]] blocks of a configuration and the files that it includes, in order
proc datasheet::rows {config} {
    set rows {}
    set path [file join $::root signoff $config.toml]
    set text [spice::read_text $path]
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set text "[spice::read_text [file join $::root $included]]\n$text"
    }
    set row {}
    foreach line [split $text \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? [dict create config $config] : {}}]
            set inside [expr {$table eq "spec"}]
            continue
        }
        if {[regexp {^\[} $line]} {
            set inside 0
        }
        if {[info exists inside] && $inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    return $rows
}

# RUNS
# The run must match the tree: every input that it hashed is compared with the file now.
proc datasheet::check_run {config} {
    set report [json::json2dict [spice::read_text [file join $::root build signoff $config report.json]]]
    set stale {}
    dict for {path hash} [dict get $report inputs] {
        set file [file join $::root $path]
        if {![file exists $file] || [sha2::sha256 -hex -filename $file] ne $hash} {
            lappend stale $path
        }
    }
    if {[llength $stale]} {
        error "the signoff run of $config is older than the tree ([join $stale {, }] changed): run signoff again"
    }
    return [dict get $report verdict]
}

# values.csv: row, where, value, unit, netlist
proc datasheet::values {config} {
    set result [dict create]
    set lines [split [string trim [spice::read_text [file join $::root build signoff $config spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv of $config has an unknown header"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "values.csv of $config: '$value' of $row is not a number"
        }
        dict lappend result $row [list $where $value $unit $netlist]
    }
    return $result
}

# Status words of each row from signoff's own table, keyed by its about text or name
proc datasheet::statuses {config} {
    set result [dict create]
    foreach line [split [spice::read_text [file join $::root build signoff $config spec table.md]] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 8 && [lindex $cells 0] ni {Row ---}} {
            dict set result [lindex $cells 0] [lindex $cells 7]
        }
    }
    return $result
}

# FIGURES
proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc datasheet::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# The channel benches simulate every drawn leaf as extracted; signoff calls a
# run with any leaf from its schematic "schematic".
proc datasheet::source {netlists row} {
    set figure [dict get $row figure]
    if {[string match model.* $figure]} {
        return "model against the transistors"
    } elseif {[string match logic.* $figure]} {
        return "model and RTL in Icarus"
    } elseif {[string match flow.* $figure]} {
        return "routed sequencer, stock flow"
    }
    set words {}
    foreach netlist [lsort -unique $netlists] {
        switch -- $netlist {
            schematic {lappend words "leaves extracted, discriminator schematic"}
            extracted - layout {
                if {[dict get $row config] eq "channel_layout"} {
                    lappend words "channel cell extracted"
                } else {
                    lappend words "every leaf extracted"
                }
            }
            default {lappend words $netlist}
        }
    }
    if {[string match *noise* $figure]} {
        lappend words ".noise estimate at the quiescent point"
    }
    return [join $words ", "]
}

# One line a row: the figure at every corner, the least, the typical and the greatest
proc datasheet::row_line {corners row entries status} {
    set cells {}
    set all {}
    set netlists {}
    foreach corner $corners {
        set found {}
        foreach entry $entries {
            lassign $entry where value unit netlist
            if {[regexp "^$corner\\M" $where]} {
                lappend found $value
                lappend all $value
                lappend netlists $netlist
            }
        }
        if {[llength $found] == 1} {
            lappend cells [number [lindex $found 0]]
        } elseif {[llength $found] > 1} {
            lappend cells "[number [tcl::mathfunc::min {*}$found]] to [number [tcl::mathfunc::max {*}$found]]"
        } else {
            lappend cells ""
        }
    }
    if {![llength $all]} {
        error "row [dict get $row name] has no value in values.csv"
    }
    if {[llength $all] != [llength $entries]} {
        error "row [dict get $row name] has values at a corner that the limits do not name"
    }
    set typical [lindex $cells 0]
    set name [dict get $row name]
    if {[dict exists $row stretch]} {
        append name " (stretch)"
    }
    return "| $name | [limit $row] | [join $cells { | }] | [number [tcl::mathfunc::min {*}$all]] | $typical | [number [tcl::mathfunc::max {*}$all]] | [source $netlists $row] | $status |"
}

# The sequencer's power from the flow bench's own log: {default idle 1mhz}
proc datasheet::flow_power {} {
    foreach path [glob -nocomplain [file join $::root build signoff channel spec flow * command.log]] {
        set text [spice::read_text $path]
        if {[regexp -line {^power_uw = ([-+0-9.eE]+)$} $text -> power]
                && [regexp -line {^power_idle_uw = ([-+0-9.eE]+)$} $text -> idle]
                && [regexp -line {^power_1mhz_uw = ([-+0-9.eE]+)$} $text -> events]} {
            return [list $power $idle $events]
        }
    }
    error "no power_uw, power_idle_uw and power_1mhz_uw in the flow bench's log"
}

# The ground step's figures from the supply_step logs: {low high hits}
proc datasheet::ground_step {corners} {
    set moves {}
    set hits 0
    foreach corner $corners {
        set path [file join $::root build signoff channel spec supply_step $corner run.log]
        if {![file exists $path]} {
            error "no supply_step log at $corner"
        }
        set text [spice::read_text $path]
        if {![regexp -line {^ground_move_mv = ([-+0-9.eE]+)$} $text -> move]
                || ![regexp -line {^ground_hits = ([-+0-9.eE]+)$} $text -> count]} {
            error "no ground_move_mv and ground_hits in the supply_step log at $corner"
        }
        lappend moves $move
        set hits [expr {$hits + round($count)}]
    }
    return [dict create low [tcl::mathfunc::min {*}$moves] high [tcl::mathfunc::max {*}$moves] hits $hits]
}

# PLOTS
proc datasheet::plot_events {corners} {
    variable work
    file mkdir $work
    set script [file join $work events.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 900,600 font \"sans,9\""
    puts $channel "set output \"[file join $::root doc event_5fc.png]\""
    puts $channel "set termoption noenhanced"
    puts $channel "set multiplot layout 2,2"
    puts $channel "set grid"
    puts $channel "set xrange \[0:250\]"
    puts $channel "set xlabel \"Time (ns)\""
    puts $channel "set ylabel \"Shaper output (V)\""
    puts $channel "set y2label \"Logic (V)\""
    puts $channel "set y2tics"
    puts $channel "set key bottom right"
    foreach corner $corners {
        set data [file join $::root build signoff channel spec event_5fc $corner event_1.dat]
        if {![file readable $data]} {
            error "$data is missing"
        }
        set names [lindex [split [spice::read_text $data] \n] 0]
        set columns {}
        foreach {name vector} {shaper v(xdut.shaper) hit_lower v(hit_lower) hit_upper v(hit_upper) mask v(mask)} {
            set index [lsearch -exact $names $vector]
            if {$index < 0} {
                error "$data has no $vector"
            }
            dict set columns $name [expr {$index + 1}]
        }
        puts $channel "set title \"5 fC at $corner\""
        puts $channel "plot \"$data\" using (\$1*1e9):[dict get $columns shaper] axes x1y1 with lines title \"shaper\", \\"
        puts $channel "  \"\" using (\$1*1e9):[dict get $columns hit_lower] axes x1y2 with lines title \"hit_lower\", \\"
        puts $channel "  \"\" using (\$1*1e9):[dict get $columns hit_upper] axes x1y2 with lines title \"hit_upper\", \\"
        puts $channel "  \"\" using (\$1*1e9):[dict get $columns mask] axes x1y2 with lines dashtype 2 title \"mask\""
    }
    puts $channel "unset multiplot"
    close $channel
    exec gnuplot $script
}

# DOCUMENT
proc datasheet::main {} {
    variable configs
    set corners [corners]
    foreach config $configs {
        set verdict($config) [check_run $config]
        set values($config) [values $config]
        set status($config) [statuses $config]
    }
    foreach name {rate.md rate.png transfer.png core_layout.png channel_layout.png} {
        if {![file exists [file join $::root doc $name]]} {
            error "doc/$name is missing: run make rate and make core first"
        }
    }
    set commit [string trim [exec git -C $::root rev-parse --short HEAD]]
    set dirty [string trim [exec git -C $::root status --porcelain --untracked-files=no]]
    set revision [expr {$dirty eq "" ? "commit $commit" : "commit $commit with uncommitted changes"}]
    set pins [spice::reset_pins]
    set grounds [ground_step $corners]
    plot_events $corners

    set lines {}
    lappend lines "<!-- Generated by doc/datasheet.tcl (make datasheet). Do not edit. -->"
    lappend lines "# Begrise read-out channel"
    lappend lines ""
    lappend lines "Begrise is a time-variant read-out channel for drift-tube muon detectors in IHP SG13G2."
    lappend lines "A charge-sensitive amplifier and an active CR-RC shaper feed two continuous-time"
    lappend lines "discriminators at 30% and 70% of the 5 fC peak. The time between their rising edges"
    lappend lines "encodes the charge. Once the upper discriminator has fired, the reset sequencer shorts"
    lappend lines "the amplifier and shaper capacitors and masks both discriminators, so the channel is"
    lappend lines "ready for the next event long before the tail of a time-invariant shaper has decayed."
    lappend lines ""
    lappend lines "```"
    set readme [spice::read_text [file join $::root README.md]]
    if {![regexp {```\n(.*?)```} $readme -> diagram]} {
        error "README.md has no block diagram"
    }
    lappend lines [string trimright $diagram]
    lappend lines "```"
    lappend lines ""
    lappend lines "## Pins"
    lappend lines ""
    lappend lines "| Pin | Direction | Level | Setting |"
    lappend lines "|---|---|---|---|"
    lappend lines "| vdd, vss | supply | 1.08 to 1.32 V | |"
    lappend lines "| in | analog input | about 0.45 V | anode wire, negative charge, 10 pF detector |"
    lappend lines "| vref | analog input | 0.80 V | reference for the threshold ladder, returned to the channel's vss (see Grounding) |"
    lappend lines "| clk | digital input | vdd/vss | 200 MHz bench clock of the sequencer |"
    lappend lines "| rst_n | digital input | vdd/vss | asynchronous, active low |"
    lappend lines "| delay\[3:0\] | digital input | vdd/vss | [dict get $pins delay] cycles from the synchronised upper crossing to the reset |"
    lappend lines "| width\[3:0\] | digital input | vdd/vss | [dict get $pins reset_width] cycles of S1; 0 disables the reset and the mask; see Reset settings |"
    lappend lines "| hit_lower, hit_upper | digital output | vdd/vss | discriminator outputs after the mask |"
    lappend lines "| cmp_upper | digital output | vdd/vss | upper comparator before the mask, to the sequencer |"
    lappend lines "| ib_csa, ib_shaper, ib_lower, ib_upper | bias input | about 0.6 V below vdd | one reference current for each block, 10 uA at tt, sunk by the bias cell that the array shares |"
    lappend lines ""
    lappend lines "## Figures"
    lappend lines ""
    lappend lines "Every figure below comes from \`signoff run signoff/channel.toml\` (SIGNOFF $verdict(channel)),"
    lappend lines "\`signoff run signoff/core.toml\` (SIGNOFF $verdict(core)) and \`signoff run signoff/channel_layout.toml\`"
    lappend lines "(SIGNOFF $verdict(channel_layout)), and every input that the three runs hashed matches $revision."
    lappend lines "The channel benches simulate every leaf but the discriminator as extracted from its layout,"
    lappend lines "and the discriminator from its schematic, joined by the route loads that the extraction of"
    lappend lines "the channel cell gives. The channel_layout rows simulate the whole channel cell as extracted."
    lappend lines "The source column says which, and noise is a .noise estimate at the quiescent point."
    lappend lines "The status is signoff's own word for the row."
    lappend lines ""
    lappend lines "| Row | Limit | [join $corners { | }] | Min | Typ | Max | Source | Status |"
    lappend lines "|---|---|[string repeat ---| [llength $corners]]---|---|---|---|---|"
    foreach config $configs {
        foreach row [rows $config] {
            set name [dict get $row name]
            if {![dict exists $values($config) $name]} {
                error "row $name of $config has no value in values.csv"
            }
            set key [expr {[dict exists $row about] ? [dict get $row about] : $name}]
            set words [expr {[dict exists $status($config) $key] ? [dict get $status($config) $key] : ""}]
            if {$words eq ""} {
                error "row $name of $config has no status in table.md"
            }
            lappend lines [row_line $corners $row [dict get $values($config) $name] $words]
        }
    }
    lappend lines ""
    set channelPower [lindex [dict get $values(channel) power] 0 1]
    set cornerPowers [lmap entry [dict get $values(channel) power_every_corner] {lindex $entry 1}]
    set greatest [tcl::mathfunc::max {*}$cornerPowers]
    foreach entry [dict get $values(channel) power_every_corner] {
        if {[lindex $entry 1] == $greatest} {
            set greatestWhere [lindex [lindex $entry 0] 0]
        }
    }
    lassign [flow_power] flowPower idlePower eventPower
    lappend lines "## Power"
    lappend lines ""
    lappend lines [format "The channel draws %.2f mW at 1.2 V and tt_1v20_27 in the \`power\` bench, over 1 us with" $channelPower]
    lappend lines "one 20 fC event, in which the sequencer is co-simulated and draws no supply current."
    lappend lines "The routed sequencer, simulated at gate level in Icarus and read by OpenSTA at typical"
    lappend lines [format "Liberty, draws %.1f uW idle (armed, no crossing, clock gated) and %.1f uW with an event" $idlePower $eventPower]
    lappend lines [format "every microsecond. With its sequencer the channel draws %.2f mW idle and %.2f mW at" \
        [expr {$channelPower + $idlePower / 1000.0}] [expr {$channelPower + $eventPower / 1000.0}]]
    lappend lines "1 MHz, against the specification's 1.8 mW, which the \`power\` row judges on the transistors"
    lappend lines [format "of the channel alone. OpenSTA's default activity gives %.0f uW, far more switching than" $flowPower]
    lappend lines "a channel sees."
    lappend lines ""
    lappend lines "The bias current follows the fast process and the low rppd, so the supply must be sized for"
    lappend lines [format "%.2f mW a channel, the greatest of the four corners (%s), as the row" $greatest $greatestWhere]
    lappend lines "power_every_corner shows. It is printed only, because the specification sets power at"
    lappend lines "typical."
    lappend lines ""
    lappend lines "## Grounding"
    lappend lines ""
    lappend lines "The detector and the source of \`vref\` must both return to the channel's vss. vbl sits one"
    lappend lines "100 ohm ladder unit below \`vref\`, so a step between the reference's ground and vss reaches"
    lappend lines "the shaper network's C1 as a step of the CSA output would, about 2.5 times larger at the"
    lappend lines "shaper. The \`supply_step\` bench steps the channel's ground by 20 mV with the supply riding on"
    lappend lines "it and the reference left on the bench's ground: the shaper then moves"
    set supplyMoves [lmap entry [dict get $values(channel) supply_step_move] {lindex $entry 1}]
    lappend lines [format "%.0f to %.0f mV and the discriminators fire (%s hits in all), against %.1f to %.1f mV for the" \
        [dict get $grounds low] [dict get $grounds high] [dict get $grounds hits] \
        [tcl::mathfunc::min {*}$supplyMoves] [tcl::mathfunc::max {*}$supplyMoves]]
    lappend lines "same step on vdd alone. With the reference's source returned to the channel's ground the"
    lappend lines "ground step moved the shaper 0.11 mV at ss_1v08_125 (a scratch copy of the deck on commit"
    lappend lines "9525487, recorded in \`doc/design_failures.rst\`)."
    lappend lines ""
    lappend lines "A step between the detector's return and vss reaches \`in\` through the 10 pF detector, so"
    lappend lines "10 mV gives about 100 fC. Inside \`csa_amp\` the input device's source and its substrate ring"
    lappend lines "reach the cell's vss pin on a strap of their own, and the detector's return should join vss"
    lappend lines "at the channel's vss rail, not through a ground that carries the array's digital current."
    lappend lines ""
    lappend lines "## Reset settings"
    lappend lines ""
    lappend lines "The sequencer holds S1 for the width pins' count of 5 ns cycles, S2 and S3 3 cycles"
    lappend lines "longer and the mask 3 cycles after that. The benches use a width of [dict get $pins reset_width], the only width"
    lappend lines "verified at every corner on this design. A shorter S1 can open before the shaper op-amp has"
    lappend lines "recharged C1 and leave the CSA stepped: width 4 fails recovery after 100 fC at ss_1v08_m40"
    lappend lines "at some arrival phases. The reset sweep record (\[reset_sweep.rst\](reset_sweep.rst), made"
    lappend lines "outside CI) was made on an earlier design (commit a965df9)."
    lappend lines ""
    lappend lines "A time-to-digital converter behind the channel must reject a lower hit with no upper"
    lappend lines "hit and a pair wider than 20.9 ns (the longest 5 fC width at the four corners with"
    lappend lines "a trimmed threshold spread). Charges that arrive in the last few nanoseconds before"
    lappend lines "S2 and S3 open are partly cleared and come out as exactly such events"
    lappend lines "(\`logic\` bench, \`dead_time_misses\`)."
    lappend lines ""
    lappend lines "## Plots"
    lappend lines ""
    lappend lines "A 5 fC event with the reset at each corner (shaper output, hits and mask):"
    lappend lines ""
    lappend lines {![5 fC event at each corner](event_5fc.png)}
    lappend lines ""
    lappend lines "Rising-edge width against charge at tt_1v20_27, from the model and the transistors, and"
    lappend lines "the share of good and lost events against the event rate, with the reset and without"
    lappend lines {(the records are in [rate.md](rate.md), made outside CI):}
    lappend lines ""
    lappend lines {![Transfer curve](transfer.png)}
    lappend lines ""
    lappend lines {![Rate curve](rate.png)}
    lappend lines ""
    lappend lines "Layout of the drawn leaves (charge amplifier, feedback, shaper network, op-amp,"
    lappend lines "discriminator, ladder and bias):"
    lappend lines ""
    lappend lines {![Leaf layout](core_layout.png)}
    lappend lines ""
    lappend lines "The channel cell, 547.3 by 347.6 um, with \`in\` on the top edge and the supply rails and"
    lappend lines "every other pin on the bottom edge (\`doc/layout.md\`):"
    lappend lines ""
    lappend lines {![Channel layout](channel_layout.png)}

    set channel [open [file join $::root doc datasheet.md] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[catch datasheet::main message]} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}
