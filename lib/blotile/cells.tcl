# ==============================================================================
# cells.tcl   leaf devices of the filter core
# ==============================================================================

# ------------------------------------------------------------------------------
# sw_nmos
# ------------------------------------------------------------------------------

# Multi-finger NMOS switch. Gates are strapped by a contacted poly bar at
# each end, and the two Metal1 gate bars are joined by side rails. Drain and
# source leave on Metal2 straps, the drain on the upper one. Returns the port
# boxes as a dict of name {layer box}.
proc blotile::sw_nmos {args} {
    set p [params sw_nmos {w 45.0 l 0.13 nf 20} $args]
    set nf    [dict get $p nf]
    set total [nm [dict get $p w]]
    require sw_nmos {$total % ($nf * [step]) == 0} \
        "W of [um $total] um does not split into $nf fingers on grid" grid
    set wf [expr {$total / $nf}]

    set f [mos_fingers 0 0 -type n -w [um $wf] -l [dict get $p l] -nf $nf]
    set columns [dict get $f columns]
    set gates   [dict get $f gates]
    lassign [dict get $f m1_y] my1 my2

    # gate bars
    set cont [rn Cnt.a]
    set encl [rn Cnt.d]
    set gap  [expr {max([rn Gat.d], [rn Cnt.e] - $encl, $my2 - $wf + [rn M1.b] - $encl)}]
    set gap  [snap_up $gap]
    set gx1  [lindex $gates 0 0]
    set gx2  [lindex $gates end 1]
    set rail  300
    set left  [expr {[lindex $columns 0 0] - [rn M1.e] - $rail}]
    set right [expr {[lindex $columns end 1] + [rn M1.e] + $rail}]
    set bars {}
    foreach side {top bottom} {
        if {$side eq "top"} {
            set by1 [expr {$wf + $gap}]
        } else {
            set by1 [expr {-$gap - $cont - 2 * $encl}]
        }
        set by2 [expr {$by1 + $cont + 2 * $encl}]
        rect poly $gx1 $by1 $gx2 $by2
        foreach gate $gates {
            lassign $gate x1 x2
            if {$side eq "top"} {
                rect poly $x1 $wf $x2 $by1
            } else {
                rect poly $x1 $by2 $x2 0
            }
        }
        cut_fit pc [expr {$gx1 + $encl}] [expr {$by1 + $encl}] [expr {$gx2 - $encl}] [expr {$by2 - $encl}]
        lappend bars [rect metal1 $left [expr {$by1 + $encl}] $right [expr {$by2 - $encl}]]
    }
    lassign $bars top bottom
    rect metal1 $left [lindex $bottom 1] [expr {$left + $rail}] [lindex $top 3]
    rect metal1 [expr {$right - $rail}] [lindex $bottom 1] $right [lindex $top 3]

    # drain and source straps, each holding a Via1 with its Metal1 end cap
    set half  [expr {[rn M2.e] / 2}]
    set mid   [snap_down [expr {($my1 + $my2) / 2}]]
    require sw_nmos {$mid - $half - $my1 >= [rn V1.a] + [rn V1.c1] + [rn M2.c]} \
        "finger W of [um $wf] um leaves no room for a Via1 in each strap" V1.c1
    set sx1   [expr {[lindex $columns 0 0] - [rn M2.c1]}]
    set sx2   [expr {[lindex $columns end 1] + [rn M2.c1]}]
    set lower [rect metal2 $sx1 $my1 $sx2 [expr {$mid - $half}]]
    set upper [rect metal2 $sx1 [expr {$mid + $half}] $sx2 $my2]
    set k 0
    foreach column $columns {
        lassign $column x1 x2
        set strap [expr {$k % 2 == 0 ? $lower : $upper}]
        via1_cross [list $x1 $my1 $x2 $my2] $strap
        incr k
    }

    # body tap
    set ty2 [expr {[lindex $bottom 1] - [rn M1.b] - [rn Cnt.c]}]
    set ty2 [expr {min($ty2, -$gap - $cont - 2 * $encl - [rn Gat.d])}]
    set ty1 [expr {$ty2 - $cont - 2 * [rn Cnt.c]}]
    set tap [ptap_strip $left $ty1 $right $ty2]

    return [dict create D [list metal2 $upper] S [list metal2 $lower] \
        G [list metal1 $top] B [list metal1 $tap]]
}

# ------------------------------------------------------------------------------
# cmim_unit
# ------------------------------------------------------------------------------

