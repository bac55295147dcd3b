# ==============================================================================
# cells.tcl   leaf devices of the filter core
# ==============================================================================

# ------------------------------------------------------------------------------
# sw_nmos
# ------------------------------------------------------------------------------

# Multi-finger NMOS switch. Gates are strapped by a contacted poly bar at
# each end, and the two Metal1 gate bars are joined by side rails. Drain and
# source leave on Metal2 straps, the drain on the upper one. Returns the port
# boxes as a dict of name {layer box}, with the left gate rail as GL.
proc blotile::sw_nmos {args} {
    set p [params sw_nmos {w 30.0 l 0.13 nf 5} $args]
    set nf    [dict get $p nf]
    set total [nm [dict get $p w]]
    require sw_nmos {$total % ($nf * [step]) == 0} \
        "W of [um $total] um does not split into $nf fingers on grid" grid
    set wf [expr {$total / $nf}]

    set f [mos_fingers 0 0 -type n -w [um $wf] -l [dict get $p l] -nf $nf]
    set columns [dict get $f columns]
    lassign [dict get $f m1_y] my1 my2

    # gate bars, joined by Metal1 rails at the sides
    set cont [rule_nm Cnt.a]
    set encl [rule_nm Cnt.d]
    set rail  300
    set left  [expr {[lindex $columns 0 0] - [rule_nm M1.e] - $rail}]
    set right [expr {[lindex $columns end 1] + [rule_nm M1.e] + $rail}]
    set bars {}
    foreach side {top bottom} {
        lassign [gate_bar $f $side] - y1 - y2
        lappend bars [rect metal1 $left $y1 $right $y2]
    }
    lassign $bars top bottom
    set rail_left [rect metal1 $left [lindex $bottom 1] [expr {$left + $rail}] [lindex $top 3]]
    rect metal1 [expr {$right - $rail}] [lindex $bottom 1] $right [lindex $top 3]

    # drain and source straps, each holding a Via1 with its Metal1 end cap
    set half  [expr {[rule_nm M2.e] / 2}]
    set mid   [snap_down [expr {($my1 + $my2) / 2}]]
    require sw_nmos {$mid - $half - $my1 >= [rule_nm V1.a] + [rule_nm V1.c1] + [rule_nm M2.c]} \
        "finger W of [um $wf] um leaves no room for a Via1 in each strap" V1.c1
    set sx1   [expr {[lindex $columns 0 0] - [rule_nm M2.c1]}]
    set sx2   [expr {[lindex $columns end 1] + [rule_nm M2.c1]}]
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
    set ty2 [expr {[lindex $bottom 1] - [rule_nm M1.b] - [rule_nm Cnt.c]}]
    set ty2 [expr {min($ty2, [lindex $bottom 1] - $encl - [rule_nm Gat.d])}]
    set ty1 [expr {$ty2 - $cont - 2 * [rule_nm Cnt.c]}]
    set tap [ptap_strip $left $ty1 $right $ty2]

    return [dict create D [list metal2 $upper] S [list metal2 $lower] \
        G [list metal1 $top] B [list metal1 $tap] GL [list metal1 $rail_left]]
}

# ------------------------------------------------------------------------------
# cmim_unit
# ------------------------------------------------------------------------------

# cap_cmim of w x l with its lower left corner at the origin: MIM, Metal5
# bottom plate, TopVia1 contact and TopMetal1 top plate over the whole MIM.
# Returns the MIM box.
proc blotile::cmim_plate {w l} {
    require cmim_plate {min($w, $l) >= [rule_nm MIM.a]} "side of [um [expr {min($w, $l)}]] um under MIM.a" MIM.a
    set area [expr {($w / 1000.0) * ($l / 1000.0)}]
    require cmim_plate {$area >= [rule MIM.f]} "area of $area um2 under MIM.f" MIM.f
    require cmim_plate {$area <= [rule MIM.g]} "area of $area um2 over MIM.g" MIM.g

    set m5 [rule_nm MIM.c]
    set mim [rect mimcap 0 0 $w $l]
    rect metal5 -$m5 -$m5 [expr {$w + $m5}] [expr {$l + $m5}]

    # TopVia1 cuts keep TV1.d inside the TopMetal1 plate, which is the MIM itself.
    set inset [expr {[rule_nm TV1.d] - [rule_nm MIM.d]}]
    require cmim_plate {$w - 2 * $inset >= [rule_nm MIM.a] && $l - 2 * $inset >= [rule_nm MIM.a]} \
        "no room for the top-plate contact" MIM.d
    rect mimcc $inset $inset [expr {$w - $inset}] [expr {$l - $inset}]
    rect metal6 0 0 $w $l
    return $mim
}

