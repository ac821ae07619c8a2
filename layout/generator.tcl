# Layout generator of the Begrise leaves: rows of kit devices, each with its
# rails and a routing channel of metal5 tracks above it, and metal4 drops from
# every terminal. Each cell file (core.tcl, and one file for each further leaf)
# sets sizes(CELL), the parts from left to right and row by row, and
# ports(CELL):
# mos: name type drain gate source bulk w l nf (w is the total width in um)
# pair: names of a matched pair, drawn as halves in the order A B B A
#       pair first second type drain1 gate1 drain2 gate2 source bulk w l nf
# res: name type w segment_length dummies {from to segments ?length?}...
#      (a chain with its own length draws its segments at that length)
# cap: name side rows {top bottom columns}... (a unit is side by side um;
#      a second group of columns is split between the ends of the first)
#      cap_dummies(CELL) adds that many dummy columns on vss at each end
# space: extra um before the next part
# row: starts a new row above the channel of the one before (a list without
#      one is drawn as a single row)
# tap: a substrate contact tied to the vss rail (for a cell without MOS)
# Optional per cell: order (track order from the bottom up), lower (nets on a
# channel of their own below the rails), shielded and local nets, and strap
# (devices whose vss source and well reach the vss pin on a track of their own).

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
    global risers
    if {$layer eq "metal4"} {lappend risers [list $x $y1 $y2]}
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

# Stretches the span {low high} of a net in the dict named spans to cover value
proc widen {name net value} {
    upvar 1 $name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        dict set spans $net [list $value $value]
    }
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
        widen spans $net $x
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
    global rail_links strapped
    if {$name in $strapped} {
        if {$source eq "vss"} {set source vss_strap}
        if {$bulk eq "vss"} {set bulk vss_strap}
    }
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
    set mixed 0
    foreach chain $chains {
        if {[llength $chain] > 3} {set mixed 1}
    }
    if {$mixed} {
        lassign [draw_segments $name $type $x $y $width $length $chains $dummies] right ends
    } else {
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

# Segments of several lengths are placed one by one at the kit's own pitch,
# bottoms aligned, dummies at the part's length. Returns the right edge and
# the upper and lower end of every segment.
proc draw_segments {name type x y width length chains dummies} {
    set lengths {}
    for {set i 0} {$i < $dummies} {incr i} {lappend lengths $length}
    foreach chain $chains {
        set own [expr {[llength $chain] > 3 ? [lindex $chain 3] : $length}]
        for {set k 0} {$k < [lindex $chain 2]} {incr k} {lappend lengths $own}
    }
    for {set i 0} {$i < $dummies} {incr i} {lappend lengths $length}
    set ends {}
    set right $x
    set index 0
    foreach own $lengths {
        set params [list w $width l $own nx 1 bar 0 guard 0 lmin 0.4]
        set found [place ${name}_$index $type $x $y {R1 R2} $params]
        lassign [dict get $found box] left bottom right top
        lappend ends [list [label_of $found R1] [label_of $found R2]]
        set x [expr {$right + 0.48}]
        incr index
    }
    return [list $right $ends]
}

# SUBSTRATE TAP
proc draw_tap {x y} {
    global rail_links
    rect psd $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect psc [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    rect metal1 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    lappend rail_links [list vss [expr {$x + 0.5}] [expr {$y + 0.5}]]
    return [expr {$x + 1.0}]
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

proc draw_cap {name side ny groups dummies x y} {
    set columns [cap_columns $groups]
    for {set i 0} {$i < $dummies} {incr i} {
        set columns [list {vss vss} {*}$columns {vss vss}]
    }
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


# CHANNEL JOINS
# A net with tracks in several channels is joined by metal4 risers, each at
# the free x nearest to the middle of the two tracks' common span. Pairs print
# their centres to magic.log, so that space parts can line up pairs that are
# matched across rows.
proc riser_free {x y1 y2} {
    global risers
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    foreach line $risers {
        lassign $line xl a b
        if {abs($x - $xl) < 0.8 && max($a, $b) > $y1 - 0.5 && min($a, $b) < $y2 + 0.5} {
            return 0
        }
    }
    return 1
}

proc join_lines {net lower upper} {
    lassign $lower y1 low1 high1
    lassign $upper y2 low2 high2
    set low [expr {max($low1, $low2)}]
    set high [expr {min($high1, $high2)}]
    if {$low > $high} {
        set low [expr {min($high1, $high2)}]
        set high [expr {max($low1, $low2)}]
    }
    set middle [expr {($low + $high) / 2.0}]
    set free 0
    for {set step 0} {$step < 4000} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.5 * ($step % 2 ? 1 : -1)}]
        set x [snap [expr {$middle + $offset}]]
        if {[set free [riser_free $x $y1 $y2]]} break
    }
    if {!$free} {error "no free x for the riser of $net between $y1 and $y2"}
    vwire metal4 $x $y1 $y2 0.3
    via 4 $x $y1
    via 4 $x $y2
    hwire metal5 [expr {min($x, $low1) - 0.3}] [expr {max($x, $high1) + 0.3}] $y1 0.4
    hwire metal5 [expr {min($x, $low2) - 0.3}] [expr {max($x, $high2) + 0.3}] $y2 0.4
}

# ROW PARTS
proc part_nets {part} {
    switch [lindex $part 0] {
        mos {return [lrange $part 3 6]}
        pair {return [lrange $part 4 9]}
        res {return [concat {*}[lmap chain [lrange $part 6 end] {lrange $chain 0 1}]]}
        cap {return [concat {*}[lmap group [lrange $part 4 end] {lrange $group 0 1}]]}
    }
    return {}
}

proc draw_part {part x row} {
    global gap rhigh_boxes dummies
    set kind [lindex $part 0]
    set rail ""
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
            set start $x
            foreach {name drain gate} [list ${first}a $drain1 $gate1 ${second}a $drain2 $gate2 \
                    ${second}b $drain2 $gate2 ${first}b $drain1 $gate1] {
                set x [draw_mos $name $type $drain $gate $source $bulk $half $l $fingers $x $row]
                set x [expr {$x + $gap}]
            }
            set x [expr {$x - $gap}]
            puts "pair $first $second centre [format %.3f [expr {($start + $x) / 2.0}]]"
            set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
        }
        res {
            lassign $part kind name type width length count
            set x [draw_res $name $type $x $row $width $length [lrange $part 6 end] $count]
            if {$type eq "rhigh"} {
                select cell $name
                lappend rhigh_boxes [box values]
            }
            set rail vss
        }
        space {
            set x [expr {$x + [lindex $part 1]}]
        }
        tap {
            set x [draw_tap $x $row]
            set rail vss
        }
        cap {
            lassign $part kind name side ny
            set x [draw_cap $name $side $ny [lrange $part 4 end] $dummies $x $row]
        }
    }
    return [list $x $rail]
}

