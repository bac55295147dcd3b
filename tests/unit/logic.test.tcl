# ==============================================================================
# logic.test.tcl   rule limits, ports and wiring of the logic gates
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc logic_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Ports of the .subckt line of schematic/cell.spice, in order
proc logic_subckt_ports {cell} {
    global root
    foreach line [split [logic_read [file join $root schematic $cell.spice]] \n] {
        if {[string match -nocase {.subckt *} $line]} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt line in $cell.spice"
}

# Port labels {name index} that layout/cell.tcl makes, run on the record
# back end
proc logic_script_ports {cell} {
    global root
    blotile::use_backend record
    uplevel #0 [list source [file join $root layout $cell.tcl]]
    return [lmap label [blotile::labels] {list [lindex $label 0] [lindex $label 6]}]
}

proc logic_numbered {names} {
    set index 0
    return [lmap name $names {list $name [incr index]}]
}

# Transistors of schematic/cell.spice as {drain gate source type}
proc logic_devices {cell} {
    global root
    set devices {}
    foreach line [split [logic_read [file join $root schematic $cell.spice]] \n] {
        if {[string match -nocase {x*} $line]} {
            lassign $line - drain gate source - model
            lappend devices [list $drain $gate $source [string match *pmos $model]]
        }
    }
    return $devices
}

# Level of Y with the transistors taken as switches: 1 or 0, or short or
# float when Y reaches both rails or neither
proc logic_switch_level {cell inputs} {
    set levels [dict merge {VDD 1 VSS 0} $inputs]
    set edges {}
    foreach device [logic_devices $cell] {
        lassign $device drain gate source pmos
        if {[dict get $levels $gate] != $pmos} {
            lappend edges [list $drain $source]
        }
    }
    set reached [list Y]
    set grown 1
    while {$grown} {
        set grown 0
        foreach edge $edges {
            lassign $edge a b
            if {($a in $reached) != ($b in $reached)} {
                lappend reached [expr {$a in $reached ? $b : $a}]
                set grown 1
            }
        }
    }
    set up   [expr {"VDD" in $reached}]
    set down [expr {"VSS" in $reached}]
    if {$up && $down} {
        return short
    }
    if {!$up && !$down} {
        return float
    }
    return $up
}

# Gates of the transistors of one type that touch Y
proc logic_output_gates {cell pmos} {
    set gates {}
    foreach device [logic_devices $cell] {
        lassign $device drain gate source type
        if {$type == $pmos && "Y" in [list $drain $source]} {
            lappend gates $gate
        }
    }
    return [lsort $gates]
}

# 1 when two boxes share area or an edge, not only a corner
proc logic_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$x >= 0 && $y >= 0 && $x + $y > 0}]
}

# Metal1 boxes joined to the box seed
proc logic_net {seed} {
    set net [list $seed]
    set rest [blotile::layer_boxes metal1]
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach box $rest {
            set joined 0
            foreach member $net {
                if {[logic_touch $box $member]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend net $box
                set grown 1
            } else {
                lappend left $box
            }
        }
        set rest $left
    }
    return $net
}

# For every diffusion contact column, NMOS then PMOS and left to right, 1
# when the Metal1 net of Y covers it
proc logic_output_columns {ports} {
    set net [logic_net [lindex [dict get $ports Y] 1]]
    set result {}
    foreach layer {ndc pdc} {
        foreach shape [lsort -integer -index 1 [blotile::shapes $layer]] {
            lassign $shape - x1 y1 x2 y2
            set covered 0
            foreach box $net {
                lassign $box bx1 by1 bx2 by2
                if {$bx1 <= $x1 && $by1 <= $y1 && $bx2 >= $x2 && $by2 >= $y2} {
                    set covered 1
                    break
                }
            }
            lappend result $covered
        }
    }
    return $result
}