# cap_cmim of w x l with a TopMetal1 strap to the right for the top plate
# and a Metal5 strap to the left for the bottom plate
proc blotile::cmim_unit {args} {
    set p [params cmim_unit {w 60.0 l 75.0 strap 2.0} $args]
    set w     [nm [dict get $p w]]
    set l     [nm [dict get $p l]]
    set strap [nm [dict get $p strap]]
    require cmim_unit {$strap >= [rule_nm TM1.a]} "strap of [um $strap] um under TM1.a" TM1.a
    cmim_plate $w $l

    set m5 [rule_nm MIM.c]
    set y1 [snap_down [expr {($l - $strap) / 2}]]
    set y2 [expr {$y1 + $strap}]
    set top    [rect metal6 $w $y1 [expr {$w + $m5 + 4 * [rule_nm MIM.e]}] $y2]
    set bottom [rect metal5 [expr {-$m5 - 4 * [rule_nm MIM.e]}] $y1 -$m5 $y2]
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
    require rppd_unit {$w >= [rule_nm Rppd.a]} "width of [um $w] um under Rppd.a" Rppd.a
    require rppd_unit {$l >= [rule_nm Rppd.e]} "length of [um $l] um under Rppd.e" Rppd.e
    require rppd_unit {$gap >= [rule_nm Rppd.b] + [rule_nm EXTB.c] + [rule_nm pSD.c1]} \
        "tap gap of [um $gap] um under Rppd.b + EXTB.c + pSD.c1" EXTB.c

    # Magic draws the SalBlock flush with the body along the current, and the
    # contacts must sit exactly Rppd.c beyond its edge.
    set head [rule_nm Rppd.c]
    set cont [rule_nm Cnt.a]
    set encl [rule_nm Cnt.d]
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
        set pad [list $x1 [expr {$y1 - [rule_nm M1.c1]}] $x2 [expr {$y2 + [rule_nm M1.c1]}]]
        lappend ends [rect metal1 {*}[m1_area $pad x $side]]
    }

    set ty2 [expr {-$gap}]
    set ty1 [expr {$ty2 - $cont - 2 * [rule_nm Cnt.c]}]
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

# ------------------------------------------------------------------------------
# delay_cell
# ------------------------------------------------------------------------------