# CELL
proc build {cell outdir} {
    global sizes ports order shielded lower local locals local_lines parent drops tracks below base floor pending_vias rail_links dummy_links gap pitch risers strapped rhigh_boxes dummies strap cap_dummies
    set parent $cell
    set locals {}
    if {[info exists local($cell)]} {set locals $local($cell)}
    set strapped {}
    if {[info exists strap($cell)]} {set strapped $strap($cell)}
    set dummies 0
    if {[info exists cap_dummies($cell)]} {set dummies $cap_dummies($cell)}
    set risers {}
    set rhigh_boxes {}
    set pending_vias {}
    load $cell

    # ROWS
    set rows [list {}]
    foreach part $sizes($cell) {
        if {[lindex $part 0] eq "row"} {
            if {[llength [lindex $rows end]]} {lappend rows {}}
        } else {
            lset rows end [list {*}[lindex $rows end] $part]
        }
    }
    set cell_nets {vss vdd}
    foreach part $sizes($cell) {lappend cell_nets {*}[part_nets $part]}
    if {[llength $strapped]} {lappend cell_nets vss_strap}

    set lines [dict create]
    set y0 0.0
    foreach parts $rows {
        set drops {}
        set rail_links {}
        set dummy_links {}
        set local_lines {}
        set row_nets {vss vdd}
        foreach part $parts {lappend row_nets {*}[part_nets $part]}
        if {[llength $strapped]} {lappend row_nets vss_strap}

        # Nets of lower that no part uses are kept as empty tracks.
        set below [dict create]
        if {[info exists lower($cell)]} {
            foreach net $lower($cell) {
                if {$net in $row_nets || $net ni $cell_nets} {dict set below $net [dict size $below]}
            }
        }
        if {[dict size $lines]} {
            set y0 [expr {$ceiling + 1.5 + [dict size $below] * $pitch}]
        }
        set row [expr {$y0 + 3.0}]
        set rail_y [expr {$y0 + 1.0}]

        # PARTS
        set x 4.0
        set rails {}
        foreach part $parts {
            set start $x
            lassign [draw_part $part $x $row] x rail
            # A rail that follows parts of the other rail starts a piece of
            # its own, so that nmos and pmos can alternate along the row.
            if {$rail ne ""} {
                if {[llength $rails] && [lindex $rails end 0] eq $rail} {
                    lset rails end 2 $x
                } else {
                    lappend rails [list $rail $start $x]
                }
            }
            set x [expr {$x + $gap}]
        }

        # RAILS
        foreach span $rails {
            lassign $span net low high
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

        # TRACKS
        set present {}
        foreach entry $drops {
            set net [lindex $entry 0]
            if {$net ni $locals && ![dict exists $below $net]} {lappend present $net}
        }
        if {[info exists shielded($cell)]} {
            foreach net $shielded($cell) {
                if {$net in $present} {lappend present shield vss}
            }
        }
        set tracks [dict create]
        if {[info exists order($cell)]} {
            foreach net $order($cell) {
                if {$net in $present || ($net ni $cell_nets && $net ne "shield")} {track_of $net}
            }
        } else {
            foreach net $ports($cell) {
                if {$net in $present} {track_of $net}
            }
        }

        # CHANNEL
        set highest 0
        foreach entry $drops {
            set highest [expr {max($highest, [lindex $entry 2])}]
        }
        set base [expr {$highest + 2.0}]
        set floor [expr {$rail_y - 2.0}]
        if {[info exists shielded($cell)] && "shield" in $present} {
            shield_gates $shielded($cell)
        }
        foreach net $locals {
            if {$net in $row_nets} {route_local $net}
        }
        set spans [route_channel]
        paint_vias
        dict for {net span} $spans {
            dict lappend lines $net [list [track_y $net] {*}$span]
        }
        set ceiling [expr {$base + ([dict size $tracks] - 1) * $pitch}]
    }

    # JOINS
    set pins [dict create]
    dict for {net found} $lines {
        lassign [lindex $found 0] y low
        dict set pins $net [list $y $low]
    }
    if {[dict exists $lines vss_strap]} {
        # The strap meets the shared vss track only at the vss pin, left of
        # every drop, so no rail or guard ring current flows on it.
        lassign [lindex [dict get $lines vss_strap] 0] ystrap low high
        lassign [lindex [dict get $lines vss] 0] yvss lowvss highvss
        set xpin [expr {min($low, $lowvss) - 1.5}]
        hwire metal5 [expr {$xpin - 0.3}] $lowvss $yvss 0.4
        join_lines vss [list $yvss $xpin $xpin] [list $ystrap $xpin $high]
        dict set pins vss [list $ystrap $xpin]
        dict unset lines vss_strap
    }
    dict for {net found} $lines {
        set found [lsort -real -index 0 $found]
        for {set i 1} {$i < [llength $found]} {incr i} {
            join_lines $net [lindex $found [expr {$i - 1}]] [lindex $found $i]
        }
    }
    paint_vias

    # PORTS
    # Each port's track runs on to the cell's left edge, where the level
    # above joins it. Tracks hold one net each, so the run crosses only drops.
    select top cell
    set edge [lindex [box values] 0]
    foreach net $ports($cell) {
        lassign [dict get $pins $net] y low
        hwire metal5 $edge $low $y 0.4
        box [snap $edge]um [snap [expr {$y - 0.2}]]um [snap [expr {$edge + 0.4}]]um [snap [expr {$y + 0.2}]]um
        label $net c metal5
        port make
    }

    select top cell
    gds write $outdir/$cell.gds
    set handle [open $outdir/$cell.rhigh w]
    foreach item $rhigh_boxes {puts $handle $item}
    close $handle
}
