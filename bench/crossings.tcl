#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set channel signoff/channel.toml
set folder build/crossings
set scratch $folder/crossings.toml
set parallel 2

# CROSSINGS
# Crossings that only move the supply or temperature of a CI corner run on the
# locked configuration with --at. The others need corners of their own.
set crossings {
    ss_1v32_m40     channel ss_1v08_m40     {vdd=1.32}
    ss_1v32_125     channel ss_1v08_125     {vdd=1.32}
    ff_1v08_m40     channel ff_1v32_125     {vdd=1.08 temp=-40}
    ff_1v08_125     channel ff_1v32_125     {vdd=1.08}
    ff_1v32_m40     channel ff_1v32_125     {temp=-40}
    ss_bcs_1v08_m40 scratch ss_bcs_1v08_m40 {}
    ss_bcs_1v08_125 scratch ss_bcs_1v08_125 {}
    ff_wcs_1v32_m40 scratch ff_wcs_1v32_m40 {}
    ff_wcs_1v32_125 scratch ff_wcs_1v32_125 {}
}

set scratchCorners {
    ss_bcs_1v08_m40 ss 1.08 -40 bcs
    ss_bcs_1v08_125 ss 1.08 125 bcs
    ff_wcs_1v32_m40 ff 1.32 -40 wcs
    ff_wcs_1v32_125 ff 1.32 125 wcs
}

# Shortest bench of each block
set benches {
    bias_startup {}
    csa_loop     {}
    shaper_loop  {}
    thresholds   {--samples 0}
    peaking      {}
}

# SCRATCH CONFIGURATION
# The locked configuration with its includes written out, plus the corners of
# the crossings. Faults are left out because they rerun at every corner.
proc blocks {path} {
    set result {}
    set header ""
    set lines {}
    set stream [open $path r]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend result $header [join $lines \n]
            set header [string trim $line]
            set lines {}
        }
        lappend lines $line
    }
    close $stream
    lappend result $header [join $lines \n]
    return $result
}

proc write_scratch {} {
    global channel scratch scratchCorners
    set stream [open $channel r]
    set text [read $stream]
    close $stream
    set files {}
    foreach {line paths} [regexp -all -inline -line {^\s*include\s*=\s*(.*)$} $text] {
        lappend files {*}[regexp -all -inline {[^"\[\],\s]+} $paths]
    }
    lappend files $channel

    # Top-level keys must come ahead of every table.
    set top ""
    set tables ""
    foreach path $files {
        foreach {header body} [blocks $path] {
            regsub -all -line {^\s*include\s*=.*$} $body {} body
            if {$header eq ""} {
                append top [string trim $body \n] \n\n
            } elseif {$header ne {[[fault]]}} {
                append tables [string trim $body \n] \n\n
            }
        }
    }
    append tables "# CORNERS OF THE CROSSINGS\n"
    foreach {name process vdd temp passives} $scratchCorners {
        append tables "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        append tables "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n\n"
    }
    file mkdir [file dirname $scratch]
    set stream [open $scratch w]
    puts -nonewline $stream $top$tables
    close $stream
}

# RUNS
proc command_of {crossing bench} {
    global crossings benches channel scratch folder
    foreach {name config corner moved} $crossings {
        if {$name eq $crossing} {
            break
        }
    }
    set command [list signoff sim -j 1 [expr {$config eq "channel" ? $channel : $scratch}] $bench --corner $corner]
    foreach setting $moved {
        lappend command --at $setting
    }
    lappend command {*}[dict get $benches $bench] --out $folder/runs/$crossing/$bench
    return $command
}

proc start {job} {
    global running outputs started
    lassign $job crossing bench
    set command [command_of $crossing $bench]
    set stream [open |[list {*}$command 2>@1] r]
    fconfigure $stream -blocking 0
    set outputs($stream) ""
    set started($stream) [clock seconds]
    fileevent $stream readable [list collect $stream $job]
    incr running
    puts "started $crossing $bench"
}

proc collect {stream job} {
    global outputs started finished running results folder
    append outputs($stream) [read $stream]
    if {![eof $stream]} {
        return
    }
    fconfigure $stream -blocking 1
    set status 0
    if {[catch {close $stream} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set seconds [expr {[clock seconds] - $started($stream)}]
    dict set results $job [list $status $seconds $outputs($stream)]
    lassign $job crossing bench
    set log [open $folder/logs/$crossing.$bench.log w]
    puts -nonewline $log $outputs($stream)
    close $log
    unset outputs($stream) started($stream)
    incr running -1
    puts "finished $crossing $bench in $seconds s, exit $status"
    set finished 1
}

# PARSING
# Figures come from the summary line of the bench and verdicts from the row
# lines, both as signoff sim prints them.
proc parse {bench output} {
    set figures {}
    set rows {}
    set fault ""
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), ([^:]*?)(?: on the \w+)?: (.*)$} $line -> row status detail]} {
            lappend rows [list $row $status $detail]
        } elseif {[regexp "^$bench \[^:\]*: (.*)\$" $line -> summary]} {
            foreach pair [split $summary ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    lappend figures $name $value
                }
            }
            if {![llength $figures]} {
                set fault [string trim $summary]
            }
        }
    }
    return [list $figures $rows $fault]
}

