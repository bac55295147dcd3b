# ==============================================================================
# devices.tcl   MOS fingers, taps, resistor marker and vias
# ==============================================================================

# ------------------------------------------------------------------------------
# MOS fingers
# ------------------------------------------------------------------------------

# Draws nf gates of width w and length l on one diffusion strip, lower left
# corner of the diffusion at x0 y0 (nm). Every diffusion column gets a
# contact column and a Metal1 column wide enough for a Via1. Returns a dict
# of nm values: columns (x1 x2 of each Metal1 column, source first),
# gates (x1 x2 of each gate), cont_y (y1 y2 of the contact columns),
# m1_y (y1 y2 of the Metal1 columns), rows (contacts per column) and diff
# (the diffusion box).
proc blotile::mos_fingers {x0 y0 args} {
    set p [params mos_fingers {type n w 1.0 l 0.13 nf 1} $args]
    set type [dict get $p type]
    if {$type ni {n p}} {
        error "blotile: mos_fingers: -type must be n or p, not '$type'" {} {BLOTILE PARAM}
    }
    set w  [nm [dict get $p w]]
    set l  [nm [dict get $p l]]
    set nf [dict get $p nf]

    set cont    [rn Cnt.a]
    set encl    [rn Cnt.c]
    set to_gate [rn Cnt.f]
    require mos_fingers {$l >= [rn Gat.a]} "L of [um $l] um is under Gat.a" Gat.a
    require mos_fingers {$w >= $cont + 2 * $encl} \
        "finger W of [um $w] um leaves no room for a contact" Cnt.c

    set diff  [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set gate  [expr {$type eq "n" ? "nfet" : "pfet"}]
    set dcont [expr {$type eq "n" ? "ndc" : "pdc"}]

    # Metal1 columns are widened so that a Via1 fits with V1.c on each side.
    set via     [expr {[rn V1.a] + 2 * [rn V1.c]}]
    set m1width [snap_up [expr {max($cont, $via)}]]
    set widen   [expr {($m1width - $cont) / 2}]
    set pitch   [expr {$cont + 2 * $to_gate + $l}]
    require mos_fingers {$pitch - $m1width >= [rn M1.b]} "Metal1 columns closer than M1.b" M1.b

    set width [expr {2 * $encl + $nf * $pitch + $cont}]
    set diffbox [rect $diff $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $w}]]

    # contact columns
    lassign [cut_plan $dcont $x0 [expr {$y0 + $encl}] [expr {$x0 + $cont}] [expr {$y0 + $w - $encl}]] \
        - rows region
    set cy1 [lindex $region 1]
    set cy2 [lindex $region 3]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x0 + $encl + $k * $pitch}]
        cut_array $dcont $cx $cy1 1 $rows
        set m1 [m1_area [list [expr {$cx - $widen}] [expr {$cy1 - [rn M1.c1]}] \
            [expr {$cx + $cont + $widen}] [expr {$cy2 + [rn M1.c1]}]] y both]
        rect metal1 {*}$m1
        lappend columns [list [lindex $m1 0] [lindex $m1 2]]
    }

    # gates
    set gates {}
    set ext [rn Gat.c]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + $encl + $cont + $to_gate + $k * $pitch}]
        rect poly $gx [expr {$y0 - $ext}] [expr {$gx + $l}] [expr {$y0 + $w + $ext}]
        rect $gate $gx $y0 [expr {$gx + $l}] [expr {$y0 + $w}]
        lappend gates [list $gx [expr {$gx + $l}]]
    }

    return [dict create columns $columns gates $gates cont_y [list $cy1 $cy2] \
        m1_y [list [lindex $m1 1] [lindex $m1 3]] diff $diffbox rows $rows]
}

# ------------------------------------------------------------------------------
# Metal1 area
# ------------------------------------------------------------------------------

# Grows a Metal1 box (nm) along one axis until it holds M1.d. The side is
# low, high or both, the edge or edges that move.
proc blotile::m1_area {box axis side} {
    lassign $box x1 y1 x2 y2
    set least [expr {[rule M1.d] * 1e6}]
    if {($x2 - $x1) * ($y2 - $y1) >= $least} {
        return $box
    }
    if {$axis eq "x"} {
        set across [expr {$y2 - $y1}]
    } else {
        set across [expr {$x2 - $x1}]
    }
    set length [snap_up [expr {int(ceil($least / $across))}]]
    if {$side eq "both" && $length % (2 * [step]) != 0} {
        incr length [step]
    }
    if {$axis eq "x"} {
        lassign [list $x1 $x2] low high
    } else {
        lassign [list $y1 $y2] low high
    }
    lassign [list $low $high] first last
    switch -- $side {
        low  { set low [expr {$high - $length}] }
        high { set high [expr {$low + $length}] }
        both {
            set centre [expr {($low + $high) / 2}]
            set low  [snap_down [expr {$centre - $length / 2}]]
            set high [expr {$low + $length}]
        }
        default { error "blotile: m1_area: side must be low, high or both" {} {BLOTILE PARAM} }
    }
    set low  [expr {min($low, $first)}]
    set high [expr {max($high, $last)}]
    if {$axis eq "x"} {
        return [list $low $y1 $high $y2]
    }
    return [list $x1 $low $x2 $high]
}

# ------------------------------------------------------------------------------
# Substrate tap
# ------------------------------------------------------------------------------

# p+ tap strip with one row of contacts and its Metal1, box in nm.
# Returns the Metal1 box.
proc blotile::ptap_strip {x1 y1 x2 y2} {
    set encl [rn Cnt.c]
    require ptap_strip {$y2 - $y1 >= [rn Cnt.a] + 2 * $encl} "tap narrower than a contact" Cnt.c
    rect ptap $x1 $y1 $x2 $y2
    lassign [cut_fit ptapc [expr {$x1 + $encl}] [expr {$y1 + $encl}] \
        [expr {$x2 - $encl}] [expr {$y2 - $encl}]] cols rows region
    lassign $region cx1 cy1 cx2 cy2
    set c1 [rn M1.c1]
    return [rect metal1 {*}[m1_area [list [expr {$cx1 - $c1}] $cy1 [expr {$cx2 + $c1}] $cy2] x both]]
}

# ------------------------------------------------------------------------------
# Resistor marker
# ------------------------------------------------------------------------------

# Magic writes no EXTBlock (111/0) for rppd, and without it the resistor is
# no device in extraction. The marker covers the poly with the pSD margin.
proc blotile::mark_extblock {poly} {
    lassign $poly x1 y1 x2 y2
    set margin [rn Rppd.b]
    gds_mark 111 0 [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# Via1 cuts in the overlap of a Metal1 and a Metal2 box (nm). The Metal1 box
# is taken as running along y and the Metal2 box along x, so each keeps its
# end cap on its short sides only.
proc blotile::via1_cross {m1 m2} {
    lassign $m1 ax1 ay1 ax2 ay2
    lassign $m2 bx1 by1 bx2 by2
    variable cuts
    set border [lindex [dict get $cuts via1] 0]
    set x1 [expr {max($ax1 + [rn V1.c], $bx1 + [rn M2.c1]) - $border}]
    set x2 [expr {min($ax2 - [rn V1.c], $bx2 - [rn M2.c1]) + $border}]
    set y1 [expr {max($ay1 + [rn V1.c1], $by1 + [rn M2.c]) - $border}]
    set y2 [expr {min($ay2 - [rn V1.c1], $by2 - [rn M2.c]) + $border}]
    return [cut_fit via1 $x1 $y1 $x2 $y2]
}
