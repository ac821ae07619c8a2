# The leaves stand in two columns either side of a routing channel of
# vertical metal4 tracks. The left column is mirrored, so that every leaf's
# ports, which the generator brings to its left edge, face the channel.
# Metal5 stubs join each port to its net's track. The supplies are rails
# along the bottom edge, every other pin leaves on the bottom edge, and in
# alone leaves on the top edge.

# LEAVES
# instance leaf column {leaf port -> channel net}
set channel_leaves {
    {xfeedback csa_feedback left  {vdd vdd vss vss in in out csa rst_amp rst_amp}}
    {xamp      csa_amp      left  {vdd vdd vss vss in in out csa ib ib_csa}}
    {xnetwork  shaper_network left {vdd vdd vss vss csa csa sum sum out shaper rst_shaper rst_shaper}}
    {xladder   ladder       right {vref vref vss vss vbl vbl vtl vtl vth vth}}
    {xupper    discriminator right {vdd vdd vss vss sig shaper thr vth ib ib_upper mask mask clear cmp_lower cmp cmp_upper hit hit_upper}}
    {xlower    discriminator right {vdd vdd vss vss sig shaper thr vtl ib ib_lower mask mask clear cmp_lower cmp cmp_lower hit hit_lower}}
    {xopamp    shaper_amp   right {vdd vdd vss vss inp vbl inn sum out shaper ib ib_shaper rst_shaper rst_shaper}}
}

# TRACKS
# From left to right: the nets of the left column, those of both, those of
# the right column. A shield is a vss track as long as its neighbours; one
# stands between every sensitive net and every switching one, because two
# tracks side by side over the channel's height couple by about 20 fF.
set channel_tracks {
    shield in shield csa shield ib_csa rst_amp shield
    sum shield shaper shield rst_shaper vdd vss shield
    vbl vtl vth shield ib_shaper ib_lower ib_upper vref shield
    cmp_lower mask cmp_upper hit_lower hit_upper
}
set channel_top_pins {in}
set channel_bottom_pins {rst_amp rst_shaper ib_csa ib_shaper ib_lower ib_upper mask cmp_upper hit_lower hit_upper vref}
set supply_width 2.0
set track_width 0.3
set track_pitch 1.0
set leaf_gap 6.0       ;# between leaves of a column
set channel_margin 3.0 ;# between a column and the first or last track
set rail_height 4.0

proc leaf_box {leaf} {
    load $leaf
    select top cell
    return [box values]
}

# Ports of a leaf as {port {x y}} in its own coordinates
proc leaf_ports {leaf} {
    load $leaf
    set found [dict create]
    set index [port first]
    while {$index != -1} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set found $name [list $x1 [expr {($y1 + $y2) / 2.0}]]
        set index [port $index next]
    }
    return $found
}

# Places a leaf with its lower left corner at x y and returns where it went
proc place_leaf {instance leaf x y mirrored} {
    box 0 0 0 0
    getcell $leaf
    identify $instance
    if {$mirrored} {sideways}
    move to [snap $x]um [snap $y]um
    select cell $instance
    return [box values]
}

# Where each leaf goes and where its stubs run, with the right column
# raised by 'drop' um
proc plan_channel {boxes pins xs widths right_edge bottom drop} {
    global channel_leaves leaf_gap
    set cursor [dict create left $bottom right [expr {$bottom + $drop}]]
    set places {}
    set stubs {}
    foreach entry [lreverse $channel_leaves] {
        lassign $entry instance leaf column map
        lassign [dict get $boxes $leaf] x1 y1 x2 y2
        set y [snap [dict get $cursor $column]]
        dict set cursor $column [expr {$y + ($y2 - $y1) + $leaf_gap}]
        set mirrored [expr {$column eq "left"}]
        set x [snap [expr {$mirrored ? [dict get $widths left] - ($x2 - $x1) : $right_edge}]]
        set places [linsert $places 0 [list $x $y $mirrored]]
        foreach {port net} $map {
            lassign [dict get $pins $leaf $port] px py
            set sy [expr {$y + $py - $y1}]
            set sx [expr {$mirrored ? $x + $x2 - $px : $x + $px - $x1}]
            lappend stubs [list $net $column $sx $sy]
        }
    }
    set top [expr {max([dict get $cursor left], [dict get $cursor right]) - $leaf_gap}]
    return [dict create places $places stubs $stubs top $top]
}

# Pairs of stubs of different nets that would touch
proc stub_clashes {stubs xs} {
    set clashes {}
    foreach stub $stubs {
        lassign $stub net column sx sy
        set tx [dict get $xs $net]
        foreach other $stubs {
            lassign $other onet ocolumn ox oy
            if {$onet eq $net || abs($oy - $sy) > 0.7} continue
            set otx [dict get $xs $onet]
            if {min($sx, $tx) <= max($ox, $otx) + 0.5 && min($ox, $otx) <= max($sx, $tx) + 0.5} {
                lappend clashes [list $net $onet $sy]
            }
        }
    }
    return $clashes
}