# 1 for each rail that spans the drawing, NWell aside, from side to side
# and lies at its bottom (VSS) or top (VDD)
proc logic_rails_span {ports} {
    set drawn {}
    foreach shape [blotile::shapes] {
        if {[lindex $shape 0] ne "nwell"} {
            lappend drawn [lrange $shape 1 4]
        }
    }
    set x1 [tcl::mathfunc::min {*}[lmap box $drawn {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $drawn {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $drawn {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $drawn {lindex $box 3}]]
    lassign [lindex [dict get $ports VSS] 1] sx1 sy1 sx2 sy2
    lassign [lindex [dict get $ports VDD] 1] dx1 dy1 dx2 dy2
    return [list [expr {$sx1 == $x1 && $sx2 == $x2 && $sy1 == $y1}] \
        [expr {$dx1 == $x1 && $dx2 == $x2 && $dy2 == $y2}]]
}

proc logic_rail_heights {ports} {
    return [lmap name {VSS VDD} {lmap k {1 3} {lindex [dict get $ports $name] 1 $k}}]
}

# ------------------------------------------------------------------------------
# Rule limits, one step of grid on each side
# ------------------------------------------------------------------------------

fails  inv_l_under      {blotile::inv_buf -l 0.125}                {BLOTILE RULE Gat.a} {*inv_buf:*Gat.a*}
check  inv_l_at         {dict exists [blotile::inv_buf -l 0.13] Y} 1
fails  inv_wn_under     {blotile::inv_buf -wn 0.295}               {BLOTILE RULE Cnt.c} {*inv_buf:*-wn*Cnt.c*}
fails  inv_wp_under     {blotile::inv_buf -wp 0.295}               {BLOTILE RULE Cnt.c} {*inv_buf:*-wp*Cnt.c*}
check  inv_w_at         {dict exists [blotile::inv_buf -wn 0.30 -wp 0.30] Y} 1
fails  inv_nf_zero      {blotile::inv_buf -nf 0}                   {BLOTILE PARAM} {*-nf must be a whole number*}
fails  inv_w_off_grid   {blotile::inv_buf -wn 1.001}               {BLOTILE GRID}  {*off the 0.005 um grid*}

fails  xor_l_under      {blotile::xor2 -l 0.125}                   {BLOTILE RULE Gat.a} {*xor2:*Gat.a*}
check  xor_l_at         {dict exists [blotile::xor2 -l 0.13] Y} 1
fails  xor_wn_under     {blotile::xor2 -wn 0.295}                  {BLOTILE RULE Cnt.c} {*xor2:*-wn*Cnt.c*}
fails  xor_wp_under     {blotile::xor2 -wp 0.295}                  {BLOTILE RULE Cnt.c} {*xor2:*-wp*Cnt.c*}
check  xor_w_at         {dict exists [blotile::xor2 -wn 0.30 -wp 0.30] Y} 1
fails  xor_no_fingers   {blotile::xor2 -nf 2}                      {BLOTILE PARAM} {*unknown parameter -nf*}

fails  row_sequence     {blotile::mos_row 0 0 n 1000 130 cgg 180}  {BLOTILE PARAM} {*from contact to contact*}
fails  row_type         {blotile::mos_row 0 0 q 1000 130 cgc 180}  {BLOTILE PARAM} {*type must be n or p*}
fails  pad_side         {blotile::gate_pad {0 130} up 0 95}        {BLOTILE PARAM} {*left or right*}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

check  inv_port_names   {lsort [dict keys [blotile::inv_buf]]}     {A VDD VSS Y}
check  xor_port_names   {lsort [dict keys [blotile::xor2]]}        {A AN B BN VDD VSS Y}
check  xor_port_layers  {
    set ports [blotile::xor2]
    lmap name {A AN B BN Y VDD VSS} {lindex [dict get $ports $name] 0}
} {metal1 metal2 metal1 metal1 metal1 metal1 metal1}

# Every port of the schematic is labelled by the layout script, in the same
# order, so a port lost in the procedure, the script or the schematic fails.
check  inv_subckt       {logic_subckt_ports inv_buf}               {A Y VDD VSS}
check  inv_labelled     {logic_script_ports inv_buf}               [logic_numbered {A Y VDD VSS}]
check  xor_subckt       {logic_subckt_ports xor2}                  {A AN B BN Y VDD VSS}
check  xor_labelled     {logic_script_ports xor2}                  [logic_numbered {A AN B BN Y VDD VSS}]

# ------------------------------------------------------------------------------
# Logic of the schematics, transistors taken as switches
# ------------------------------------------------------------------------------

check  inv_truth        {
    lmap a {0 1} {logic_switch_level inv_buf [dict create A $a]}
} {1 0}
check  xor_truth        {
    lmap {a b} {0 0 0 1 1 0 1 1} {
        logic_switch_level xor2 [dict create A $a AN [expr {!$a}] B $b BN [expr {!$b}]]
    }
} {0 1 1 0}
# A and AN next to Y in both networks, so B and BN next to the rails
check  xor_stack_order  {list [logic_output_gates xor2 0] [logic_output_gates xor2 1]} {{A AN} {A AN}}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

check  inv_rails_span   {logic_rails_span [blotile::inv_buf]}             {1 1}
check  inv_rails_span_3 {logic_rails_span [blotile::inv_buf -nf 3]}       {1 1}
check  xor_rails_span   {logic_rails_span [blotile::xor2]}                {1 1}
check  xor_rails_wide   {logic_rails_span [blotile::xor2 -wn 2.0 -wp 4.0]} {1 1}

# 0.30 + 0.33 + 1.0 + 1.40 + 2.0 + 0.33 + 0.30 um from the foot of VSS to
# the top of VDD: taps, tap gaps, rows and the three contact tiers
check  logic_height     {lindex [dict get [blotile::inv_buf] VDD] 1 3}   5660

# Cells at the same finger widths abut: a tapered chain and the XOR keep
# their rails at one height.
check  rails_in_line    {
    set heights {}
    foreach command {{blotile::inv_buf} {blotile::inv_buf -nf 4} {blotile::xor2}} {
        blotile::clear
        lappend heights [logic_rail_heights [{*}$command]]
    }
    llength [lsort -unique $heights]
} 1

# ------------------------------------------------------------------------------
# Devices and output wiring
# ------------------------------------------------------------------------------

# Three fingers of 2 um and 6 um at 0.13 um: 0.78 um2 and 2.34 um2 of gate
check  inv_gate_area    {
    blotile::inv_buf -wn 2.0 -wp 6.0 -nf 3
    list [close_to [layer_area nfet] 0.78] [close_to [layer_area pfet] 2.34]
} {1 1}
check  xor_gate_count   {
    blotile::xor2
    list [llength [blotile::shapes nfet]] [llength [blotile::shapes pfet]]
} {4 4}

# The series node leaves room for a pad beside the inner gate: inset 0.095,
# contact 0.16, poly enclosure 0.07 and Gat.b 0.18, less L, give 0.375 um.
check  xor_series_node  {
    blotile::xor2
    set gates [lsort -integer -index 1 [blotile::shapes nfet]]
    expr {[lindex $gates 1 1] - [lindex $gates 0 3]}
} 375

# The Metal1 net of Y covers the drain columns and no source column, so it
# is joined and does not reach a rail.
check  inv_output       {logic_output_columns [blotile::inv_buf]}         {0 1 0 1}
check  inv_output_3     {logic_output_columns [blotile::inv_buf -nf 3]}   {0 1 0 1 0 1 0 1}
check  inv_output_4     {logic_output_columns [blotile::inv_buf -nf 4]}   {0 1 0 1 0 0 1 0 1 0}
check  xor_output       {logic_output_columns [blotile::xor2]}            {0 1 0 0 1 0}