# cap_cmim of w x l with a TopMetal1 strap to the right for the top plate
# and a Metal5 strap to the left for the bottom plate
proc blotile::cmim_unit {args} {
    set p [params cmim_unit {w 60.0 l 75.0 strap 2.0} $args]
    set w     [nm [dict get $p w]]
    set l     [nm [dict get $p l]]
    set strap [nm [dict get $p strap]]
    set area  [expr {($w / 1000.0) * ($l / 1000.0)}]
    require cmim_unit {min($w, $l) >= [rn MIM.a]} "side of [um [expr {min($w, $l)}]] um under MIM.a" MIM.a
    require cmim_unit {$area >= [rule MIM.f]} "area of $area um2 under MIM.f" MIM.f
    require cmim_unit {$area <= [rule MIM.g]} "area of $area um2 over MIM.g" MIM.g
    require cmim_unit {$strap >= [rn TM1.a]} "strap of [um $strap] um under TM1.a" TM1.a

    set m5  [rn MIM.c]
    set mim [rect mimcap 0 0 $w $l]
    set plate [rect metal5 -$m5 -$m5 [expr {$w + $m5}] [expr {$l + $m5}]]

    # TopVia1 cuts keep TV1.d inside the TopMetal1 plate, which is the MIM itself.
    set inset [expr {[rn TV1.d] - [rn MIM.d]}]
    require cmim_unit {$w - 2 * $inset >= [rn MIM.a] && $l - 2 * $inset >= [rn MIM.a]} \
        "no room for the top-plate contact" MIM.d
    rect mimcc $inset $inset [expr {$w - $inset}] [expr {$l - $inset}]
    rect metal6 0 0 $w $l

    set y1 [snap_down [expr {($l - $strap) / 2}]]
    set y2 [expr {$y1 + $strap}]
    set top    [rect metal6 $w $y1 [expr {$w + $m5 + 4 * [rn MIM.e]}] $y2]
    set bottom [rect metal5 [expr {-$m5 - 4 * [rn MIM.e]}] $y1 -$m5 $y2]
    return [dict create TOP [list metal6 $top] BOT [list metal5 $bottom]]
}

# ------------------------------------------------------------------------------
# rppd_unit
# ------------------------------------------------------------------------------

# rppd body of w x l (current along x) with contacted heads at both ends
# and a substrate tap strip below
proc blotile::rppd_unit {args} {
    set p [params rppd_unit {w 4.0 l 3.6 tap_gap 1.0} $args]
    set w   [nm [dict get $p w]]
    set l   [nm [dict get $p l]]
    set gap [nm [dict get $p tap_gap]]
    require rppd_unit {$w >= [rn Rppd.a]} "width of [um $w] um under Rppd.a" Rppd.a
    require rppd_unit {$l >= [rn Rppd.e]} "length of [um $l] um under Rppd.e" Rppd.e
    require rppd_unit {$gap >= [rn Rppd.b] + [rn EXTB.c] + [rn pSD.c1]} \
        "tap gap of [um $gap] um under Rppd.b + EXTB.c + pSD.c1" EXTB.c

    # Magic draws the SalBlock flush with the body along the current, and the
    # contacts must sit exactly Rppd.c beyond its edge.
    set head [rn Rppd.c]
    set cont [rn Cnt.a]
    set encl [rn Cnt.d]
    set px1 [expr {-$head - $cont - $encl}]
    set px2 [expr {$l + $head + $cont + $encl}]
    set body [rect poly $px1 0 $px2 $w]
    rect rppd 0 0 $l $w
    mark_extblock $body

    # Metal1 of a narrow head grows outwards to M1.d.
    set ends {}
    foreach cx [list [expr {-$head - $cont}] [expr {$l + $head}]] side {low high} {
        lassign [cut_plan pc $cx [expr {$encl}] [expr {$cx + $cont}] [expr {$w - $encl}]] - rows region
        rect pc {*}$region
        lassign $region x1 y1 x2 y2
        set pad [list $x1 [expr {$y1 - [rn M1.c1]}] $x2 [expr {$y2 + [rn M1.c1]}]]
        lappend ends [rect metal1 {*}[m1_area $pad x $side]]
    }

    set ty2 [expr {-$gap}]
    set ty1 [expr {$ty2 - $cont - 2 * [rn Cnt.c]}]
    set tap [ptap_strip $px1 $ty1 $px2 $ty2]

    lassign $ends plus minus
    return [dict create PLUS [list metal1 $plus] MINUS [list metal1 $minus] SUB [list metal1 $tap]]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Labels the boxes that a cell procedure returned, as ports in the given order
proc blotile::ports {boxes order} {
    set index 1
    foreach name $order {
        if {![dict exists $boxes $name]} {
            error "blotile: no port named $name" {} {BLOTILE PARAM}
        }
        lassign [dict get $boxes $name] layer box
        label $name $layer $box $index
        incr index
    }
}
