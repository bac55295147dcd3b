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
    set cont [rule_nm Cnt.a]
    require mos_fingers {$l >= [rule_nm Gat.a]} "L of [um $l] um is under Gat.a" Gat.a
    require mos_fingers {$w >= $cont + 2 * [rule_nm Cnt.c]} \
        "finger W of [um $w] um leaves no room for a contact" Cnt.c
    set pitch [expr {$cont + 2 * [rule_nm Cnt.f] + $l}]
    require mos_fingers {$pitch - ($cont + 2 * [column_widen]) >= [rule_nm M1.b]} \
        "Metal1 columns closer than M1.b" M1.b
    return [mos_row $x0 $y0 $type $w $l c[string repeat gc $nf] 0]
}

# Half the growth of a contact column's Metal1 over its contacts, which
# leaves room for a Via1
proc blotile::column_widen {} {
    set via [expr {[rule_nm V1.a] + 2 * [rule_nm V1.c]}]
    return [expr {([snap_up [expr {max([rule_nm Cnt.a], $via)}]] - [rule_nm Cnt.a]) / 2}]
}

# Diffusion strip along x, lower left corner at x0 y0 (nm), drawn from a
# sequence of c (contact column) and g (gate). Two gates side by side share
# an uncontacted node gap nm long. Returns a dict with the keys of
# mos_fingers.
proc blotile::mos_row {x0 y0 type w l sequence gap} {
    if {$type ni {n p}} {
        error "blotile: mos_row: type must be n or p, not '$type'" {} {BLOTILE PARAM}
    }
    if {![regexp {^c(g+c)+$} $sequence]} {
        error "blotile: mos_row: '$sequence' must run from contact to contact with gates between" \
            {} {BLOTILE PARAM}
    }
    set cont    [rule_nm Cnt.a]
    set encl    [rule_nm Cnt.c]
    set to_gate [rule_nm Cnt.f]
    set diff  [dict get {n ndiff p pdiff} $type]
    set gate  [dict get {n nfet p pfet} $type]
    set dcont [dict get {n ndc p pdc} $type]

    # positions along the strip
    set x [expr {$x0 + $encl}]
    set previous {}
    set contacts {}
    set gates {}
    foreach item [split $sequence {}] {
        if {$previous eq "g" && $item eq "g"} {
            incr x $gap
        } elseif {$previous ne ""} {
            incr x $to_gate
        }
        if {$item eq "c"} {
            lappend contacts $x
            incr x $cont
        } else {
            lappend gates [list $x [expr {$x + $l}]]
            incr x $l
        }
        set previous $item
    }
    set diffbox [rect $diff $x0 $y0 [expr {$x + $encl}] [expr {$y0 + $w}]]

    # contact columns
    set widen [column_widen]
    lassign [cut_plan $dcont $x0 [expr {$y0 + $encl}] [expr {$x0 + $cont}] [expr {$y0 + $w - $encl}]] \
        - rows region
    lassign $region - cy1 - cy2
    set columns {}
    foreach cx $contacts {
        cut_array $dcont $cx $cy1 1 $rows
        set m1 [m1_area [list [expr {$cx - $widen}] [expr {$cy1 - [rule_nm M1.c1]}] \
            [expr {$cx + $cont + $widen}] [expr {$cy2 + [rule_nm M1.c1]}]] y both]
        rect metal1 {*}$m1
        lappend columns [list [lindex $m1 0] [lindex $m1 2]]
    }

    # gates
    set ext [rule_nm Gat.c]
    foreach item $gates {
        lassign $item gx1 gx2
        rect poly $gx1 [expr {$y0 - $ext}] $gx2 [expr {$y0 + $w + $ext}]
        rect $gate $gx1 $y0 $gx2 [expr {$y0 + $w}]
    }

    return [dict create columns $columns gates $gates cont_y [list $cy1 $cy2] \
        m1_y [list [lindex $m1 1] [lindex $m1 3]] diff $diffbox rows $rows]
}

# Diffusion width in nm of nf gates of length l (nm) drawn by mos_fingers
proc blotile::mos_span {nf l} {
    set cont [rule_nm Cnt.a]
    return [expr {2 * [rule_nm Cnt.c] + $nf * ($cont + 2 * [rule_nm Cnt.f] + $l) + $cont}]
}

# Metal1 columns of a mos_fingers dict that are odd or even among those of
# the fingers first..last
proc blotile::mos_columns {fingers parity {first 0} {last end}} {
    if {$parity ni {odd even}} {
        error "blotile: mos_columns: parity must be odd or even, not '$parity'" {} {BLOTILE PARAM}
    }
    set columns [dict get $fingers columns]
    set nf [expr {[llength $columns] - 1}]
    if {$last eq "end"} {
        set last [expr {$nf - 1}]
    }
    if {!($first >= 0 && $last < $nf && $first <= $last)} {
        error "blotile: mos_columns: no fingers $first..$last among $nf" {} {BLOTILE PARAM}
    }
    set chosen {}
    for {set k $first} {$k <= $last + 1} {incr k} {
        if {($k % 2 == 1) == ($parity eq "odd")} {
            lappend chosen [lindex $columns $k]
        }
    }
    return $chosen
}

