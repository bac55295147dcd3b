# ==============================================================================
# cuts.test.tcl   contact and via arrays
# ==============================================================================

# Region sizes of the kit's Magic cut generation: n cuts of size s and
# space d with border b span 2b + n s + (n - 1) d.
check  span_cont_1      {blotile::cut_span pc 1}        160
check  span_cont_3      {blotile::cut_span pc 3}        840
check  span_via1_2      {blotile::cut_span via1 2}      610
check  span_topvia1_2   {blotile::cut_span via5 2}      1460

# A 5 x 5 Cont array spans 1.52 um at the 0.18 um space, so Magic would use
# the 0.20 um space of large arrays.
check  array_small      {blotile::cut_array ndc 0 0 4 4}    {0 0 1180 1180}
check  array_large      {blotile::cut_array ndc 0 0 5 5}    {0 0 1600 1600}
check  array_row        {blotile::cut_array pc 0 0 9 1}     {0 0 2880 160}

# Fitting: 0.84 um holds exactly 3 cuts, 0.835 um only 2
check  fit_exact        {lrange [blotile::cut_plan pc 0 0 840 160] 0 1}  {3 1}
check  fit_just_under   {lrange [blotile::cut_plan pc 0 0 835 160] 0 1}  {2 1}
check  fit_centred      {lindex [blotile::cut_plan pc 0 0 1000 160] 2}  {80 0 920 160}
fails  fit_none         {blotile::cut_plan pc 0 0 155 160}  {BLOTILE GEOMETRY} {*no pc cut fits*}
fails  fit_type         {blotile::cut_plan cont 0 0 500 500} {BLOTILE PARAM} {*unknown contact type*}
fails  array_type       {blotile::cut_array via9 0 0 1 1}   {BLOTILE PARAM} {*unknown contact type*}
fails  array_empty      {blotile::cut_array pc 0 0 0 1}     {BLOTILE GEOMETRY} {*array of 0 x 1*}

# Via1 where a Metal1 column crosses a Metal2 strap, with the boxes in both
# orders of size: the overlap, less the enclosures, bounds the cuts.
check  via1_narrow_m1   {lrange [blotile::via1_cross {0 0 210 2000} {-500 100 700 1000}] 0 1} {1 2}
fails  via1_narrow_m2   {blotile::via1_cross {-500 0 700 2000} {0 100 210 1000}} {BLOTILE GEOMETRY} {*no via1 cut fits*}
check  via1_short_m1    {blotile::via1_cross {0 300 210 800} {-500 0 700 2000}}  {1 1 {5 450 205 650}}
check  via1_short_m2    {blotile::via1_cross {0 0 210 2000} {-500 300 700 900}}  {1 1 {5 500 205 700}}

# ------------------------------------------------------------------------------
# Metal1 area
# ------------------------------------------------------------------------------

# 0.3 um x 0.3 um holds exactly 0.09 um2; 0.3 um x 0.295 um must grow to
# 0.3 um.
check  m1_area_at       {blotile::m1_area {0 0 300 300} y both}     {0 0 300 300}
check  m1_area_grow_y   {blotile::m1_area {0 0 300 295} y both}     {0 -5 300 295}
check  m1_area_grow_hi  {blotile::m1_area {0 0 300 295} y high}     {0 0 300 300}
check  m1_area_grow_lo  {blotile::m1_area {0 0 295 300} x low}      {-5 0 295 300}
# 0.09 / 0.16 = 0.5625 um, to 0.565 on grid and to 0.57 when both ends move
check  m1_area_contact  {blotile::m1_area {0 0 160 160} x high}     {0 0 565 160}
check  m1_area_both     {blotile::m1_area {0 0 160 160} x both}     {-205 0 365 160}
fails  m1_area_side     {blotile::m1_area {0 0 10 10} x up}         {BLOTILE PARAM} {*low, high or both*}
check  mos_one_contact  {
    set f [blotile::mos_fingers 0 0 -w 0.3]
    lassign [dict get $f m1_y] y1 y2
    lassign [lindex [dict get $f columns] 0] x1 x2
    expr {($x2 - $x1) * ($y2 - $y1) >= 90000}
} 1
# an off-centre box keeps its own edges inside the grown one
check  m1_area_odd      {blotile::m1_area {5 0 165 160} x both}     {-200 0 370 160}