proc build_channel {outdir} {
    global channel_leaves channel_tracks channel_top_pins channel_bottom_pins
    global supply_width track_width track_pitch leaf_gap channel_margin rail_height pending_vias
    set pending_vias {}

    # COLUMNS
    set boxes [dict create]
    set pins [dict create]
    set widths [dict create left 0 right 0]
    foreach entry $channel_leaves {
        lassign $entry instance leaf column
        if {![dict exists $boxes $leaf]} {
            dict set boxes $leaf [leaf_box $leaf]
            dict set pins $leaf [leaf_ports $leaf]
        }
        lassign [dict get $boxes $leaf] x1 y1 x2 y2
        dict set widths $column [expr {max([dict get $widths $column], $x2 - $x1)}]
    }
    set bottom [expr {2 * $rail_height + 3 * 2.0}]

    # TRACK POSITIONS
    set xs [dict create]
    set x [expr {[dict get $widths left] + $channel_margin}]
    set previous ""
    set shields {}
    set index 0
    foreach net $channel_tracks {
        if {$net eq "shield"} {
            set net shield_$index
            lappend shields $index
        }
        set width [expr {$net in {vdd vss} ? $supply_width : $track_width}]
        if {$previous ne ""} {set x [expr {$x + $track_pitch + ($width + $previous) / 2.0 - $track_width}]}
        dict set xs $net $x
        set previous $width
        incr index
    }
    set right_edge [expr {$x + $channel_margin}]
    set width_all [expr {$right_edge + [dict get $widths right]}]

    # PLACEMENT
    # Each column is stacked from the bottom up, its leaves listed from the
    # top down, so that shaper_network and shaper_amp sit side by side at the
    # bottom and the left column's first leaves at the top edge beside in.
    # The right column moves up in 0.5 um steps until no two stubs share a
    # line.
    for {set step 0} {$step <= 40} {incr step} {
        set plan [plan_channel $boxes $pins $xs $widths $right_edge $bottom [expr {$step * 0.5}]]
        set clashes [stub_clashes [dict get $plan stubs] $xs]
        if {![llength $clashes]} break
    }
    if {[llength $clashes]} {error "stubs still meet: $clashes"}
    set top [dict get $plan top]

    load channel -silent
    foreach entry $channel_leaves placed [dict get $plan places] {
        lassign $entry instance leaf column
        lassign $placed x y mirrored
        lassign [dict get $boxes $leaf] x1 y1 x2 y2
        lassign [place_leaf $instance $leaf $x $y $mirrored] ox1 oy1 ox2 oy2
        if {abs($ox1 - $x) > 0.01 || abs($oy1 - $y) > 0.01} {error "$instance went to $ox1 $oy1, not $x $y"}
    }

    # STUBS
    set spans [dict create]
    foreach stub [dict get $plan stubs] {
        lassign $stub net column sx sy
        set tx [dict get $xs $net]
        hwire metal5 $sx $tx $sy 0.4
        via 4 $tx $sy
        widen spans $net $sy
    }

    # PIN RUNS
    dict for {net span} $spans {
        lassign $span low high
        if {$net in $channel_bottom_pins} {set low 0.0}
        if {$net in $channel_top_pins} {set high $top}
        dict set spans $net [list $low $high]
    }

    # SHIELDS
    # As long as the longer of the two nets beside it
    foreach index $shields {
        set low inf
        set high -inf
        foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
            set net [lindex $channel_tracks $side]
            if {![dict exists $spans $net]} continue
            lassign [dict get $spans $net] nlow nhigh
            set low [expr {min($low, $nlow)}]
            set high [expr {max($high, $nhigh)}]
        }
        if {$low == inf} continue
        dict set spans shield_$index [list $low $high]
    }

    # RAILS
    set vss_rail [expr {2.0 + $rail_height / 2.0}]
    set vdd_rail [expr {$vss_rail + $rail_height + 2.0}]
    hwire metal5 0 $width_all $vss_rail $rail_height
    hwire metal5 0 $width_all $vdd_rail $rail_height

    # TRACKS
    dict for {net span} $spans {
        lassign $span low high
        set width [expr {$net in {vdd vss} ? $supply_width : $track_width}]
        set x [dict get $xs $net]
        set railed [expr {$net in {vdd vss} || [string match shield_* $net]}]
        if {$railed} {
            set low [expr {$net eq "vdd" ? $vdd_rail : $vss_rail}]
        }
        vwire metal4 $x [expr {$low - 0.2}] [expr {$high + 0.2}] $width
        if {$railed} {
            foreach dx {-0.5 0 0.5} {
                if {$width > 1.0 || $dx == 0} {via 4 [expr {$x + $dx}] $low}
            }
        }
    }
    paint_vias

    # PINS
    foreach net $channel_bottom_pins {
        set x [dict get $xs $net]
        box [snap [expr {$x - 0.15}]]um 0um [snap [expr {$x + 0.15}]]um 0.5um
        label $net s metal4
        port make
    }
    foreach net $channel_top_pins {
        set x [dict get $xs $net]
        box [snap [expr {$x - 0.15}]]um [snap [expr {$top - 0.3}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$top + 0.2}]]um
        label $net n metal4
        port make
    }
    foreach {net y} [list vss $vss_rail vdd $vdd_rail] {
        box 0um [snap [expr {$y - 1.0}]]um 1um [snap [expr {$y + 1.0}]]um
        label $net w metal5
        port make
    }

    select top cell
    gds write $outdir/channel.gds
    lef write $outdir/channel.lef -hide
}

# MAIN
# The leaves are read as drawn and fixed, and written back unchanged: a
# second GDS write of a cell in the session that drew it loses the PSD of
# its rppd resistors.
source [file join [file dirname [info script]] generator.tcl]
gds readonly true
gds rescale false
set leaves [lsort -unique [lmap entry $channel_leaves {lindex $entry 1}]]
foreach leaf $leaves {
    gds read build/layout/fixed/$leaf.gds
}
build_channel build/layout/fixed
quit -noprompt
