# ==============================================================================
# logic.tcl   static CMOS gates of the command circuit
# ==============================================================================

# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------

# Heights in nm of every gate in this file, from the VSS rail at y = 0 up to
# the VDD rail. The space between the rows always holds three tiers of poly
# contacts, so that gates drawn at the same finger widths abut with their
# rails in line, whatever they route there.
proc blotile::logic_plan {wn wp} {
    set cont [rule_nm Cnt.a]
    set tap  [expr {$cont + 2 * [rule_nm Cnt.c]}]

    set gap [tap_gap]

    # contact tiers between the rows
    set lift   [expr {max([rule_nm Gat.d] + [rule_nm Cnt.d], [rule_nm Cnt.e])}]
    set pitch  [expr {max($cont + 2 * [rule_nm Cnt.d] + [rule_nm Gat.b], $cont + 2 * [rule_nm M1.c1] + [rule_nm M1.b])}]
    set middle [expr {max(2 * $lift + 2 * $pitch + $cont, [rule_nm NW.c] + [rule_nm NW.d])}]

    set ny  [expr {$tap + $gap}]
    set mid [expr {$ny + $wn}]
    set py  [expr {$mid + $middle}]
    set vdd [expr {$py + $wp + $gap}]
    set top [expr {$vdd + $tap}]
    set low  [expr {$mid + $lift}]
    set high [expr {$py - $lift - $cont}]
    set centre [snap_down [expr {($low + $high) / 2}]]
    return [dict create vss [list 0 $tap] vdd [list $vdd $top] ny $ny py $py \
        tiers [list $low $centre $high] \
        well [list [expr {$py - [rule_nm NW.c]}] [expr {$top + [rule_nm NW.e]}]]]
}

# Space from a cell side to its diffusion, half of Act.b, so that neighbours
# abut
proc blotile::logic_margin {} {
    return [snap_up [expr {([rule_nm Act.b] + 1) / 2}]]
}