# TABLE
proc rst_cell {text} {
    return [string map {| \\| * \\* ` \\`} $text]
}

proc write_table {} {
    global crossings benches results folder
    set markdown [list "| Bench | Crossing | Figures | Verdict | Seconds | Command |" "|---|---|---|---|---|---|"]
    set rst [list ".. list-table::" "   :header-rows: 1" "" \
        "   * - Bench" "     - Crossing" "     - Figures" "     - Verdict" "     - Command"]
    set missed 0
    foreach bench [dict keys $benches] {
        foreach {crossing config corner moved} $crossings {
            lassign [dict get $results [list $crossing $bench]] status seconds output
            lassign [parse $bench $output] figures rows fault
            set words {}
            foreach {name value} $figures {
                lappend words "$name = $value"
            }
            set shown [join $words ", "]
            set bad 0
            if {$fault ne ""} {
                set shown "run failed: $fault"
                set bad 1
            } elseif {$status != 0 && ![llength $figures]} {
                set last [lindex [split [string trim $output] \n] end]
                set shown "run failed, exit $status: $last"
                set bad 1
            }
            set verdicts {}
            foreach row $rows {
                lassign $row name verdict detail
                if {$verdict in {met missed measured}} {
                    regexp {^(\S+)} $detail -> value
                    lappend verdicts "$name $verdict ($value)"
                } else {
                    lappend verdicts "$name $verdict"
                }
                if {$verdict ni {met measured}} {
                    set bad 1
                }
            }
            if {![llength $verdicts]} {
                set verdicts [list [expr {"--samples" in [dict get $benches $bench] ? "not judged, its rows need samples" : "no row"}]]
            }
            incr missed $bad
            set command [join [command_of $crossing $bench] " "]
            lappend markdown "| $bench | $crossing | $shown | [join $verdicts {, }] | $seconds | `$command` |"
            lappend rst "   * - $bench" "     - $crossing" "     - [rst_cell $shown]" \
                "     - [rst_cell [join $verdicts {, }]]" "     - ``$command``"
        }
    }
    if {![catch {exec git rev-parse --short HEAD} commit]} {
        set edited [llength [split [string trim [exec git status --porcelain --untracked-files=no]] \n]]
        set markdown [linsert $markdown 0 "Design at commit $commit, with $edited files edited in the working tree." ""]
    }
    foreach {name lines} [list table.md $markdown table.rst $rst] {
        set stream [open $folder/$name w]
        puts $stream [join $lines \n]
        close $stream
    }
    return $missed
}

# MAIN
write_scratch
file delete -force $folder/runs $folder/logs
file mkdir $folder/logs
set queue {}
foreach {crossing config corner moved} $crossings {
    foreach bench [dict keys $benches] {
        lappend queue [list $crossing $bench]
    }
}
set running 0
set results [dict create]
set total [llength $queue]
for {set index 0} {$index < $total} {incr index} {
    while {$running >= $parallel} {
        vwait finished
    }
    start [lindex $queue $index]
}
while {$running > 0} {
    vwait finished
}

set missed [write_table]
puts [join [list "" "tables in $folder/table.md and $folder/table.rst" "$missed of [dict size $results] runs failed or missed a row"] \n]
exit [expr {$missed > 0}]