# Metal2 strap from y1 to y2 (nm) over the odd or even diffusion columns of
# the fingers first..last of a mos_fingers dict, with a Via1 on each of those
# columns. Returns the strap.
proc blotile::mos_strap {fingers parity y1 y2 {first 0} {last end}} {
    set chosen [mos_columns $fingers $parity $first $last]
    lassign [dict get $fingers m1_y] my1 my2
    set strap [rect metal2 [expr {[lindex $chosen 0 0] - [rule_nm M2.c1]}] $y1 \
        [expr {[lindex $chosen end 1] + [rule_nm M2.c1]}] $y2]
    foreach column $chosen {
        via1_cross [list [lindex $column 0] $my1 [lindex $column 1] $my2] $strap
    }
    return $strap
}

# Metal1 of the odd or even columns of a mos_fingers dict carried on to a
# rail edge at y (nm), below or above the columns
proc blotile::mos_tie {fingers parity y} {
    lassign [dict get $fingers m1_y] my1 my2
    foreach column [mos_columns $fingers $parity] {
        lassign $column x1 x2
        if {$y < $my1} {
            rect metal1 $x1 $y $x2 $my1
        } else {
            rect metal1 $x1 $my2 $x2 $y
        }
    }
}

# Vias of level (1 to 4) in the overlap of two metal boxes (nm), inset so
# that each metal keeps its end cap on every side. Returns the cut region.
proc blotile::via_on {level a b} {
    variable cuts
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set inset [expr {[rule_nm Vn.c1] - [lindex [dict get $cuts via$level] 0]}]
    return [cut_fit via$level [expr {max($ax1, $bx1) + $inset}] [expr {max($ay1, $by1) + $inset}] \
        [expr {min($ax2, $bx2) - $inset}] [expr {min($ay2, $by2) - $inset}]]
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
# Gate bar
# ------------------------------------------------------------------------------

# Contacted poly bar joining the gates first..last of a mos_fingers dict on
# its top or bottom side. Returns the Metal1 box over the contacts.
proc blotile::gate_bar {fingers side {first 0} {last end}} {
    if {$side ni {top bottom}} {
        error "blotile: gate_bar: side must be top or bottom, not '$side'" {} {BLOTILE PARAM}
    }
    set gates [lrange [dict get $fingers gates] $first $last]
    if {[llength $gates] == 0} {
        error "blotile: gate_bar: no gates in $first..$last" {} {BLOTILE PARAM}
    }
    lassign [dict get $fingers diff] - dy1 - dy2
    lassign [dict get $fingers m1_y] my1 my2
    set cont [rule_nm Cnt.a]
    set encl [rule_nm Cnt.d]
    set height [expr {$cont + 2 * $encl}]

    # The bar clears the diffusion, and its Metal1 clears the column ends.
    if {$side eq "top"} {
        set overhang [expr {$my2 - $dy2}]
    } else {
        set overhang [expr {$dy1 - $my1}]
    }
    set gap [snap_up [expr {max([rule_nm Gat.d], [rule_nm Cnt.e] - $encl, $overhang + [rule_nm M1.b] - $encl)}]]
    if {$side eq "top"} {
        set by1 [expr {$dy2 + $gap}]
    } else {
        set by1 [expr {$dy1 - $gap - $height}]
    }
    set by2 [expr {$by1 + $height}]

    set gx1 [lindex $gates 0 0]
    set gx2 [lindex $gates end 1]
    if {$gx2 - $gx1 < $height} {
        set gx1 [snap_down [expr {($gx1 + $gx2 - $height) / 2}]]
        set gx2 [expr {$gx1 + $height}]
    }
    rect poly $gx1 $by1 $gx2 $by2
    foreach gate $gates {
        lassign $gate x1 x2
        if {$side eq "top"} {
            rect poly $x1 $dy2 $x2 $by1
        } else {
            rect poly $x1 $by2 $x2 $dy1
        }
    }
    lassign [cut_fit pc [expr {$gx1 + $encl}] [expr {$by1 + $encl}] \
        [expr {$gx2 - $encl}] [expr {$by2 - $encl}]] - - region
    lassign $region cx1 cy1 cx2 cy2
    set c1 [rule_nm M1.c1]
    return [rect metal1 {*}[m1_area [list [expr {$cx1 - $c1}] $cy1 [expr {$cx2 + $c1}] $cy2] x both]]
}

# One-finger MOS with its gate bar on the given side. Returns the port dict
# of D, G and S, all on Metal1.
proc blotile::mos_unit {args} {
    set p [params mos_unit {type n w 1.0 l 0.13 gate bottom} $args]
    set fingers [mos_fingers 0 0 -type [dict get $p type] -w [dict get $p w] -l [dict get $p l]]
    set gate [gate_bar $fingers [dict get $p gate]]
    lassign [dict get $fingers m1_y] y1 y2
    lassign [dict get $fingers columns] source drain
    return [dict create \
        D [list metal1 [list [lindex $drain 0] $y1 [lindex $drain 1] $y2]] \
        G [list metal1 $gate] \
        S [list metal1 [list [lindex $source 0] $y1 [lindex $source 1] $y2]]]
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# Least space in nm from a tap to a gate of the other type: pSD.j from an
# NFET gate to p+, pSD.i from a PFET gate to n+, each with Magic's pSD growth
proc blotile::tap_gap {} {
    variable psd_growth
    return [snap_up [expr {max([rule_nm pSD.j], [rule_nm pSD.i]) + $psd_growth}]]
}

# Tap strip of type ptap (substrate) or nsd (NWell) with one row of contacts
# along its long side and Metal1 over the contacts, box in nm. Returns the
# Metal1 box. The NWell tap is nsd, because Magic puts nBuLay under every
# NWell that holds an ntap.
proc blotile::tap_strip {type x1 y1 x2 y2} {
    set contacts {ptap ptapc nsd nsc}
    if {![dict exists $contacts $type]} {
        error "blotile: tap_strip: type must be ptap or nsd, not '$type'" {} {BLOTILE PARAM}
    }
    set encl [rule_nm Cnt.c]
    set across [expr {min($x2 - $x1, $y2 - $y1)}]
    require tap_strip {$across >= [rule_nm Cnt.a] + 2 * $encl} "tap narrower than a contact" Cnt.c
    rect $type $x1 $y1 $x2 $y2
    lassign [cut_fit [dict get $contacts $type] [expr {$x1 + $encl}] [expr {$y1 + $encl}] \
        [expr {$x2 - $encl}] [expr {$y2 - $encl}]] cols rows region
    lassign $region cx1 cy1 cx2 cy2
    set c1 [rule_nm M1.c1]
    if {$x2 - $x1 >= $y2 - $y1} {
        set box [list [expr {$cx1 - $c1}] $cy1 [expr {$cx2 + $c1}] $cy2]
        return [rect metal1 {*}[m1_area $box x both]]
    }
    set box [list $cx1 [expr {$cy1 - $c1}] $cx2 [expr {$cy2 + $c1}]]
    return [rect metal1 {*}[m1_area $box y both]]
}

proc blotile::ptap_strip {x1 y1 x2 y2} {
    return [tap_strip ptap $x1 $y1 $x2 $y2]
}

proc blotile::ntap_strip {x1 y1 x2 y2} {
    return [tap_strip nsd $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# Resistor marker
# ------------------------------------------------------------------------------

# Magic writes no EXTBlock (111/0) for rppd, and without it the resistor is
# no device in extraction. The marker covers the poly with the pSD margin.
proc blotile::mark_extblock {poly} {
    lassign $poly x1 y1 x2 y2
    set margin [rule_nm Rppd.b]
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
    set x1 [expr {max($ax1 + [rule_nm V1.c], $bx1 + [rule_nm M2.c1]) - $border}]
    set x2 [expr {min($ax2 - [rule_nm V1.c], $bx2 - [rule_nm M2.c1]) + $border}]
    set y1 [expr {max($ay1 + [rule_nm V1.c1], $by1 + [rule_nm M2.c]) - $border}]
    set y2 [expr {min($ay2 - [rule_nm V1.c1], $by2 - [rule_nm M2.c]) + $border}]
    return [cut_fit via1 $x1 $y1 $x2 $y2]
}

# Metal from level first to level last (1 to 6, 6 being TopMetal1) over one
# box in nm, with the largest via array of every level between. Returns the
# box.
proc blotile::via_stack {box first last} {
    lassign $box x1 y1 x2 y2
    if {!($first >= 1 && $last <= 6 && $first < $last)} {
        error "blotile: via_stack: levels must rise within 1..6, not $first..$last" {} {BLOTILE PARAM}
    }
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    require via_stack {$width * $height >= [rule Mn.d] * 1e6} \
        "box of [um $width] x [um $height] um under the metal area Mn.d" Mn.d
    if {$last == 6} {
        require via_stack {min($width, $height) >= [rule_nm TM1.a]} \
            "box of [um $width] x [um $height] um narrower than TM1.a" TM1.a
    }
    variable cuts
    for {set level $first} {$level <= $last} {incr level} {
        rect metal$level {*}$box
    }
    for {set level $first} {$level < $last} {incr level} {
        set type via$level
        set border [lindex [dict get $cuts $type] 0]
        if {$level == 5} {
            set inset [expr {[rule_nm TV1.d] - $border}]
        } else {
            set inset [expr {[rule_nm Vn.c1] - $border}]
        }
        cut_fit $type [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
    return $box
}
