# Layout generator of the Begrise leaves: one row of kit devices with its rails,
# a routing channel of metal5 tracks above it and metal4 drops from every
# terminal. Each cell file (core.tcl, and one file for each further leaf)
# sets sizes(CELL), the parts from left to right, and ports(CELL):
# mos: name type drain gate source bulk w l nf (w is the total width in um)
# pair: names of a matched pair, drawn as halves in the order A B B A
#       pair first second type drain1 gate1 drain2 gate2 source bulk w l nf
# res: name type w segment_length dummies {from to segments}...
# cap: name side rows {top bottom columns}... (a unit is side by side um;
#      a second group of columns is split between the ends of the first)
# space: extra um before the next part
# Optional per cell: order (track order from the bottom up), lower (nets on a
# channel of their own below the rails), shielded and local nets.

# GRID AND LAYERS
set pitch 1.0        ;# channel track pitch
set gap 4.0          ;# space between neighbouring parts
set via_pad 0.4
set cut 0.2
set metals {metal1 metal2 metal3 metal4 metal5}
set vias {via1 via2 via3 via4}

proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Vias are queued and painted after the wires, so that no later wire
# overwrites a contact.
proc via {level x y} {
    global pending_vias
    lappend pending_vias [list $level $x $y]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc paint_vias {} {
    global pending_vias metals vias via_pad cut
    set half [expr {$via_pad / 2.0}]
    foreach entry $pending_vias {
        lassign $entry level x y
        foreach layer [list [lindex $metals [expr {$level - 1}]] [lindex $metals $level]] {
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    set half [expr {$cut / 2.0}]
    foreach entry $pending_vias {
        lassign $entry level x y
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set pending_vias {}
}

# GENERATED PARTS
# Places a kit device with its lower left corner at x y and returns its
# box and the listed labels in the cell's own coordinates.
proc place {name generator x y labels params} {
    global parent
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    move to [snap $x]um [snap $y]um
    select cell $name
    set outer [box values]
    set child [instance list celldef $name]
    load $child
    select top cell
    set inner [box values]
    set dx [expr {[lindex $outer 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $outer 1] - [lindex $inner 1]}]
    set found [dict create box $outer]
    foreach label $labels {
        select top cell
        if {[catch {findlabel $label}]} continue
        set spot [box values]
        if {$spot eq $inner} continue
        dict set found $label [list [expr {[lindex $spot 0] + $dx}] [expr {[lindex $spot 1] + $dy}]]
    }
    load $parent
    return $found
}

proc label_of {found names} {
    foreach name $names {
        if {[dict exists $found $name]} {return [dict get $found $name]}
    }
    error "none of the labels $names found"
}

# ROUTING CHANNELS
# Every terminal ends on a metal4 drop to its net's metal5 track, in the
# channel above the row or, for the nets listed in lower, below the rails.
proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

proc track_of {net} {
    global tracks
    if {![dict exists $tracks $net]} {
        dict set tracks $net [dict size $tracks]
    }
    return [dict get $tracks $net]
}

proc track_y {net} {
    global pitch base floor below
    if {[dict exists $below $net]} {
        return [expr {$floor - [dict get $below $net] * $pitch}]
    }
    return [expr {$base + [track_of $net] * $pitch}]
}

proc route_channel {} {
    global drops below locals
    foreach entry $drops {
        lassign $entry net x y
        if {$net in $locals} continue
        if {![dict exists $below $net]} {track_of $net}
    }
    set spans [dict create]
    foreach entry $drops {
        lassign $entry net x y
        if {$net in $locals} continue
        set ytrack [track_y $net]
        vwire metal4 $x $y $ytrack 0.3
        via 4 $x $ytrack
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        hwire metal5 [expr {$low - 0.3}] [expr {$high + 0.3}] [track_y $net] 0.4
    }
    return $spans
}

# LOCAL NETS
# A local net joins its drops on metal5 one pitch above the highest drop
# between its ends.
proc route_local {net} {
    global drops pitch local_lines
    set points {}
    foreach entry $drops {
        lassign $entry name x y
        if {$name eq $net} {lappend points [list $x $y]}
    }
    set xs [lsort -real [lmap point $points {lindex $point 0}]]
    set low [lindex $xs 0]
    set high [lindex $xs end]
    set top 0
    foreach entry $drops {
        lassign $entry name x y
        if {$x >= $low - 1.0 && $x <= $high + 1.0} {set top [expr {max($top, $y)}]}
    }
    foreach line $local_lines {
        lassign $line x1 x2 y
        if {$x2 >= $low - 1.0 && $x1 <= $high + 1.0} {set top [expr {max($top, $y)}]}
    }
    set ylocal [expr {$top + $pitch}]
    lappend local_lines [list $low $high $ylocal]
    foreach point $points {
        lassign $point x y
        vwire metal4 $x $y $ylocal 0.3
        via 4 $x $ylocal
    }
    hwire metal5 [expr {$low - 0.2}] [expr {$high + 0.2}] $ylocal 0.3
}

# MOS
# Outer stripes are the schematic's source, so the source keeps the larger
# junction as in the netlist.
proc draw_mos {name type drain gate source bulk w l nf x y} {
    global rail_links
    set finger [expr {double($w) / $nf}]
    if {$nf > 1 && $finger < 1.1} {
        error "$name: fingers of $finger um leave no room for two metal3 buses"
    }
    # The generator's default poly contact leaves its metal2 strap too close
    # to the drain and source stripes (M2.b), so it is moved out.
    set params [list w $finger l $l nf $nf guard 1 conn_gates 1 \
        viasrc 100 viadrn 100 viagate 100 gate_to_polycont 0.45]
    set found [place $name sg13_lv_$type $x $y {D D0 S S1 G B} $params]
    lassign [dict get $found box] left bottom right top
    lassign [label_of $found {D D0}] x0 yc
    lassign [label_of $found G] xg yg
    lassign [label_of $found B] xb yb
    set xs [expr {$left - 0.8}]
    set xd [expr {$right + 0.8}]
    if {$nf == 1} {
        lassign [label_of $found S] x1
        set ystub $yc
        if {$finger < 0.45} {
            # Contact metal of a finger under 0.45 um is under the M1 minimum
            # area (0.09 um2).
            rect metal1 [expr {$x0 - 0.15}] [expr {$yc - 0.18}] [expr {$x0 + 0.15}] [expr {$yc + 0.18}]
            rect metal1 [expr {$x1 - 0.15}] [expr {$yc - 0.18}] [expr {$x1 + 0.15}] [expr {$yc + 0.18}]
        }
        set ylow [expr {2 * $yc - $yg}]
        rect metal2 [expr {$xg - 0.1}] [expr {$ylow - 0.645}] [expr {$xg + 0.1}] [expr {$ylow + 0.145}]
        hwire metal2 $xs $x0 $ystub 0.3
        hwire metal2 $x1 $xd $ystub 0.3
        stack $xs $ystub 2 4
        stack $xd $ystub 2 4
        drop $source $xs $ystub
        drop $drain $xd $ystub
        set ends [dict create $source [list $xs $ystub] $drain [list $xd $ystub]]
    } else {
        lassign [label_of $found S1] x1
        set step [expr {$x1 - $x0}]
        set ys [expr {$yc - $finger / 4.0}]
        set yd [expr {$yc + $finger / 4.0}]
        set xlast [expr {$x0 + $nf * $step}]
        hwire metal3 $xs $xlast $ys 0.3
        hwire metal3 $x1 $xd $yd 0.3
        for {set i 0} {$i <= $nf} {incr i} {
            set xi [expr {$x0 + $i * $step}]
            if {$i % 2 == 0} {via 2 $xi $ys} else {via 2 $xi $yd}
        }
        stack $xs $ys 3 4
        stack $xd $yd 3 4
        drop $source $xs $ys
        drop $drain $xd $yd
        set ends [dict create $source [list $xs $ys] $drain [list $xd $yd]]
    }
    set yg_out [expr {$top + 0.5}]
    vwire metal2 $xg $yg $yg_out 0.3
    stack $xg $yg_out 2 4
    drop $gate $xg $yg_out
    set xring [expr {$xb + ($right - $left) / 2.0 - 0.525}]
    if {$bulk eq "vss" || $bulk eq "vdd"} {
        lappend rail_links [list $bulk $xb $yb]
    } elseif {[dict exists $ends $bulk]} {
        # A well tied to its own source or drain joins it on metal3 below the
        # stubs rather than by a drop of its own beside the gate's.
        lassign [dict get $ends $bulk] xt yt
        stack $xring $yb 1 3
        hwire metal3 $xring $xt $yb 0.3
        vwire metal3 $xt [expr {$yb - 0.15}] $yt 0.3
    } else {
        stack $xring $yb 1 4
        drop $bulk $xring $yb
    }
    return $right
}

# RESISTORS
# One row of equal segments; each listed resistor takes a run of segments
# joined in series at alternate ends, and one dummy stands at each end of
# the row with both ends on vss.
proc draw_res {name type x y width length chains dummies} {
    global dummy_links
    set total 0
    foreach chain $chains {incr total [lindex $chain 2]}
    set count [expr {$total + 2 * $dummies}]
    set labels {}
    for {set i 0} {$i < $count} {incr i} {lappend labels R1_$i R2_$i}
    lappend labels R1 R2
    # The generator stops rppd at 0.5 um, the kit's minimum (Rppd.e). Its limit
    # is lowered so that a shorter schematic value is drawn as it stands and
    # fails DRC rather than LVS.
    set params [list w $width l $length nx $count bar 0 guard 0 lmin 0.4]
    set found [place $name $type $x $y $labels $params]
    lassign [dict get $found box] left bottom right top
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        if {$count == 1} {
            lappend ends [list [label_of $found R1] [label_of $found R2]]
        } else {
            lappend ends [list [label_of $found R1_$i] [label_of $found R2_$i]]
        }
    }
    for {set i 0} {$i < $dummies} {incr i} {
        foreach index [list $i [expr {$count - 1 - $i}]] {
            lassign [lindex $ends $index] upper lower
            vwire metal2 [lindex $upper 0] [lindex $upper 1] [lindex $lower 1] 0.36
            lappend dummy_links [list [lindex $lower 0] [lindex $lower 1]]
        }
    }
    set index $dummies
    foreach chain $chains {
        lassign $chain from to segments
        set start [lindex [lindex $ends $index] 0]
        stack {*}$start 2 4
        drop $from {*}$start
        for {set k 0} {$k < $segments - 1} {incr k} {
            set side [expr {($k % 2 == 0) ? 1 : 0}]
            set here [lindex [lindex $ends [expr {$index + $k}]] $side]
            set next [lindex [lindex $ends [expr {$index + $k + 1}]] $side]
            hwire metal2 [lindex $here 0] [lindex $next 0] [lindex $here 1] 0.36
        }
        set side [expr {($segments % 2 == 0) ? 0 : 1}]
        set finish [lindex [lindex $ends [expr {$index + $segments - 1}]] $side]
        if {$side == 0} {
            stack {*}$finish 2 4
            drop $to {*}$finish
        } else {
            # A lower end leaves sideways, clear of the upper end's drop.
            lassign $finish xf yf
            set xout [expr {$xf + 1.2}]
            via 2 $xf $yf
            hwire metal3 $xf $xout $yf 0.3
            via 3 $xout $yf
            drop $to $xout $yf
        }
        incr index $segments
    }
    return $right
}

# CAPACITORS
# The top plate leaves each column on a TopMetal1 strip that lands on a
# metal5 pad beyond the bottom plate; the bottom plate gets a metal5 tab.
proc cap_columns {groups} {
    set columns {}
    if {[llength $groups] == 1} {
        lassign [lindex $groups 0] top bottom count
        for {set i 0} {$i < $count} {incr i} {lappend columns [list $top $bottom]}
        return $columns
    }
    lassign [lindex $groups 0] top1 bottom1 count1
    lassign [lindex $groups 1] top2 bottom2 count2
    set total [expr {$count1 + $count2}]
    # The second group is split between the two ends of the row rather than
    # set in the middle, so that each of its top plates faces only one plate
    # of the first group (csa against sum in the shaper network).
    set picks {}
    for {set k 0} {$k < $count2} {incr k} {
        lappend picks [expr {$k % 2 == 0 ? $k / 2 : $total - 1 - $k / 2}]
    }
    for {set i 0} {$i < $total} {incr i} {
        if {$i in $picks} {
            lappend columns [list $top2 $bottom2]
        } else {
            lappend columns [list $top1 $bottom1]
        }
    }
    return $columns
}

proc draw_cap {name side ny groups x y} {
    set columns [cap_columns $groups]
    set nx [llength $columns]
    set labels {C1 C2}
    for {set i 0} {$i < $nx} {incr i} {lappend labels C1_$i C2_$i}
    set params [list w $side l $side nx $nx ny $ny]
    set found [place $name cap_cmim $x $y $labels $params]
    lassign [dict get $found box] left bottom right top
    for {set i 0} {$i < $nx} {incr i} {
        lassign [lindex $columns $i] top_net bottom_net
        lassign [label_of $found [list C1_$i C1]] xt
        lassign [label_of $found [list C2_$i C2]] xb
        rect metal6 [expr {$xt - 0.82}] [expr {$top - 2.0}] [expr {$xt + 0.82}] [expr {$top + 3.5}]
        rect metal5 [expr {$xt - 0.5}] [expr {$top + 2.0}] [expr {$xt + 0.5}] [expr {$top + 3.0}]
        rect via5 [expr {$xt - 0.31}] [expr {$top + 2.19}] [expr {$xt + 0.31}] [expr {$top + 2.81}]
        via 4 $xt [expr {$top + 2.5}]
        drop $top_net $xt [expr {$top + 2.5}]
        rect metal5 [expr {$xb - 0.3}] [expr {$top - 0.5}] [expr {$xb + 0.2}] [expr {$top + 1.2}]
        via 4 $xb [expr {$top + 0.8}]
        drop $bottom_net $xb [expr {$top + 0.8}]
    }
    return $right
}

# SHIELD
# Each drop of a shielded net gets a vss metal4 line on both sides up to the
# shield track, and the shield track is tied to the vss track at its left end.
proc shield_gates {nets} {
    global drops
    set yshield [track_y shield]
    set leftmost 1e9
    set extra {}
    foreach entry $drops {
        lassign $entry net x y
        set leftmost [expr {min($leftmost, $x)}]
        if {$net ni $nets} continue
        foreach side {-0.7 0.7} {
            set xs [expr {$x + $side}]
            vwire metal4 $xs $y $yshield 0.3
            lappend extra [list shield $xs $yshield]
        }
    }
    set xtie [expr {$leftmost - 1.5}]
    lappend extra [list vss $xtie $yshield] [list shield $xtie $yshield]
    lappend drops {*}$extra
}

# CELL
proc build {cell outdir} {
    global sizes ports order shielded lower local locals local_lines parent drops tracks below base floor pending_vias rail_links dummy_links gap pitch
    set parent $cell
    set drops {}
    set tracks [dict create]
    set below [dict create]
    if {[info exists lower($cell)]} {
        foreach net $lower($cell) {dict set below $net [dict size $below]}
    }
    set locals {}
    set local_lines {}
    if {[info exists local($cell)]} {set locals $local($cell)}
    set pending_vias {}
    set rail_links {}
    set dummy_links {}
    load $cell
    foreach net $ports($cell) {
        if {![dict exists $below $net]} {track_of $net}
    }
    if {[info exists order($cell)]} {
        set tracks [dict create]
        foreach net $order($cell) {track_of $net}
    }

    # ROW
    set row 3.0
    set x 4.0
    set rails [dict create]
    set rhigh_boxes {}
    foreach part $sizes($cell) {
        set kind [lindex $part 0]
        set start $x
        switch $kind {
            mos {
                lassign $part kind name type drain gate source bulk w l nf
                set x [draw_mos $name $type $drain $gate $source $bulk $w $l $nf $x $row]
                set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
            }
            pair {
                lassign $part kind first second type drain1 gate1 drain2 gate2 source bulk w l nf
                if {$nf % 2} {error "$first and $second: an odd finger count cannot be split in halves"}
                set half [expr {double($w) / 2}]
                set fingers [expr {$nf / 2}]
                foreach {name drain gate} [list ${first}a $drain1 $gate1 ${second}a $drain2 $gate2 \
                        ${second}b $drain2 $gate2 ${first}b $drain1 $gate1] {
                    set x [draw_mos $name $type $drain $gate $source $bulk $half $l $fingers $x $row]
                    set x [expr {$x + $gap}]
                }
                set x [expr {$x - $gap}]
                set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
            }
            res {
                lassign $part kind name type width length dummies
                set x [draw_res $name $type $x $row $width $length [lrange $part 6 end] $dummies]
                if {$type eq "rhigh"} {
                    select cell $name
                    lappend rhigh_boxes [box values]
                }
                set rail vss
            }
            space {
                set x [expr {$x + [lindex $part 1]}]
                set rail ""
            }
            cap {
                lassign $part kind name side ny
                set x [draw_cap $name $side $ny [lrange $part 4 end] $x $row]
                set rail ""
            }
        }
        if {$rail ne ""} {
            if {[dict exists $rails $rail]} {
                dict set rails $rail [list [lindex [dict get $rails $rail] 0] $x]
            } else {
                dict set rails $rail [list $start $x]
            }
        }
        set x [expr {$x + $gap}]
    }

    # RAILS
    set rail_y 1.0
    dict for {net span} $rails {
        lassign $span low high
        hwire metal1 [expr {$low - 2.7}] $high $rail_y 1.0
        stack [expr {$low - 2.0}] $rail_y 1 4
        drop $net [expr {$low - 2.0}] $rail_y
    }
    foreach link $rail_links {
        lassign $link net xb yb
        rect metal1 [expr {$xb - 0.5}] $rail_y [expr {$xb + 0.5}] $yb
    }
    foreach link $dummy_links {
        lassign $link xd yd
        vwire metal2 $xd $rail_y $yd 0.36
        via 1 $xd $rail_y
    }

    # CHANNEL
    set highest 0
    foreach entry $drops {
        set highest [expr {max($highest, [lindex $entry 2])}]
    }
    set base [expr {$highest + 2.0}]
    set floor [expr {$rail_y - 2.0}]
    if {[info exists shielded($cell)]} {
        shield_gates $shielded($cell)
    }
    foreach net $locals {route_local $net}
    set spans [route_channel]
    paint_vias

    # PORTS
    foreach net $ports($cell) {
        lassign [dict get $spans $net] low high
        set y [track_y $net]
        box [snap [expr {$low - 0.3}]]um [snap [expr {$y - 0.2}]]um [snap [expr {$low + 0.1}]]um [snap [expr {$y + 0.2}]]um
        label $net c metal5
        port make
    }

    select top cell
    gds write $outdir/$cell.gds
    set handle [open $outdir/$cell.rhigh w]
    foreach item $rhigh_boxes {puts $handle $item}
    close $handle
}

