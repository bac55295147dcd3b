# ==============================================================================
# delay_layout.test.tcl   device procedures and the delay_cell layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Device procedures
# ------------------------------------------------------------------------------

check  span_drawn       {
    set fingers [blotile::mos_fingers 0 0 -w 2.0 -l 0.5 -nf 3]
    lassign [dict get $fingers diff] x1 - x2 -
    expr {$x2 - $x1 == [blotile::mos_span 3 500]}
} 1
check  strap_odd_columns {
    set fingers [blotile::mos_fingers 0 0 -w 2.0 -nf 4]
    blotile::mos_strap $fingers odd 500 900
    llength [blotile::shapes via1]
} 2
check  strap_even_range {
    set fingers [blotile::mos_fingers 0 0 -w 2.0 -nf 4]
    blotile::mos_strap $fingers even 500 900 2 3
    llength [blotile::shapes via1]
} 2
fails  strap_parity     {blotile::mos_strap [blotile::mos_fingers 0 0 -nf 2] both 0 500} {BLOTILE PARAM} *parity*
fails  strap_range      {blotile::mos_strap [blotile::mos_fingers 0 0 -nf 2] odd 0 500 1 2} {BLOTILE PARAM} {*no fingers*}
check  tie_down         {
    set fingers [blotile::mos_fingers 0 1000 -w 2.0 -nf 2]
    blotile::use_backend record
    blotile::mos_tie $fingers even 300
    lmap shape [blotile::shapes metal1] {lindex $shape 2}
} {300 300}
check  tie_up           {
    set fingers [blotile::mos_fingers 0 0 -w 2.0 -nf 2]
    blotile::use_backend record
    blotile::mos_tie $fingers odd 3000
    lmap shape [blotile::shapes metal1] {lindex $shape 4}
} 3000

check  bar_below        {
    set fingers [blotile::mos_fingers 0 0 -w 1.0 -nf 2]
    lassign [blotile::gate_bar $fingers bottom] - y1 - y2
    expr {$y2 < 0 && [llength [blotile::shapes pc]] == 1}
} 1
# A single 0.13 um gate gets a bar wide enough for its contact.
check  bar_narrow_gate  {
    blotile::gate_bar [blotile::mos_fingers 0 0 -w 1.0 -nf 1] top
    set bars [lmap shape [blotile::shapes poly] {expr {[lindex $shape 3] - [lindex $shape 1]}}]
    expr {[lindex [lsort -integer $bars] end] >= 300}
} 1
check  unit_ports       {lsort [dict keys [blotile::mos_unit -type p -gate top]]} {D G S}
check  unit_gate_side   {
    set ports [blotile::mos_unit -gate top]
    expr {[lindex [dict get $ports G] 1 1] > [lindex [dict get $ports D] 1 3]}
} 1
fails  unit_type        {blotile::mos_unit -type x}                       {BLOTILE PARAM} {*-type*}
fails  bar_side         {blotile::gate_bar [blotile::mos_fingers 0 0] left} {BLOTILE PARAM} *side*

check  tap_nwell_type   {blotile::ntap_strip 0 0 2000 300; llength [blotile::shapes nsc]} 1
check  tap_vertical     {
    lassign [blotile::ptap_strip 0 0 300 2000] x1 y1 x2 y2
    expr {$y2 - $y1 > $x2 - $x1}
} 1
fails  tap_type         {blotile::tap_strip ndiff 0 0 2000 300}              {BLOTILE PARAM} *ptap*

fails  stack_area_under {blotile::via_stack {0 0 375 380} 1 3}               {BLOTILE RULE Mn.d} *Mn.d*
check  stack_area_at    {blotile::via_stack {0 0 380 380} 1 3}               {0 0 380 380}
fails  stack_tm1_under  {blotile::via_stack {0 0 1635 2000} 5 6}             {BLOTILE RULE TM1.a} *TM1.a*
check  stack_levels     {
    blotile::via_stack {0 0 2000 2000} 1 6
    lmap type {via1 via2 via3 via4 via5} {llength [blotile::shapes $type]}
} {1 1 1 1 1}
fails  stack_order      {blotile::via_stack {0 0 2000 2000} 3 3}             {BLOTILE PARAM} *rise*
# The 0.3 um overlap holds one cut 55 nm inside both metals.
check  via_overlap      {blotile::via_on 2 {0 0 1000 300} {300 0 600 2000}}   {1 1 {350 50 550 250}}

# ------------------------------------------------------------------------------
# delay_cell
# ------------------------------------------------------------------------------

fails  delay_split      {blotile::delay_cell -wpair 20.005}                  {BLOTILE RULE grid} {*does not split*}
check  delay_ports      {lsort [dict keys [blotile::delay_cell]]} {INN INP OUTN OUTP TAIL VBN VDD VPG VSS}

# Gate areas: pair 2 x 20 x 0.13, tail 20 x 0.5, loads 2 x 14 x 0.5 um2
check  delay_nfet_area  {blotile::delay_cell; close_to [layer_area nfet] [expr {2 * 20 * 0.13 + 20 * 0.5}]} 1
check  delay_pfet_area  {blotile::delay_cell; close_to [layer_area pfet] [expr {2 * 14 * 0.5}]} 1
check  delay_mim_area   {blotile::delay_cell; close_to [layer_area mimcap] 162.0} 1
check  delay_sizes      {
    blotile::delay_cell -wpair 8.0 -wload 8.0 -wtail 10.0 -nf 2 -cap 8.0
    list [close_to [layer_area pfet] 8.0] [close_to [layer_area mimcap] 128.0]
} {1 1}

# Every PMOS lies in NWell and every NMOS outside it.
check  delay_wells      {
    blotile::delay_cell
    lassign [lindex [blotile::layer_boxes nwell] 0] wx1 wy1 wx2 wy2
    set inside {}
    foreach type {pfet nfet} {
        foreach box [blotile::layer_boxes $type] {
            lassign $box x1 y1 x2 y2
            lappend inside [expr {$x1 >= $wx1 && $x2 <= $wx2 && $y1 >= $wy1 && $y2 <= $wy2}]
        }
    }
    lsort -unique $inside
} {0 1}

# The tap gap is pSD.j with Magic's 30 nm of pSD growth, and the delay cell
# keeps it between its rails and its gates.
check  tap_gap_value    {blotile::tap_gap} 330
check  delay_tap_gap    {
    blotile::delay_cell
    lassign [lindex [blotile::layer_boxes ptap] 0] - - - rail
    set gates [concat [blotile::layer_boxes nfet] [blotile::layer_boxes pfet]]
    set low [tcl::mathfunc::min {*}[lmap box $gates {lindex $box 1}]]
    expr {$low - $rail >= [blotile::tap_gap]}
} 1
