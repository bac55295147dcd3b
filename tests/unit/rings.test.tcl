# ==============================================================================
# rings.test.tcl   guard rings, closure check and placement
# ==============================================================================

set ring_box {0 0 5000 3000}

# ------------------------------------------------------------------------------
# Rule limits, one step of grid on each side
# ------------------------------------------------------------------------------

fails  ptap_box_small   {blotile::ptap_ring {0 0 145 3000}}                {BLOTILE RULE Act.a} {*smaller than*}
fails  ptap_box_flat    {blotile::ptap_ring {0 0 3000 145}}                {BLOTILE RULE Act.a} {*smaller than*}
check  ptap_box_at      {dict exists [blotile::ptap_ring {0 0 150 150}] outer} 1
fails  ptap_box_empty   {blotile::ptap_ring {0 0 -100 3000}}               {BLOTILE RULE Act.a} {*smaller than*}
fails  ptap_space_under {blotile::ptap_ring $ring_box -space 0.235}        {BLOTILE RULE NW.f} *NW.f*
check  ptap_space_at    {dict exists [blotile::ptap_ring $ring_box -space 0.24] outer} 1
fails  ptap_width_under {blotile::ptap_ring $ring_box -width 0.295}        {BLOTILE RULE Cnt.c} *contact*
fails  ptap_box_garbled {blotile::ptap_ring {0 0 5000}}                    {BLOTILE PARAM} *x1*
fails  ptap_box_offgrid {blotile::ptap_ring {0 0 5002 3000}}               {BLOTILE GRID} *grid*

fails  nwell_box_small  {blotile::nwell_ring {0 0 145 3000}}               {BLOTILE RULE Act.a} {*smaller than*}
fails  nwell_space_under {blotile::nwell_ring $ring_box -space 0.305}      {BLOTILE RULE NW.d} *NW.d*
check  nwell_space_at   {dict exists [blotile::nwell_ring $ring_box -space 0.31] outer} 1
fails  nwell_width_under {blotile::nwell_ring $ring_box -width 0.295}      {BLOTILE RULE Cnt.c} *contact*
fails  nbl_space_under  {blotile::nwell_ring $ring_box -fill nbl -space 0.455} {BLOTILE RULE nmosi.b} *nmosi.b*
check  nbl_space_at     {dict exists [blotile::nwell_ring $ring_box -fill nbl -space 0.46] outer} 1
fails  nbl_iso_under    {blotile::nwell_ring $ring_box -fill nbl -space 0.385 -width 1.0} {BLOTILE RULE nmosi.c} *nmosi.c*
fails  nwell_fill_word  {blotile::nwell_ring $ring_box -fill yes}          {BLOTILE PARAM} *none*

# ------------------------------------------------------------------------------
# Closure
# ------------------------------------------------------------------------------

check  ptap_closed      {blotile::ptap_ring $ring_box; blotile::encloses [blotile::layer_boxes ptap] $ring_box} 1
check  ptap_m1_closed   {blotile::ptap_ring $ring_box; blotile::encloses [blotile::layer_boxes metal1] $ring_box} 1
check  nwell_closed     {
    blotile::nwell_ring $ring_box
    list [blotile::encloses [blotile::layer_boxes nwell] $ring_box] \
        [blotile::encloses [blotile::layer_boxes nsd] $ring_box] \
        [blotile::encloses [blotile::layer_boxes metal1] $ring_box]
} {1 1 1}

# Each side taken out in turn must open the ring.
check  ptap_side_deleted {
    blotile::ptap_ring $ring_box
    set sides [blotile::layer_boxes ptap]
    lmap k {0 1 2 3} {blotile::encloses [lreplace $sides $k $k] $ring_box}
} {0 0 0 0}
check  nwell_side_deleted {
    blotile::nwell_ring $ring_box
    set sides [blotile::layer_boxes nwell]
    lmap k {0 1 2 3} {blotile::encloses [lreplace $sides $k $k] $ring_box}
} {0 0 0 0}

# A side one grid step short leaves a slit.
check  ptap_side_short  {
    blotile::ptap_ring $ring_box
    set sides [blotile::layer_boxes ptap]
    lassign [lindex $sides 2] x1 y1 x2 y2
    blotile::encloses [lreplace $sides 2 2 [list $x1 [expr {$y1 + 5}] $x2 $y2]] $ring_box
} 0

# Boxes meeting only at corners leave diagonal gaps.
check  encloses_corner  {
    blotile::encloses {{-10 -10 0 0} {0 -10 10 0} {10 -10 20 0} {-10 0 0 10} {10 10 20 20} {0 10 10 20} {-10 10 0 20} {10 0 20 10}} {0 0 10 10}
} 1
check  encloses_corner_gap {
    blotile::encloses {{0 -10 10 0} {-10 0 0 10} {0 10 10 20} {10 0 20 10}} {0 0 10 10}
} 0
fails  encloses_garbled {blotile::encloses {{0 0 10}} {0 0 5 5}}           {BLOTILE PARAM} {*not a box*}
fails  encloses_word    {blotile::encloses {{0 0 10 x}} {0 0 5 5}}         {BLOTILE PARAM} {*not a coordinate*}
fails  encloses_empty   {blotile::encloses {} {0 0 0 5}}                   {BLOTILE PARAM} {*empty box*}
fails  encloses_inverted {blotile::encloses {{10 0 0 10}} {0 0 5 5}}       {BLOTILE PARAM} {*empty box*}
check  encloses_nothing {blotile::encloses {} {0 0 5 5}} 0

# ------------------------------------------------------------------------------
# Placement and bounding box
# ------------------------------------------------------------------------------

check  place_moves      {
    blotile::place 1000 -500 {blotile::rect metal1 0 0 200 300}
    blotile::shapes metal1
} {{metal1 1000 -500 1200 -200}}
check  place_returns_local {blotile::place 1000 0 {blotile::rect metal1 0 0 200 300}} {0 0 200 300}
check  place_nests      {
    blotile::place 1000 0 {blotile::place 0 2000 {blotile::rect metal2 0 0 200 200}}
    blotile::rect metal2 0 0 200 200
    blotile::shapes metal2
} {{metal2 1000 2000 1200 2200} {metal2 0 0 200 200}}
check  place_restores_on_error {
    catch {blotile::place 500 500 {error boom}}
    blotile::rect metal1 0 0 200 200
    blotile::shapes metal1
} {{metal1 0 0 200 200}}
fails  place_offgrid    {blotile::place 3 0 {}}                            {BLOTILE GRID} *grid*
check  moved_ports      {blotile::moved {A {metal1 {0 0 10 10}}} 5 -5}      {A {metal1 {5 -5 15 5}}}
check  grown_box        {blotile::grown {0 0 10 20} 5}                     {-5 -5 15 25}
check  bbox_layers      {
    blotile::rect metal1 0 0 200 200
    blotile::rect metal2 -100 50 100 400
    list [blotile::bbox] [blotile::bbox metal1]
} {{-100 0 200 400} {0 0 200 200}}
fails  bbox_none        {blotile::bbox metal3}                             {BLOTILE GEOMETRY} {*no shapes*}
