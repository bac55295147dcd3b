# ==============================================================================
# arrays.tcl   filter-core arrays, their routes and checks
# ==============================================================================

namespace eval blotile {
    variable routes [dict create]
}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# Manhattan wire on the route table
# Segments run half a width past their ends to close the bends, and the
# table takes the centre-line length.
proc blotile::wire {net layer width points} {
    variable routes
    require wire {$width % (2 * [step]) == 0} "width of [um $width] um is not an even number of grid steps" grid
    if {[llength $points] < 2} {
        error "blotile: wire $net: needs two points or more, not '$points'" {} {BLOTILE PARAM}
    }
    set half [expr {$width / 2}]
    set boxes {}
    set length 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "blotile: wire $net: segment $a to $b is not Manhattan" {} {BLOTILE GEOMETRY}
        }
        lappend boxes [rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        incr length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    dict incr routes $net,$layer $length
    return $boxes
}

# Via stack on the route table
proc blotile::wire_stack {net box first last} {
    variable routes
    via_stack $box $first $last
    dict incr routes $net,stack$first$last
    return $box
}

# Route lengths (nm) and via counts by net and layer
proc blotile::route_table {} {
    variable routes
    set table [dict create]
    dict for {key value} $routes {
        lassign [split $key ,] net layer
        dict set table $net $layer $value
    }
    return $table
}

# Equal wiring of groups of nets
# A layer that one group has and another lacks is an error, not a length
# of zero. Via stacks must match in count exactly.
proc blotile::route_match {table groups {tolerance 100}} {
    if {[dict size $groups] < 2} {
        error "blotile: route_match: needs two groups or more" {} {BLOTILE PARAM}
    }
    set sums [dict create]
    set holders [dict create]
    dict for {name nets} $groups {
        set sum [dict create]
        foreach net $nets {
            if {![dict exists $table $net]} {
                error "blotile: route_match: net $net of $name has no route" {} {BLOTILE ROUTE}
            }
            dict for {layer value} [dict get $table $net] {
                dict incr sum $layer $value
                dict set holders $layer $name
            }
        }
        dict set sums $name $sum
    }
    foreach key [lsort [dict keys $holders]] {
        set limit [expr {[string match stack* $key] ? 0 : $tolerance}]
        set least {}
        set most {}
        dict for {name sum} $sums {
            if {![dict exists $sum $key]} {
                error "blotile: route_match: $name has no $key, which [dict get $holders $key] has" \
                    {} {BLOTILE ROUTE}
            }
            set value [dict get $sum $key]
            if {$least eq "" || $value < [lindex $least 1]} {
                set least [list $name $value]
            }
            if {$most eq "" || $value > [lindex $most 1]} {
                set most [list $name $value]
            }
        }
        if {[lindex $most 1] - [lindex $least 1] > $limit} {
            error "blotile: route_match: $key differs, [lindex $most 1] on [lindex $most 0]\
                against [lindex $least 1] on [lindex $least 0]" {} {BLOTILE ROUTE}
        }
    }
    return $sums
}

# ------------------------------------------------------------------------------
# Rows of units
# ------------------------------------------------------------------------------

# Row of units with their tap strips joined
proc blotile::unit_row {count gap key script} {
    set start [mark]
    set units {}
    set x 0
    for {set k 0} {$k < $count} {incr k} {
        set ports [place $x 0 [list uplevel 1 $script]]
        if {$k == 0} {
            set box [bbox_since $start]
            set pitch [expr {[lindex $box 2] - [lindex $box 0] + $gap}]
        }
        lappend units [moved $ports $x 0]
        incr x $pitch
    }
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] {
        lassign [lindex [dict get $left $key] 1] - y1 x1 y2
        set x2 [lindex [dict get $right $key] 1 0]
        rect ptap $x1 [expr {$y1 - [rule_nm Cnt.c]}] $x2 [expr {$y2 + [rule_nm Cnt.c]}]
        rect metal1 $x1 $y1 $x2 $y2
    }
    return $units
}

# ------------------------------------------------------------------------------
# Common centroid and dummy ring checks
# ------------------------------------------------------------------------------