# Differential delay cell of the ring: NMOS pair on one diffusion with a
# shared source, NMOS tail below it, PMOS triode loads on one diffusion in
# NWell above, and a cap_cmim from each output to VDD in a column on the
# right. Output OUTN is the drain of the INP device. Returns the port dict.
proc blotile::delay_cell {args} {
    set p [params delay_cell {wpair 20.0 wload 14.0 lload 0.5 wtail 20.0 ltail 0.5 nf 4 cap 9.0} $args]
    set nf [dict get $p nf]
    foreach name {wpair wload wtail} {
        set total [nm [dict get $p $name]]
        require delay_cell {$total % ($nf * [step]) == 0} \
            "-$name of [um $total] um does not split into $nf fingers on grid" grid
        set finger($name) [um [expr {$total / $nf}]]
    }
    set lpair [um [rule_nm Gat.a]]
    set cont  [rule_nm Cnt.a]
    set tap   [expr {$cont + 2 * [rule_nm Cnt.c]}]
    set clear [rule_nm M1.b]

    # Device widths, for centring on one axis
    set span(pair) [mos_span [expr {2 * $nf}] [nm $lpair]]
    set span(load) [mos_span [expr {2 * $nf}] [nm [dict get $p lload]]]
    set span(tail) [mos_span $nf [nm [dict get $p ltail]]]
    set inner [expr {max($span(pair), $span(load), $span(tail))}]
    set margin [expr {[rule_nm NW.c] + 400}]
    set left  0
    set right [expr {$inner + 2 * $margin}]
    set axis  [snap_down [expr {$right / 2}]]

    # VSS rail and tail
    set vss [ptap_strip $left 0 $right $tap]
    set y [expr {$tap + [tap_gap]}]
    set tail [mos_fingers [snap_down [expr {$axis - $span(tail) / 2}]] $y \
        -type n -w $finger(wtail) -l [dict get $p ltail] -nf $nf]
    lassign [dict get $tail m1_y] ty1 ty2
    set tail_drain [mos_strap $tail odd [expr {($ty1 + $ty2) / 2}] $ty2]
    mos_tie $tail even [lindex $vss 3]
    set vbn [gate_bar $tail top]
    set vbn [rect metal1 $left [lindex $vbn 1] $right [lindex $vbn 3]]

    # Pair, gates INP on the left half and INN on the right half
    set y [expr {[lindex $vbn 3] + $clear + 450}]
    set pair [mos_fingers [snap_down [expr {$axis - $span(pair) / 2}]] $y \
        -type n -w $finger(wpair) -l $lpair -nf [expr {2 * $nf}]]
    lassign [dict get $pair m1_y] py1 py2
    set inp [gate_bar $pair bottom 0 [expr {$nf - 1}]]
    set inn [gate_bar $pair bottom $nf end]
    require delay_cell {[lindex $inp 1] - [lindex $vbn 3] >= $clear} "input bars too close to VBN" M1.b
    set inp [rect metal1 $left [lindex $inp 1] [lindex $inp 2] [lindex $inp 3]]
    set inn [rect metal1 [lindex $inn 0] [lindex $inn 1] $right [lindex $inn 3]]
    set mid [snap_down [expr {($py1 + $py2) / 2}]]
    set half [expr {[rule_nm M2.e] / 2}]
    set pair_tail [mos_strap $pair even $py1 [expr {$mid - $half}]]
    set pair_outn [mos_strap $pair odd [expr {$mid + $half}] $py2 0 [expr {$nf - 1}]]
    set pair_outp [mos_strap $pair odd [expr {$mid + $half}] $py2 $nf end]

    # TAIL joins the tail drains and the pair sources on Metal2 at the left.
    set bar [expr {[lindex $pair_tail 0] - [rule_nm M2.e] - 400}]
    set tail_port [rect metal2 $bar [lindex $tail_drain 1] [expr {$bar + 400}] [lindex $pair_tail 3]]
    rect metal2 $bar [lindex $tail_drain 1] [lindex $tail_drain 2] [lindex $tail_drain 3]
    rect metal2 $bar [lindex $pair_tail 1] [lindex $pair_tail 2] [lindex $pair_tail 3]

    # Loads in NWell, gates VPG below them
    lassign [dict get $pair diff] - - - pair_top
    set well [expr {$pair_top + [rule_nm NW.d]}]
    set y [expr {$well + [rule_nm NW.c] + 600}]
    set load [mos_fingers [snap_down [expr {$axis - $span(load) / 2}]] $y \
        -type p -w $finger(wload) -l [dict get $p lload] -nf [expr {2 * $nf}]]
    lassign [dict get $load m1_y] ly1 ly2
    set vpg [gate_bar $load bottom]
    require delay_cell {[lindex $vpg 1] - $py2 >= $clear} "VPG bar too close to the pair" M1.b
    set vpg [rect metal1 $left [lindex $vpg 1] $right [lindex $vpg 3]]
    set lmid [snap_down [expr {($ly1 + $ly2) / 2}]]
    set load_outn [mos_strap $load odd $ly1 $lmid 0 [expr {$nf - 1}]]
    set load_outp [mos_strap $load odd $ly1 $lmid $nf end]

    # VDD rail, the load sources rising to it
    lassign [dict get $load diff] - - - load_top
    set ry1 [expr {$load_top + [tap_gap]}]
    set vdd [ntap_strip $left $ry1 $right [expr {$ry1 + $tap}]]
    mos_tie $load even [lindex $vdd 1]
    set cell_top [expr {$ry1 + $tap + [rule_nm NW.e]}]
    rect nwell [expr {$left - [rule_nm NW.e]}] $well [expr {$right + [rule_nm NW.e]}] $cell_top

    # Outputs rise on Metal3 from the pair straps to the load straps, each
    # strap stretched on Metal2 to the Metal3 line where they do not overlap.
    set outputs {}
    foreach name {outn outp} {
        set lower [set pair_$name]
        set upper [set load_$name]
        set centre [expr {([lindex $lower 0] + [lindex $lower 2] + [lindex $upper 0] + [lindex $upper 2]) / 4}]
        set x1 [snap_down [expr {$centre - 300}]]
        set x2 [expr {$x1 + 600}]
        foreach strap [list $lower $upper] which {pair load} {
            lassign $strap sx1 sy1 sx2 sy2
            set pair_load($which) [rect metal2 [expr {min($sx1, $x1)}] $sy1 [expr {max($sx2, $x2)}] $sy2]
        }
        set pair_$name $pair_load(pair)
        set load_$name $pair_load(load)
        dict set outputs $name [list $x1 $x2 [lindex $lower 1] [lindex $upper 3]]
    }
    require delay_cell {[lindex [dict get $outputs outp] 0] - [lindex [dict get $outputs outn] 1] >= 600} \
        "output lines closer than 0.6 um" Mn.b

    # Cp column on the right, OUTN below OUTP, with the bottom plates on
    # Metal5 lines from each output and the top plates joined to VDD
    set w [nm [dict get $p cap]]
    set column_x [expr {$right + 4000}]
    set pitch [expr {$w + 2 * [rule_nm MIM.c] + [rule_nm MIM.b] + 400}]
    set caps {}
    set ports [dict create]
    foreach name {outn outp} k {0 1} {
        set cy [expr {$k * $pitch}]
        set unit [place $column_x $cy [list cmim_unit -w [dict get $p cap] -l [dict get $p cap]]]
        set unit [moved $unit $column_x $cy]
        lassign [lindex [dict get $unit BOT] 1] bx1 by1 bx2 by2
        lassign [dict get $outputs $name] x1 x2 oy1 oy2
        set oy1 [expr {min($oy1, $by1)}]
        set oy2 [expr {max($oy2, $by2)}]
        set m3 [rect metal3 $x1 $oy1 $x2 $oy2]
        via_on 2 $m3 [set pair_$name]
        via_on 2 $m3 [set load_$name]
        via_stack [list $x1 $by1 $x2 [expr {$by1 + 600}]] 3 5
        rect metal5 $x1 $by1 $bx1 [expr {$by1 + 600}]
        dict set ports [string toupper $name] [list metal3 $m3]
        lappend caps [lindex [dict get $unit TOP] 1]
    }
    # The joining bar keeps TM1.b from the plates, so the straps reach it.
    lassign $caps low high
    set tx1 [expr {$column_x + $w + [rule_nm TM1.b]}]
    set tx2 [expr {max($tx1 + [rule_nm TM1.a], [lindex $high 2])}]
    rect metal6 $tx1 [lindex $low 1] $tx2 [lindex $high 3]
    foreach strap $caps {
        rect metal6 [lindex $strap 2] [lindex $strap 1] $tx2 [lindex $strap 3]
    }
    set stack [via_stack [list $tx2 [lindex $high 1] [expr {$tx2 + 2000}] [lindex $high 3]] 1 6]
    set sx1 [lindex $stack 0]
    rect metal1 $sx1 [expr {min([lindex $vdd 1], [lindex $stack 1])}] \
        [expr {$sx1 + 600}] [expr {max([lindex $vdd 3], [lindex $stack 1] + 600)}]
    set vdd [rect metal1 $left [lindex $vdd 1] [expr {$sx1 + 600}] [lindex $vdd 3]]

    dict set ports INP  [list metal1 $inp]
    dict set ports INN  [list metal1 $inn]
    dict set ports VPG  [list metal1 $vpg]
    dict set ports VBN  [list metal1 $vbn]
    dict set ports TAIL [list metal2 $tail_port]
    dict set ports VDD  [list metal1 $vdd]
    dict set ports VSS  [list metal1 $vss]
    return $ports
}
