# ==============================================================================
# devices.tcl   MOS fingers, rppd bodies, MIM plates and taps
# ==============================================================================

# ------------------------------------------------------------------------------
# MOS fingers
# ------------------------------------------------------------------------------

# Draws nf gates of width w and length l on one diffusion strip, lower left
# corner of the diffusion at x0 y0 (nm). Every diffusion column gets a
# contact column and a Metal1 column wide enough for a Via1. Returns a dict
# of nm values: columns (x1 x2 of each Metal1 column, source first),
# gates (x1 x2 of each gate), cont_y (y1 y2 of the contact columns),
# m1_y (y1 y2 of the Metal1 columns) and diff (the diffusion box).
proc blotile::mos_fingers {x0 y0 args} {
    set type n
    if {[dict exists $args -type]} {
        set type [dict get $args -type]
        dict unset args -type
    }
    set p [params mos_fingers {w 1.0 l 0.13 nf 1} $args]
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
        set m1y1 [expr {$cy1 - [rn M1.c1]}]
        set m1y2 [expr {$cy2 + [rn M1.c1]}]
        rect metal1 [expr {$cx - $widen}] $m1y1 [expr {$cx + $cont + $widen}] $m1y2
        lappend columns [list [expr {$cx - $widen}] [expr {$cx + $cont + $widen}]]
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
        m1_y [list [expr {$cy1 - [rn M1.c1]}] [expr {$cy2 + [rn M1.c1]}]] diff $diffbox \
        rows $rows]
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
    return [rect metal1 [expr {$cx1 - $c1}] $cy1 [expr {$cx2 + $c1}] $cy2]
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
    set border 5
    set x1 [expr {max($ax1 + [rn V1.c], $bx1 + [rn M2.c1]) - $border}]
    set x2 [expr {min($ax2 - [rn V1.c], $bx2 - [rn M2.c1]) + $border}]
    set y1 [expr {max($ay1 + [rn V1.c1], $by1 + [rn M2.c]) - $border}]
    set y2 [expr {min($ay2 - [rn V1.c1], $by2 - [rn M2.c]) + $border}]
    return [cut_fit via1 $x1 $y1 $x2 $y2]
}