proc blotile::logic_check {what wn wp l} {
    require $what {$l >= [rule_nm Gat.a]} "L of [um $l] um is under Gat.a" Gat.a
    foreach {name w} [list wn $wn wp $wp] {
        require $what {$w >= [rule_nm Cnt.a] + 2 * [rule_nm Cnt.c]} \
            "-$name of [um $w] um leaves no room for a contact" Cnt.c
    }
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# ptap strip of VSS at the bottom and NWell tap strip of VDD at the top, both
# over the whole width (nm), with the NWell of the upper row. Returns the
# Metal1 rails as a port dict.
proc blotile::logic_rails {width plan} {
    # Contacts keep half of Cnt.b from the cell sides.
    set inset [expr {[snap_up [expr {([rule_nm Cnt.b] + 1) / 2}]] - [rule_nm Cnt.c]}]
    set right [expr {$width - $inset}]

    lassign [dict get $plan vss] y1 y2
    rect ptap 0 $y1 $width $y2
    ptap_strip $inset $y1 $right $y2
    set vss [rect metal1 0 $y1 $width $y2]

    lassign [dict get $plan vdd] y1 y2
    rect nsd 0 $y1 $width $y2
    ntap_strip $inset $y1 $right $y2
    set vdd [rect metal1 0 $y1 $width $y2]

    # The NWell runs NW.e past the cell sides to enclose the tap ends.
    lassign [dict get $plan well] y1 y2
    set margin [rule_nm NW.e]
    rect nwell -$margin $y1 [expr {$width + $margin}] $y2
    return [dict create VSS [list metal1 $vss] VDD [list metal1 $vdd]]
}

# ------------------------------------------------------------------------------
# Gate pads
# ------------------------------------------------------------------------------

# Width in nm of a gate pad's Metal1, which holds M1.d on its own
proc blotile::pad_width {} {
    set height [expr {[rule_nm Cnt.a] + 2 * [rule_nm M1.c1]}]
    return [snap_up [expr {int(ceil([rule M1.d] * 1e6 / $height))}]]
}

# Contacted poly pad on the left or right of a gate (x1 x2), the contact's
# bottom edge at y (nm). The Metal1 starts inset nm back from the gate's far
# edge and grows away from the gate. Returns the Metal1 box.
proc blotile::gate_pad {gate side y inset} {
    if {$side ni {left right}} {
        error "blotile: gate_pad: side must be left or right, not '$side'" {} {BLOTILE PARAM}
    }
    lassign $gate x1 x2
    set cont  [rule_nm Cnt.a]
    set encl  [rule_nm Cnt.d]
    set c1    [rule_nm M1.c1]
    set width [pad_width]
    set py1 [expr {$y - $encl}]
    set py2 [expr {$y + $cont + $encl}]
    if {$side eq "left"} {
        set edge [expr {$x2 - $inset}]
        set cx [expr {$edge - $cont}]
        rect poly [expr {$cx - $encl}] $py1 $x2 $py2
        set m1 [list [expr {$edge - $width}] [expr {$y - $c1}] $edge [expr {$y + $cont + $c1}]]
    } else {
        set edge [expr {$x1 + $inset}]
        set cx $edge
        rect poly $x1 $py1 [expr {$edge + $cont + $encl}] $py2
        set m1 [list $edge [expr {$y - $c1}] [expr {$edge + $width}] [expr {$y + $cont + $c1}]]
    }
    rect pc $cx $y [expr {$cx + $cont}] [expr {$y + $cont}]
    return [rect metal1 {*}$m1]
}

# One Via1 in the middle of a pad's Metal1. Returns the via region.
proc blotile::pad_via {m1} {
    lassign $m1 x1 y1 x2 y2
    set span [cut_span via1 1]
    set x [snap_down [expr {($x1 + $x2 - $span) / 2}]]
    set y [snap_down [expr {($y1 + $y2 - $span) / 2}]]
    return [cut_array via1 $x $y 1 1]
}

# ------------------------------------------------------------------------------
# inv_buf
# ------------------------------------------------------------------------------

# Inverter of nf fingers in each row, -wn and -wp being the width of one
# finger, so that a chain tapered by nf keeps one height. The gates run
# straight from row to row, are joined by a poly bar above the NMOS and are
# contacted once, left of the first gate. Odd columns are drains and run
# through the middle, joined there by a Metal1 strap.
proc blotile::inv_buf {args} {
    set p [params inv_buf {wn 1.0 wp 2.0 l 0.13 nf 1} $args]
    set wn [nm [dict get $p wn]]
    set wp [nm [dict get $p wp]]
    set l  [nm [dict get $p l]]
    set nf [dict get $p nf]
    logic_check inv_buf $wn $wp $l

    set plan [logic_plan $wn $wp]
    set x0 [logic_margin]
    set ny [dict get $plan ny]
    set py [dict get $plan py]
    set nmos [mos_fingers $x0 $ny -type n -w [um $wn] -l [um $l] -nf $nf]
    set pmos [mos_fingers $x0 $py -type p -w [um $wp] -l [um $l] -nf $nf]
    set width [expr {[lindex [dict get $nmos diff] 2] + $x0}]
    set ports [logic_rails $width $plan]
    lassign [dict get $plan tiers] low centre high

    # gates
    set cont [rule_nm Cnt.a]
    set gates [dict get $nmos gates]
    foreach gate $gates {
        lassign $gate x1 x2
        rect poly $x1 [expr {$ny + $wn}] $x2 $py
    }
    if {$nf > 1} {
        rect poly [lindex $gates 0 0] $low [lindex $gates end 1] [expr {$low + $cont}]
    }
    set columns [dict get $nmos columns]
    set inset [expr {[rule_nm M1.b] - ([lindex $columns 1 0] - [lindex $gates 0 1])}]
    dict set ports A [list metal1 [gate_pad [lindex $gates 0] left $centre $inset]]

    # sources to the rails, drains through the middle
    lassign [dict get $nmos m1_y] nbottom ntop
    lassign [dict get $pmos m1_y] pbottom ptop
    set floor   [lindex [dict get $plan vss] 0]
    set ceiling [lindex [dict get $plan vdd] 1]
    set drains {}
    set k 0
    foreach column $columns {
        lassign $column x1 x2
        if {$k % 2 == 0} {
            rect metal1 $x1 $floor $x2 $ntop
            rect metal1 $x1 $pbottom $x2 $ceiling
        } else {
            lappend drains [rect metal1 $x1 $nbottom $x2 $ptop]
        }
        incr k
    }
    if {[llength $drains] == 1} {
        set output [lindex $drains 0]
    } else {
        set c1 [rule_nm M1.c1]
        set output [rect metal1 [lindex $drains 0 0] [expr {$centre - $c1}] \
            [lindex $drains end 2] [expr {$centre + $cont + $c1}]]
    }
    dict set ports Y [list metal1 $output]
    return $ports
}

# ------------------------------------------------------------------------------
# xor2
# ------------------------------------------------------------------------------

# XOR of two inputs given in both polarities, Y = A xor B, with one
# transistor of -wn or -wp for each input in each network:
#
#   NMOS   VSS | B | A  | Y | AN | BN | VSS    pull-down (A B) || (AN BN)
#   PMOS   VDD | B | AN | Y | A  | BN | VDD    pull-up   (AN B) || (A BN)
#
# A and AN drive the transistors next to Y in both networks and B and BN
# those next to the rails, and the two branches of each row mirror each
# other about Y, so that every input edge sees the same stack position on
# its way up and down. B and BN run straight from row to row. A crosses in
# poly from the inner left gate below to the inner right gate above, under
# the output, and AN has a pad on each row joined on Metal2.
proc blotile::xor2 {args} {
    variable cuts
    set p [params xor2 {wn 1.0 wp 2.0 l 0.13} $args]
    set wn [nm [dict get $p wn]]
    set wp [nm [dict get $p wp]]
    set l  [nm [dict get $p l]]
    logic_check xor2 $wn $wp $l

    # The series node is long enough for a pad of the inner gate to clear
    # the outer gate in poly and the outer column in Metal1.
    set cont  [rule_nm Cnt.a]
    set encl  [rule_nm Cnt.d]
    set widen [column_widen]
    set inset [expr {[rule_nm M1.b] + $widen - [rule_nm Cnt.f]}]
    set gap [expr {max([rule_nm Gat.b], $inset + $cont + $encl + [rule_nm Gat.b] - $l, \
        $inset + [pad_width] + [rule_nm M1.b] + $widen - [rule_nm Cnt.f] - 2 * $l)}]

    set plan [logic_plan $wn $wp]
    set x0 [logic_margin]
    set ny [dict get $plan ny]
    set py [dict get $plan py]
    set nmos [mos_row $x0 $ny n $wn $l cggcggc $gap]
    set pmos [mos_row $x0 $py p $wp $l cggcggc $gap]
    set width [expr {[lindex [dict get $nmos diff] 2] + $x0}]
    set ports [logic_rails $width $plan]
    lassign [dict get $plan tiers] low centre high
    set mid [expr {$ny + $wn}]
    lassign [dict get $nmos gates] outer_left inner_left inner_right outer_right

    # B and BN
    foreach gate [list $outer_left $outer_right] {
        lassign $gate x1 x2
        rect poly $x1 $mid $x2 $py
    }
    dict set ports B  [list metal1 [gate_pad $outer_left left $centre $inset]]
    dict set ports BN [list metal1 [gate_pad $outer_right right $centre $inset]]

    # A
    lassign $inner_left  lx1 lx2
    lassign $inner_right rx1 rx2
    rect poly $lx1 $mid $lx2 [expr {$centre + $cont}]
    rect poly $lx1 $centre $rx2 [expr {$centre + $cont}]
    rect poly $rx1 $centre $rx2 $py
    dict set ports A [list metal1 [gate_pad $inner_left left $low $inset]]

    # AN
    rect poly $rx1 $mid $rx2 [expr {$low + $cont + $encl}]
    rect poly $lx1 [expr {$high - $encl}] $lx2 $py
    lassign [pad_via [gate_pad $inner_right right $low $inset]] ax1 ay1 ax2 ay2
    lassign [pad_via [gate_pad $inner_left left $high $inset]] bx1 by1 bx2 by2
    set cap [expr {[rule_nm M2.c1] - [lindex [dict get $cuts via1] 0]}]
    rect metal2 $ax1 [expr {$ay1 - $cap}] $ax2 $by2
    dict set ports AN [list metal2 [rect metal2 [expr {$bx1 - $cap}] $by1 $ax2 $by2]]

    # output and sources
    lassign [dict get $nmos columns] left output right
    lassign [dict get $nmos m1_y] nbottom ntop
    lassign [dict get $pmos m1_y] pbottom ptop
    lassign $output x1 x2
    dict set ports Y [list metal1 [rect metal1 $x1 $nbottom $x2 $ptop]]
    set floor   [lindex [dict get $plan vss] 0]
    set ceiling [lindex [dict get $plan vdd] 1]
    foreach column [list $left $right] {
        lassign $column x1 x2
        rect metal1 $x1 $floor $x2 $ntop
        rect metal1 $x1 $pbottom $x2 $ceiling
    }
    return $ports
}