# Area centroid of each net
# A shape takes the net of the label inside it. Shapes without a listed net
# are left out, and a shape with two nets is an error.
proc blotile::centroids {shapes labels nets} {
    set sums [dict create]
    foreach shape $shapes {
        lassign $shape - x1 y1 x2 y2
        set found {}
        foreach item $labels {
            lassign $item text - a1 b1 a2 b2
            if {$text in $nets && $a1 >= $x1 && $a2 <= $x2 && $b1 >= $y1 && $b2 <= $y2} {
                lappend found $text
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            error "blotile: centroids: shape $x1 $y1 $x2 $y2 holds nets [join $found {, }]" \
                {} {BLOTILE GEOMETRY}
        }
        if {[llength $found] == 0} {
            continue
        }
        set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
        lassign [expr {[dict exists $sums $found] ? [dict get $sums $found] : {0 0 0}}] a sx sy
        dict set sums $found [list [expr {$a + $area}] [expr {$sx + $area * ($x1 + $x2) / 2.0}] \
            [expr {$sy + $area * ($y1 + $y2) / 2.0}]]
    }
    set result [dict create]
    foreach net $nets {
        if {![dict exists $sums $net]} {
            error "blotile: centroids: no shape of net $net" {} {BLOTILE GEOMETRY}
        }
        lassign [dict get $sums $net] a sx sy
        dict set result $net [list [expr {$sx / $a}] [expr {$sy / $a}]]
    }
    return $result
}

# Centroids within tolerance (nm) of the first net's
proc blotile::common_centroid {shapes labels nets {tolerance 5}} {
    set points [centroids $shapes $labels $nets]
    lassign [dict get $points [lindex $nets 0]] x0 y0
    dict for {net point} $points {
        lassign $point x y
        if {hypot($x - $x0, $y - $y0) > $tolerance} {
            error "blotile: common_centroid: $net has its centroid at [format %.1f $x],\
                [format %.1f $y] nm, [lindex $nets 0] at [format %.1f $x0], [format %.1f $y0]" \
                {} {BLOTILE CENTROID}
        }
    }
    return $points
}

# Strips grown by half a gap close a ring around box
proc blotile::ring_closed {strips box gap} {
    set grow [snap_up [expr {($gap + 1) / 2}]]
    set grown {}
    foreach strip $strips {
        lappend grown [grown $strip $grow]
    }
    return [encloses $grown $box]
}

# ------------------------------------------------------------------------------
# Dummy MIM ring
# ------------------------------------------------------------------------------

# Dummy MIM ring around box
# The side strips run over the corners, so the corner gaps equal the space.
# Each top plate is tied to Metal5 by a TopVia1 row on a ledge outside, and
# one Metal5 frame joins the bottom plates.
proc blotile::mim_ring {box args} {
    set p [params mim_ring {space 2.0 width 4.0} $args]
    set space [nm [dict get $p space]]
    set width [nm [dict get $p width]]
    ring_box mim_ring $box
    require mim_ring {$space >= max([rule_nm MIM.b], [rule_nm TM1.b])} \
        "space of [um $space] um under TM1.b, the space of the top plates" TM1.b
    require mim_ring {$width >= max([rule_nm MIM.a], [rule_nm TM1.a])} "width of [um $width] um under TM1.a" TM1.a
    lassign $box x1 y1 x2 y2
    set least [expr {min($x2 - $x1, $y2 - $y1)}]
    require mim_ring {$least >= [rule_nm MIM.a] + 2 * ([rule_nm TV1.d] - [rule_nm MIM.d])} \
        "box of [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um is too small for the ring's strips" MIM.d

    variable cuts
    set m5    [rule_nm MIM.c]
    set inset [expr {[rule_nm TV1.d] - [lindex [dict get $cuts via5] 0]}]
    set ledge [snap_up [expr {$m5 + [cut_span via5 1] + $inset}]]
    lassign [grown $box $space] ix1 iy1 ix2 iy2
    lassign [grown $box [expr {$space + $width}]] ox1 oy1 ox2 oy2
    set strips [list \
        [list $x1 $oy1 $x2 $iy1] [list $x1 $iy2 $x2 $oy2] \
        [list $ox1 $oy1 $ix1 $oy2] [list $ix2 $oy1 $ox2 $oy2]]
    set outward {bottom top left right}

    foreach strip $strips side $outward {
        lassign $strip sx1 sy1 sx2 sy2
        require mim_ring {($sx2 - $sx1) * ($sy2 - $sy1) <= [rule MIM.g] * 1e6} \
            "strip of [um [expr {$sx2 - $sx1}]] x [um [expr {$sy2 - $sy1}]] um over MIM.g" MIM.g
        place $sx1 $sy1 {cmim_plate [expr {$sx2 - $sx1}] [expr {$sy2 - $sy1}]}
        switch $side {
            bottom {set tab [list $sx1 [expr {$sy1 - $ledge}] $sx2 $sy1]}
            top    {set tab [list $sx1 $sy2 $sx2 [expr {$sy2 + $ledge}]]}
            left   {set tab [list [expr {$sx1 - $ledge}] $sy1 $sx1 $sy2]}
            right  {set tab [list $sx2 $sy1 [expr {$sx2 + $ledge}] $sy2]}
        }
        rect metal6 {*}$tab

        # cuts stand MIM.c off the strip and keep TV1.d inside the ledge
        lassign $tab tx1 ty1 tx2 ty2
        switch $side {
            bottom {set region [list [expr {$tx1 + $inset}] [expr {$ty1 + $inset}] [expr {$tx2 - $inset}] [expr {$ty2 - $m5}]]}
            top    {set region [list [expr {$tx1 + $inset}] [expr {$ty1 + $m5}] [expr {$tx2 - $inset}] [expr {$ty2 - $inset}]]}
            left   {set region [list [expr {$tx1 + $inset}] [expr {$ty1 + $inset}] [expr {$tx2 - $m5}] [expr {$ty2 - $inset}]]}
            right  {set region [list [expr {$tx1 + $m5}] [expr {$ty1 + $inset}] [expr {$tx2 - $inset}] [expr {$ty2 - $inset}]]}
        }
        cut_fit via5 {*}$region
    }

    # Metal5 frame over the corners
    set outer [grown $box [expr {$space + $width + $ledge}]]
    lassign $outer fx1 fy1 fx2 fy2
    set frame [list \
        [rect metal5 $fx1 $fy1 $fx2 [expr {$iy1 + $m5}]] \
        [rect metal5 $fx1 [expr {$iy2 - $m5}] $fx2 $fy2] \
        [rect metal5 $fx1 $fy1 [expr {$ix1 + $m5}] $fy2] \
        [rect metal5 [expr {$ix2 - $m5}] $fy1 $fx2 $fy2]]
    return [dict create strips $strips frame $frame outer $outer ledge $ledge]
}

# ------------------------------------------------------------------------------
# cap_array
# ------------------------------------------------------------------------------

# Units of the two halves of path k
# The halves sit point-symmetrically about the centre, so all paths share
# one centroid.
proc blotile::cap_halves {k} {
    set column [expr {$k / 4}]
    set row    [expr {$k % 4}]
    return [list [list $column $row] [list [expr {3 - $column}] [expr {3 - $row}]]]
}

# Channel and track slot of a unit
# A column's units take the slots nearest it from the bottom row up, so no
# stub crosses a track.
proc blotile::cap_slot {column row} {
    switch $column {
        0 {return [list 1 $row]}
        1 {return [list 1 [expr {7 - $row}]]}
        2 {return [list 3 $row]}
        3 {return [list 3 [expr {7 - $row}]]}
    }
    error "blotile: cap_slot: column $column is not 0 to 3" {} {BLOTILE PARAM}
}

# Path capacitors in a 4 x 4 core and a dummy ring
# Both halves of path k end as Metal4 pins C<k> on the bottom edge.
proc blotile::cap_array {args} {
    set p [params cap_array {w 47.6 l 60.0 gap 2.0 track 3.0 strip 4.0} $args]
    set w     [nm [dict get $p w]]
    set l     [nm [dict get $p l]]
    set gap   [nm [dict get $p gap]]
    set track [nm [dict get $p track]]
    set m5    [rule_nm MIM.c]
    set space [rule_nm TM1.b]
    require cap_array {$gap >= max([rule_nm MIM.b], [rule_nm TM1.b])} \
        "gap of [um $gap] um under TM1.b, the space of the top plates" TM1.b
    require cap_array {$gap - 2 * $m5 >= [rule_nm Mn.f]} \
        "gap of [um $gap] um leaves the bottom plates under Mn.f apart" Mn.f
    require cap_array {$track >= [rule_nm TM1.a]} "track of [um $track] um under TM1.a" TM1.a

    # Columns and channels
    set pitch   [expr {$track + $space}]
    set channel [expr {9 * $space + 8 * $track}]
    set xs [list 0 [expr {$w + $channel}] [expr {2 * $w + $channel + $gap}] \
        [expr {3 * $w + 2 * $channel + $gap}]]
    set left(1) $w
    set left(3) [expr {[lindex $xs 2] + $w}]
    set height [expr {4 * $l + 3 * $gap}]
    set core [list 0 0 [expr {[lindex $xs 3] + $w}] $height]

    # Units and bottom plates
    set plates {}
    foreach x $xs {
        for {set row 0} {$row < 4} {incr row} {
            set y [expr {$row * ($l + $gap)}]
            place $x $y {cmim_plate $w $l}
        }
        rect metal5 [expr {$x - $m5}] -$gap [expr {$x + $w + $m5}] [expr {$height + $gap}]
    }
    set ring [mim_ring $core -space [um $gap] -width [dict get $p strip]]
    set bottom [lindex [dict get $ring outer] 1]

    # Tracks: stub to the channel, down to the dive, Metal4 out
    set half [expr {$track / 2}]
    set pins {}
    set halves {}
    for {set k 0} {$k < 8} {incr k} {
        foreach unit [cap_halves $k] {
            lassign $unit column row
            lassign [cap_slot $column $row] channel_id slot
            set x  [lindex $xs $column]
            set y  [expr {$row * ($l + $gap)}]
            set ym [snap_down [expr {$y + $l / 2}]]
            set edge [expr {$column % 2 == 0 ? $x + $w : $x}]
            set xt [expr {$left($channel_id) + $space + $slot * $pitch + $half}]
            wire C$k metal6 $track [list [list $edge $ym] [list $xt $ym] [list $xt $half]]
            wire_stack C$k [list [expr {$xt - $half}] 0 [expr {$xt + $half}] $track] 4 6
            wire C$k metal4 $track [list [list $xt $half] [list $xt $bottom]]
            lappend pins [list $k [list [expr {$xt - $half}] [expr {$bottom - $half}] \
                [expr {$xt + $half}] [expr {$bottom + $half}]]]
            set mim [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
            dict lappend halves C$k $mim
            lassign [grown [list $x $ym $x $ym] 500] lx1 ly1 lx2 ly2
            label C$k metal6 [list [expr {$x + $w / 2 - 500}] $ly1 [expr {$x + $w / 2 + 500}] $ly2]
        }
    }

    set ports [dict create]
    foreach pin $pins {
        lassign $pin k box
        dict lappend ports C$k [list metal4 $box]
    }
    lassign [dict get $ring outer] fx1 fy1
    dict set ports VSS [list [list metal5 [list $fx1 $fy1 [expr {$fx1 + 2000}] [expr {$fy1 + 1000}]]]]
    return [dict create ports $ports halves $halves ring $ring core $core channel $channel]
}

# ------------------------------------------------------------------------------
# switch_bank
# ------------------------------------------------------------------------------

# Switch row in an isolated p-well
proc blotile::switch_bank {args} {
    set p [params switch_bank {w 30.0 l 0.13 nf 5 count 8 gap 0.6 pin 3.0 strap 3.0} $args]
    set count [dict get $p count]
    set gap   [nm [dict get $p gap]]
    set pin   [nm [dict get $p pin]]
    set strap [nm [dict get $p strap]]
    require switch_bank {$strap >= [rule_nm TM1.a]} "X strap of [um $strap] um under TM1.a" TM1.a
    require switch_bank {$gap >= [rule_nm M1.b]} "gap of [um $gap] um under M1.b" M1.b

    # Switches on one tap row
    set start [mark]
    set switches [unit_row $count $gap B {
        sw_nmos -w [dict get $p w] -l [dict get $p l] -nf [dict get $p nf]
    }]

    # X strap over the source straps, S pins over the drain straps
    variable cuts
    set half  [expr {$pin / 2}]
    set inset [expr {[rule_nm TV1.d] - [lindex [dict get $cuts via5] 0]}]
    lassign [lindex [dict get [lindex $switches 0] S] 1] - sy1 - sy2
    set mid [snap_down [expr {($sy1 + $sy2) / 2}]]
    set ty1 [expr {max($sy1, $mid - $strap / 2 + $inset)}]
    set ty2 [expr {min($sy2, $mid + $strap / 2 - $inset)}]
    set x_boxes {}
    foreach switch $switches {
        set source [lindex [dict get $switch S] 1]
        via_stack $source 2 5
        lassign $source sx1 - sx2
        cut_fit via5 [expr {$sx1 + $inset}] $ty1 [expr {$sx2 - $inset}] $ty2
        lappend x_boxes $source
        via_stack [lindex [dict get $switch D] 1] 2 4
    }
    set sx1 [lindex $x_boxes 0 0]
    set sx2 [lindex $x_boxes end 2]
    set x_strap [rect metal6 $sx1 [expr {$mid - $strap / 2}] $sx2 [expr {$mid + $strap / 2}]]

    # Ring on nBuLay
    set inner [bbox_since $start]
    set ring [nwell_ring $inner -fill nbl -space [um [rule_nm nmosi.b]]]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    set top    [expr {$oy2 + $half}]
    set bottom [expr {$oy1 - $half}]

    # Drain pins up through the ring
    set result [dict create X [list metal6 $x_strap]]
    set k 0
    foreach switch $switches {
        lassign [lindex [dict get $switch D] 1] dx1 dy1 dx2 dy2
        set xc [snap_down [expr {($dx1 + $dx2) / 2}]]
        wire S$k metal4 $pin [list [list $xc [expr {$dy1 + $half}]] [list $xc [expr {$top - $half}]]]
        dict set result S$k [list metal4 [list [expr {$xc - $half}] [expr {$top - $pin}] \
            [expr {$xc + $half}] $top]]
        incr k
    }

    # Gates down from the foot of the left rail of each switch
    set k 0
    set height [expr {[rule_nm V1.a] + 2 * [rule_nm V1.c1]}]
    foreach switch $switches {
        lassign [lindex [dict get $switch GL] 1] rx1 ry1 rx2
        set strap_y1 [lindex [dict get $switch S] 1 1]
        set tap_y2 [lindex [dict get $switch B] 1 3]
        set foot_y2 [expr {min($ry1 + $height, $strap_y1 - [rule_nm M2.b])}]
        set foot [list $rx1 [expr {$foot_y2 - $height}] $rx2 $foot_y2]
        require switch_bank {[lindex $foot 1] - $tap_y2 >= [rule_nm M1.b]} \
            "no room for the gate via between the source strap and the tap" M1.b
        if {[lindex $foot 1] < $ry1} {
            rect metal1 $rx1 [lindex $foot 1] $rx2 $ry1
        }
        via1_cross $foot $foot
        rect metal2 $rx1 [expr {$bottom - $half}] $rx2 [lindex $foot 3]
        dict set result G$k [list metal2 [list $rx1 [expr {$bottom - $half}] $rx2 [expr {$bottom + $half}]]]
        incr k
    }

    # Tap row out to the right as VSS
    lassign [lindex [dict get [lindex $switches end] B] 1] bx1 by1 bx2 by2
    set pad [list [expr {$bx2 - 600}] [expr {$by1 - 140}] $bx2 [expr {$by2 + 140}]]
    rect metal1 {*}$pad
    via1_cross $pad $pad
    set vss [rect metal2 [lindex $pad 0] [lindex $pad 1] [expr {$ox2 + $pin}] [lindex $pad 3]]
    dict set result VSS [list metal2 [list [expr {$ox2 + $pin - 1000}] [lindex $pad 1] [expr {$ox2 + $pin}] [lindex $pad 3]]]
    dict set result VDD [list metal1 [lindex [dict get $ring metal1] 0]]
    return $result
}

# ------------------------------------------------------------------------------
# res_array
# ------------------------------------------------------------------------------

# Series rppd units between grounded dummies
proc blotile::res_array {args} {
    set p [params res_array {w 4.0 l 5.905 count 2 gap 1.0} $args]
    set count [dict get $p count]
    set gap   [nm [dict get $p gap]]
    require res_array {$gap >= [rule_nm Gat.b] + 2 * [rule_nm EXTB.c]} \
        "gap of [um $gap] um under Gat.b with EXTB.c on both sides" EXTB.c

    set units [unit_row [expr {$count + 2}] $gap SUB {
        rppd_unit -w [dict get $p w] -l [dict get $p l]
    }]
    set row [lindex [dict get [lindex $units 0] SUB] 1]
    set row [list [lindex $row 0] [lindex $row 1] [lindex [dict get [lindex $units end] SUB] 1 2] [lindex $row 3]]

    # Dummy heads down to the row
    foreach unit [list [lindex $units 0] [lindex $units end]] {
        foreach head {PLUS MINUS} {
            lassign [lindex [dict get $unit $head] 1] hx1 hy1 hx2
            rect metal1 $hx1 [lindex $row 1] $hx2 $hy1
        }
    }

    # Series joints
    set active [lrange $units 1 end-1]
    foreach left [lrange $active 0 end-1] right [lrange $active 1 end] {
        lassign [lindex [dict get $left MINUS] 1] x1 y1
        lassign [lindex [dict get $right PLUS] 1] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    return [dict create VIN [dict get [lindex $active 0] PLUS] \
        X [dict get [lindex $active end] MINUS] VSS [list metal1 $row]]
}

# ------------------------------------------------------------------------------
# filter_core
# ------------------------------------------------------------------------------

# Filter core, routed
# Every path pin and switch pin runs past all eight TopMetal1 collectors and
# steps onto its own, and every collector spans all pins. The eight paths
# then carry the same wiring on every layer.
proc blotile::filter_core {args} {
    set p [params filter_core {track 3.0} $args]
    set track [nm [dict get $p track]]
    set half  [expr {$track / 2}]
    set space [rule_nm TM1.b]
    set pitch [expr {$track + $space}]

    set array [cap_array -track [um $track]]
    set pins  [dict get $array ports]
    set top   [lindex [dict get $array ring outer] 1]

    # Collector rows under the ring's TopMetal1 ledge
    set rows {}
    for {set k 0} {$k < 8} {incr k} {
        lappend rows [expr {$top - $space - $half - $k * $pitch}]
    }
    set lowest [lindex $rows end]
    set xs {}
    dict for {name pieces} $pins {
        if {$name ne "VSS"} {
            foreach piece $pieces {
                lassign [lindex $piece 1] x1
                lappend xs [expr {$x1 + $half}]
            }
        }
    }
    set reach [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]

    # Switch bank on the array's axis, its pins under the lowest collector
    lassign [dry_run {switch_bank -pin [um $track]}] trial box
    set first [lindex [dict get $trial S0] 1]
    set last  [lindex [dict get $trial S7] 1]
    set axis  [expr {[lindex [dict get $array core] 2] / 2}]
    set dx [snap_down [expr {$axis - ([lindex $first 0] + [lindex $last 2]) / 2}]]
    set guard [expr {$lowest - $pitch}]
    set dy [expr {$guard - $half - $space - [lindex $box 3]}]
    set bank [moved [place $dx $dy {switch_bank -pin [um $track]}] $dx $dy]

    # Path pins down to the lowest collector, switch pins up to the highest
    for {set k 0} {$k < 8} {incr k} {
        set row [lindex $rows $k]
        foreach piece [dict get $pins C$k] {
            lassign [lindex $piece 1] x1 y1
            set x [expr {$x1 + $half}]
            set y [expr {$y1 + $half}]
            wire C$k metal4 $track [list [list $x $y] [list $x $lowest]]
            wire_stack C$k [list $x1 [expr {$row - $half}] [expr {$x1 + $track}] [expr {$row + $half}]] 4 6
        }
        lassign [lindex [dict get $bank S$k] 1] x1 y1
        set x [expr {$x1 + $half}]
        wire C$k metal4 $track [list [list $x [expr {$y1 + $half}]] [list $x [lindex $rows 0]]]
        wire_stack C$k [list $x1 [expr {$row - $half}] [expr {$x1 + $track}] [expr {$row + $half}]] 4 6
        wire C$k metal6 $track [list [list [lindex $reach 0] $row] [list [lindex $reach 1] $row]]
    }

    # Resistor right of the bank, its X head level with the X strap
    lassign [dict get $bank X] - strap
    lassign $strap - sy1 sx2 sy2
    set ym [expr {($sy1 + $sy2) / 2}]
    lassign [dry_run {res_array}] trial box
    lassign [lindex [dict get $trial X] 1] hx1 hy1 hx2 hy2
    set rx [snap_up [expr {[lindex [dict get $bank VSS] 1 2] + 4 * $space - [lindex $box 0]}]]
    set ry [expr {$ym - ($hy1 + $hy2) / 2}]
    set res [moved [place $rx $ry {res_array}] $rx $ry]

    # X strap to the resistor
    lassign [lindex [dict get $res X] 1] hx1 hy1 hx2 hy2
    set hx [snap_down [expr {($hx1 + $hx2) / 2}]]
    set pad [expr {[rule_nm TM1.a] / 2}]
    via_stack [list [expr {$hx - $pad}] [expr {$ym - $pad}] [expr {$hx + $pad}] [expr {$ym + $pad}]] 1 6
    wire X metal6 $track [list [list [expr {$sx2 - $half}] $ym] [list $hx $ym]]

    # VSS: bank tap row, resistor row and the array's bottom-plate frame
    lassign [lindex [dict get $bank VSS] 1] vx1 vy1 vx2 vy2
    lassign [lindex [dict get $res VSS] 1] tx1 ty1 tx2 ty2
    set line [expr {[rule_nm M2.e] * 2}]
    set drop [expr {[lindex $reach 1] + $half + 2 * $space + $half}]
    set riser [expr {$ty1 - $space - $half}]
    wire VSS metal2 $line [list [list [expr {$vx2 - $line / 2}] [expr {$vy1 + $line / 2}]] \
        [list [expr {$vx2 - $line / 2}] $riser] [list $drop $riser]]
    foreach x [list [expr {$tx1 + $line}] [expr {$tx2 - $line}]] {
        wire VSS metal2 $line [list [list $x $riser] [list $x [expr {$ty2 - $line / 2}]]]
        set foot [rect metal1 [expr {$x - $line / 2}] [expr {$ty2 - $line}] [expr {$x + $line / 2}] $ty2]
        via1_cross $foot $foot
    }
    wire_stack VSS [list [expr {$drop - $half}] [expr {$riser - $half}] [expr {$drop + $half}] [expr {$riser + $half}]] 2 5
    wire VSS metal5 $track [list [list $drop $riser] [list $drop [expr {$top + $half}]]]

    # VSS line under the lowest collector, so that it has a neighbour like the others
    variable cuts
    set inset [expr {[rule_nm TV1.d] - [lindex [dict get $cuts via5] 0]}]
    wire VSS metal6 $track [list [list [lindex $reach 0] $guard] [list $drop $guard]]
    cut_fit via5 [expr {$drop - $half + $inset}] [expr {$guard - $half + $inset}] \
        [expr {$drop + $half - $inset}] [expr {$guard + $half - $inset}]

    set ports [dict create VIN [dict get $res VIN] VOUT [dict get $bank X] \
        VDD [dict get $bank VDD] VSS [dict get $res VSS]]
    for {set k 0} {$k < 8} {incr k} {
        dict set ports G$k [dict get $bank G$k]
    }
    return [dict create ports $ports array $array bank $bank res $res rows $rows]
}
